"""Clock sampling and error figures of the agreement bench"""

import math
import re
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "model"))
import agree_bench as agree  # noqa: E402
from blocks import FULL_SCALE, BlockError  # noqa: E402
from sulcus_model.model import X1, Y, Blocks, run  # noqa: E402

VDD = 1.2
TCLK = 1 / 96e6
COMMON = 0.6
FIRST_EDGE = 5e-9
EDGES = 12
OTA1_GAIN = 50.0
OTA2_GAIN = 80.0
W1, W2 = 0.462, 0.538
BITS = [1, -1, -1, 1, 1, 1, -1, 1, -1, -1, 1, 1]


def clock(time, skip=()):
    """ck high for the first half of each clock, with straight 50 ps edges."""
    level = np.zeros_like(time)
    for number in range(EDGES):
        if number in skip:
            continue
        rise = FIRST_EDGE + number * TCLK
        fall = rise + TCLK / 2
        level += np.clip(np.minimum(time - rise, fall - time) / 50e-12 + 0.5, 0, 1)
    return VDD * level


def model_x1(time):
    return 0.1 + 1.1e7 * time


def model_x2(time):
    return -0.2 + 0.7e7 * time


def modulator_wave(skip=()):
    """Node voltages from model states that change steadily, so each edge reads a known value.

    C1 runs from vgp to x1p, so x1p falls as the input rises, and OTA1 drives ox1p from
    vgn - vgp. R2 and C2 invert once more, so x2p rises with x1, and OTA2 drives ox2p from
    vg2n - vg2p. The summing network joins x1n and x2p into sp.
    """
    time = np.arange(0, FIRST_EDGE + (EDGES + 1) * TCLK, 10e-12)
    x1, x2 = FULL_SCALE * model_x1(time), FULL_SCALE * model_x2(time)
    vg1 = x1 / OTA1_GAIN
    vg2 = x2 / OTA2_GAIN
    y = W1 * x1 + W2 * x2

    # each bit is on dout from half a clock after its edge to half a clock after the next
    dout = np.zeros_like(time)
    for number, bit in enumerate(BITS):
        start = FIRST_EDGE + (number + 0.5) * TCLK
        dout[(time >= start) & (time < start + TCLK)] = VDD if bit > 0 else 0.0

    return {
        "time": time, "ck": clock(time, skip), "dout": dout,
        "x1p": COMMON - x1 / 2, "x1n": COMMON + x1 / 2,
        "vg1p": COMMON + vg1 / 2, "vg1n": COMMON - vg1 / 2,
        "x2p": COMMON + x2 / 2, "x2n": COMMON - x2 / 2,
        "vg2p": COMMON - vg2 / 2, "vg2n": COMMON + vg2 / 2,
        "sp": COMMON + y / 2, "sn": COMMON - y / 2,
    }


def record(clocks=6):
    # the sine starts a tenth of a clock after edge 3, so edge 3 still opens the record
    return {"tclk": TCLK, "tsine": FIRST_EDGE + 3.1 * TCLK, "clocks": clocks}


def test_clock_samples_known_states():
    print("checking states and bits at the clock edges of the record")
    edges, states, bits = agree.clock_samples(modulator_wave(), record(), VDD)
    expected_edges = FIRST_EDGE + np.arange(3, 10) * TCLK
    assert edges == pytest.approx(expected_edges, rel=0, abs=1e-15)

    x1, x2 = model_x1(expected_edges), model_x2(expected_edges)
    assert states.shape == (7, 5)
    assert states[:, 0] == pytest.approx(x1, rel=1e-9)
    assert states[:, 1] == pytest.approx(x1 / OTA1_GAIN, rel=1e-9)
    assert states[:, 2] == pytest.approx(x2, rel=1e-9)
    assert states[:, 3] == pytest.approx(x2 / OTA2_GAIN, rel=1e-9)
    assert states[:, 4] == pytest.approx(W1 * x1 + W2 * x2, rel=1e-9)
    assert list(bits) == BITS[3:10]


def test_clock_samples_signs_follow_the_input():
    print("checking that x1 and y rise with the input and each OTA amplifies its own error")
    _, states, _ = agree.clock_samples(modulator_wave(), record(), VDD)
    assert np.all(np.diff(states[:, 0]) > 0)
    assert np.all(np.diff(states[:, 4]) > 0)
    assert np.all(states[:, 0] * states[:, 1] > 0)
    assert np.all(states[:, 2] * states[:, 3] > 0)


