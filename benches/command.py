"""Entry point shared by the command benches."""

import os
import sys
from pathlib import Path

from loopgain import BenchError


def flat(figures):
    """Lists printed as name_0, name_1, ..."""
    for name, value in figures.items():
        if isinstance(value, list):
            yield from ((f'{name}_{index}', item) for index, item in enumerate(value))
        else:
            yield name, value


def main(label, measure, *settings):
    """Run measure(header, netlist, folder, *settings) in signoff's run folder and print its figures.

    settings name further SIGNOFF_ variables, read as numbers (DCIN, VDD).
    """
    try:
        header = os.environ['SIGNOFF_HEADER']
        netlist = os.environ['SIGNOFF_NETLIST']
        folder = Path(os.environ['SIGNOFF_DIR'])
        values = [float(os.environ[f'SIGNOFF_{name}']) for name in settings]
    except KeyError as missing:
        print(f'{missing.args[0]} is not set; run this bench through signoff', file=sys.stderr)
        return 2
    try:
        figures = measure(header, netlist, folder, *values)
    except (BenchError, OSError, KeyError, ValueError) as error:
        print(f'{label}: {error}', file=sys.stderr)
        return 1
    for name, value in flat(figures):
        print(f'{name} = {value:.6g}')
    return 0
