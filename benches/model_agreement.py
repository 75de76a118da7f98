#!/usr/bin/env python3
"""Bitstream mean of the transistor modulator against the model fitted at the same corner."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / 'tools'))

import command  # noqa: E402
from bitstream_mean import CYCLES, FIRST_CYCLE, read_wrdata, sample_bits  # noqa: E402
from loopgain import BenchError, run_ngspice  # noqa: E402
from model_bench import compile_model, fit, run_model  # noqa: E402

DECK = ROOT / 'benches' / 'modulator_dc.sp'


def transistor_deck(header, netlist, folder, dcin):
    """The whole-modulator bench at this DC input, with the corner's models and cells."""
    title, body = DECK.read_text().split('\n', 1)
    body, count = re.subn(r'^\.param dcin=.*$', f'.param dcin={dcin}', body, flags=re.M)
    if count != 1:
        raise BenchError(f'{DECK.name} holds no single .param dcin line')
    body = re.sub(r'^\.include (analog/\S+)', lambda m: f'.include {ROOT / m.group(1)}', body, flags=re.M)
    deck = folder / 'modulator.sp'
    deck.write_text('\n'.join([title, f'.include {header}', f'.include {netlist}', body]))
    return deck


def measure(header, netlist, folder, dcin, vdd):
    # Both runs hold vdd steady, so the ripple pair, whose terms act only on a ripple, is left out.
    fit_file, figures = fit(header, netlist, folder, ripple=False)

    # TRANSISTORS
    _, cpu = run_ngspice(transistor_deck(header, netlist, folder, dcin), folder)
    time, value = read_wrdata(folder / 'dout.txt')
    transistor = float(sample_bits(time, value, vdd).mean())

    # MODEL
    # Cycle n of the model is the decision that the transistors hold from ph2 of cycle n.
    binary = compile_model(folder)
    bits = run_model(binary, fit_file, folder / 'model_dc.txt', cycles=FIRST_CYCLE + CYCLES, dc=dcin)
    model = float(bits[FIRST_CYCLE:FIRST_CYCLE + CYCLES].mean())

    figures.update({'transistor_mean': transistor, 'model_mean': model,
                    'mean_gap': abs(model - transistor), 'transistor_cpu_s': cpu})
    return figures



if __name__ == '__main__':
    sys.exit(command.main('model_agreement', measure, 'DCIN', 'VDD'))
