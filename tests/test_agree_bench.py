"""Clock sampling and error figures of the agreement bench"""

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "model"))
import agree_bench as agree  # noqa: E402
from blocks import FULL_SCALE, BlockError  # noqa: E402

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


@pytest.mark.parametrize("scale, expected", [(1.1, 10.0), (0.9, 10.0), (1.0, 0.0), (2.0, 100.0)])
def test_rms_error_pct_scaled_copies(scale, expected):
    print(f"checking the error of a copy scaled by {scale}")
    error, model, circuit = agree.rms_error_pct(scale * CIRCUIT, CIRCUIT)
    rms = math.sqrt(float(np.mean(CIRCUIT**2)))
    assert error == pytest.approx(expected, abs=1e-9)
    assert model == pytest.approx(scale * rms, rel=1e-12)
    assert circuit == pytest.approx(rms, rel=1e-12)


def test_rms_error_pct_is_a_share_of_the_circuit():
    print("checking that the error is read against the circuit, the second record")
    error, model, circuit = agree.rms_error_pct(CIRCUIT, 1.1 * CIRCUIT)
    assert error == pytest.approx(100 * 0.1 / 1.1, rel=1e-9)
    assert model < circuit


BAD_RECORDS = {
    "different lengths": (CIRCUIT[:-1], CIRCUIT),
    "too short": (CIRCUIT[:15], CIRCUIT[:15]),
    "NaN in the model": (np.r_[CIRCUIT[:-1], np.nan], CIRCUIT),
    "infinity in the circuit": (CIRCUIT, np.r_[np.inf, CIRCUIT[1:]]),
    "circuit at zero": (CIRCUIT, np.zeros(CIRCUIT.size)),
    "two-dimensional record": (CIRCUIT.reshape(2, 32), CIRCUIT),
}


@pytest.mark.parametrize("case", list(BAD_RECORDS))
def test_rms_error_pct_rejects(case):
    print(f"checking that x1 records with {case} fail")
    model, circuit = BAD_RECORDS[case]
    with pytest.raises((BlockError, ValueError)):
        agree.rms_error_pct(model, circuit)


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
