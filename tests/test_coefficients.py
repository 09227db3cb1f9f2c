"""Loop coefficients and the ideal loops they stand on."""

import numpy as np
import pytest

from design import coefficients
from sulcus_model.loop import Loop, ntf_impulse, run_many, run_ntf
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


def test_batched_loops_match_one_at_a_time():
    first = Loop(0.35, 0.5, 0.005, 0.46, 0.54, 0.1)
    second = Loop(0.35, 0.6, 0.004, 0.46, 0.54, 0.12)
    u = 0.4 * np.sin(2 * np.pi * np.arange(2000) / 97)
    bits = run_many([first, second], np.array([u, 0.5 * u]))
    assert np.array_equal(bits[0], first.run(u)[0])
    assert np.array_equal(bits[1], second.run(0.5 * u)[0])
    with pytest.raises(ValueError):
        run_many([first], np.array([u, u]))


@pytest.fixture(scope="module")
def design():
    print("\ndesigning and centring the loop")
    return coefficients.design(report=print)


def test_design_fits_target_and_scales_with_range(design):
    assert design["misfit"] < 0.01
    wide, narrow = design["values"]["wide"], design["values"]["narrow"]
    assert wide["k1"] == pytest.approx(0.347, abs=0.002)
    assert narrow["c1_f"] == pytest.approx(2 * wide["c1_f"])
    assert narrow["c2_f"] == pytest.approx(2 * wide["c2_f"])
    assert narrow["c_dac_f"] == pytest.approx(2 * wide["c_dac_f"])
    assert narrow["rg_ohm"] == pytest.approx(2.25 * wide["rg_ohm"])
    assert narrow["r2_ohm"] == pytest.approx(wide["r2_ohm"])
    assert narrow["ra_ohm"] == pytest.approx(wide["ra_ohm"])
    assert wide["c_dac_f"] == pytest.approx(347e-15, rel=0.01)


def test_components_are_centred_long(design):
    # R2 C2 fs k2 and R_g C1 fs kg both give the centre, the summing pole too
    wide = design["values"]["wide"]
    centre = design["centre"]
    assert 1.05 <= centre <= 1.2
    assert wide["r2_ohm"] * wide["c2_f"] * wide["fs_hz"] * design["k2"] == pytest.approx(centre)
    assert wide["rg_ohm"] * wide["c1_f"] * wide["fs_hz"] * design["kg"] == pytest.approx(centre)
    assert wide["tau_sum_clocks"] == pytest.approx(centre * coefficients.TAU_SUM)


def test_worse_end_of_wide_range_holds_63_db(design):
    by_scale = design["dynamic_range"]["wide"]
    assert set(by_scale) == set(coefficients.RC_SCALES)
    scale, value = coefficients.worse_end(by_scale)
    print(f"worse end of the wide range: {value:.1f} dB at RC scale {scale}")
    assert value >= coefficients.DR_LIMIT_DB
    assert design["dynamic_range"]["narrow"][1.0] > by_scale[1.0] + 5


def test_plain_loop_dynamic_range_is_62_and_70_db():
    # ideal second-order 1-bit loop: 62 dB at OSR 37, about 71 dB at OSR 55.6
    k1 = 1.0 / (coefficients.R1 * coefficients.C1 * 96e6)
    weights, _ = coefficients.fit_weights(k1, 0.5, 0.0, coefficients.TAU_SUM, 0.0)
    plain = Loop(k1, 0.5, 0.0, weights[0], weights[1], coefficients.TAU_SUM)
    wide, = coefficients.dynamic_ranges([plain], 37.0)
    narrow, = coefficients.dynamic_ranges([plain], 55.6)
    assert wide == pytest.approx(62.0, abs=1.5)
    assert narrow == pytest.approx(71.0, abs=1.5)


def synthetic_sweep(floor_db=-70.0, knee=-6.0):
    # flat noise up to the knee, then rising twice as fast as the level
    floor = coefficients.FLOOR_LEVELS
    peak = coefficients.PEAK_LEVELS
    noise = np.where(peak > knee, floor_db + 2 * (peak - knee), floor_db)
    return floor, floor - floor_db, peak, peak - noise


def test_dynamic_range_of_known_sweep():
    dr, peak_level, zero_level = coefficients.dynamic_range_from_sweep(*synthetic_sweep())
    assert zero_level == pytest.approx(-70.0)
    assert peak_level == pytest.approx(-6.0, abs=0.5)
    assert dr == pytest.approx(64.0, abs=0.5)


def test_dynamic_range_follows_floor_and_knee():
    base = coefficients.dynamic_range_from_sweep(*synthetic_sweep())[0]
    quieter = coefficients.dynamic_range_from_sweep(*synthetic_sweep(floor_db=-80.0))[0]
    earlier = coefficients.dynamic_range_from_sweep(*synthetic_sweep(knee=-9.0))[0]
    assert quieter == pytest.approx(base + 10.0, abs=0.5)
    assert earlier == pytest.approx(base - 3.0, abs=0.5)


def test_garbled_sweep_fails():
    floor, floor_sndr, peak, peak_sndr = synthetic_sweep()
    broken = peak_sndr.copy()
    broken[3] = np.nan
    with pytest.raises(ValueError):
        coefficients.dynamic_range_from_sweep(floor, floor_sndr, peak, broken)
    with pytest.raises(ValueError):
        coefficients.dynamic_range_from_sweep(floor, floor_sndr[:-1], peak, peak_sndr)
    with pytest.raises(ValueError):
        coefficients.dynamic_range_from_sweep(floor, floor_sndr, peak[::-1], peak_sndr[::-1])


def test_peak_at_sweep_edge_fails():
    # noise that never rises: the SNDR keeps climbing to the last level
    floor, floor_sndr, peak, _ = synthetic_sweep()
    with pytest.raises(ValueError):
        coefficients.dynamic_range_from_sweep(floor, floor_sndr, peak, peak + 70.0)


def test_worse_end_in_both_orders():
    assert coefficients.worse_end({0.81: 63.0, 1.0: 66.0, 1.21: 64.0}) == (0.81, 63.0)
    assert coefficients.worse_end({0.81: 64.0, 1.0: 66.0, 1.21: 63.0}) == (1.21, 63.0)
    with pytest.raises(ValueError):
        coefficients.worse_end({0.81: 63.0, 1.0: 66.0})


def test_balance_point_of_known_line():
    candidates = [1.0, 1.05, 1.1, 1.15, 1.2]
    imbalance = [10 * (c - 1.12) for c in candidates]
    assert coefficients.balance_point(candidates, imbalance) == pytest.approx(1.12)
    with pytest.raises(ValueError):
        coefficients.balance_point(candidates, [-value for value in imbalance])
    with pytest.raises(ValueError):
        coefficients.balance_point(candidates, [value + 5 for value in imbalance])
    with pytest.raises(ValueError):
        coefficients.balance_point(candidates, imbalance[:-1])
