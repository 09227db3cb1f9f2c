"""DC relations of the mismatch bench."""

import numpy as np
import pytest

import mismatch_post as post

TCLK = 10e-9
TEDGE = 0.3e-9
VDD = 1.2


@pytest.fixture(autouse=True)
def ideal_typical(monkeypatch):
    monkeypatch.setitem(post.TYPICAL_R1, 1, 7500.0)
    monkeypatch.setitem(post.TYPICAL_STEP, 1, 0.8)
    monkeypatch.setitem(post.TYPICAL_MEANS, 1, (-0.5, 0.0, 0.5))


def means(vos1=0.0, comparator=0.0, r1=7500.0, one=0.8, zero=0.8):
    return post.predicted_means(vos1, 0.0, comparator, r1, one, zero, 1)[0]


def test_ota_offset_known_answer():
    # 4 mV against 0.4 V of full scale moves every level by -1 %
    assert means(vos1=4e-3) == pytest.approx([-0.51, -0.01, 0.49])
    assert post.worst_error(means(vos1=4e-3)) == pytest.approx(1.0)


def test_offset_and_asymmetry_add_with_their_signs():
    # 2 mV of offset (-0.5 %) and one dumps 1 % larger than zero dumps (-0.5 %)
    assert post.worst_error(means(vos1=2e-3, one=0.804, zero=0.796)) == pytest.approx(1.0)
    # the asymmetry returned by C_D for a negative offset cancels it
    assert post.worst_error(means(vos1=2e-3, one=0.796, zero=0.804)) == pytest.approx(0.0, abs=1e-9)


def test_gain_from_r1_and_charge():
    assert post.worst_error(means(r1=7650.0)) == pytest.approx(100 * (0.5 - 0.5 / 1.02), rel=1e-6)
    assert post.worst_error(means(one=0.816, zero=0.816)) == pytest.approx(100 * (0.5 - 0.5 / 1.02), rel=1e-6)


def test_comparator_threshold_is_divided_by_the_resonator():
    values = post.range_values(1)
    weight = values["ra_ohm"] / (values["ra_ohm"] + values["rb_ohm"])
    expected = 100 * 0.01 / weight * values["r1_ohm"] / values["rg_ohm"] / post.FULL_SCALE
    assert post.worst_error(means(comparator=0.01)) == pytest.approx(expected, rel=1e-6)
    assert expected < 0.2


def test_worst_level_in_both_orders():
    assert post.worst_error([-0.49, 0.0, 0.502]) == pytest.approx(1.0)
    assert post.worst_error([-0.502, 0.0, 0.49]) == pytest.approx(1.0)


def test_worst_error_needs_every_level():
    with pytest.raises(ValueError):
        post.worst_error([-0.5, 0.0])


def synthetic(one_step=0.81, zero_step=0.79, threshold=3e-3, clocks=20):
    """Plates charged to 0.8 V in phi1 and dumped in phi2, bits alternating."""
    time = np.linspace(0, TEDGE + clocks * TCLK, 1000 * clocks + 1)
    phase = ((time - TEDGE) % TCLK) / TCLK
    index = np.floor((time - TEDGE) / TCLK).astype(int)
    # the bit of clock k is decided at its rising edge and registered at its falling edge
    bit_of = lambda k: k % 2 == 0
    registered = np.array([bit_of(k) if p >= 0.5 else bit_of(k - 1) for k, p in zip(index, phase)])
    dumped = np.where(registered, 0.8 - one_step, 0.8 - zero_step)
    plates = np.where(phase < 0.5, 0.8, dumped)
    vsum = np.array([threshold + (0.02 if bit_of(k + 1) else -0.02) for k in index])
    return {"time": time, "v(dout)": np.where(registered, VDD, 0.0), "v(xdut.sp)": vsum / 2,
            "v(xdut.sn)": -vsum / 2, "v(xdut.xint1.xdac_a1)": plates, "v(xdut.xint1.xdac_b1)": 0 * time}


def test_dump_steps_known_answer():
    bits, steps = post.dump_steps(synthetic(), TCLK, TEDGE, VDD, 1)
    one, zero = post.state_means(bits, steps)
    assert one == pytest.approx(0.81, abs=2e-3)
    assert zero == pytest.approx(0.79, abs=2e-3)


def test_threshold_from_decisions():
    threshold, bracket = post.decision_threshold(synthetic(threshold=3e-3), TCLK, TEDGE, VDD)
    assert threshold == pytest.approx(3e-3, abs=1e-3)
    assert bracket == pytest.approx(0.04, abs=2e-3)


def test_one_sided_dumps_fail():
    with pytest.raises(ValueError):
        post.state_means([True] * 10, [0.8] * 10)


def test_missing_plate_fails():
    wave = synthetic()
    del wave["v(xdut.xint1.xdac_b1)"]
    with pytest.raises(KeyError):
        post.dump_steps(wave, TCLK, TEDGE, VDD, 1)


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
