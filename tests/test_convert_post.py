"""Conversion-error measurement of the convert bench."""

import numpy as np
import pytest

import convert_post as post
from sulcus_model.loop import run_ntf

TCLK = 10e-9
TCLOCK0 = 120e-9
TRAMP = 100e-9
POINTS = 8
R1_DESIGN = 7500.0
C1 = 4e-12
# design charge of a dump: full scale times the clock period over twice R1
DESIGN_CHARGE = 0.4 * TCLK / (2 * R1_DESIGN)


def bitstream(levels, start_state=0.0, clocks=post.RECORD):
    """Ideal second-order loop, one record a level, with its levels."""
    settling = np.full(64, levels[0])
    inputs = np.concatenate([settling] + [np.full(clocks, level) for level in levels])
    out = run_ntf(0.0, inputs)
    return out[64:], inputs[64:]


def synthetic(stream, flip_phase_at=None, dump_scale=1.0):
    """Waveforms as the deck writes them, for a given decision sequence.

    x1 steps in each phase 2 by the dump's charge less the input's, both over C1; dump_scale
    sets the dump's charge against the design charge, and the levels are in the full scale it sets.
    """
    bits, levels = stream
    first = 64
    total = first + bits.size + 2
    time = np.linspace(0, TCLOCK0 + total * TCLK, (round(TCLOCK0 / TCLK) + total) * POINTS + 1)
    decisions = np.zeros(total)
    decisions[first : first + bits.size] = bits > 0
    # registered at the falling edge after its rising edge
    index = np.floor((time - TCLOCK0 - 0.6 * TCLK) / TCLK).astype(int)
    valid = (index >= 0) & (index < total)
    dout = np.where(valid, decisions[np.clip(index, 0, total - 1)], 0.0)
    phase = ((time - TCLOCK0) % TCLK) > 0.55 * TCLK
    step = 2 * DESIGN_CHARGE / C1
    moves = np.zeros(total)
    moves[first : first + bits.size] = step * dump_scale * (bits - levels)
    after = np.floor((time - TCLOCK0 - 0.75 * TCLK) / TCLK).astype(int)
    x1 = 0.1 + np.where(after >= 0, np.cumsum(moves)[np.clip(after, 0, total - 1)], 0.0)
    # differential input current that carries those input charges, clock by clock
    clock = np.floor((time - TCLOCK0) / TCLK).astype(int)
    drive = np.zeros(total)
    drive[first : first + bits.size] = 2 * DESIGN_CHARGE * dump_scale * levels / TCLK
    current = np.where((clock >= 0) & (clock < total), drive[np.clip(clock, 0, total - 1)], 0.0)
    straight = np.where(phase & (dout > 0.5), 1.2, 0.0)
    crossed = np.where(phase & (dout < 0.5), 1.2, 0.0)
    if flip_phase_at is not None:
        window = (index == first + flip_phase_at) & phase
        straight[window], crossed[window] = crossed[window], straight[window]
    wave = {
        "time": time,
        "v(dout)": dout * 1.2,
        "i(vsense_p)": current / 2,
        "i(vsense_n)": -current / 2,
        "v(xdut.x1p)": 0.6 + x1 / 2,
        "v(xdut.x1n)": 0.6 - x1 / 2,
        "v(xdut.x2p)": np.full(time.size, 0.6),
        "v(xdut.x2n)": np.full(time.size, 0.6),
        "v(xdut.p2s)": straight,
        "v(xdut.p2c)": crossed,
        "v(vdd)": np.full(time.size, 1.2),
        "v(xdut.ib1)": np.full(time.size, 0.7),
        "v(xdut.ib2)": np.full(time.size, 0.7),
        "v(int1_gnp)": np.full(time.size, 0.4),
        "v(int1_gnn)": np.full(time.size, 0.4),
    }
    wave.update(dac_waves(time, R1_DESIGN))
    start = TCLOCK0 + first * TCLK
    params = {"replica_r_ohm": R1_DESIGN, "tclk": TCLK, "tclock0": TCLOCK0, "tstart": start,
              "tend": start + bits.size * TCLK, "tramp": TRAMP, "wide": 1.0}
    set_reference_charge(params, 1.0)
    return wave, params


