"""Sweep rows and the SNDR averaged over them"""

import numpy as np
import pytest

from sulcus_model.sndr import coherent_bin, sndr_db
from sulcus_model.sweep import averaged_sndr, sine_rows

N = 8192
OSR = 2.0
BAND = int(N / (2 * OSR))


def test_rows_cover_tones_phases_and_levels():
    print("checking the order and phase of the sweep rows")
    levels = np.array([-20.0, -6.0])
    inputs, bins = sine_rows(OSR, levels, record=N, phases=4, tones=(0.2, 0.13))
    assert inputs.shape == (2 * 4 * 2, N)
    first, second = (coherent_bin(tone * 0.5 / OSR, 1.0, N) for tone in (0.2, 0.13))
    assert bins == [first] * 8 + [second] * 8

    # row of tone 0, phase 1, level -6 dBFS starts a quarter turn in
    assert inputs[3, 0] == pytest.approx(10 ** (-6 / 20))
    assert np.max(np.abs(inputs[3])) == pytest.approx(10 ** (-6 / 20), rel=1e-3)
    assert inputs[0, 0] == 0.0


def noisy_rows(noise_rms, signal_bin, level_db=-6.0, seed=3):
    rng = np.random.default_rng(seed)
    sine = 10 ** (level_db / 20) * np.sin(2 * np.pi * signal_bin * np.arange(N) / N)
    return np.array([sine + rng.normal(0.0, rms, N) for rms in noise_rms])


def test_noise_is_averaged_before_the_sndr_in_both_orders():
    # rows with noise powers 1 and 9 average to 5, whichever comes first
    print("averaging two rows of unequal noise")
    signal_bin = coherent_bin(0.2 * 0.5 / OSR, 1.0, N)
    levels = np.array([-6.0])
    signal = 10 ** (-6.0 / 10) / 2
    expected = 10 * np.log10(signal / (5e-6 * BAND / (N / 2)))
    for order in ([1e-3, 3e-3], [3e-3, 1e-3]):
        rows = noisy_rows(order, signal_bin)
        both, = averaged_sndr(rows, [signal_bin] * 2, levels, OSR)[0]
        each = [sndr_db(row, signal_bin, BAND) for row in rows]
        by_hand = -6.0 - 10 * np.log10(np.mean([10 ** ((-6.0 - value) / 10) for value in each]))
        assert both == pytest.approx(by_hand, abs=1e-9)
        assert both == pytest.approx(expected, abs=0.3)


def test_groups_are_kept_apart():
    print("two groups of one level each")
    signal_bin = coherent_bin(0.2 * 0.5 / OSR, 1.0, N)
    rows = noisy_rows([1e-3, 1e-2], signal_bin)
    quiet, loud = averaged_sndr(rows, [signal_bin] * 2, np.array([-6.0]), OSR, groups=2)[:, 0]
    assert quiet - loud == pytest.approx(20.0, abs=0.5)


def test_garbled_sweep_rows_fail():
    with pytest.raises(ValueError):
        sine_rows(OSR, [-6.0, np.nan], record=N)
    with pytest.raises(ValueError):
        sine_rows(OSR, [-6.0], record=N, phases=0)
    with pytest.raises(ValueError):
        sine_rows(OSR, [-6.0], record=N - 1)
    with pytest.raises(ValueError):
        sine_rows(OSR, [-6.0], record=N, tones=(1.2,))
    with pytest.raises(ValueError):
        sine_rows(float("nan"), [-6.0], record=N)
    signal_bin = coherent_bin(0.2 * 0.5 / OSR, 1.0, N)
    with pytest.raises(ValueError):
        averaged_sndr(noisy_rows([1e-3] * 3, signal_bin), [signal_bin] * 3, np.array([-6.0, -3.0]), OSR)
    rows = noisy_rows([1e-3], signal_bin)
    rows[0, 5] = np.inf
    with pytest.raises(ValueError):
        averaged_sndr(rows, [signal_bin], np.array([-6.0]), OSR)
