import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def layout_script():
    spec = importlib.util.spec_from_file_location('anosdm_ota1_layout', ROOT / 'layout' / 'anosdm_ota1.py')
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


LAYOUT = layout_script()


def row_places(units, source, gate_of, length):
    return LAYOUT.row_places(units, source, gate_of, length)[3]


@pytest.mark.parametrize('units, source, gate_of, length', [
    (LAYOUT.PAIR_UNITS, 'tail', {'a1': 'sump', 'a2': 'sumn'}, 1),
    (LAYOUT.LOAD_UNITS, 'vdd', {'p1': 'pd', 'p2': 'pd'}, 1),
])
def test_drawn_rows_are_common_centroid(units, source, gate_of, length):
    LAYOUT.assert_centroid('drawn row', row_places(units, source, gate_of, length))


def test_drawn_injectors_are_common_centroid():
    places = row_places(LAYOUT.CMFB_UNITS, 'ct', {'cd': 'cms', 'a1': 'vcl', 'a2': 'vcl'}, 0.5)
    LAYOUT.assert_centroid('injectors', {net: places[net] for net in ('a1', 'a2')})
    LAYOUT.assert_centroid('sense', {'cd': places['cd']}, centre=(0.0, 0.0))


@pytest.mark.parametrize('quad, unit', [(LAYOUT.CI1_QUAD, LAYOUT.CI1_UNIT), (LAYOUT.CSH_QUAD, LAYOUT.CSH_UNIT)])
def test_drawn_quads_are_common_centroid(quad, unit):
    LAYOUT.assert_centroid('quad', LAYOUT.quad_places(quad, 0.0, 10.0, unit))


def test_a_reordered_pair_stops_the_script():
    places = row_places(['a1'] * 4 + ['a2'] * 4, 'tail', {'a1': 'sump', 'a2': 'sumn'}, 1)
    with pytest.raises(SystemExit):
        LAYOUT.assert_centroid('reordered pair', places)


def test_a_quad_on_one_side_stops_the_script():
    quad = {'upper left': 'sump', 'lower left': 'sump', 'upper right': 'sumn', 'lower right': 'sumn'}
    with pytest.raises(SystemExit):
        LAYOUT.assert_centroid('one-sided quad', LAYOUT.quad_places(quad, 0.0, 0.0, LAYOUT.CI1_UNIT))


def test_an_unequal_split_stops_the_script():
    places = row_places(['a1', 'a2', 'a2', 'a1', 'a1', 'a2', 'a2'], 'tail', {'a1': 'sump', 'a2': 'sumn'}, 1)
    with pytest.raises(SystemExit):
        LAYOUT.assert_centroid('unequal split', places)
