"""Spectrum, SNDR and spurs of a modulator bitstream."""

import math
from pathlib import Path

import numpy as np
from scipy.fft import rfft
from scipy.signal.windows import blackmanharris

FS = 5.12e6
BAND_HZ = 40e3
HALF_WIDTH = 6
SPUR_LOBE = 4  # main lobe of the 4-term window, in bins
FULL_SCALE_POWER = 0.5
MIN_LENGTH = 4096


class AnalysisError(ValueError):
    pass


# INPUT

def read_bitstream(path):
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise AnalysisError(f"{path}: {error.strerror or error}") from None
    lines = data.decode("ascii", errors="replace").splitlines()
    if not lines:
        raise AnalysisError(f"{path}: empty file")
    for number, line in enumerate(lines, start=1):
        if line not in ("0", "1"):
            raise AnalysisError(f"{path}: line {number}: expected 0 or 1, found {line[:20]!r}")
    return np.where(np.array(lines) == "1", 1.0, -1.0)


def from_levels(levels):
    try:
        levels = np.asarray(levels, dtype=float)
    except (TypeError, ValueError):
        raise AnalysisError("levels are not numbers") from None
    if levels.ndim != 1 or levels.size == 0:
        raise AnalysisError(f"expected a non-empty 1-D array, found shape {levels.shape}")
    wrong = np.flatnonzero(np.abs(levels) != 1)
    if wrong.size:
        raise AnalysisError(f"sample {wrong[0]} is {levels[wrong[0]]!r}, not +1 or -1")
    return levels


# SPECTRUM

def power_spectrum(signal):
    """One-sided power spectrum, Blackman-Harris window.

    Bins hold mean-square power, so the main lobe of a sine of amplitude A on an
    exact bin sums to A**2 / 2, and a full-scale sine (amplitude 1, the
    differential reference) sums to 0.5. White noise of variance s**2 puts
    2 s**2 / N in each bin.
    """
    signal = _checked(signal)
    window = blackmanharris(len(signal), sym=False)
    power = np.abs(rfft(signal * window)) ** 2 * (2 / (len(signal) * np.sum(window ** 2)))
    power[0] /= 2
    power[-1] /= 2
    return power


def _checked(signal):
    signal = np.asarray(signal, dtype=float)
    if signal.ndim != 1:
        raise AnalysisError(f"expected a 1-D signal, found shape {signal.shape}")
    length = len(signal)
    if length < MIN_LENGTH or length & (length - 1):
        raise AnalysisError(f"length {length} is not a power of two of at least {MIN_LENGTH}")
    if not np.all(np.isfinite(signal)):
        raise AnalysisError(f"{np.count_nonzero(~np.isfinite(signal))} samples are not finite")
    return signal


def _band_bin(length, fs, band_hz):
    if not 0 < band_hz <= fs / 2:
        raise AnalysisError(f"band {band_hz} Hz does not fit below fs/2 = {fs / 2} Hz")
    return math.floor(length * band_hz / fs)


def _split(bits, signal_bin, fs, band_hz, half_width):
    # Signal lobe and DC lobe must not overlap, and the signal lobe must lie in the band.
    power = power_spectrum(bits)
    band = _band_bin(len(bits), fs, band_hz)
    if not 2 * half_width <= signal_bin <= band - half_width:
        raise AnalysisError(f"signal bin {signal_bin} is not within {2 * half_width} to {band - half_width}")
    in_band = np.zeros(len(power), dtype=bool)
    in_band[half_width:band + 1] = True
    in_band[signal_bin - half_width:signal_bin + half_width + 1] = False
    signal = power[signal_bin - half_width:signal_bin + half_width + 1].sum()
    return power, signal, in_band


# FIGURES

def sndr_db(bits, signal_bin, fs=FS, band_hz=BAND_HZ, half_width=HALF_WIDTH):
    power, signal, in_band = _split(bits, signal_bin, fs, band_hz, half_width)
    noise = power[in_band].sum()
    if noise <= 0 or signal <= 0:
        raise AnalysisError("no signal or no noise in the band")
    return 10 * math.log10(signal / noise)


def signal_dbfs(bits, signal_bin, fs=FS, band_hz=BAND_HZ, half_width=HALF_WIDTH):
    _, signal, _ = _split(bits, signal_bin, fs, band_hz, half_width)
    if signal <= 0:
        raise AnalysisError("no signal")
    return 10 * math.log10(signal / FULL_SCALE_POWER)


def _lobe_dbfs(power, tone_bin):
    level = power[max(tone_bin - SPUR_LOBE, 0):tone_bin + SPUR_LOBE + 1].sum()
    if level <= 0:
        raise AnalysisError(f"no power around bin {tone_bin}")
    return 10 * math.log10(level / FULL_SCALE_POWER)


def tone_dbfs(bits, tone_bin):
    """Level of a tone on an exact bin, its main lobe summed."""
    power = power_spectrum(bits)
    if not 0 <= tone_bin < len(power):
        raise AnalysisError(f"bin {tone_bin} is outside the spectrum")
    return _lobe_dbfs(power, tone_bin)


def largest_spur(bits, signal_bin, fs=FS, band_hz=BAND_HZ, half_width=HALF_WIDTH):
    power, _, in_band = _split(bits, signal_bin, fs, band_hz, half_width)
    peak = int(np.argmax(np.where(in_band, power, -1.0)))
    return _lobe_dbfs(power, peak), peak * fs / len(bits), peak