def dac_waves(time, r1, residue=0.0):
    """p1 and the slice plates: charged to 0.8 V in phase 1, down to the residue after phase 2."""
    phase = (np.round((time - TCLOCK0) / TCLK * POINTS) % POINTS) / POINTS
    charged = (phase >= 0.1) & (phase <= 0.65)
    swing = np.where(charged, 0.8, 0.8 * residue)
    return {
        "v(xdut.p1)": np.where(phase < 0.5, 1.2, 0.0),
        "v(int1_a1)": 0.6 + swing / 2, "v(int1_b1)": 0.6 - swing / 2,
        "v(int1_a2)": 0.6 + swing / 2, "v(int1_b2)": 0.6 - swing / 2,
    }


def set_reference_charge(params, scale, residue=0.0):
    """Reference charges of the design C_D times scale, with the given residue left after each dump."""
    clocks = round((params["tend"] - params["tstart"]) / TCLK)
    charge = scale * DESIGN_CHARGE * (1 - residue)
    params["refp_c"] = -charge * clocks
    params["refn_c"] = charge * clocks


def test_triangular_mean_known_answer():
    assert post.triangular_mean(np.full(256, 0.3)) == pytest.approx(0.3)
    # weight 1, 2, 2, 1 on 1, -1, -1, 1 gives -2/6
    assert post.triangular_mean([1, -1, -1, 1]) == pytest.approx(-1 / 3)


def test_triangular_mean_short_record_fails():
    with pytest.raises(ValueError):
        post.triangular_mean([1, -1])


def test_ideal_loop_converts_within_budget():
    wave, params = synthetic(bitstream(post.INPUTS))
    figures = post.analyse(wave, params, "tt_1p20V_27C")
    assert figures["err_pct"] < 0.5
    assert figures["mean_0"] == pytest.approx(-0.5, abs=0.005)
    assert figures["mean_2"] == pytest.approx(0.5, abs=0.005)
    assert figures["phase_mismatch_clocks"] == 0
    assert figures["x1_edge_v"] == pytest.approx(0.1)


def test_swapped_bit_sign_fails():
    # dout read the wrong way up: x1 then falls for a one
    bits, levels = bitstream(post.INPUTS)
    wave, params = synthetic((bits, levels))
    wave["v(dout)"] = 1.2 - wave["v(dout)"]
    with pytest.raises(ValueError):
        post.analyse(wave, params, "tt_1p20V_27C")


def test_worst_record_is_reported_in_both_orders():
    for levels in ((-0.45, 0.0, 0.5), (-0.5, 0.0, 0.45)):
        wave, params = synthetic(bitstream(levels))
        figures = post.analyse(wave, params, "tt_1p20V_27C")
        assert figures["err_pct"] == pytest.approx(5.0, abs=0.6)


def test_design_charge_reads_the_specified_full_scale():
    wave, params = synthetic(bitstream(post.INPUTS))
    figures = post.analyse(wave, params, "tt_1p20V_27C")
    assert figures["fs_ratio"] == pytest.approx(1.0, abs=2e-3)
    assert figures["dac_charge_fc"] == pytest.approx(1e15 * DESIGN_CHARGE, rel=2e-3)
    assert figures["held_charge_fc"] == pytest.approx(1e15 * DESIGN_CHARGE, rel=2e-3)


def test_corner_full_scale_follows_r1_and_c_dac():
    # a corner whose R1 C_D is 10.25 % high reads about 0.5/1.1025 at +0.5 FS and passes
    levels = (-0.5 / 1.1025, 0.0, 0.5 / 1.1025)
    for corner_r1, corner_c in ((1.05, 1.05), (1.1025, 1.0), (1.0, 1.1025)):
        wave, params = synthetic(bitstream(levels), dump_scale=corner_c)
        params["replica_r_ohm"] = R1_DESIGN * corner_r1
        figures = post.analyse(wave, params, "ss_1p08V_85C")
        assert figures["fs_ratio"] == pytest.approx(1.1025, rel=2e-3)
        assert figures["err_pct"] < 0.5


def test_full_scale_takes_the_charge_as_delivered():
    # the reference currents see only what C_D holds; the full scale follows the dump itself
    levels = (-0.5 / 1.04, 0.0, 0.5 / 1.04)
    wave, params = synthetic(bitstream(levels), dump_scale=1.04)
    figures = post.analyse(wave, params, "ff_1p32V_m20C")
    assert figures["held_charge_fc"] == pytest.approx(1e15 * DESIGN_CHARGE, rel=2e-3)
    assert figures["fs_ratio"] == pytest.approx(1.04, rel=2e-3)
    assert figures["err_pct"] < 0.5


