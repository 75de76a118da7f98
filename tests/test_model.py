import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from analysis import read_bitstream, sndr_db, tone_dbfs  # noqa: E402

sys.path.insert(0, str(ROOT / 'benches'))
import fit_smallsignal  # noqa: E402
from loopgain import BenchError  # noqa: E402

sys.path.insert(0, str(ROOT / 'tests'))
from ideal_loop import modulate  # noqa: E402

SOURCES = [ROOT / 'model' / 'anosdm_model.sv', ROOT / 'model' / 'anosdm_model_tb.sv']
IDEAL = ROOT / 'tests' / 'cases' / 'model' / 'ideal.fit'
RECORD = 65536
WARMUP = 1024


@pytest.fixture(scope='module')
def model(tmp_path_factory):
    if shutil.which('iverilog') is None or shutil.which('vvp') is None:
        pytest.fail('Icarus Verilog (iverilog, vvp) is not installed')
    folder = tmp_path_factory.mktemp('model')
    binary = folder / 'model.vvp'
    subprocess.run(['iverilog', '-g2012', '-o', str(binary)] + [str(s) for s in SOURCES], check=True)

    def run(fit_text, **plusargs):
        fit = folder / 'case.fit'
        fit.write_text(fit_text)
        out = folder / 'bits.txt'
        out.unlink(missing_ok=True)
        arguments = ['vvp', '-n', str(binary), f'+fit={fit}', f'+out={out}']
        arguments += [f'+{name}={value}' for name, value in plusargs.items()]
        result = subprocess.run(arguments, capture_output=True, text=True)
        return result, out
    return run


def with_entry(name, value):
    lines = [line for line in IDEAL.read_text().splitlines() if not line.startswith(name + ' ')]
    return '\n'.join(lines + [f'{name} {value}']) + '\n'


def tone(model, fit_text, **plusargs):
    result, out = model(fit_text, cycles=WARMUP + RECORD, record=RECORD, bin=127, **plusargs)
    assert result.returncode == 0, result.stdout + result.stderr
    return read_bitstream(out)[WARMUP:]


# IDEAL LOOP

def test_ideal_fit_gives_the_ideal_loop_bit_for_bit(model):
    bits = tone(model, IDEAL.read_text())
    u = 10 ** (-6 / 20) * np.sin(2 * np.pi * 127 * np.arange(WARMUP + RECORD) / RECORD)
    assert np.array_equal(bits, modulate(u)[WARMUP:])
    assert sndr_db(bits, 127) == pytest.approx(73.8, abs=0.1)


def test_resonator_of_the_wrong_sign_loses_nine_db(model):
    bits = tone(model, with_entry('g', -1.44e-3))
    assert 64.0 < sndr_db(bits, 127) < 65.5


def test_dc_input_sets_the_mean(model):
    for dc in (-0.5, 0.5):
        result, out = model(IDEAL.read_text(), cycles=216, dc=dc)
        assert result.returncode == 0
        assert read_bitstream(out)[16:216].mean() == pytest.approx(dc, abs=0.01)


# NON-IDEAL TERMS

def test_input_noise_lands_in_band_at_its_level(model):
    # 100 uV in band against a -6 dBFS sine (283 mV rms) is 69.0 dB alone, so with the loop's 73.8 dB
    # the SNDR must fall to about 67.6 dB; half or twice the noise power misses by more than 1 dB.
    bits = tone(model, with_entry('noise_sampling_uv', 100))
    assert sndr_db(bits, 127) == pytest.approx(67.6, abs=0.6)


def test_low_gain_leaks_the_first_integrator(model):
    # a gain of 10 leaks 4% a cycle, which lifts the in-band quantization noise by several dB
    text = IDEAL.read_text().replace('curve1 0.1 200', 'curve1 0.1 20').replace('curve1 0.75 200', 'curve1 0.75 20')
    assert sndr_db(tone(model, text), 127) < 70


def test_linear_settling_is_a_gain_error(model):
    # Incomplete linear settling scales every step alike, which a single-bit loop shrugs off.
    assert sndr_db(tone(model, with_entry('tau1_ns', 60)), 127) > 73


