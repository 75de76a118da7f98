import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import bitstream_mean as bm  # noqa: E402

PERIOD = bm.PERIOD
VDD = 1.8
SCRIPT = Path(__file__).resolve().parents[1] / "tools" / "bitstream_mean.py"


def waveform(bits, vdd=VDD, edge=0.5e-9):
    # dout changes shortly after ph2 rises in each cycle, as the comparator's latch does
    time, value = [0.0], [0.0 if bits[0] < 0 else vdd]
    for n, bit in enumerate(bits):
        change = (n + 0.55) * PERIOD
        level = vdd if bit > 0 else 0.0
        time += [change, change + edge]
        value += [value[-1], level]
    time.append((len(bits) + 1) * PERIOD)
    value.append(value[-1])
    return np.array(time), np.array(value)


def write(path, time, value):
    np.savetxt(path, np.column_stack([time, value]))


def test_known_pattern_mean():
    # three ones and a minus one repeat: mean 0.5 exactly over 200 cycles
    bits = np.tile([1, 1, 1, -1], 60)
    time, value = waveform(bits)
    sampled = bm.sample_bits(time, value, VDD)
    assert len(sampled) == 200
    assert np.mean(sampled) == pytest.approx(0.5)
    assert np.array_equal(sampled, bits[16:216])


def test_sign_follows_level():
    bits = np.tile([-1, -1, -1, 1], 60)
    time, value = waveform(bits)
    assert np.mean(bm.sample_bits(time, value, VDD)) == pytest.approx(-0.5)


def test_window_starts_at_cycle_16():
    bits = np.concatenate([np.ones(16), -np.ones(220)])
    time, value = waveform(bits)
    assert np.mean(bm.sample_bits(time, value, VDD)) == pytest.approx(-1.0)


def test_mean_error_is_absolute_in_both_orders():
    low = np.array([-1.0, 1.0] * 100)
    assert bm.mean_error(low, 0.01) == pytest.approx(0.01)
    assert bm.mean_error(low, -0.01) == pytest.approx(0.01)
    assert bm.mean_error(np.full(200, 1.0), 0.5) == pytest.approx(0.5)
    assert bm.mean_error(np.full(200, -1.0), 0.5) == pytest.approx(1.5)


def test_short_run_fails():
    time, value = waveform(np.ones(100))
    with pytest.raises(ValueError):
        bm.sample_bits(time, value, VDD)


def test_level_between_rails_fails():
    time, value = waveform(np.tile([1, -1], 120))
    value = np.full_like(value, VDD / 2)
    with pytest.raises(ValueError):
        bm.sample_bits(time, value, VDD)


def run_script(tmp_path, text, dcin="0.5"):
    (tmp_path / "dout.txt").write_text(text)
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8", "SIGNOFF_DCIN": dcin, "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, str(SCRIPT)], env=env, capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    time, value = waveform(np.tile([1, 1, 1, -1], 60))
    write(tmp_path / "dout.txt", time, value)
    result = run_script(tmp_path, (tmp_path / "dout.txt").read_text(), dcin="0.48")
    assert result.returncode == 0
    assert "dout_mean = 0.5000" in result.stdout
    assert "mean_error = 0.0200" in result.stdout


def test_script_fails_on_garbled_file(tmp_path):
    result = run_script(tmp_path, "time value\nnot numbers here\n")
    assert result.returncode != 0
    assert "mean_error" not in result.stdout


def test_script_fails_on_missing_file(tmp_path):
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8", "SIGNOFF_DCIN": "0.5", "PATH": "/usr/bin:/bin"}
    result = subprocess.run([sys.executable, str(SCRIPT)], env=env, capture_output=True, text=True)
    assert result.returncode != 0
