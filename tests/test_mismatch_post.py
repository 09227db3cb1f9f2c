"""DC relations of the mismatch bench."""

import numpy as np
import pytest

import mismatch_post as post

TCLK = 10e-9
TEDGE = 0.3e-9
VDD = 1.2


# design charge of a dump: full scale times the clock period over twice R1
DESIGN_CHARGE = 0.4 * TCLK / (2 * 7500.0)


def errors(vos1=0.0, comparator=0.0, r1=7500.0, one=1.0, zero=1.0):
    charge, asymmetry = (one + zero) / 2 * DESIGN_CHARGE, (one - zero) / (one + zero)
    return post.predicted_means(vos1, 0.0, comparator, r1, charge, asymmetry, TCLK, 1)[0]


def test_design_values_convert_without_error():
    assert post.worst_error(errors()) == pytest.approx(0.0, abs=1e-9)


def test_ota_offset_known_answer():
    # 4 mV against 0.4 V of full scale moves every level by -1 %
    assert errors(vos1=4e-3) == pytest.approx([-0.01, -0.01, -0.01])
    assert post.worst_error(errors(vos1=4e-3)) == pytest.approx(1.0)


def test_offset_and_asymmetry_add_with_their_signs():
    # 2 mV of offset (-0.5 %) and one dumps 1 % larger than zero dumps (-0.5 %)
    assert post.worst_error(errors(vos1=2e-3, one=1.005, zero=0.995)) == pytest.approx(1.0)
    # the asymmetry returned by C_D for a negative offset cancels it
    assert post.worst_error(errors(vos1=2e-3, one=0.995, zero=1.005)) == pytest.approx(0.0, abs=1e-9)


def test_gain_from_r1_and_charge():
    assert post.worst_error(errors(r1=7650.0)) == pytest.approx(100 * (0.5 - 0.5 / 1.02), rel=1e-6)
    assert post.worst_error(errors(one=1.02, zero=1.02)) == pytest.approx(100 * (0.5 - 0.5 / 1.02), rel=1e-6)


def test_comparator_threshold_is_divided_by_the_resonator():
    values = post.range_values(1)
    weight = values["ra_ohm"] / (values["ra_ohm"] + values["rb_ohm"])
    expected = 100 * 0.01 / weight * values["r1_ohm"] / values["rg_ohm"] / post.FULL_SCALE
    assert post.worst_error(errors(comparator=0.01)) == pytest.approx(expected, rel=1e-6)
    assert expected < 0.2


def test_worst_level_in_both_orders():
    assert post.worst_error([0.01, 0.0, 0.002]) == pytest.approx(1.0)
    assert post.worst_error([-0.002, 0.0, -0.01]) == pytest.approx(1.0)


def test_worst_error_needs_every_level():
    with pytest.raises(ValueError):
        post.worst_error([0.0, 0.0])


def test_ideal_loop_reads_near_each_level():
    ideal = post.ideal_means(1)
    for mean, level in zip(ideal, post.LEVELS):
        assert abs(mean - level) < 0.005
    # the resonator's return of x2 pulls both outer levels towards zero
    assert ideal[0] > -0.5 and ideal[2] < 0.5


def synthetic(one_charge=1.01, zero_charge=0.99, threshold=3e-3, clocks=20):
    """Reference currents of a DAC recharged early in each phase 1, bits alternating.

    Each recharge draws the charge of the dump before it, as a 1 ns pulse from vrefp and into vrefn.
    """
    time = np.linspace(0, TEDGE + clocks * TCLK, 250 * clocks + 1)
    phase = ((time - TEDGE) % TCLK) / TCLK
    index = np.floor((time - TEDGE) / TCLK).astype(int)
    # the bit of clock k is decided at its rising edge and registered at its falling edge
    bit_of = lambda k: k % 2 == 0
    registered = np.array([bit_of(k) if p >= 0.5 else bit_of(k - 1) for k, p in zip(index, phase)])
    previous = np.array([bit_of(k - 1) for k in index])
    charge = np.where(previous, one_charge, zero_charge) * DESIGN_CHARGE
    pulse = (phase > 0.02) & (phase < 0.02 + 1e-9 / TCLK)
    current = np.where(pulse & (index >= 0), charge / 1e-9, 0.0)
    vsum = np.array([threshold + (0.02 if bit_of(k + 1) else -0.02) for k in index])
    return {"time": time, "v(dout)": np.where(registered, VDD, 0.0), "v(xdut.sp)": vsum / 2,
            "v(xdut.sn)": -vsum / 2, "i(vrefp_source)": -current, "i(vrefn_source)": current}


