"""Spectral measures of a modulator output."""

import numpy as np

SIGNAL_HALF_WIDTH = 3
MIN_RECORD = 1024


def _check_record(bits):
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 1:
        raise ValueError("record must be one-dimensional")
    n = bits.size
    if n < MIN_RECORD or n & (n - 1):
        raise ValueError(f"record of {n} samples: need a power of two, at least {MIN_RECORD}")
    if not np.all(np.isfinite(bits)):
        raise ValueError("record holds non-finite samples")
    return bits


def coherent_bin(frequency, fs, n):
    """Odd bin nearest to frequency, so the tone is coherent and prime to n."""
    k = int(round(frequency / fs * n))
    if k % 2 == 0:
        k += 1
    return k


def spectrum(bits):
    """Power spectrum with a Hann window, normalised so a full-scale sine reads 0 dB."""
    bits = _check_record(bits)
    n = bits.size
    window = np.hanning(n)
    power = np.abs(np.fft.rfft(bits * window)) ** 2
    return power / (np.sum(window) / 2) ** 2


def sndr_db(bits, signal_bin, band_bins):
    """SNDR over bins 1..band_bins, with the tone in signal_bin."""
    power = spectrum(bits)
    if not 1 <= band_bins < power.size:
        raise ValueError(f"band of {band_bins} bins does not fit the record")
    if not SIGNAL_HALF_WIDTH < signal_bin <= band_bins - SIGNAL_HALF_WIDTH:
        raise ValueError(f"signal bin {signal_bin} is not inside the band")
    band = power[: band_bins + 1].copy()
    band[0:2] = 0.0
    low, high = signal_bin - SIGNAL_HALF_WIDTH, signal_bin + SIGNAL_HALF_WIDTH + 1
    signal = band[low:high].sum()
    band[low:high] = 0.0
    noise = band.sum()
    if noise <= 0.0 or signal <= 0.0:
        raise ValueError("no signal or no noise in the band")
    return 10 * np.log10(signal / noise)
