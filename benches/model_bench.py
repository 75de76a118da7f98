#!/usr/bin/env python3
"""Real-number model of the modulator, fitted at the corner from its own block runs."""

import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import command  # noqa: E402
import fit_smallsignal  # noqa: E402
import fit_transient  # noqa: E402
from analysis import largest_spur, read_bitstream, sndr_db, tone_dbfs  # noqa: E402
from loopgain import BenchError  # noqa: E402

FS = 5.12e6
RECORD = 65536
WARMUP = 1024
SIGNAL_BIN = 127
BINS = range(113, 142, 2)
RIPPLE_MV = 20.0
RIPPLE_HZ = 30e3
MODEL_SEED = 1
SOURCES = [ROOT / 'model' / 'anosdm_model.sv', ROOT / 'model' / 'anosdm_model_tb.sv']


# FIT

def fit(header, netlist, folder):
    """Both sets of block runs at this corner, in the fit file's names."""
    small = fit_smallsignal.fit(header, netlist, folder)
    large = fit_transient.fit(header, netlist, folder)
    entries = {name: large[name] for name in (
        'a1', 'a1_dac', 'b', 'c', 'g', 'offset1', 'tau1_ns', 'slew1_v_per_us', 'window1_ns',
        'tau2_ns', 'slew2_v_per_us', 'window2_ns', 'comparator_offset_v',
        'comparator_hysteresis_v', 'supply_a1_per_v', 'supply_dac_per_v')}
    entries.update({
        'clip1_v': small['ota1_clip_v'],
        'clip2_v': small['ota2_clip_v'],
        'noise_sampling_uv': small['noise_sampling_uv'],
        'noise_integrating_uv': small['noise_integrating_uv'],
        'noise_flicker_uv': small['noise_flicker_uv'],
        'supply_add1_v_per_v': small['supply_add_v_per_v'],
        'supply_add2_v_per_v': small['supply_add2_v_per_v'],
        'supply_gain1_db_per_v': small['supply_gain1_db_per_v'],
        'seed': MODEL_SEED,
    })
    curves = {1: list(zip(small['ota1_swing_v'], small['ota1_gain_db'])),
              2: list(zip(small['ota2_swing_v'], small['ota2_gain_db']))}
    lines = [f'{name} {value:.9g}' for name, value in entries.items()]
    for stage, points in curves.items():
        lines += [f'curve{stage} {swing:.6g} {gain:.6g}' for swing, gain in points]
    path = folder / 'model.fit'
    path.write_text('\n'.join(lines) + '\n')
    figures = {f'fit_{name}': value for name, value in entries.items() if name != 'seed'}
    figures['fit_noise_inband_uv'] = small['noise_inband_uv']
    figures['fit_supply_floor_per_v'] = large['supply_floor_per_v']
    figures['fit_cpu_s'] = small['cpu_s'] + large['cpu_s']
    return path, figures


# MODEL RUNS

def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def compile_model(folder):
    binary = folder / 'model.vvp'
    result = subprocess.run(['iverilog', '-g2012', '-o', str(binary)] + [str(s) for s in SOURCES],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f'iverilog failed: {result.stderr.strip()}')
    return binary


def run_model(binary, fit_file, out, **plusargs):
    arguments = ['vvp', '-n', str(binary), f'+fit={fit_file}', f'+out={out}']
    arguments += [f'+{name}={value}' for name, value in plusargs.items()]
    result = subprocess.run(arguments, capture_output=True, text=True)
    failed = [line for line in (result.stdout + result.stderr).splitlines()
              if 'FATAL' in line or 'ERROR' in line.upper()]
    if result.returncode != 0 or failed:
        first = failed[0] if failed else f'exit status {result.returncode}'
        raise BenchError(f'model run {out.name} failed: {first}')
    return read_bitstream(out)


def tone_record(binary, fit_file, folder, signal_bin, ripple_mv=0.0):
    name = f'bin{signal_bin}' + ('_ripple' if ripple_mv else '')
    bits = run_model(binary, fit_file, folder / f'{name}.txt', cycles=WARMUP + RECORD, record=RECORD,
                     bin=signal_bin, dbfs=-6, ripple_mv=ripple_mv, ripple_hz=RIPPLE_HZ)
    return bits[WARMUP:]


def measure(header, netlist, folder):
    fit_file, figures = fit(header, netlist, folder)
    start = child_cpu()
    binary = compile_model(folder)

    # SNDR AT THE MODEL BENCH'S BIN, AND THE SPREAD
    for signal_bin in BINS:
        bits = tone_record(binary, fit_file, folder, signal_bin)
        figures[f'sndr_bin{signal_bin}_db'] = sndr_db(bits, signal_bin)
        if signal_bin == SIGNAL_BIN:
            figures['spur_quiet_dbfs'] = largest_spur(bits, SIGNAL_BIN)[0]
    figures['sndr_db'] = figures[f'sndr_bin{SIGNAL_BIN}_db']
    figures['sndr_worst_bin_db'] = min(figures[f'sndr_bin{k}_db'] for k in BINS)

    # SUPPLY RIPPLE
    bits = tone_record(binary, fit_file, folder, SIGNAL_BIN, ripple_mv=RIPPLE_MV)
    level, frequency, _ = largest_spur(bits, SIGNAL_BIN)
    figures['spur_dbfs'] = level
    figures['spur_hz'] = frequency
    figures['ripple_sndr_db'] = sndr_db(bits, SIGNAL_BIN)

    # The largest spur can be shaped quantization noise near the band edge, so the ripple's own tone
    # and its sidebands around the signal are printed as well.
    ripple_bin = round(RIPPLE_HZ * RECORD / FS)
    figures['ripple_tone_dbfs'] = tone_dbfs(bits, ripple_bin)
    figures['ripple_sideband_dbfs'] = max(tone_dbfs(bits, ripple_bin - SIGNAL_BIN),
                                          tone_dbfs(bits, ripple_bin + SIGNAL_BIN))
    figures['model_cpu_s'] = child_cpu() - start
    return figures



if __name__ == '__main__':
    sys.exit(command.main('model', measure))
