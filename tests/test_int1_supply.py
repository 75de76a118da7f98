import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / 'benches'))

import int1_supply  # noqa: E402
from loopgain import BenchError  # noqa: E402


def cells():
    return '\n'.join((ROOT / 'analog' / f'{cell}.spice').read_text()
                     for cell in ('anosdm_ota1', 'anosdm_ota2', 'anosdm_comparator'))


def deck(rail):
    pair = int1_supply.RipplePair(cells(), rail)
    return pair.ripple_deck('header.spice', 'cells.spice')


def element(lines, name):
    found = [line.split() for line in lines if line.split()[:1] == [name]]
    assert len(found) == 1, name
    return found[0]


@pytest.mark.parametrize('rail, quiet', [('vdd', 'vgnd'), ('vss', 'vsup')])
def test_ac_source_on_one_rail(rail, quiet):
    lines = deck(rail)
    loud = 'vsup' if rail == 'vdd' else 'vgnd'
    assert element(lines, loud)[-2:] == ['ac', '1']
    assert 'ac' not in element(lines, quiet)


def test_chip_on_its_own_ground():
    lines = deck('vss')
    for name in ('xint1', 'xint2', 'xcmp', 'xbias'):
        assert element(lines, name)[2] == 'vss', name
    assert element(lines, 'vgnd')[1:3] == ['vss', '0']
    # the references stay on the board's ground
    assert element(lines, 'vrp')[2] == '0'


def test_held_clocks_follow_the_rails():
    lines = deck('vdd')
    assert element(lines, 'vph2')[2] == 'vdd'
    assert element(lines, 'vph2b')[2] == 'vss'
    assert element(lines, 'vph1')[2] == 'vss'
    assert element(lines, 'vph1b')[2] == 'vdd'


def test_every_frequency_is_echoed():
    text = '\n'.join(deck('vdd'))
    for tag in int1_supply.FREQUENCIES:
        assert f'echo "dm_vdd_{tag} = $&error"' in text


def test_missing_figure_fails():
    with pytest.raises(BenchError):
        int1_supply.echoed('dm_vdd_30khz = 1e-7\n', 'dm_vss_30khz')


def operating_point(**moved):
    levels = {'x1p': 0.8, 'x1n': 0.8, 'x2p': 0.8, 'x2n': 0.8, 'vcm': 0.8, 'vci': 0.9, 'vcl': 0.5, 'vb01': 1.0}
    levels.update(moved)
    return '\n'.join(f'v({node}) = {value}' for node, value in levels.items())


def test_levels_at_their_taps_pass():
    int1_supply.check_levels(operating_point(), 'deck')


@pytest.mark.parametrize('moved', [{'vci': 0.8}, {'x1p': 1.0, 'x1n': 1.0}, {'vb01': 0.9}])
def test_a_level_off_its_tap_fails(moved):
    with pytest.raises(BenchError):
        int1_supply.check_levels(operating_point(**moved), 'deck')


def test_a_missing_level_fails():
    with pytest.raises(BenchError):
        int1_supply.check_levels(operating_point().replace('v(vcl) = 0.5', ''), 'deck')
