#!/usr/bin/env python3
"""Comparator offset, decision time and kickback from the comp bench"""

import os
import sys
from pathlib import Path

import numpy as np

# Figure printed when the SR latch has not taken the new state by the falling edge of ck.
UNRESOLVED_NS = 99.0
OVERDRIVE_V = {"p1m": 1e-3, "n1m": -1e-3, "p10u": 10e-6, "n10u": -10e-6}


def read_search(path):
    """Check a bisection trace and return the input offset in volts."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if not lines or len(lines[0]) != 4 or lines[0][0] != "range":
        raise ValueError(f"{path}: first line must be 'range VMIN VMAX STEPS'")
    vmin, vmax, steps = float(lines[0][1]), float(lines[0][2]), int(lines[0][3])
    if not vmax > vmin or steps < 1:
        raise ValueError(f"{path}: bad range {vmin} {vmax} {steps}")
    trace = lines[1:]
    if len(trace) != steps:
        raise ValueError(f"{path}: {len(trace)} steps of {steps}")

    # replay the bisection
    low, high = 0, 2 ** steps
    for index, fields in enumerate(trace):
        if len(fields) != 4 or fields[0] != "search":
            raise ValueError(f"{path}: garbled step {index}: {' '.join(fields)}")
        step, code, decision = int(fields[1]), float(fields[2]), float(fields[3])
        middle = (low + high) // 2
        if step != index or code != middle:
            raise ValueError(f"{path}: step {index} tried code {code}, expected {middle}")
        if decision == 1:
            high = middle
        elif decision == 0:
            low = middle
        else:
            raise ValueError(f"{path}: step {index} decision {decision} is not 0 or 1")

    if low == 0 or high == 2 ** steps:
        raise ValueError(f"{path}: offset outside the search range {vmin} to {vmax} V")
    lsb = (vmax - vmin) / 2 ** steps
    return vmin + (low + 0.5) * lsb


def read_wave(path, count):
    """Time and count signals from an ngspice wrdata file (time, value pairs)."""
    try:
        raw = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: not numeric: {error}") from error
    if raw.shape[1] != 2 * count or raw.shape[0] < 10:
        raise ValueError(f"{path}: expected {2 * count} columns and 10 rows or more, got {raw.shape}")
    if not np.all(np.isfinite(raw)) or not np.all(np.diff(raw[:, 0]) > 0):
        raise ValueError(f"{path}: values not finite or time not ascending")
    return raw[:, 0], [raw[:, 2 * index + 1] for index in range(count)]


def crossings(time, wave, level, rising):
    """Times at which wave crosses level in one direction, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 2:
        raise ValueError("time and wave must be equal 1-D arrays of two points or more")
    if not np.all(np.isfinite(wave)) or not np.all(np.diff(time) >= 0):
        raise ValueError("wave not finite or time not ascending")
    below = wave < level
    if rising:
        index = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        index = np.nonzero(~below[:-1] & below[1:])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def clock_edges(time, clock, vdd):
    """First rising edge of ck and the falling edge after it."""
    rises = crossings(time, clock, vdd / 2, True)
    if rises.size == 0:
        raise ValueError("ck never rises")
    falls = crossings(time, clock, vdd / 2, False)
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise ValueError("ck does not fall after its rising edge")
    return rises[0], falls[0]


def decision_time(time, clock, output, vdd):
    """Rising ck to the last rise of output through vdd/2 before ck falls, in ns.

    Returns None when output is not high at the falling edge of ck (unresolved)."""
    rise, fall = clock_edges(time, clock, vdd)
    if np.interp(fall, time, output) < vdd / 2:
        return None
    edges = crossings(time, output, vdd / 2, True)
    edges = edges[(edges > rise) & (edges < fall)]
    if edges.size == 0:
        raise ValueError("output was high before ck rose; the latch did not start in the losing state")
    return 1e9 * (edges[-1] - rise)


def kickback(time, clock, inp, inn, vdd):
    """Peak differential and common-mode kick at the comparator input while ck is high, in mV."""
    rise, fall = clock_edges(time, clock, vdd)
    window = (time >= rise) & (time <= fall)
    differential = inp - inn
    common = (inp + inn) / 2
    base_differential = np.interp(rise, time, differential)
    base_common = np.interp(rise, time, common)
    return (1e3 * np.max(np.abs(differential[window] - base_differential)),
            1e3 * np.max(np.abs(common[window] - base_common)))


def analyse(folder, vdd):
    """All figures of one run, as (name, value) pairs."""
    folder = Path(folder)
    figures = [("offset_mv", 1e3 * read_search(folder / "search.txt"))]

    times = {}
    kicks = []
    for name, overdrive in OVERDRIVE_V.items():
        time, (clock, set_, reset, bit, inp, inn) = read_wave(folder / f"tdec_{name}", 6)
        winner = set_ if overdrive > 0 else reset
        times[name] = decision_time(time, clock, winner, vdd)
        if times[name] is not None:
            registered = bit[-1] > vdd / 2
            if registered != (overdrive > 0):
                raise ValueError(f"tdec_{name}: q = {bit[-1]:.3f} V, the wrong bit was registered")
        if abs(overdrive) >= 1e-3:
            if times[name] is None:
                raise ValueError(f"tdec_{name}: unresolved at 1 mV")
            kicks.append(kickback(time, clock, inp, inn, vdd))

    figures.append(("tdec_1mv_ns", max(times["p1m"], times["n1m"])))
    slow = [times["p10u"], times["n10u"]]
    figures.append(("tdec_10uv_ns", UNRESOLVED_NS if None in slow else max(slow)))
    figures.append(("kick_diff_mv", max(kick[0] for kick in kicks)))
    figures.append(("kick_cm_mv", max(kick[1] for kick in kicks)))
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        sys.exit("comp_post: SIGNOFF_DIR and SIGNOFF_VDD must be set")
    print(f"comp_post: reading {folder}", flush=True)
    for name, value in analyse(folder, float(vdd)):
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
