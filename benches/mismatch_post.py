#!/usr/bin/env python3
"""Conversion error of one mismatch sample from the loop's DC relations"""

import os
import sys
from pathlib import Path

from functools import lru_cache

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches.convert_post import read_params, read_wave  # noqa: E402
from design.coefficients import design  # noqa: E402

FULL_SCALE = 0.4
LEVELS = (-0.5, 0.0, 0.5)
RANGES = {1: "wide"}

# R1 a side and mean plate step of one dump at tt_1p20V_27C: means over the 8 samples of the
# mismatch bench on the circuit with C_D halves of 8.53 and 8.92 um and the merged extraction
TYPICAL_R1 = {1: 7507.0}
TYPICAL_STEP = {1: 0.80454}
# averaged bitstream at -0.5, 0 and +0.5 FS, convert bench at tt_1p20V_27C, wide, on that circuit
TYPICAL_MEANS = {1: (-0.50097, -0.0010901, 0.4977)}


def whole_clocks(time, tclk, tedge):
    """Clocks in the record, tolerant of the six digits that tclk is read back with."""
    return int(np.floor((time[-1] - tedge) / tclk + 1e-3))


def dump_steps(wave, tclk, tedge, vdd, wide):
    """Plate step and registered bit of every dump after the first."""
    time = wave["time"]
    clock_count = whole_clocks(time, tclk, tedge)
    if clock_count < 6:
        raise ValueError(f"record holds {clock_count} clocks, need 6 or more")
    plates = wave["v(xdut.xint1.xdac_a1)"] - wave["v(xdut.xint1.xdac_b1)"]
    if not wide:
        plates = plates + wave["v(xdut.xint1.xdac_a2)"] - wave["v(xdut.xint1.xdac_b2)"]
    clocks = np.arange(1, clock_count)
    falling = tedge + clocks * tclk - tclk / 2
    rising = tedge + clocks * tclk
    if rising[-1] > time[-1]:
        raise ValueError("last dump ends after the record")
    before = np.interp(falling - tclk / 10, time, plates)
    after = np.interp(rising - tclk / 20, time, plates)
    bits = np.interp(falling + tclk / 4, time, wave["v(dout)"]) > vdd / 2
    return bits, before - after


def state_means(bits, steps):
    """Mean plate step of the one dumps and of the zero dumps."""
    bits = np.asarray(bits, dtype=bool)
    steps = np.asarray(steps, dtype=float)
    if bits.shape != steps.shape:
        raise ValueError("bits and steps differ in length")
    if np.sum(bits) < 2 or np.sum(~bits) < 2:
        raise ValueError(f"{np.sum(bits)} one and {np.sum(~bits)} zero dumps, need two of each")
    return float(np.mean(steps[bits])), float(np.mean(steps[~bits]))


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


def predicted_means(vos1, x1, comparator, r1, one_step, zero_step, wide):
    """Averaged bitstream at each level, the typical means moved by this sample's DC terms.

    Charge balance at the first virtual grounds: the input through R1 against the DAC charge,
    which a one dumps into the negative side. The plate steps hold C_D's return of the
    virtual-ground offset, and the resonator carries the comparator threshold back to the
    input through x2, whose mean the comparator holds at its threshold.
    """
    values = range_values(wide)
    weight_1 = values["rb_ohm"] / (values["ra_ohm"] + values["rb_ohm"])
    weight_2 = values["ra_ohm"] / (values["ra_ohm"] + values["rb_ohm"])
    x2 = (comparator + weight_1 * x1) / weight_2
    mean_step = (one_step + zero_step) / 2
    asymmetry = (one_step - zero_step) / 2 / mean_step
    gain = TYPICAL_R1[wide] * TYPICAL_STEP[wide] / (r1 * mean_step)
    offset = vos1 + x2 * values["r1_ohm"] / values["rg_ohm"]
    means = []
    for level, typical in zip(LEVELS, TYPICAL_MEANS[wide]):
        model = gain * (level - offset / FULL_SCALE) - asymmetry
        means.append(typical + model - level)
    return means, {"gain_error_pct": 100 * (gain - 1), "dac_asymmetry_pct": 100 * asymmetry,
                   "offset_pct": 100 * offset / FULL_SCALE}


def worst_error(means):
    """Largest distance of the means from their levels, in percent of full scale."""
    if len(means) != len(LEVELS):
        raise ValueError("one mean a level is needed")
    return max(100 * abs(mean - level) for mean, level in zip(means, LEVELS))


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
    bits, steps = dump_steps(wave, params["tclk"], params["tedge"], vdd, wide)
    one_step, zero_step = state_means(bits, steps)
    comparator, bracket = decision_threshold(wave, params["tclk"], params["tedge"], vdd)
    r1 = (params["r1p_ohm"] + params["r1n_ohm"]) / 2
    means, terms = predicted_means(params["vos1_v"], params["x1_v"], comparator, r1, one_step, zero_step, wide)
    figures = {"vos1_mv": 1e3 * params["vos1_v"], "comp_offset_mv": 1e3 * comparator,
               "comp_bracket_mv": 1e3 * bracket, "r1_ohm": r1}
    figures.update(terms)
    figures.update({f"mean_{index}": mean for index, mean in enumerate(means)})
    figures["err_pct"] = worst_error(means)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError, KeyError) as error:
        print(f"mismatch_post: {error}", file=sys.stderr)
        sys.exit(1)
