import functools
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from analysis import (AnalysisError, from_levels, largest_spur, power_spectrum,  # noqa: E402
                      read_bitstream, signal_dbfs, sndr_db, tone_dbfs)
from analysis.__main__ import main as cli_main  # noqa: E402

sys.path.insert(0, str(ROOT / 'tests'))
from ideal_loop import modulate  # noqa: E402

FS = 5.12e6
N = 65536
BAND = 512  # last in-band bin at 40 kHz
SIGNAL_BIN = 127
NOISE_BINS = (BAND - 6 + 1) - 13  # bins 6 to 512 without the signal's 13


def tone(level_dbfs, signal_bin, length=N):
    return 10 ** (level_dbfs / 20) * np.sin(2 * np.pi * signal_bin * np.arange(length) / length)


@functools.cache
def ideal_bits():
    warmup = 1000
    u = 10 ** (-6 / 20) * np.sin(2 * np.pi * SIGNAL_BIN * np.arange(N + warmup) / N)
    return modulate(u)


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "analysis", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True)


def cli_fails(capsys, *args):
    status = cli_main([str(arg) for arg in args])
    out, err = capsys.readouterr()
    return status == 1 and out == "" and len(err.strip().splitlines()) == 1


def write_bits(path, bits):
    path.write_text("".join("1\n" if bit > 0 else "0\n" for bit in bits))
    return path


# SCALE

def test_full_scale_sine_sums_to_half():
    power = power_spectrum(tone(0, SIGNAL_BIN))
    assert power[SIGNAL_BIN - 6:SIGNAL_BIN + 7].sum() == pytest.approx(0.5, rel=1e-9)
    assert signal_dbfs(tone(0, SIGNAL_BIN), SIGNAL_BIN) == pytest.approx(0.0, abs=1e-6)


def test_constant_is_its_square_in_the_dc_lobe():
    assert power_spectrum(np.full(N, -0.3))[:4].sum() == pytest.approx(0.09, rel=1e-9)


@pytest.mark.parametrize("sigma, first_seed", [(3e-3, 0), (3e-2, 16)])
def test_sndr_of_sine_in_white_noise(sigma, first_seed):
    # One record scatters by about 0.3 dB, so the noise-to-signal ratio is
    # averaged over 16 seeds, which leaves about 0.08 dB.
    signal = 10 ** (-6 / 10) / 2
    noise = NOISE_BINS * 2 * sigma ** 2 / N
    expected = 10 * math.log10(signal / noise)
    ratios = []
    for seed in range(first_seed, first_seed + 16):
        noisy = tone(-6, SIGNAL_BIN) + np.random.default_rng(seed).normal(0, sigma, N)
        ratios.append(10 ** (-sndr_db(noisy, SIGNAL_BIN) / 10))
    assert -10 * math.log10(np.mean(ratios)) == pytest.approx(expected, abs=0.3)


def test_ideal_loop_sndr():
    bits = ideal_bits()[1000:]
    assert sndr_db(bits, SIGNAL_BIN) == pytest.approx(73.8, abs=0.1)


# SPURS

def spur_case(*tones, sigma=4e-6, seed=3):
    # Noise of about -150 dBFS a bin moves a -85 dBFS spur by some 0.005 dB. It adds
    # to the spur in amplitude, so -130 dBFS a bin would already move it by 0.1 dB.
    signal = tone(-6, SIGNAL_BIN) + np.random.default_rng(seed).normal(0, sigma, N)
    for level, spur_bin in tones:
        signal += tone(level, spur_bin)
    return signal


def test_spur_level_and_frequency():
    level, frequency, spur_bin = largest_spur(spur_case((-85, 384)), SIGNAL_BIN)
    assert level == pytest.approx(-85, abs=0.1)
    assert spur_bin == 384
    assert frequency == 30e3


@pytest.mark.parametrize("low_bin, high_bin", [(200, 384), (384, 200)])
def test_larger_spur_wins_in_either_order(low_bin, high_bin):
    level, _, spur_bin = largest_spur(spur_case((-85, low_bin), (-90, high_bin)), SIGNAL_BIN)
    assert spur_bin == low_bin
    assert level == pytest.approx(-85, abs=0.1)


def test_tone_level_at_a_named_bin():
    # the -90 dBFS tone, not the larger spur, and nothing where no tone is
    signal = spur_case((-85, 200), (-90, 384))
    assert tone_dbfs(signal, 384) == pytest.approx(-90, abs=0.1)
    assert tone_dbfs(signal, 300) < -120
    with pytest.raises(AnalysisError):
        tone_dbfs(signal, N)


def test_harmonic_counts_as_spur():
    level, frequency, spur_bin = largest_spur(spur_case((-80, 3 * SIGNAL_BIN)), SIGNAL_BIN)
    assert spur_bin == 3 * SIGNAL_BIN
    assert level == pytest.approx(-80, abs=0.1)


def test_levels_are_negative_and_follow_amplitude():
    signal = spur_case((-85, 384))
    assert signal_dbfs(signal, SIGNAL_BIN) == pytest.approx(-6, abs=0.01)
    low = largest_spur(signal, SIGNAL_BIN)[0]
    high = largest_spur(spur_case((-79, 384)), SIGNAL_BIN)[0]
    assert low < 0 and high < 0
    assert high - low == pytest.approx(6, abs=0.05)


# BAND EDGES

# Bins 6 to 9 of a coherent tone on bin 6 fall in the band, and so do bins
# 509 to 512 of a tone on bin 512, in each case 0.7499 of its power.
EDGE_SHARE = 0.74988


