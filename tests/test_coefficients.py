"""Loop coefficients and the ideal loops they stand on."""

import numpy as np
import pytest

from design import coefficients
from sulcus_model.loop import Loop, ntf_impulse, run_ntf
from sulcus_model.sndr import coherent_bin, sndr_db

N = 16384
OSR = 37.0


def peak(run, levels):
    band = int(N / (2 * OSR))
    signal_bin = coherent_bin(0.5 / OSR / 5, 1.0, N)
    t = np.arange(N)
    results = []
    for level in levels:
        bits = run(10 ** (level / 20) * np.sin(2 * np.pi * signal_bin * t / N))
        results.append((sndr_db(bits, signal_bin, band), level))
    return max(results)


def test_plain_ideal_loop_peaks_near_59_db_at_minus_4_dbfs():
    best, level = peak(lambda u: run_ntf(0.0, u), [-8, -6, -5, -4, -3, -2, -1])
    assert best == pytest.approx(59.0, abs=1.5)
    assert level in (-5, -4, -3)


def test_ntf_impulse_of_plain_loop():
    # (2 z^-1 - z^-2) / (1 - z^-1)^2 = 2, 3, 4, ...
    assert np.allclose(ntf_impulse(0.0, 5), [2, 3, 4, 5, 6])


def test_plain_continuous_loop_matches_by_hand():
    # a short dump at 1/2 without the summing pole: y(n) = -k1 (w1 + w2 k2 (n - 1/2))
    loop = Loop(0.35, 0.5, 0.0, 0.6, 0.4, 1e-4, tau_d=1e-4)
    response = loop.impulse(4)
    by_hand = [-0.35 * (0.6 + 0.4 * 0.5 * (n - 0.5)) for n in range(1, 5)]
    assert np.allclose(response, by_hand, rtol=2e-3)


def test_design_fits_target_and_scales_with_range():
    result = coefficients.design()
    assert result["misfit"] < 0.01
    wide, narrow = result["values"]["wide"], result["values"]["narrow"]
    assert wide["k1"] == pytest.approx(0.347, abs=0.002)
    assert narrow["c1_f"] == pytest.approx(2 * wide["c1_f"])
    assert narrow["c_dac_f"] == pytest.approx(2 * wide["c_dac_f"])
    assert narrow["rg_ohm"] == pytest.approx(2.25 * wide["rg_ohm"])
    assert wide["c_dac_f"] == pytest.approx(347e-15, rel=0.01)
