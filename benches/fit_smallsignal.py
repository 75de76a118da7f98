#!/usr/bin/env python3
"""Small-signal fits of the real-number model: OTA gain against swing, input noise and supply coupling."""

import cmath
import math
import re
import sys
from pathlib import Path

import command
from loopgain import REFERENCES, ROOT, BenchError, HeldPair, Setup, printed_values, run_ngspice

sys.path.insert(0, str(ROOT / 'tools'))
from noise_referral import FIGURES, read_figures, referral  # noqa: E402

NUMBER = r'([-+]?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][-+]?\d+)?)'

# SUPPLY RUNS
RIPPLE_HZ = 30e3
SUPPLY_STEP = 0.05
# Loop coefficients b = Cs2/Ci2 and c = Cd2/Ci2. An error at OTA2's summing node moves the charge of
# Cs2 and Cd2, so referred to int2's input it is multiplied by 1 + c/b.
COEFF_B = 0.625
COEFF_C = 0.5
# levels that the bias block gives at the operating point, and the tolerance that shows it started
LEVELS = {'vcm': 0.8, 'vci': 0.9, 'vcl': 0.5, 'vb01': 1.0}
LEVEL_TOLERANCE = 0.05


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

def gain_against_swing(bench, header, netlist, folder, control=()):
    deck = write_deck(folder, bench, from_bench(bench, header, netlist, control=control))
    log, cpu = run_ngspice(deck, folder)
    points = sorted((int(mv), float(value)) for mv, value in
                    re.findall(r'^gain_swing_(\d+)_db = ' + NUMBER + r'\s*$', log, flags=re.M))
    if not points:
        raise BenchError(f'{deck.name} printed no gain against swing')
    figures = {
        'swing_v': [mv / 1000 for mv, _ in points],
        'gain_db': [value for _, value in points],
        'clip_v': echoed(log, 'clip_mv') / 1000,
    }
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


# SUPPLY COUPLING

class SupplyPair(HeldPair):
    """Both integrators and the comparator held in one phase, fed by the bias block from a vdd that
    carries the AC source."""

    def __init__(self, netlist_text):
        # The probed copy of the cells that HeldPair makes goes unused; its fixtures and paths are wanted.
        super().__init__(Setup('anosdm_int1', kick_amps=0.0), netlist_text)

    def supplies(self):
        return [
            '* SUPPLY NETWORK',
            'vsup vsup 0 dc {vdd} ac 1',
            'rsup vsup vs1 0.5',
            'lsup vs1 vdd 1n',
            'cdec vdd 0 2n',
            '',
        ] + ['* REFERENCES'] + REFERENCES + [
            '',
            '* BIAS',
            'xbias vdd 0 refp refn vcm ib1 ib2 vbn2 vb01 vcl vci anosdm_bias',
            'cwvcm vcm 0 100f',
            '.param fs=5.12e6 per={1/fs}',
        ]

    def supply_deck(self, held, header, netlist):
        title = f'anosdm supply coupling with both integrators held in {held}'
        sum1p, sum1n = self.summing['anosdm_int1']
        sum2p, sum2n = self.summing['anosdm_int2']
        nodes = [sum1p, sum1n, sum2p, sum2n, 'x1p', 'x1n', 'x2p', 'x2n', 'vdd']
        control = [
            '.control',
            'set num_threads=1',
            'save ' + ' '.join(nodes + list(LEVELS)),
            'op',
            'print ' + ' '.join(f'v({node})' for node in ('x1p', 'x1n', 'x2p', 'x2n') + tuple(LEVELS)),
            f'ac lin 1 {RIPPLE_HZ:g} {RIPPLE_HZ:g}',
            'let supply = v(vdd)',
        ]
        ratios = {
            'sum1': f'(v({sum1p})-v({sum1n}))',
            'sum2': f'(v({sum2p})-v({sum2n}))',
            'cm1': '0.5*(v(x1p)+v(x1n))',
            'cm2': '0.5*(v(x2p)+v(x2n))',
        }
        for name, expression in ratios.items():
            control += [
                f'let ratio = {expression}/supply',
                'let part = real(ratio)',
                f'echo "{name}_re = $&part"',
                'let part = imag(ratio)',
                f'echo "{name}_im = $&part"',
            ]
        control += ['.endc', '.end']
        return (self.head(title, header, netlist) + self.held_clocks(held) + self.fixtures()
                + self.nodeset() + [''] + control)


def check_levels(log, deck):
    values = printed_values(log, [f'v({node})' for node in ('x1p', 'x1n', 'x2p', 'x2n') + tuple(LEVELS)])
    wrong = [f'{node} at {values[f"v({node})"]:.3f} V' for node, level in LEVELS.items()
             if abs(values[f'v({node})'] - level) > LEVEL_TOLERANCE]
    for state in ('x1', 'x2'):
        common = 0.5 * (values[f'v({state}p)'] + values[f'v({state}n)'])
        if abs(common - values['v(vcm)']) > 2 * LEVEL_TOLERANCE:
            wrong.append(f'{state} common mode at {common:.3f} V')
    if wrong:
        raise BenchError(f'{deck} has a wrong operating point: ' + ', '.join(wrong))


def supply_coupling(header, netlist, folder):
    pair = SupplyPair(Path(netlist).read_text())
    figures = {}
    cpu = 0.0
    for held in ('ph2', 'ph1'):
        deck = write_deck(folder, f'supply_{held}.sp', pair.supply_deck(held, header, netlist))
        log, seconds = run_ngspice(deck, folder)
        cpu += seconds
        check_levels(log, deck.name)
        figures[held] = {name: complex(echoed(log, f'{name}_re'), echoed(log, f'{name}_im'))
                         for name in ('sum1', 'sum2', 'cm1', 'cm2')}
    return figures, cpu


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

    # An error at a summing node acts as an input offset through the same factor as the noise does.
    coupling, seconds = supply_coupling(header, netlist, folder)
    cpu += seconds
    additive = noise['referral_factor'] * coupling['ph2']['sum1']
    figures['supply_add_v_per_v'] = abs(additive)
    figures['supply_add_phase_deg'] = math.degrees(cmath.phase(additive))
    figures['supply_add2_v_per_v'] = abs((1 + COEFF_C / COEFF_B) * coupling['ph1']['sum2'])
    figures['supply_cm1_v_per_v'] = abs(coupling['ph2']['cm1'])
    figures['supply_cm2_v_per_v'] = abs(coupling['ph1']['cm2'])

    figures['cpu_s'] = cpu
    return figures



if __name__ == '__main__':
    sys.exit(command.main('fit_smallsignal', fit))