def test_dump_charges_known_answer():
    for one_charge, zero_charge in ((1.01, 0.99), (0.99, 1.01)):
        bits, charges = post.dump_charges(synthetic(one_charge, zero_charge), TCLK, TEDGE, VDD)
        one, zero = post.state_means(bits, charges)
        assert one == pytest.approx(one_charge * DESIGN_CHARGE, rel=2e-3)
        assert zero == pytest.approx(zero_charge * DESIGN_CHARGE, rel=2e-3)


def test_charge_change_moves_the_gain_term():
    level_errors, terms = post.predicted_means(0.0, 0.0, 0.0, 7500.0, 1.02 * DESIGN_CHARGE, 0.0, TCLK, 1)
    assert terms["gain_error_pct"] == pytest.approx(100 * (1 / 1.02 - 1))
    assert post.worst_error(level_errors) == pytest.approx(100 * (0.5 - 0.5 / 1.02))


def test_dump_steps_read_the_delivered_charge():
    # x1 rises by twice the dump's charge over C1 for a one, and falls by the input's charge over C1
    wave = synthetic()
    time = wave["time"]
    c1 = 4.3e-12
    clock = np.floor((time - TEDGE) / TCLK).astype(int)
    current = np.where(clock < 2, 0.0, np.where(clock < 11, 1.0, -1.0)) * 0.1 / 7500.0
    index = np.floor((time - TEDGE - 0.75 * TCLK) / TCLK).astype(int)
    bits = np.where(np.arange(25) % 2 == 0, 1.0, -1.0)
    inputs = np.where(np.arange(25) < 2, 0.0, np.where(np.arange(25) < 11, 1.0, -1.0)) * 0.1 / 7500.0 * TCLK
    moves = (2 * 1.03 * DESIGN_CHARGE * bits - inputs) / c1
    x1 = np.where(index >= 0, np.cumsum(moves)[np.clip(index, 0, 24)], 0.0)
    wave.update({"v(xdut.x1p)": 0.6 + x1 / 2, "v(xdut.x1n)": 0.6 - x1 / 2,
                 "v(xdut.x2p)": 0.6 + 0 * time, "v(xdut.x2n)": 0.6 + 0 * time,
                 "i(vsense_p)": current / 2, "i(vsense_n)": -current / 2})
    charge = post.dump_steps(wave, TCLK, TEDGE, VDD)
    assert charge == pytest.approx(1.03 * DESIGN_CHARGE, rel=1e-2)
    wave["v(dout)"] = VDD - wave["v(dout)"]
    with pytest.raises(ValueError):
        post.dump_steps(wave, TCLK, TEDGE, VDD)


def test_threshold_from_decisions():
    threshold, bracket = post.decision_threshold(synthetic(threshold=3e-3), TCLK, TEDGE, VDD)
    assert threshold == pytest.approx(3e-3, abs=1e-3)
    assert bracket == pytest.approx(0.04, abs=2e-3)


def test_one_sided_dumps_fail():
    with pytest.raises(ValueError):
        post.state_means([True] * 10, [DESIGN_CHARGE] * 10)


def test_dump_without_charge_fails():
    with pytest.raises(ValueError):
        post.state_means([True, False] * 5, [DESIGN_CHARGE, 0.0] * 5)


def test_missing_reference_current_fails():
    wave = synthetic()
    del wave["i(vrefn_source)"]
    with pytest.raises(ValueError):
        post.dump_charges(wave, TCLK, TEDGE, VDD)


def test_garbled_params_fail(tmp_path):
    path = tmp_path / "mismatch_params.txt"
    path.write_text("vos1_v 1e-3\nr1p_ohm\n")
    with pytest.raises(ValueError):
        post.read_params(path, ("vos1_v", "r1p_ohm"))


def test_clock_count_survives_rounded_tclk():
    time = np.array([0.0, TEDGE + 20 * TCLK])
    assert post.whole_clocks(time, TCLK * (1 + 2e-6), TEDGE) == 20
    assert post.whole_clocks(time, TCLK * (1 - 2e-6), TEDGE) == 20
    assert post.whole_clocks(np.array([0.0, TEDGE + 19.6 * TCLK]), TCLK, TEDGE) == 19
