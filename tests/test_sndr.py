"""SNDR measurement on sines of known SNR."""

import numpy as np
import pytest

from sulcus_model.sndr import coherent_bin, sndr_db

N = 8192


def noisy_sine(snr_db, signal_bin, seed=1):
    rng = np.random.default_rng(seed)
    amplitude = 0.5
    t = np.arange(N)
    sine = amplitude * np.sin(2 * np.pi * signal_bin * t / N)
    noise_rms = amplitude / np.sqrt(2) / 10 ** (snr_db / 20)
    return sine + rng.normal(0.0, noise_rms, N)


@pytest.mark.parametrize("signal_bin, band", [(37, 1000), (901, 1000)])
def test_known_snr_in_band(signal_bin, band):
    # white noise spreads over N/2 bins, so the band holds band/(N/2) of it
    record = noisy_sine(40.0, signal_bin)
    expected = 40.0 + 10 * np.log10((N / 2) / band)
    assert sndr_db(record, signal_bin, band) == pytest.approx(expected, abs=0.5)


def test_lower_snr_reads_lower_in_both_bin_orders():
    low, high = coherent_bin(50, N, N), coherent_bin(700, N, N)
    quiet, loud = 60.0, 30.0
    assert sndr_db(noisy_sine(quiet, low), low, 1000) > sndr_db(noisy_sine(loud, high), high, 1000) + 20
    assert sndr_db(noisy_sine(quiet, high), high, 1000) > sndr_db(noisy_sine(loud, low), low, 1000) + 20


def test_truncated_record_fails():
    record = noisy_sine(40.0, 37)[:-1]
    with pytest.raises(ValueError):
        sndr_db(record, 37, 1000)


def test_signal_outside_band_fails():
    with pytest.raises(ValueError):
        sndr_db(noisy_sine(40.0, 1500), 1500, 1000)


def test_garbled_record_fails():
    record = noisy_sine(40.0, 37)
    record[10] = np.nan
    with pytest.raises(ValueError):
        sndr_db(record, 37, 1000)