@pytest.mark.parametrize("clocks, skip", [(9, ()), (6, (6,))], ids=["record too long", "missing clock"])
def test_clock_samples_rejects(clocks, skip):
    print(f"checking that {clocks} clocks with pulses {skip} left out fail")
    with pytest.raises(BlockError):
        agree.clock_samples(modulator_wave(skip), record(clocks), VDD)


def test_sine_inputs_at_mid_clock():
    print("checking the input in the middle of each clock")
    # edges half a clock before each quarter period of the sine
    params = {"tclk": TCLK, "tsine": 40e-9, "fsine": 1 / (4 * TCLK), "amplitude": 0.2}
    edges = params["tsine"] - TCLK / 2 + np.arange(6) * TCLK
    inputs = agree.sine_inputs(edges, params)
    assert inputs == pytest.approx([0.0, 0.5, 0.0, -0.5, 0.0], abs=1e-9)


def test_sine_inputs_level_and_phase():
    print("checking a -6 dBFS sine at an eighth of a period from its start")
    params = {"tclk": TCLK, "tsine": 0.0, "fsine": 1 / (8 * TCLK), "amplitude": FULL_SCALE / 2}
    edges = np.array([-TCLK / 2, TCLK / 2])
    assert agree.sine_inputs(edges, params) == pytest.approx([0.0], abs=1e-12)
    edges = np.array([TCLK / 2, 3 * TCLK / 2])
    assert agree.sine_inputs(edges, params) == pytest.approx([0.5 * math.sin(math.pi / 4)], rel=1e-12)


CIRCUIT = np.sin(2 * math.pi * np.arange(64) / 16) + 0.3
# four whole periods of the sine, so the mean square is 1/2 + 0.3^2
CIRCUIT_RMS = math.sqrt(0.5 + 0.09)


def test_rms_known_answer():
    print("checking the RMS of a sine with an offset")
    assert agree.rms(CIRCUIT) == pytest.approx(CIRCUIT_RMS, rel=1e-12)
    assert agree.rms(-2 * CIRCUIT) == pytest.approx(2 * CIRCUIT_RMS, rel=1e-12)
    assert agree.rms(list(CIRCUIT[:16])) == pytest.approx(CIRCUIT_RMS, rel=1e-12)
    assert isinstance(agree.rms(CIRCUIT), float)


BAD_RECORDS = {
    "too short": CIRCUIT[:15],
    "empty": np.array([]),
    "NaN": np.r_[CIRCUIT[:-1], np.nan],
    "infinity": np.r_[np.inf, CIRCUIT[1:]],
    "text": ["0.1"] * 15 + ["x1"],
    "None": None,
    "two-dimensional record": CIRCUIT.reshape(2, 32),
}


@pytest.mark.parametrize("case", list(BAD_RECORDS))
def test_rms_rejects(case):
    print(f"checking that an x1 record with {case} fails")
    with pytest.raises((BlockError, ValueError)):
        agree.rms(BAD_RECORDS[case])


@pytest.mark.parametrize("scale, expected", [(1.1, 10.0), (0.9, 10.0), (1.0, 0.0), (2.0, 100.0)])
def test_rms_error_pct_scaled_copies(scale, expected):
    print(f"checking the error of a copy scaled by {scale}")
    error = agree.rms_error_pct(agree.rms(scale * CIRCUIT), agree.rms(CIRCUIT))
    assert error == pytest.approx(expected, abs=1e-9)


def test_rms_error_pct_is_a_share_of_the_circuit():
    print("checking that the error is read against the circuit, the second value")
    assert agree.rms_error_pct(1.0, 1.1) == pytest.approx(100 * 0.1 / 1.1, rel=1e-12)
    assert agree.rms_error_pct(1.1, 1.0) == pytest.approx(10.0, rel=1e-12)
    assert agree.rms_error_pct(0.0, 0.25) == pytest.approx(100.0, rel=1e-12)


BAD_VALUES = {
    "NaN model": (math.nan, 0.3),
    "infinite circuit": (0.3, math.inf),
    "negative model": (-0.33, 0.3),
    "circuit at zero": (0.3, 0.0),
    "negative circuit": (0.3, -0.3),
    "records for values": (1.1 * CIRCUIT, CIRCUIT),
    "text": ("0.33", 0.3),
    "None": (0.33, None),
}


