#!/usr/bin/env python3
"""Conversion error of one mismatch sample from the loop's DC relations"""

import os
import sys
from pathlib import Path

from functools import lru_cache

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches.convert_post import (RECORD, STEP_PHASE, clock_steps, delivered_charge, read_params, read_wave,  # noqa: E402
                                  triangular_mean, window_charge)
from design.coefficients import design, loop_for  # noqa: E402

FULL_SCALE = 0.4
LEVELS = (-0.5, 0.0, 0.5)
RANGES = {1: "wide"}



def whole_clocks(time, tclk, tedge):
    """Clocks in the record, tolerant of the six digits that tclk is read back with."""
    return int(np.floor((time[-1] - tedge) / tclk + 1e-3))


def dump_charges(wave, tclk, tedge, vdd):
    """Charge each dump takes from the references, and its registered bit, for every dump after the first.

    What a dump takes from the plates the next phase 1 draws again from vrefp and returns to vrefn,
    so each window runs from the middle of one dump to the middle of the next and holds exactly
    one recharge. The dump switches' gates inject charge that this leaves out, so it serves the
    asymmetry between the states and not the gain.
    """
    time = wave["time"]
    clock_count = whole_clocks(time, tclk, tedge)
    if clock_count < 6:
        raise ValueError(f"record holds {clock_count} clocks, need 6 or more")
    for probe in ("i(vrefp_source)", "i(vrefn_source)", "v(dout)"):
        if probe not in wave:
            raise ValueError(f"the wave lacks {probe}")
    middles = tedge + np.arange(1, clock_count) * tclk - tclk / 4
    charges = []
    for start, stop in zip(middles[:-1], middles[1:]):
        from_refp = -window_charge(time, wave["i(vrefp_source)"], start, stop)
        into_refn = window_charge(time, wave["i(vrefn_source)"], start, stop)
        charges.append((from_refp + into_refn) / 2)
    bits = np.interp(middles[:-1], time, wave["v(dout)"]) > vdd / 2
    return bits, np.array(charges)


def dump_steps(wave, tclk, tedge, vdd):
    """Charge a dump delivers, from the first integrator's steps over every clock after the first."""
    time = wave["time"]
    if "v(dout)" not in wave:
        raise ValueError("the wave lacks v(dout)")
    edges = tedge + np.arange(1, whole_clocks(time, tclk, tedge) - 1) * tclk
    steps, input_charges, x2 = clock_steps(wave, edges + STEP_PHASE * tclk, tclk)
    bits = np.where(np.interp(edges + 0.75 * tclk, time, wave["v(dout)"]) > vdd / 2, 1.0, -1.0)
    return delivered_charge(steps, input_charges, x2, bits)


def state_means(bits, charges):
    """Mean charge of the one dumps and of the zero dumps."""
    bits = np.asarray(bits, dtype=bool)
    charges = np.asarray(charges, dtype=float)
    if bits.shape != charges.shape:
        raise ValueError("bits and charges differ in length")
    if np.sum(bits) < 2 or np.sum(~bits) < 2:
        raise ValueError(f"{np.sum(bits)} one and {np.sum(~bits)} zero dumps, need two of each")
    if np.any(charges <= 0):
        raise ValueError("a dump took no charge from the references")
    return float(np.mean(charges[bits])), float(np.mean(charges[~bits]))


def decision_threshold(wave, tclk, tedge, vdd):
    """Summing-node voltage at which the comparator turns, bracketed by its own decisions.

    The summing node is read just before each rising edge and the decision from the bit that
    the flip-flop registers on the next falling edge.
    """
    time = wave["time"]
    clocks = np.arange(1, whole_clocks(time, tclk, tedge))
    edges = tedge + clocks * tclk
    vsum = np.interp(edges - 50e-12, time, wave["v(xdut.sp)"] - wave["v(xdut.sn)"])
    bits = np.interp(edges + 0.75 * tclk, time, wave["v(dout)"]) > vdd / 2
    if np.sum(bits) < 2 or np.sum(~bits) < 2:
        raise ValueError("the comparator did not decide both ways")
    low, high = np.max(vsum[~bits]), np.min(vsum[bits])
    if low < high:
        return (low + high) / 2, high - low
    # decisions overlap: kickback or a slow decision; take the middle of the overlap
    return (low + high) / 2, low - high


