"""Amplitude sweep and dynamic range"""

import numpy as np

from sulcus_model.sndr import MIN_RECORD, coherent_bin, sndr_db

# noise averaged over two tones, given as fractions of the band
RECORD = 16384
TONES_IN_BAND = (0.2, 0.13)
FLOOR_LEVELS = np.arange(-50.0, -14.9, 5.0)
PEAK_LEVELS = np.arange(-12.0, 0.01, 0.5)
PEAK_SMOOTHING = 5


def dynamic_range_from_sweep(floor_levels, floor_sndr, peak_levels, peak_sndr,
                             smoothing=PEAK_SMOOTHING):
    """Level at peak SNDR minus the level at 0 dB SNR, both in dBFS.

    Below the peak the in-band noise does not depend on the level, so the 0 dB level is the
    mean of level minus SNDR over the floor levels. Near overload the noise is smoothed over
    `smoothing` points of the fine peak grid before the peak is taken.
    Returns (dynamic range, peak level, 0 dB level).
    """
    floor_levels, floor_sndr, peak_levels, peak_sndr = (
        np.asarray(values, dtype=float)
        for values in (floor_levels, floor_sndr, peak_levels, peak_sndr))
    if floor_levels.shape != floor_sndr.shape or peak_levels.shape != peak_sndr.shape:
        raise ValueError("levels and SNDR values differ in length")
    if floor_levels.size < 3 or peak_levels.size < smoothing + 2:
        raise ValueError("too few levels in the sweep")
    for values in (floor_levels, floor_sndr, peak_levels, peak_sndr):
        if not np.all(np.isfinite(values)):
            raise ValueError("sweep holds non-finite values")
    if np.any(np.diff(peak_levels) <= 0) or np.ptp(np.diff(peak_levels)) > 1e-9:
        raise ValueError("peak levels must rise in equal steps")
    if floor_levels.max() >= peak_levels.min():
        raise ValueError("floor levels must lie below the peak levels")

    zero_level = float(np.mean(floor_levels - floor_sndr))

    noise = peak_levels - peak_sndr
    half = smoothing // 2
    smooth = np.convolve(noise, np.ones(smoothing) / smoothing, mode="valid")
    levels = peak_levels[half: half + smooth.size]
    index = int(np.argmax(levels - smooth))
    if index in (0, smooth.size - 1):
        raise ValueError(f"SNDR peaks at the edge of the sweep ({levels[index]:.2f} dBFS)")
    peak_level = float(levels[index])
    return peak_level - zero_level, peak_level, zero_level


def band_bins(osr, record=RECORD):
    if not np.isfinite(osr) or osr <= 1:
        raise ValueError(f"oversampling ratio {osr} is not above 1")
    return int(record / (2 * osr))


def sine_rows(osr, levels, record=RECORD, phases=1, tones=TONES_IN_BAND):
    """Input rows ordered tone, phase, level, and the signal bin of each row.

    A single phase starts every sine at zero.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size == 0 or not np.all(np.isfinite(levels)):
        raise ValueError("levels must be a non-empty list of finite dBFS values")
    if int(record) != record or record < MIN_RECORD or int(record) & (int(record) - 1):
        raise ValueError(f"record of {record} samples: need a power of two, at least {MIN_RECORD}")
    if int(phases) != phases or phases < 1:
        raise ValueError(f"{phases} phases: need a whole number, at least 1")
    if len(tones) == 0:
        raise ValueError("no tones to sweep")
    record = int(record)
    band = band_bins(osr, record)
    time = np.arange(record)
    inputs, bins = [], []
    for tone in tones:
        signal_bin = coherent_bin(tone * 0.5 / osr, 1.0, record)
        if not 0 < signal_bin < band:
            raise ValueError(f"tone at {tone} of the band lies outside it")
        for phase in range(int(phases)):
            sine = np.sin(2 * np.pi * signal_bin * time / record + 2 * np.pi * phase / phases)
            inputs += [10 ** (level / 20) * sine for level in levels]
            bins += [signal_bin] * levels.size
    return np.array(inputs), bins


def averaged_sndr(bits, bins, levels, osr, groups=1):
    """SNDR of each level with the in-band noise averaged over every row of that level.

    Rows are ordered as sine_rows gives them, one block of them a group.
    """
    levels = np.asarray(levels, dtype=float)
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 2 or bits.shape[0] != len(bins) or len(bins) % (groups * levels.size):
        raise ValueError(f"{bits.shape[0]} rows for {groups} groups of {levels.size} levels")
    band = band_bins(osr, bits.shape[1])
    sndr = np.array([sndr_db(row, signal_bin, band) for row, signal_bin in zip(bits, bins)])
    repeats = len(bins) // (groups * levels.size)
    noise = 10 ** ((np.tile(levels, groups * repeats) - sndr) / 10)
    noise = noise.reshape(groups, repeats, levels.size).mean(axis=1)
    return levels - 10 * np.log10(noise)
