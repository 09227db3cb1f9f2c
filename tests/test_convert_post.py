"""Conversion-error measurement of the convert bench."""

import numpy as np
import pytest

import convert_post as post
from sulcus_model.loop import run_ntf

TCLK = 10e-9
TCLOCK0 = 120e-9
TRAMP = 100e-9
POINTS = 8


def bitstream(levels, start_state=0.0, clocks=post.RECORD):
    """Ideal second-order loop, one record a level."""
    bits = []
    settling = np.full(64, levels[0])
    inputs = np.concatenate([settling] + [np.full(clocks, level) for level in levels])
    out = run_ntf(0.0, inputs)
    return out[64:]


def synthetic(bits, flip_phase_at=None):
    """Waveforms as the deck writes them, for a given decision sequence."""
    first = 64
    total = first + bits.size + 2
    time = np.linspace(0, TCLOCK0 + total * TCLK, (int(TCLOCK0 / TCLK) + total) * POINTS + 1)
    decisions = np.zeros(total)
    decisions[first : first + bits.size] = bits > 0
    # registered at the falling edge after its rising edge
    index = np.floor((time - TCLOCK0 - 0.6 * TCLK) / TCLK).astype(int)
    valid = (index >= 0) & (index < total)
    dout = np.where(valid, decisions[np.clip(index, 0, total - 1)], 0.0)
    phase = ((time - TCLOCK0) % TCLK) > 0.55 * TCLK
    straight = np.where(phase & (dout > 0.5), 1.2, 0.0)
    crossed = np.where(phase & (dout < 0.5), 1.2, 0.0)
    if flip_phase_at is not None:
        window = (index == first + flip_phase_at) & phase
        straight[window], crossed[window] = crossed[window], straight[window]
    wave = {
        "time": time,
        "v(dout)": dout * 1.2,
        "v(xdut.x1p)": np.full(time.size, 0.65),
        "v(xdut.x1n)": np.full(time.size, 0.55),
        "v(xdut.x2p)": np.full(time.size, 0.6),
        "v(xdut.x2n)": np.full(time.size, 0.6),
        "v(xdut.p2s)": straight,
        "v(xdut.p2c)": crossed,
        "v(vdd)": np.full(time.size, 1.2),
        "v(xdut.ib1)": np.full(time.size, 0.7),
        "v(xdut.ib2)": np.full(time.size, 0.7),
        "v(xdut.xint1.xota_gnp)": np.full(time.size, 0.4),
        "v(xdut.xint1.xota_gnn)": np.full(time.size, 0.4),
    }
    params = {"replica_r_ohm": 1875.0, "replica_c_f": 347e-15, "tclk": TCLK,
              "tclock0": TCLOCK0, "tstart": TCLOCK0 + first * TCLK, "tramp": TRAMP}
    return wave, params


def test_triangular_mean_known_answer():
    assert post.triangular_mean(np.full(256, 0.3)) == pytest.approx(0.3)
    # weight 1, 2, 2, 1 on 1, -1, -1, 1 gives -2/6
    assert post.triangular_mean([1, -1, -1, 1]) == pytest.approx(-1 / 3)


def test_triangular_mean_short_record_fails():
    with pytest.raises(ValueError):
        post.triangular_mean([1, -1])


def test_ideal_loop_converts_within_budget():
    wave, params = synthetic(bitstream(post.INPUTS))
    figures = post.analyse(wave, params, "tt_1p20V_27C", 1875.0, 347e-15)
    assert figures["err_pct"] < 0.5
    assert figures["mean_0"] == pytest.approx(-0.5, abs=0.005)
    assert figures["mean_2"] == pytest.approx(0.5, abs=0.005)
    assert figures["phase_mismatch_clocks"] == 0
    assert figures["x1_edge_v"] == pytest.approx(0.1)


def test_swapped_bit_sign_fails_by_far():
    wave, params = synthetic(-bitstream(post.INPUTS))
    figures = post.analyse(wave, params, "tt_1p20V_27C", 1875.0, 347e-15)
    assert figures["err_pct"] > 90


