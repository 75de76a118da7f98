#!/usr/bin/env python3
"""Differential error at the first integrator's summing nodes per volt of ripple on vdd and on vss."""

import sys
from pathlib import Path

import command
from fit_smallsignal import echoed, write_deck
from loopgain import REFERENCES, BenchError, HeldPair, Setup, printed_values, run_ngspice

FREQUENCIES = {'30khz': 30e3, '300khz': 300e3, '1mhz': 1e6, '2p5mhz': 2.5e6}
RAILS = ('vdd', 'vss')
# levels that the bias block gives at the operating point, and the tolerance that shows it started
LEVELS = {'vcm': 0.8, 'vci': 0.9, 'vcl': 0.5, 'vb01': 1.0}
LEVEL_TOLERANCE = 0.05


class RipplePair(HeldPair):
    """Both integrators held in ph2 on a chip ground vss of their own, with the AC source on one rail.

    The references, the fixtures and the input stay on the board's ground, so ripple on vss moves the
    chip against them as ground bounce and substrate noise do. Held clock lines sit on the rail that
    the clock generator would drive them from.
    """

    def __init__(self, netlist_text, rail):
        # The probed copy of the cells that HeldPair makes goes unused; its fixtures and paths are wanted.
        super().__init__(Setup('anosdm_int1', kick_amps=0.0), netlist_text)
        self.rail = rail

    def supplies(self):
        on_vdd, on_vss = ('ac 1', '') if self.rail == 'vdd' else ('', 'ac 1')
        return [
            '* SUPPLY NETWORK',
            f'vsup vsup 0 dc {{vdd}} {on_vdd}',
            'rsup vsup vs1 0.5',
            'lsup vs1 vdd 1n',
            'cdec vdd vss 2n',
            f'vgnd vss 0 dc 0 {on_vss}',
            '',
        ] + ['* REFERENCES'] + REFERENCES + [
            '',
            '* BIAS',
            'xbias vdd vss refp refn vcm ib1 ib2 vbn2 vb01 vcl vci anosdm_bias',
            'cwvcm vcm vss 100f',
            '.param fs=5.12e6 per={1/fs}',
        ]

    def circuit(self):
        lines = []
        for line in super().circuit():
            words = line.split()
            if words and words[0].lower() in ('xint1', 'xint2', 'xcmp') and words[2] == '0':
                words[2] = 'vss'
            elif words and words[0].lower().startswith('cw') and words[-2] == '0':
                words[-2] = 'vss'
            elif words and words[0].lower() == 'vcmpclk':
                words[2] = 'vss'
            lines.append(' '.join(words))
        return lines

    def held_clocks(self, held):
        lines = []
        for line in super().held_clocks(held):
            words = line.split()
            if len(words) == 4 and words[0].lower().startswith('v'):
                words = [words[0], words[1], 'vdd' if words[3] == '{vdd}' else 'vss', '0']
            lines.append(' '.join(words))
        return lines

    def ripple_deck(self, header, netlist):
        title = f'anosdm first integrator held in ph2, ripple on {self.rail}'
        sump, sumn = self.summing['anosdm_int1']
        control = [
            '.control',
            'set num_threads=1',
            f'save v({sump}) v({sumn}) v({self.rail}) ' + ' '.join(
                f'v({node})' for node in ('x1p', 'x1n', 'x2p', 'x2n', 'vcm', 'vci', 'vcl', 'vb01')),
            'op',
            'print ' + ' '.join(f'v({node})' for node in ('x1p', 'x1n', 'x2p', 'x2n', 'vcm', 'vci',
                                                          'vcl', 'vb01')),
        ]
        for tag, frequency in FREQUENCIES.items():
            control += [
                f'ac lin 1 {frequency:g} {frequency:g}',
                f'let error = mag((v({sump})-v({sumn}))/v({self.rail}))',
                f'echo "dm_{self.rail}_{tag} = $&error"',
            ]
        control += ['.endc', '.end']
        return (self.head(title, header, netlist) + self.held_clocks('ph2') + self.fixtures()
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


def measure(header, netlist, folder):
    folder = Path(folder)
    figures = {}
    cpu = 0.0
    for rail in RAILS:
        pair = RipplePair(Path(netlist).read_text(), rail)
        deck = write_deck(folder, f'ripple_{rail}.sp', pair.ripple_deck(header, netlist))
        log, seconds = run_ngspice(deck, folder)
        cpu += seconds
        check_levels(log, deck.name)
        for tag in FREQUENCIES:
            name = f'dm_{rail}_{tag}'
            figures[name] = echoed(log, name)
    figures['cpu_s'] = cpu
    return figures


if __name__ == '__main__':
    sys.exit(command.main('int1_supply', measure))