@pytest.mark.parametrize("case", list(BAD_VALUES))
def test_rms_error_pct_rejects(case):
    print(f"checking that RMS values with {case} fail")
    model, circuit = BAD_VALUES[case]
    with pytest.raises((BlockError, TypeError, ValueError)):
        agree.rms_error_pct(model, circuit)


# ---- model RMS over seeds -------------------------------------------------------------------

# near-ideal OTAs, the resonator and x2's summing weight off, so x1 alone sets each bit
TINY = Blocks(fs_hz=96e6, k1=0.3, k2=0.45, kg=0.0, w1=1.0, w2=0.0, tau_s=0.1, dac_gain=1.0,
              tau_d=0.1, pulse_start=0.5, ota1_gain=1e9, ota1_unity_hz=9.6e15, ota2_gain=1e9,
              ota2_unity_hz=9.6e15, noise_white_v2hz=0.0, noise_corner_hz=0.0, comp_offset_v=0.0,
              comp_delay_s=0.0, jitter_s=0.0, seed=1)
NOISY = replace(TINY, kg=0.004, w1=0.46, w2=0.54, noise_white_v2hz=1e-12, jitter_s=2e-12)
SINE = 0.5 * np.sin(2 * math.pi * 0.00966 * np.arange(256))


def start_state(x1):
    state = np.zeros(5)
    state[X1] = state[Y] = x1
    return state


@pytest.mark.parametrize("x1, low", [(0.1, -0.2), (0.25, -0.05)])
def test_model_rms_known_alternation(x1, low):
    # Each dump moves x1 by k1 = 0.3 against the sign of x1, so from x1 the loop alternates
    # between x1 and x1 - 0.3 at every edge.
    print(f"checking the RMS of x1 alternating between {x1} and {low}")
    mean, spread, bits = agree.model_rms(TINY, np.zeros(64), start_state(x1))
    assert mean == pytest.approx(math.sqrt((x1**2 + low**2) / 2), rel=1e-6)
    assert spread == pytest.approx(0.0, abs=1e-12)
    assert bits.shape == (agree.SEEDS, 64)
    assert np.all(bits[:, 0::2] == 1.0) and np.all(bits[:, 1::2] == -1.0)


def test_model_rms_mean_and_spread_of_seeds():
    print("checking the mean and spread of x1's RMS over four noise seeds")
    start = start_state(0.1)
    rows = [replace(NOISY, seed=seed) for seed in range(1, 5)]
    result = run(rows, np.tile(SINE, (4, 1)), start=start, states=True)
    values = np.sqrt(np.mean(result.states[:, :, X1] ** 2, axis=1))
    assert len(set(values)) == 4

    mean, spread, bits = agree.model_rms(NOISY, SINE, start, seeds=4)
    print(f"  RMS of each seed {np.round(values, 5)}, mean {mean:.5f}, spread {spread:.5f}")
    assert mean == pytest.approx(float(np.mean(values)), rel=1e-12)
    assert spread == pytest.approx(float(np.std(values)), rel=1e-9)
    assert spread > 0
    assert np.array_equal(bits, result.bits)


def test_model_rms_one_seed_is_a_single_run():
    print("checking that one seed gives the RMS of a single run with seed 1")
    start = start_state(0.1)
    single = run(replace(NOISY, seed=1), SINE, start=start, states=True)
    mean, spread, bits = agree.model_rms(replace(NOISY, seed=5), SINE, start, seeds=1)
    assert mean == pytest.approx(math.sqrt(float(np.mean(single.states[:, X1] ** 2))), rel=1e-12)
    assert spread == 0.0
    assert np.array_equal(bits[0], single.bits)


def test_model_rms_scaled_circuit():
    print("checking the model's RMS against a circuit record 1.1 times as large")
    mean, _, _ = agree.model_rms(TINY, np.zeros(64), start_state(0.1))
    circuit = agree.rms(1.1 * np.tile([0.1, -0.2], 32))
    assert agree.rms_error_pct(1.1 * mean, mean) == pytest.approx(10.0, rel=1e-9)
    assert agree.rms_error_pct(mean, circuit) == pytest.approx(100 * 0.1 / 1.1, rel=1e-6)


def broken(values, index, value):
    values = np.array(values, float)
    values.flat[index] = value
    return values


