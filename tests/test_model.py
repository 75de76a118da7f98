import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from analysis import read_bitstream, sndr_db  # noqa: E402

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
