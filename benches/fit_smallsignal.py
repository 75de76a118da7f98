#!/usr/bin/env python3
"""Small-signal fits of the real-number model: OTA gain against swing, input noise and OTA1's gain step
with the supply."""

import re
import sys
from pathlib import Path

import command
from loopgain import ROOT, BenchError, run_ngspice

sys.path.insert(0, str(ROOT / 'tools'))
from noise_referral import FIGURES, read_figures, referral  # noqa: E402

NUMBER = r'([-+]?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][-+]?\d+)?)'
SUPPLY_STEP = 0.05                   # V added to vdd for OTA1's gain step

# CLIPPING
# The clip is the swing at which the gain falls to the specification's least gain. Past it the gain
# falls by tens of dB within 50 mV, so the level hardly moves the clip. The sweep goes on past the
# bench's grid in steps of 50 mV until the gain is below the level.
CLIP_GAIN_DB = 62.0
EXTENSION_STEP = 0.05                # V per side
EXTENSION_STEPS = 6


# DECK TEXT

def supply_level(header):
    found = re.search(r'^\.param\s+vdd\s*=\s*' + NUMBER + r'\s*$', Path(header).read_text(), flags=re.M | re.I)
    if not found:
        raise BenchError(f'{header} sets no .param vdd')
    return float(found.group(1))


def from_bench(name, header, netlist, options=(), control=()):
    """A bench deck with the header and netlist included, extra options, and extra control lines run
    after its own."""
    lines = (ROOT / 'benches' / name).read_text().splitlines()
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == '.endc']
    if not ends:
        raise BenchError(f'benches/{name} has no .endc')
    end = ends[-1]
    return ([lines[0], f'.include {header}', f'.include {netlist}'] + list(options)
            + lines[1:end] + list(control) + lines[end:])


def write_deck(folder, name, lines):
    deck = folder / name
    deck.write_text('\n'.join(lines) + '\n')
    return deck


def echoed(log, name):
    found = re.findall(r'^' + re.escape(name) + r'\s*=\s*' + NUMBER + r'\s*$', log, flags=re.M)
    if not found:
        raise BenchError(f'the log has no value for {name}')
    return float(found[-1])


# OTA GAIN AGAINST SWING

def extension_control(bench):
    """Gain at swings past the bench's grid until it falls below the clipping level.

    The grid's last point is measured again, since the deck's own result lies in an older plot, and
    each further step runs only while the last gain (gs) is at the level or above.
    """
    top = grid_top((ROOT / 'benches' / bench).read_text())
    measure = [
        '  reset',
        '  op',
        '  ac dec 10 1 1e3',
        '  let gain = db(mag((v(outp)-v(outn))/(v(sump)-v(sumn))))',
        '  meas ac gs find gain at=10',
    ]
    lines = [f'alterparam swing={top:g}'] + [line.strip() for line in measure]
    for step in range(1, EXTENSION_STEPS + 1):
        mv = round(1000 * (top + step * EXTENSION_STEP))
        lines += [f'if gs ge {CLIP_GAIN_DB:g}', f'  alterparam swing={mv / 1000:g}'] + measure + [
            f'  echo "gain_swing_{mv}_db = $&gs"',
            'end',
        ]
    return lines


def grid_top(text):
    """Largest swing of a bench's own sweep, in V."""
    found = re.findall(r'^\s*foreach\s+level\s+(.+)$', text, flags=re.M)
    if len(found) != 1:
        raise BenchError('the bench holds no single swing sweep')
    return max(float(value) for value in found[0].split())


def clip_level(swing, gain):
    """Swing at which the gain first falls to CLIP_GAIN_DB, interpolated in dB."""
    below = [k for k, value in enumerate(gain) if value < CLIP_GAIN_DB]
    if not below:
        raise BenchError(f'the gain stays above {CLIP_GAIN_DB:g} dB up to {swing[-1]:.3g} V')
    k = below[0]
    if k == 0:
        raise BenchError(f'the gain is below {CLIP_GAIN_DB:g} dB already at {swing[0]:.3g} V')
    share = (gain[k - 1] - CLIP_GAIN_DB) / (gain[k - 1] - gain[k])
    return swing[k - 1] + share * (swing[k] - swing[k - 1])


def gain_against_swing(bench, header, netlist, folder, control=()):
    extension = extension_control(bench)
    deck = write_deck(folder, bench, from_bench(bench, header, netlist, control=extension + list(control)))
    log, cpu = run_ngspice(deck, folder)
    points = sorted((int(mv), float(value)) for mv, value in
                    re.findall(r'^gain_swing_(\d+)_db = ' + NUMBER + r'\s*$', log, flags=re.M))
    if not points:
        raise BenchError(f'{deck.name} printed no gain against swing')
    swing = [mv / 1000 for mv, _ in points]
    gain = [value for _, value in points]
    figures = {'swing_v': swing, 'gain_db': gain, 'clip_v': clip_level(swing, gain)}
    return figures, log, cpu


def supply_step_control(vdd):
    """OTA1's DC gain with no swing at vdd and 50 mV above it."""
    lines = ['alterparam swing=0']
    for tag, level in (('low', vdd), ('high', vdd + SUPPLY_STEP)):
        lines += [
            f'alterparam vdd={level:.6g}',
            'reset',
            'op',
            'ac lin 1 10 10',
            'let gain = db(mag((v(outp)-v(outn))/(v(sump)-v(sumn))))',
            'let step_gain = gain',
            f'echo "gain_{tag}_vdd_db = $&step_gain"',
        ]
    return lines


# INPUT NOISE

def input_noise(header, netlist, folder):
    # The default solver is Sparse; it is named because KLU breaks .noise.
    deck = write_deck(folder, 'noise.sp', from_bench('noise.sp', header, netlist, options=['.option sparse']))
    log, cpu = run_ngspice(deck, folder)
    figures = read_figures(log)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise BenchError(f'{deck.name} printed no {", ".join(missing)}')
    return referral(figures), cpu


# FIT

def fit(header, netlist, folder):
    folder = Path(folder)
    header, netlist = str(header), str(netlist)
    vdd = supply_level(header)
    figures = {}
    cpu = 0.0

    ota1, log, seconds = gain_against_swing('ota1_ac.sp', header, netlist, folder,
                                            control=supply_step_control(vdd))
    cpu += seconds
    for name, value in ota1.items():
        figures[f'ota1_{name}'] = value
    step = echoed(log, 'gain_high_vdd_db') - echoed(log, 'gain_low_vdd_db')
    figures['supply_gain1_db_per_v'] = step / SUPPLY_STEP

    ota2, _, seconds = gain_against_swing('ota2_ac.sp', header, netlist, folder)
    cpu += seconds
    for name, value in ota2.items():
        figures[f'ota2_{name}'] = value

    noise, seconds = input_noise(header, netlist, folder)
    cpu += seconds
    figures['noise_sampling_uv'] = noise['sampling_uvrms']
    figures['noise_integrating_uv'] = noise['integrating_uvrms']
    figures['noise_flicker_uv'] = noise['flicker_uvrms']
    figures['noise_inband_uv'] = noise['inband_uvrms']
    figures['noise_referral_factor'] = noise['referral_factor']

    figures['cpu_s'] = cpu
    return figures



if __name__ == '__main__':
    sys.exit(command.main('fit_smallsignal', fit))
