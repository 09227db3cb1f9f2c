#!/usr/bin/env python3
"""DAC dump figures of the int1 dump bench."""

import os
import sys
from pathlib import Path

import numpy as np

from comp_post import crossings
from convert_post import read_params, read_wave

# design values that the figures are referred to
C_DAC = 347e-15
C1_UNIT = 1e-12
UNITS_WIDE = 4
SWING = 0.8
FIRST_DUMP = 4
DUMPS = 4


def phases(wave, vdd):
    """Edges of every complete phi2 with the phi1 edges around it."""
    time = wave["time"]
    phi2 = np.maximum(wave["p2s"], wave["p2c"])
    p1_fall = crossings(time, wave["p1"], vdd / 2, False)
    p1_rise = crossings(time, wave["p1"], vdd / 2, True)
    p2_rise = crossings(time, phi2, vdd / 2, True)
    p2_fall = crossings(time, phi2, vdd / 2, False)
    dumps = []
    for start in p2_rise:
        before = p1_fall[p1_fall < start]
        after = p2_fall[p2_fall > start]
        if before.size == 0 or after.size == 0:
            continue
        end = after[0]
        next_p1 = p1_rise[p1_rise > end]
        previous_p1 = p1_rise[p1_rise < before[-1]]
        if next_p1.size == 0 or previous_p1.size == 0:
            continue
        dumps.append({"p1_rise": previous_p1[-1], "p1_fall": before[-1], "p2_rise": start,
                      "p2_fall": end, "next_p1_rise": next_p1[0]})
    return dumps


def residue(wave, dump, plate_a, plate_b):
    """Voltage left on the DAC capacitor after phi2, as a share of what phi1 put on it."""
    time = wave["time"]
    across = wave[plate_a] - wave[plate_b]
    # both gaps hold the capacitor floating, so read it in the middle of each
    start = np.interp((dump["p1_fall"] + dump["p2_rise"]) / 2, time, across)
    end = np.interp((dump["p2_fall"] + dump["next_p1_rise"]) / 2, time, across)
    if abs(start) < 0.1:
        raise ValueError(f"{plate_a} holds {start:.3f} V before phi2")
    return end / start


def analyse(wave, vdd, wide, slope):
    dumps = phases(wave, vdd)
    if len(dumps) < FIRST_DUMP + DUMPS:
        raise ValueError(f"{len(dumps)} complete dumps, {FIRST_DUMP + DUMPS} needed")
    time = wave["time"]
    dumps = dumps[FIRST_DUMP:FIRST_DUMP + DUMPS]
    slices = [("a1", "b1")] + ([("a2", "b2")] if wide < 0.5 else [])

    # worst residue over the dumps and slices
    residues = [residue(wave, dump, a, b) for dump in dumps for a, b in slices]
    worst = max(residues, key=abs)

    # integrator step, read in mid phi1 on either side of each dump
    x1 = wave["x1p"] - wave["x1n"]
    steps = []
    for dump in dumps:
        before = np.interp((dump["p1_rise"] + dump["p1_fall"]) / 2, time, x1)
        after = np.interp(dump["next_p1_rise"] + (dump["p1_fall"] - dump["p1_rise"]) / 2, time, x1)
        steps.append(abs(after - before))
    step = float(np.mean(steps))

    # corner capacitance from the replica of one C1 unit, driven by a voltage ramp
    c1_unit = float(np.median(np.abs(wave["replica_i"])) / slope)
    units = UNITS_WIDE * (2 - round(wide))
    charge = units * c1_unit * step / 2
    ideal = SWING * C_DAC * (2 - round(wide)) * c1_unit / C1_UNIT

    # differential virtual-ground excursion over the same dumps
    window = (time >= dumps[0]["p1_fall"]) & (time <= dumps[-1]["next_p1_rise"])
    vg = wave["vg1p"][window] - wave["vg1n"][window]
    return {
        "vg_excursion_mv": 1e3 * float(np.max(np.abs(vg))),
        "dump_residue_pct": 100 * float(worst),
        "dump_charge_fc": 1e15 * charge,
        "dump_charge_ratio": charge / ideal,
        "x1_step_mv": 1e3 * step,
        "c1_unit_ff": 1e15 * c1_unit,
        "phi2_ns": 1e9 * float(np.mean([d["p2_fall"] - d["p2_rise"] for d in dumps])),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"reading {folder}", file=sys.stderr)
    params = read_params(folder / "dump_params.txt", ("vsupply", "wide", "slope"))
    figures = analyse(read_wave(folder / "dump_wave.txt"), params["vsupply"], params["wide"], params["slope"])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