def test_slew_limit_distorts(model):
    # 4 V/us covers 0.36 V in the 90 ns window, less than the largest step of 0.48 V
    assert sndr_db(tone(model, with_entry('slew1_v_per_us', 4)), 127) < 60


# BAD FIT FILES

@pytest.mark.parametrize('text', [
    '\n'.join(IDEAL.read_text().splitlines()[1:]) + '\n',
    with_entry('bogus', 1),
    IDEAL.read_text().replace('g 1.44e-3', 'g x'),
    '',
])
def test_bad_fit_file_stops_the_model(model, text):
    result, out = model(text, cycles=10)
    assert result.returncode != 0 or 'FATAL' in result.stdout + result.stderr


# SUPPLY TERMS

RIPPLE_BIN = 384                     # 30 kHz in 65536 cycles at 5.12 MHz


def test_additive_supply_term_lands_at_its_level(model):
    # 0.05 V/V of 20 mV is 1 mV at the input, -58.1 dBFS against the 0.8 V reference
    text = with_entry('supply_add1_v_per_v', 0.05)
    bits = tone(model, text, ripple_mv=20, ripple_hz=30e3)
    assert tone_dbfs(bits, RIPPLE_BIN) == pytest.approx(-58.1, abs=0.5)


def test_phase_of_a_supply_term_moves_its_tone(model):
    def phase(degrees):
        text = with_entry('supply_add1_v_per_v', 0.05).replace('supply_add1_deg 0', f'supply_add1_deg {degrees}')
        bits = tone(model, text, ripple_mv=20, ripple_hz=30e3)
        return np.angle(np.fft.rfft(bits)[RIPPLE_BIN], deg=True)
    turned = (phase(90) - phase(0)) % 360
    assert turned == pytest.approx(90, abs=3)


def test_a1_modulation_puts_sidebands_on_the_signal(model):
    # 0.5 per V of 20 mV scales the -6 dBFS input by 1% at 30 kHz: sidebands of 0.25% each, -52.0 dBFS
    bits = tone(model, with_entry('supply_a1_per_v', 0.5), ripple_mv=20, ripple_hz=30e3)
    for sideband in (RIPPLE_BIN - 127, RIPPLE_BIN + 127):
        assert tone_dbfs(bits, sideband) == pytest.approx(-52.0, abs=0.5)


# NOISE SEEDS

def test_seed_replaces_the_fits_seed(model):
    text = with_entry('noise_sampling_uv', 100)
    runs = {}
    for name, seed in (('one', 1), ('two', 2), ('two_again', 2)):
        result, out = model(text, cycles=4096, bin=127, seed=seed)
        assert result.returncode == 0
        runs[name] = read_bitstream(out)
    default, out = model(text, cycles=4096, bin=127)
    assert np.array_equal(read_bitstream(out), runs['one'])
    assert np.array_equal(runs['two'], runs['two_again'])
    assert not np.array_equal(runs['one'], runs['two'])


# CLIPPING LEVEL

def test_clip_is_interpolated_where_the_gain_falls_to_the_level():
    swing = [0.6, 0.65, 0.7, 0.75, 0.8]
    gain = [90.0, 85.0, 72.0, 52.0, 30.0]
    assert fit_smallsignal.clip_level(swing, gain) == pytest.approx(0.725)


@pytest.mark.parametrize('gain', [[90.0, 85.0, 80.0], [60.0, 55.0, 50.0]])
def test_a_curve_that_never_crosses_the_level_is_an_error(gain):
    with pytest.raises(BenchError):
        fit_smallsignal.clip_level([0.6, 0.7, 0.8], gain)


def test_sweep_goes_on_from_the_grid_top():
    lines = fit_smallsignal.extension_control('ota2_ac.sp')
    top = fit_smallsignal.grid_top((ROOT / 'benches' / 'ota2_ac.sp').read_text())
    assert lines[0] == f'alterparam swing={top:g}'
    assert f'  alterparam swing={top + 0.05:g}' in lines
    assert sum(line.startswith('if gs ge 62') for line in lines) == fit_smallsignal.EXTENSION_STEPS