def test_typical_full_scale_is_fixed():
    # C_D 10 % high at typical is an error of the circuit, not a new full scale
    wave, params = synthetic(bitstream((-0.5 / 1.1, 0.0, 0.5 / 1.1)), dump_scale=1.1)
    figures = post.analyse(wave, params, "tt_1p20V_27C")
    assert figures["fs_ratio"] == pytest.approx(1.1, rel=2e-3)
    assert figures["err_pct"] > 4
    wave, params = synthetic(bitstream((-0.5 / 1.1, 0.0, 0.5 / 1.1)), dump_scale=1.1)
    assert post.analyse(wave, params, "ss_1p08V_85C")["err_pct"] < 0.5


def test_residue_leaves_the_held_charge_alone():
    # a dump that leaves 2 % on C_D takes 2 % less from the references, but C_D is unchanged
    wave, params = synthetic(bitstream(post.INPUTS))
    wave.update(dac_waves(wave["time"], R1_DESIGN, residue=0.02))
    set_reference_charge(params, 1.0, residue=0.02)
    figures = post.analyse(wave, params, "ss_1p08V_85C")
    assert figures["held_charge_fc"] == pytest.approx(1e15 * DESIGN_CHARGE, rel=2e-3)


def test_delivered_charge_fit_needs_no_c1():
    rng = np.random.default_rng(5)
    bits = rng.choice([-1.0, 1.0], 300)
    charges = np.repeat([-60e-15, 0.0, 80e-15], 100) + rng.normal(0, 1e-15, 300)
    x2 = rng.normal(0, 0.1, 300)
    for c1 in (4e-12, 4.4e-12):
        steps = (-charges - 1e-15 * x2 / 0.1 + 2 * 270e-15 * bits) / c1
        assert post.delivered_charge(steps, charges, x2, bits) == pytest.approx(270e-15)
    with pytest.raises(ValueError):
        post.delivered_charge(steps, charges, x2, -bits)
    with pytest.raises(ValueError):
        post.delivered_charge(steps[:-1], charges, x2, bits)


def test_missing_input_current_fails():
    wave, params = synthetic(bitstream(post.INPUTS))
    del wave["i(vsense_n)"]
    with pytest.raises(ValueError):
        post.analyse(wave, params, "tt_1p20V_27C")


def test_phase_mismatch_is_counted():
    wave, params = synthetic(bitstream(post.INPUTS), flip_phase_at=100)
    figures = post.analyse(wave, params, "tt_1p20V_27C")
    assert figures["phase_mismatch_clocks"] == 1


def test_garbled_params_fail(tmp_path):
    path = tmp_path / "convert_params.txt"
    path.write_text("replica_r_ohm 7500\ntclk\n")
    with pytest.raises(ValueError):
        post.read_params(path)


def test_missing_param_fails(tmp_path):
    path = tmp_path / "convert_params.txt"
    path.write_text("replica_r_ohm 7500\n")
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
        figures = post.analyse(wave, params, "tt_1p20V_27C")
        assert figures["x2_swing_v"] == pytest.approx(0.24)
        records = (time >= params["tstart"]) & (time <= params["tend"])
        assert figures["x1_swing_v"] == pytest.approx(np.max(np.abs(wave["v(xdut.x1p)"][records] - 0.6)))


def test_settle_reads_a_late_gate():
    wave, params = synthetic(bitstream(post.INPUTS))
    time = wave["time"]
    # gate 20 mV low at the first record, decaying with 100 ns
    late = 0.4 - 0.02 * np.exp(-(time - params["tstart"]) / 100e-9)
    wave["v(int1_gnn)"] = late
    figures = post.analyse(wave, params, "tt_1p20V_27C")
    assert figures["classab_settle_mv"] == pytest.approx(20 * 100e-9 / TCLK * (1 - np.exp(-TCLK / 100e-9)), rel=0.05)
    assert figures["bias_settle_mv"] == pytest.approx(0.0, abs=1e-9)


def test_settle_probe_on_a_loose_node_fails():
    wave, params = synthetic(bitstream(post.INPUTS))
    wave["v(int1_gnp)"] = np.zeros(wave["time"].size)
    with pytest.raises(ValueError, match="reads no net"):
        post.analyse(wave, params, "tt_1p20V_27C")


def test_missing_settle_probe_fails():
    wave, params = synthetic(bitstream(post.INPUTS))
    del wave["v(xdut.ib2)"]
    with pytest.raises(ValueError):
        post.analyse(wave, params, "tt_1p20V_27C")