BAD_MODEL_RUNS = {
    "NaN in the input": lambda: (TINY, broken(SINE, 9, np.nan), start_state(0.1), 4),
    "start of three states": lambda: (TINY, SINE, np.zeros(3), 4),
    "NaN in the start": lambda: (TINY, SINE, broken(start_state(0.1), 2, np.nan), 4),
    "record of 15 clocks": lambda: (TINY, SINE[:15], start_state(0.1), 4),
    "no seeds": lambda: (TINY, SINE, start_state(0.1), 0),
    "negative seeds": lambda: (TINY, SINE, start_state(0.1), -2),
    "fractional seeds": lambda: (TINY, SINE, start_state(0.1), 2.5),
    "two input records": lambda: (TINY, np.tile(SINE, (2, 1)), start_state(0.1), 4),
    "figures for Blocks": lambda: ({"k1": 0.3}, SINE, start_state(0.1), 4),
}


@pytest.mark.parametrize("case", list(BAD_MODEL_RUNS))
def test_model_rms_rejects(case):
    print(f"checking that a model run with {case} fails")
    blocks, inputs, start, seeds = BAD_MODEL_RUNS[case]()
    with pytest.raises((BlockError, TypeError, ValueError)):
        agree.model_rms(blocks, inputs, start, seeds=seeds)


INT1_CELL = """.subckt sulcus_int1 vinp vinn ox1p ox1n x1p x1n vdd vss
XOTA vgn vgp ox1p ox1n vcm ib1 cmo1 cmi1 wide vdd vss sulcus_ota1
.ends sulcus_int1
"""


def agreement_deck(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* corner header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(INT1_CELL)
    return agree.deck_text(header, netlist).splitlines()


def sine_at_input(lines, side):
    """Sign of the sine on vin<side> against the DC source, traced through the deck's elements."""
    elements = {line.split()[0].lower(): line for line in lines if re.match(r"[VR]\w*\s", line, re.I)}
    sense = elements[f"vsense_{side}"].split()
    assert sense[2] == f"vin{side}" and sense[3] == "0"
    resistor = elements[f"rin{side}"].split()
    assert resistor[2] == sense[1] and resistor[3] == "25"
    source = elements[f"vsine_{side}"]
    _, plus, minus = source.split()[:3]
    dc = {f"in{side}_source"}
    assert {plus, minus} == {resistor[1]} | dc
    amplitude = re.search(r"SIN\(0 \{(-?)amplitude/2\} \{fsine\} \{tsine\}\)", source)
    assert amplitude, source
    facing = 1 if plus == resistor[1] else -1
    return facing * (-1 if amplitude.group(1) else 1)


def test_sine_sources_drive_vinp_up(tmp_path):
    print("checking that vinp rises with the sine and vinn falls")
    lines = agreement_deck(tmp_path)
    assert sine_at_input(lines, "p") == 1
    assert sine_at_input(lines, "n") == -1
    assert sum(line.startswith("Rinp ") for line in lines) == 1
    assert sum(line.startswith("Rinn ") for line in lines) == 1


@pytest.mark.parametrize("line", list(agree.SINE_SOURCES))
def test_deck_text_without_input_resistor_fails(tmp_path, monkeypatch, line):
    print(f"checking that a fixture without '{line}' fails")
    fixture = tmp_path / "fixture.spice"
    fixture.write_text(agree.FIXTURE.read_text().replace(line, "* removed"))
    monkeypatch.setattr(agree, "FIXTURE", fixture)
    with pytest.raises(BlockError):
        agreement_deck(tmp_path)


def test_previous_bit_reads_the_bit_before_the_edge():
    print("checking the bit registered before the first edge of the record")
    tclk, vdd = 1e-8, 1.2
    time = np.linspace(0, 5 * tclk, 501)
    # bit 1 registered half a clock after the edge at 1 tclk, bit 0 after the edge at 2 tclk
    dout = np.where((time > 1.5 * tclk) & (time < 2.5 * tclk), vdd, 0.0)
    wave = {"time": time, "dout": dout}
    assert agree.previous_bit(wave, 2 * tclk, tclk, vdd) == 1.0
    assert agree.previous_bit(wave, 3 * tclk, tclk, vdd) == -1.0
    with pytest.raises(KeyError):
        agree.previous_bit({"time": time}, 2 * tclk, tclk, vdd)