def edge_case(edge_bin, edge_dbfs=-50, reference_dbfs=-60):
    # signal, a reference tone on bin 300 and a tone near one edge, no noise
    return tone(-6, SIGNAL_BIN) + tone(reference_dbfs, 300) + tone(edge_dbfs, edge_bin)


@pytest.mark.parametrize("edge_bin, share", [(BAND, EDGE_SHARE), (BAND + 4, 0.0),
                                             (6, EDGE_SHARE), (2, 0.0)])
def test_sndr_band_edges(edge_bin, share):
    noise = 1e-6 + share * 1e-5
    expected = 10 * math.log10(10 ** (-6 / 10) / noise)
    assert sndr_db(edge_case(edge_bin), SIGNAL_BIN) == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("edge_bin, counts", [(BAND, True), (BAND + 4, False), (6, True), (2, False)])
def test_spur_band_edges(edge_bin, counts):
    level, frequency, spur_bin = largest_spur(edge_case(edge_bin, -80, -100), SIGNAL_BIN)
    if counts:
        assert (spur_bin, frequency) == (edge_bin, edge_bin * FS / N)
        assert level == pytest.approx(-80, abs=0.1)
    else:
        assert spur_bin == 300
        assert level == pytest.approx(-100, abs=0.1)


def test_band_scales_with_length():
    # 2**14 samples put the band edge on bin 128
    signal = tone(-6, 31, 2 ** 14) + tone(-60, 100, 2 ** 14) + tone(-50, 128, 2 ** 14)
    expected = 10 * math.log10(10 ** (-6 / 10) / (1e-6 + EDGE_SHARE * 1e-5))
    assert sndr_db(signal, 31) == pytest.approx(expected, abs=0.01)


# REJECTED INPUT

@pytest.mark.parametrize("signal_bin", [11, 507, 600, -5])
def test_signal_bin_outside_band(signal_bin):
    with pytest.raises(AnalysisError):
        sndr_db(tone(-6, 127), signal_bin)
    with pytest.raises(AnalysisError):
        largest_spur(tone(-6, 127), signal_bin)


@pytest.mark.parametrize("length", [N - 1, 3 * 4096, 2048])
def test_length_not_power_of_two(length):
    with pytest.raises(AnalysisError):
        sndr_db(tone(-6, 127, length), 127)


@pytest.mark.parametrize("value", [np.nan, np.inf, -np.inf])
def test_non_finite_samples(value):
    signal = tone(-6, 127)
    signal[1000] = value
    with pytest.raises(AnalysisError):
        sndr_db(signal, 127)
    with pytest.raises(AnalysisError):
        power_spectrum(signal)


def test_from_levels():
    assert np.array_equal(from_levels([1, -1, -1]), [1.0, -1.0, -1.0])
    for levels in ([1, 0, -1], [1, 2], [1.0, -0.999], [], [[1, -1]], ["a"]):
        with pytest.raises(AnalysisError):
            from_levels(levels)


def test_read_bitstream(tmp_path):
    bits = read_bitstream(write_bits(tmp_path / "bits.txt", [1, -1, -1, 1]))
    assert np.array_equal(bits, [1.0, -1.0, -1.0, 1.0])


BAD_FILES = {
    "empty": "",
    "garbled": "1\n0\n1\x00\xff\n",
    "two": "1\n0\n2\n1\n",
    "letter": "1\nx\n",
    "blank": "1\n\n0\n",
    "spaced": "1\n 0\n",
    "signed": "1\n-1\n",
}


@pytest.mark.parametrize("name", sorted(BAD_FILES))
def test_bad_file(tmp_path, capsys, name):
    path = tmp_path / f"{name}.txt"
    path.write_bytes(BAD_FILES[name].encode("latin-1"))
    with pytest.raises(AnalysisError, match=f"{name}.txt"):
        read_bitstream(path)
    assert cli_fails(capsys, path, "--bin", 127)


def test_bad_line_is_named(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("1\n0\n2\n1\n")
    with pytest.raises(AnalysisError, match="line 3"):
        read_bitstream(path)


def test_missing_file(tmp_path):
    with pytest.raises(AnalysisError, match="absent.txt"):
        read_bitstream(tmp_path / "absent.txt")
    result = run_cli(tmp_path / "absent.txt", "--bin", 127)
    assert result.returncode == 1 and len(result.stderr.strip().splitlines()) == 1


# COMMAND LINE

def test_cli_on_ideal_loop(tmp_path):
    path = write_bits(tmp_path / "bits.txt", ideal_bits())
    result = run_cli(path, "--bin", 127, "--skip", 1000)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(figures) == {"sndr_db", "spur_dbfs", "spur_hz", "signal_dbfs"}
    assert float(figures["sndr_db"]) == pytest.approx(73.8, abs=0.1)
    assert float(figures["signal_dbfs"]) == pytest.approx(-6, abs=0.3)
    assert float(figures["spur_dbfs"]) < -80
    assert 468.75 <= float(figures["spur_hz"]) <= 40e3


@pytest.mark.parametrize("skip", [0, 999, 70000, -1])
def test_cli_rejects_bad_skip(tmp_path, capsys, skip):
    bits = np.where(np.random.default_rng(5).random(N + 1000) < 0.5, -1.0, 1.0)
    assert cli_fails(capsys, write_bits(tmp_path / "bits.txt", bits), "--bin", 127, "--skip", skip)