@lru_cache(maxsize=None)
def range_values(wide):
    """Component values of one range from the loop design."""
    return design()["values"][RANGES[wide]]


@lru_cache(maxsize=None)
def ideal_means(wide):
    """Triangular means of the ideal loop over the convert bench's records, after its 64 settling clocks.

    The resonator returns x2 to the first integrator, so even the ideal loop reads a little below
    each level.
    """
    inputs = np.concatenate([np.full(64, LEVELS[0])] + [np.full(RECORD, level) for level in LEVELS])
    bits, _ = loop_for(range_values(wide)).run(inputs)
    return tuple(triangular_mean(bits[64 + index * RECORD : 64 + (index + 1) * RECORD])
                 for index in range(len(LEVELS)))


def predicted_means(vos1, x1, comparator, r1, charge, asymmetry, tclk, wide):
    """Error of the averaged bitstream at each level from this sample's DC terms.

    Charge balance at the first virtual grounds: the input through R1 against the DAC charge
    a dump delivers, which a one dumps into the negative side. The specified full scale sets the
    design charge of a dump, full scale times the clock period over twice R1. The asymmetry is
    half the difference of the two states' charges over their mean. The resonator carries the comparator
    threshold back to the input through x2, whose mean the comparator holds at its threshold.
    """
    values = range_values(wide)
    weight_1 = values["rb_ohm"] / (values["ra_ohm"] + values["rb_ohm"])
    weight_2 = values["ra_ohm"] / (values["ra_ohm"] + values["rb_ohm"])
    x2 = (comparator + weight_1 * x1) / weight_2
    gain = FULL_SCALE * tclk / (2 * r1 * charge)
    offset = vos1 + x2 * values["r1_ohm"] / values["rg_ohm"]
    errors = [gain * (level - offset / FULL_SCALE) - asymmetry - level for level in LEVELS]
    return errors, {"gain_error_pct": 100 * (gain - 1), "dac_asymmetry_pct": 100 * asymmetry,
                   "offset_pct": 100 * offset / FULL_SCALE}


def worst_error(errors):
    """Largest error of the levels, in percent of full scale."""
    if len(errors) != len(LEVELS):
        raise ValueError("one error a level is needed")
    return max(100 * abs(error) for error in errors)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(vdd):
        raise ValueError("SIGNOFF_VDD is not set")
    params = read_params(folder / "mismatch_params.txt", ("vos1_v", "x1_v", "r1p_ohm", "r1n_ohm", "tclk", "wide", "tedge"))
    wide = int(params["wide"])
    if wide not in RANGES:
        raise ValueError("the mismatch bench runs in the wide range only")
    wave = read_wave(folder / "mismatch_wave.txt")
    bits, charges = dump_charges(wave, params["tclk"], params["tedge"], vdd)
    one_charge, zero_charge = state_means(bits, charges)
    asymmetry = (one_charge - zero_charge) / (one_charge + zero_charge)
    charge = dump_steps(wave, params["tclk"], params["tedge"], vdd)
    comparator, bracket = decision_threshold(wave, params["tclk"], params["tedge"], vdd)
    r1 = (params["r1p_ohm"] + params["r1n_ohm"]) / 2
    errors, terms = predicted_means(params["vos1_v"], params["x1_v"], comparator, r1, charge, asymmetry,
                                   params["tclk"], wide)
    figures = {"vos1_mv": 1e3 * params["vos1_v"], "comp_offset_mv": 1e3 * comparator,
               "comp_bracket_mv": 1e3 * bracket, "r1_ohm": r1, "dac_charge_fc": 1e15 * charge,
               "held_charge_fc": 1e15 * (one_charge + zero_charge) / 2}
    figures.update(terms)
    ideal = ideal_means(wide)
    figures.update({f"mean_{index}": mean + error for index, (mean, error) in enumerate(zip(ideal, errors))})
    figures["err_pct"] = worst_error(errors)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError, KeyError) as error:
        print(f"mismatch_post: {error}", file=sys.stderr)
        sys.exit(1)