def test_worst_record_is_reported_in_both_orders():
    for levels in ((-0.45, 0.0, 0.5), (-0.5, 0.0, 0.45)):
        wave, params = synthetic(bitstream(levels))
        figures = post.analyse(wave, params, "tt_1p20V_27C", 1875.0, 347e-15)
        assert figures["err_pct"] == pytest.approx(5.0, abs=0.6)


def test_corner_full_scale_follows_r1_and_c_dac():
    # a corner whose R1 C_D is 10 % high reads 0.5/1.1 at +0.5 FS and passes
    wave, params = synthetic(bitstream((-0.5 / 1.1, 0.0, 0.5 / 1.1)))
    params["replica_r_ohm"] = 1875.0 * 1.1
    figures = post.analyse(wave, params, "ss_1p08V_85C", 1875.0, 347e-15)
    assert figures["err_pct"] < 0.5


def test_typical_full_scale_is_fixed():
    # R1 10 % high at typical must not move the expected answer
    wave, params = synthetic(bitstream((-0.5 / 1.1, 0.0, 0.5 / 1.1)))
    params["replica_r_ohm"] = 1875.0 * 1.1
    with pytest.raises(ValueError):
        post.analyse(wave, params, "tt_1p20V_27C", 1875.0, 347e-15)


def test_phase_mismatch_is_counted():
    wave, params = synthetic(bitstream(post.INPUTS), flip_phase_at=100)
    figures = post.analyse(wave, params, "tt_1p20V_27C", 1875.0, 347e-15)
    assert figures["phase_mismatch_clocks"] == 1


def test_garbled_params_fail(tmp_path):
    path = tmp_path / "convert_params.txt"
    path.write_text("replica_r_ohm 1875\ntclk\n")
    with pytest.raises(ValueError):
        post.read_params(path)


def test_missing_param_fails(tmp_path):
    path = tmp_path / "convert_params.txt"
    path.write_text("replica_r_ohm 1875\n")
    with pytest.raises(ValueError):
        post.read_params(path)


def test_missing_wave_fails(tmp_path):
    with pytest.raises(OSError):
        post.read_wave(tmp_path / "convert_wave.txt")


def test_swing_reads_the_larger_side_in_both_orders():
    wave, params = synthetic(bitstream(post.INPUTS))
    time = wave["time"]
    inside = time > params["tstart"] + 10 * TCLK
    for first, second in (("p", "n"), ("n", "p")):
        wave[f"v(xdut.x2{first})"] = np.where(inside, 0.84, 0.6)
        wave[f"v(xdut.x2{second})"] = np.where(inside, 0.36, 0.6)
        figures = post.analyse(wave, params, "tt_1p20V_27C", 1875.0, 347e-15)
        assert figures["x2_swing_v"] == pytest.approx(0.24)
        assert figures["x1_swing_v"] == pytest.approx(0.05)


def test_settle_reads_a_late_gate():
    wave, params = synthetic(bitstream(post.INPUTS))
    time = wave["time"]
    # gate 20 mV low at the first record, decaying with 100 ns
    late = 0.4 - 0.02 * np.exp(-(time - params["tstart"]) / 100e-9)
    wave["v(xdut.xint1.xota_gnn)"] = late
    figures = post.analyse(wave, params, "tt_1p20V_27C", 1875.0, 347e-15)
    assert figures["classab_settle_mv"] == pytest.approx(20 * 100e-9 / TCLK * (1 - np.exp(-TCLK / 100e-9)), rel=0.05)
    assert figures["bias_settle_mv"] == pytest.approx(0.0, abs=1e-9)


def test_missing_settle_probe_fails():
    wave, params = synthetic(bitstream(post.INPUTS))
    del wave["v(xdut.ib2)"]
    with pytest.raises(ValueError):
        post.analyse(wave, params, "tt_1p20V_27C", 1875.0, 347e-15)
