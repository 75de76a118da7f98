import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / 'benches'))
import fit_transient  # noqa: E402
import model_bench  # noqa: E402
from loopgain import BenchError  # noqa: E402

CELLS = ROOT / 'tests' / 'cases' / 'ideal_integrators.spice'
HEADER = ['.temp 27', '.param vdd=1.8', '.option reltol=1e-4']

# A capacitor beside Cs1 that samples vdd in ph1 and gives its charge in ph2, as the input does:
# an input-referred coupling of 2 fF / 1 pF, read at the end of ph1, half a cycle after the fit's
# instant. Beside Cs2 one that samples vdd in ph2, at int2's input 0.5 fF / 250 fF, read as ph2
# ends, which is the fit's instant of the next cycle.
PLANTED = {
    'anosdm_int1': ['cplant t1p pl 2f', 'splant1 pl vdd ph1d vss idealsw', 'splant2 pl vcm ph2d vss idealsw'],
    'anosdm_int2': ['cplant t2p pl 0.5f', 'splant1 pl vdd ph2d vss idealsw', 'splant2 pl vcm ph1d vss idealsw'],
}
# the same capacitors on the other side, which inverts them
INVERTED = {cell: [line.replace(' t1p ', ' t1n ').replace(' t2p ', ' t2n ') for line in lines]
            for cell, lines in PLANTED.items()}
ADD1, ADD2 = 2e-3, 2e-3


def planted(sources):
    text = CELLS.read_text()
    for cell, lines in sources.items():
        assert text.count(f'.ends {cell}') == 1
        text = text.replace(f'.ends {cell}', '\n'.join(lines) + f'\n.ends {cell}')
    return text


def fitted(folder, text):
    """The transient fit's coefficients and supply terms of the ideal integrators."""
    if shutil.which('ngspice') is None:
        pytest.fail('ngspice is not installed')
    folder.mkdir()
    header = folder / 'header.spice'
    header.write_text('\n'.join(HEADER) + '\n')
    cells = folder / 'cells.spice'
    cells.write_text(text)
    # the parents are in the cells file, so none come from analog/
    _, nominal, _ = fit_transient.run_integrators(str(header), str(cells), [], folder)
    (plus, minus), _ = fit_transient.run_ripple(str(header), str(cells), [], folder)
    return nominal, fit_transient.ripple_terms(plus, minus, nominal)


@pytest.fixture(scope='module')
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp('supply')
    return {name: fitted(folder / name, text) for name, text in (
        ('quiet', CELLS.read_text()), ('planted', planted(PLANTED)), ('inverted', planted(INVERTED)))}


def phase_of_half_cycle():
    return 360 * fit_transient.ripple_hz() * fit_transient.PERIOD / 2


def angle_gap(a, b):
    return abs((a - b + 180) % 360 - 180)


# KNOWN ANSWER

def test_ideal_cells_fit_the_capacitor_ratios(runs):
    nominal, _ = runs['quiet']
    assert nominal['a1'] == pytest.approx(0.4, rel=0.01)
    assert nominal['b'] == pytest.approx(0.625, rel=0.01)
    assert nominal['c'] == pytest.approx(0.5, rel=0.01)


def test_planted_coupling_is_recovered(runs):
    _, terms = runs['planted']
    add1, add2 = terms['add1'], terms['add2']
    assert add1['magnitude'] == pytest.approx(ADD1, rel=0.1)
    assert add2['magnitude'] == pytest.approx(ADD2, rel=0.1)
    assert angle_gap(add1['phase_deg'], phase_of_half_cycle()) < 5
    assert angle_gap(add2['phase_deg'], 0) < 5
    assert add1['magnitude'] > add1['resolution'] and add2['magnitude'] > add2['resolution']
    # twice the coupling, or the opposite sign, lies outside these bounds
    assert abs(add1['magnitude'] / (2 * ADD1) - 1) > 0.3
    assert angle_gap(add1['phase_deg'] + 180, phase_of_half_cycle()) > 90


def test_inverted_plant_turns_the_phase(runs):
    _, planted_terms = runs['planted']
    _, inverted = runs['inverted']
    for term in ('add1', 'add2'):
        assert inverted[term]['magnitude'] == pytest.approx(planted_terms[term]['magnitude'], rel=0.05)
        assert angle_gap(inverted[term]['phase_deg'], planted_terms[term]['phase_deg'] + 180) < 5


def test_ideal_cells_show_no_coupling(runs):
    _, terms = runs['quiet']
    for term in fit_transient.SUPPLY_TERMS:
        assert terms[term]['magnitude'] < 1e-5, term


# GARBLED INPUT

def test_too_short_a_record_is_an_error():
    rows = np.arange(7.0)
    with pytest.raises(BenchError):
        fit_transient.project({'add': (rows, rows ** 2), 'a1': (rows ** 3, np.sin(rows))}, rows)


def test_a_wave_file_that_ends_early_is_an_error(tmp_path):
    path = tmp_path / 'short.txt'
    time = np.linspace(0, 1e-6, 50)
    np.savetxt(path, np.column_stack([np.column_stack([time, time * 0]) for _ in range(7)]))
    with pytest.raises(BenchError):
        fit_transient.Waves(path, 2e-6)
    with pytest.raises(OSError):
        fit_transient.Waves(tmp_path / 'missing.txt', 1e-6)


# FLOOR

def large(add1, add1_floor, add2, add2_floor):
    values = {}
    for term in model_bench.SUPPLY:
        values[f'supply_{term}'] = 1e-3
        values[f'supply_{term}_resolution'] = 2e-4
        values[f'supply_{term}_deg'] = 30.0
    values.update({'supply_add1': add1, 'supply_add1_resolution': add1_floor,
                   'supply_add2': add2, 'supply_add2_resolution': add2_floor})
    return values


def test_a_term_under_its_floor_enters_at_the_floor():
    entries, figures = model_bench.supply_entries(large(5e-5, 2e-4, 3e-3, 1e-4))
    assert entries['supply_add1_v_per_v'] == 2e-4
    assert figures['fit_supply_add1_resolved'] == 0
    assert entries['supply_add2_v_per_v'] == 3e-3
    assert figures['fit_supply_add2_resolved'] == 1
    assert entries['supply_add1_deg'] == 30.0
    assert figures['fit_supply_unresolved'] == 1


@pytest.mark.parametrize('floors', [(2e-4, 1e-4), (1e-4, 2e-4)])
def test_resolution_is_the_worse_integrator(floors):
    _, figures = model_bench.supply_entries(large(1e-3, floors[0], 1e-3, floors[1]))
    assert figures['supply_resolution_ppm'] == pytest.approx(200)


@pytest.mark.parametrize('sndr', [[72.4, 73.4, 72.9], [73.4, 72.9, 72.4]])
def test_model_sndr_is_the_worst_seed(sndr):
    summary = model_bench.seed_summary(sndr)
    assert summary['sndr_db'] == 72.4
    assert summary['sndr_mean_db'] == pytest.approx(72.9)
    assert summary['sndr_spread_db'] == pytest.approx(1.0)


def test_no_seed_is_an_error():
    with pytest.raises(BenchError):
        model_bench.seed_summary([])


def test_record_holds_whole_periods():
    cycles = fit_transient.RIPPLE_RECORD
    assert cycles % len(fit_transient.RIPPLE_INPUT) == 0
    periods = fit_transient.ripple_hz() * cycles * fit_transient.PERIOD
    assert periods == pytest.approx(round(periods)) and round(periods) >= 1
    assert math.isclose(phase_of_half_cycle(), 15.0, abs_tol=0.1)
