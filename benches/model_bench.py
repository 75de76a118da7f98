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
BINS = range(113, 142, 2)            # the odd bins near 10 kHz of the datasheet's spread
RIPPLE_MV = 20.0
RIPPLE_HZ = 30e3
SEEDS = range(1, 9)                  # noise seeds of the model at the bench's bin
SOURCES = [ROOT / 'model' / 'anosdm_model.sv', ROOT / 'model' / 'anosdm_model_tb.sv']

# supply terms of the transient fit, by their names in the fit file
SUPPLY = {'add1': 'supply_add1_v_per_v', 'a1': 'supply_a1_per_v', 'dac': 'supply_dac_per_v',
          'add2': 'supply_add2_v_per_v', 'b': 'supply_b_per_v', 'c': 'supply_c_per_v'}


# FIT

def supply_entries(large):
    """Supply terms for the model and their figures.

    A term below the fit's resolution enters the model at the resolution, as the worst case, with
    the phase that the fit read.
    """
    entries, figures = {}, {}
    for term, name in SUPPLY.items():
        measured = large[f'supply_{term}']
        floor = large[f'supply_{term}_resolution']
        resolved = measured >= floor
        entries[name] = measured if resolved else floor
        entries[f'supply_{term}_deg'] = large[f'supply_{term}_deg']
        figures[f'fit_supply_{term}_measured'] = measured
        figures[f'fit_supply_{term}_floor'] = floor
        figures[f'fit_supply_{term}_resolved'] = int(resolved)
    figures['fit_supply_unresolved'] = sum(1 - figures[f'fit_supply_{term}_resolved'] for term in SUPPLY)
    figures['supply_resolution_ppm'] = 1e6 * max(large['supply_add1_resolution'],
                                                 large['supply_add2_resolution'])
    return entries, figures


def fit(header, netlist, folder, ripple=True):
    """Both sets of block runs at this corner, in the fit file's names.

    With ripple False the supply terms are not fitted and enter as zero, for runs without ripple.
    """
    small = fit_smallsignal.fit(header, netlist, folder)
    large = fit_transient.fit(header, netlist, folder, ripple=ripple)
    entries = {name: large[name] for name in (
        'a1', 'a1_dac', 'b', 'c', 'g', 'offset1', 'tau1_ns', 'slew1_v_per_us', 'window1_ns',
        'tau2_ns', 'slew2_v_per_us', 'window2_ns', 'comparator_offset_v', 'comparator_hysteresis_v')}
    if ripple:
        supply, supply_figures = supply_entries(large)
    else:
        supply = {name: 0.0 for name in SUPPLY.values()}
        supply.update({f'supply_{term}_deg': 0.0 for term in SUPPLY})
        supply_figures = {}
    entries.update(supply)
    entries.update({
        'clip1_v': small['ota1_clip_v'],
        'clip2_v': small['ota2_clip_v'],
        'noise_sampling_uv': small['noise_sampling_uv'],
        'noise_integrating_uv': small['noise_integrating_uv'],
        'noise_flicker_uv': small['noise_flicker_uv'],
        'supply_gain1_db_per_v': small['supply_gain1_db_per_v'],
        'seed': SEEDS[0],
    })
    curves = {1: list(zip(small['ota1_swing_v'], small['ota1_gain_db'])),
              2: list(zip(small['ota2_swing_v'], small['ota2_gain_db']))}
    lines = [f'{name} {value:.9g}' for name, value in entries.items()]
    for stage, points in curves.items():
        lines += [f'curve{stage} {swing:.6g} {gain:.6g}' for swing, gain in points]
    path = folder / 'model.fit'
    path.write_text('\n'.join(lines) + '\n')
    # terms that were not fitted are not printed
    figures = {f'fit_{name}': value for name, value in entries.items()
               if name != 'seed' and (ripple or name not in supply)}
    figures.update(supply_figures)
    figures['fit_noise_inband_uv'] = small['noise_inband_uv']
    if ripple:
        figures['fit_supply_scatter1'] = large['supply_scatter1']
        figures['fit_supply_scatter2'] = large['supply_scatter2']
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


def tone_record(binary, fit_file, folder, signal_bin, ripple_mv=0.0, seed=SEEDS[0]):
    name = f'bin{signal_bin}' + ('_ripple' if ripple_mv else '') + ('' if seed == SEEDS[0] else f'_seed{seed}')
    bits = run_model(binary, fit_file, folder / f'{name}.txt', cycles=WARMUP + RECORD, record=RECORD,
                     bin=signal_bin, dbfs=-6, ripple_mv=ripple_mv, ripple_hz=RIPPLE_HZ, seed=seed)
    return bits[WARMUP:]


def seed_summary(sndr):
    """The row's SNDR is the worst of the seeds; their mean and spread are printed beside it."""
    if not sndr:
        raise BenchError('no SNDR of any noise seed')
    return {'sndr_db': min(sndr), 'sndr_mean_db': sum(sndr) / len(sndr),
            'sndr_spread_db': max(sndr) - min(sndr)}


def measure(header, netlist, folder):
    fit_file, figures = fit(header, netlist, folder)
    start = child_cpu()
    binary = compile_model(folder)

    # SNDR AT THE MODEL BENCH'S BIN, WORST OF THE NOISE SEEDS
    # The spread over the other bins near 10 kHz is a datasheet sweep, made from the same fit by make
    # datasheet, since it moves no row.
    sndr = []
    for seed in SEEDS:
        bits = tone_record(binary, fit_file, folder, SIGNAL_BIN, seed=seed)
        if seed == SEEDS[0]:
            figures['spur_quiet_dbfs'] = largest_spur(bits, SIGNAL_BIN)[0]
        value = sndr_db(bits, SIGNAL_BIN)
        figures[f'sndr_seed{seed}_db'] = value
        sndr.append(value)
    figures.update(seed_summary(sndr))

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
