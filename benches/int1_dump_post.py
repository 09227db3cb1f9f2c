#!/usr/bin/env python3
"""DAC dump figures of the int1 dump bench"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from comp_post import crossings  # noqa: E402
from convert_post import read_params, read_wave, window_charge  # noqa: E402
from design.coefficients import REFERENCE  # noqa: E402

UNITS_WIDE = 4
FIRST_DUMP = 4
DUMPS = 4
OUTPUT_DEVICES = {"xmop": "mop_i", "xmon": "mon_i", "xmopn": "mopn_i", "xmonn": "monn_i"}


def phases(wave, vdd):
    """Edges of every complete phi2 with the phi1 and phi2 edges around it."""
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
        previous_p2 = p2_fall[p2_fall < previous_p1[-1]]
        dumps.append({"p2_fall_before": previous_p2[-1] if previous_p2.size else None,
                      "p1_rise": previous_p1[-1], "p1_fall": before[-1], "p2_rise": start, "p2_fall": end,
                      "next_p1_rise": next_p1[0]})
    return dumps


def across(wave, plate_a, plate_b, at):
    return float(np.interp(at, wave["time"], wave[plate_a] - wave[plate_b]))


def residue(wave, dump, plate_a, plate_b):
    """Voltage left on the DAC capacitor after phi2, as a share of what phi1 put on it."""
    # both gaps hold the capacitor floating, so read it in the middle of each
    start = across(wave, plate_a, plate_b, (dump["p1_fall"] + dump["p2_rise"]) / 2)
    end = across(wave, plate_a, plate_b, (dump["p2_fall"] + dump["next_p1_rise"]) / 2)
    if abs(start) < 0.1:
        raise ValueError(f"{plate_a} holds {start:.3f} V before phi2")
    return end / start


def held_charge(wave, dump, slices):
    """Charge the drawn C_D holds at the reference voltage, from the phi1 before this dump.

    Over a whole clock each plate network takes from its reference exactly what it later gives to
    the virtual grounds, MIM and plate wiring alike. That charge over the plate step of phi1 is
    the capacitance seen from the references, which is then taken at the full reference.
    """
    if dump["p2_fall_before"] is None:
        raise ValueError(f"no phi2 before the phi1 at {dump['p1_rise']:.3e} s")
    start = (dump["p2_fall_before"] + dump["p1_rise"]) / 2
    end = (dump["p1_fall"] + dump["p2_rise"]) / 2
    from_refp = window_charge(wave["time"], wave["refp_i"], start, end)
    into_refn = window_charge(wave["time"], wave["refn_i"], start, end)
    if from_refp <= 0 or into_refn <= 0:
        raise ValueError(f"reference charges of {from_refp:.3e} and {into_refn:.3e} C in phi1 at {start:.3e} s")
    steps = [across(wave, a, b, end) - across(wave, a, b, start) for a, b in slices]
    step = float(np.mean(steps))
    if min(steps) < 0.1:
        raise ValueError(f"plate step of {min(steps):.3f} V in phi1 at {start:.3e} s")
    return REFERENCE * (from_refp + into_refn) / 2 / step


def window_mean(wave, values, start, end):
    time = wave["time"]
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise ValueError("no points in the measured window")
    points, values = time[inside], values[inside]
    area = np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2
    return float(area / (points[-1] - points[0]))


def analyse(wave, vdd, wide, slope):
    dumps = phases(wave, vdd)
    if len(dumps) < FIRST_DUMP + DUMPS:
        raise ValueError(f"{len(dumps)} complete dumps, {FIRST_DUMP + DUMPS} needed")
    time = wave["time"]
    dumps = dumps[FIRST_DUMP:FIRST_DUMP + DUMPS]
    slices = [("a1", "b1")] + ([("a2", "b2")] if wide < 0.5 else [])
    first, last = dumps[0]["p1_fall"], dumps[-1]["next_p1_rise"]
    window = (time >= first) & (time <= last)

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

    # delivered charge on C1, whose unit a replica on a voltage ramp reads at this corner
    c1_unit = float(np.median(np.abs(wave["replica_i"])) / slope)
    units = UNITS_WIDE * (2 - round(wide))
    charge = units * c1_unit * step / 2

    # what the drawn C_D holds, read from the references in the same clocks
    held = float(np.mean([held_charge(wave, dump, slices) for dump in dumps]))

    # peak dump current in phi2, the held capacitance times the slew across the plates
    capacitance = held / REFERENCE / len(slices)
    slew = sum(np.gradient(wave[a] - wave[b], time) for a, b in slices)
    phi2 = np.zeros_like(window)
    for dump in dumps:
        phi2 |= (time >= dump["p2_rise"]) & (time <= dump["p2_fall"])
    dump_peak = capacitance * float(np.max(np.abs(slew[phi2])))

    # differential virtual-ground excursion over the same dumps
    vg = wave["vg1p"][window] - wave["vg1n"][window]

    figures = {
        "vg_excursion_mv": 1e3 * float(np.max(np.abs(vg))),
        "dump_residue_pct": 100 * float(worst),
        "dump_charge_fc": 1e15 * charge,
        "dump_held_fc": 1e15 * held,
        "dump_charge_ratio": charge / held,
        "x1_step_mv": 1e3 * step,
        "c1_unit_ff": 1e15 * c1_unit,
        "phi2_ns": 1e9 * float(np.mean([d["p2_fall"] - d["p2_rise"] for d in dumps])),
        "gnp_gnn_mv": 1e3 * window_mean(wave, wave["gnp"] - wave["gnn"], first, last),
        "gates_nab_mv": 1e3 * window_mean(wave, (wave["gnp"] + wave["gnn"]) / 2 - wave["nab"], first, last),
        "dump_peak_ua": 1e6 * dump_peak,
    }
    for device, column in OUTPUT_DEVICES.items():
        figures[f"{device}_peak_ua"] = 1e6 * float(np.max(np.abs(wave[column][window])))
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"reading {folder}", file=sys.stderr)
    params = read_params(folder / "dump_params.txt", ("vsupply", "wide", "slope"))
    figures = analyse(read_wave(folder / "dump_wave.txt"), params["vsupply"], params["wide"], params["slope"])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, KeyError, OSError) as error:
        print(f"int1_dump_post: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
