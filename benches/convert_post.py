#!/usr/bin/env python3
"""Conversion error of the convert bench."""

import os
import sys
from pathlib import Path

import numpy as np

FULL_SCALE = 0.4
RECORD = 256
RECORDS = 3
INPUTS = (-0.5, 0.0, 0.5)
TYPICAL_CORNER = "tt_1p20V_27C"
# DAC reference, vrefp minus vrefn
REFERENCE = 0.8
# x1 read for its steps this far into phase 1, in clocks
STEP_PHASE = 0.3
SETTLE_CM = 0.05
SETTLE_DIFFERENTIAL = 0.5
VCM = 0.6
LOOSE_PROBE = 1e-3
# bias lines and OTA1's class-AB gates, read at the first record against the end of the run
SETTLE_PROBES = {
    "bias": ("v(xdut.ib1)", "v(xdut.ib2)"),
    "classab": ("v(int1_gnp)", "v(int1_gnn)"),
}


def read_params(path, names=("replica_r_ohm", "refp_c", "refn_c", "tclk", "tclock0", "tstart", "tend", "tramp", "wide")):
    """Name and value pairs written by the deck, which must hold every name given."""
    params = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise ValueError(f"unparsed line in {path}: {line!r}")
        params[fields[0]] = float(fields[1])
    for name in names:
        if name not in params:
            raise ValueError(f"{path} lacks {name}")
    return params


def read_wave(path):
    """Columns of wrdata with a single time scale and vector names."""
    lines = Path(path).read_text().splitlines()
    names = lines[0].split()
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != len(names) or data.shape[0] < 10:
        raise ValueError(f"{path} holds {data.shape} for {len(names)} names")
    return {name: data[:, index] for index, name in enumerate(names)}


def triangular_mean(values):
    """Mean with a triangular weight, which halves the record-edge error of a plain mean."""
    values = np.asarray(values, dtype=float)
    if values.size < 4:
        raise ValueError("record too short")
    k = np.arange(values.size)
    weight = np.minimum(k + 1, values.size - k).astype(float)
    return float(np.sum(weight * values) / np.sum(weight))


def crossings(time, values, level, rising):
    """Times at which values cross level in one direction, linearly interpolated."""
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    share = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


def plate_swing(wave, params, vdd):
    """Mean voltage across C_D at the end of phase 1 less that at the end of phase 2.

    Phase 1 ends where p1 falls; phase 2 ends in the gap before p1 rises, where the plates float.
    In the narrow range both slices dump, and their swings are averaged.
    """
    slices = ("1",) if params["wide"] else ("1", "2")
    probes = ["v(xdut.p1)"] + [f"v(int1_{plate}{name})" for name in slices for plate in "ab"]
    missing = [probe for probe in probes if probe not in wave]
    if missing:
        raise ValueError(f"the wave lacks {', '.join(missing)}")
    time = wave["time"]
    start, stop = params["tstart"], params["tend"]
    p1 = wave["v(xdut.p1)"]
    charged = crossings(time, p1, vdd / 2, rising=False) - 100e-12
    dumped = crossings(time, p1, vdd / 2, rising=True) - 50e-12
    charged = charged[(charged > start) & (charged < stop)]
    dumped = dumped[(dumped > start) & (dumped < stop)]
    clocks = round((stop - start) / params["tclk"])
    if min(charged.size, dumped.size) < clocks - 2:
        raise ValueError(f"p1 switched {charged.size} and {dumped.size} times in {clocks} clocks")
    swings = []
    for name in slices:
        across = wave[f"v(int1_a{name})"] - wave[f"v(int1_b{name})"]
        swings.append(np.mean(sample(time, across, charged)) - np.mean(sample(time, across, dumped)))
    return float(np.mean(swings))


def held_charge(params, swing):
    """Charge that the drawn C_D holds at the full reference, from the reference currents.

    Each clock the DAC takes from vrefp and returns to vrefn what its plates lost since the
    last phase 1, MIM and plate wiring alike, which scaled from the plate swing to the reference
    is C_D times 0.8 V. It leaves out the charge that the dump switches' gates inject.
    """
    clocks = round((params["tend"] - params["tstart"]) / params["tclk"])
    from_refp, into_refn = -params["refp_c"] / clocks, params["refn_c"] / clocks
    if min(from_refp, into_refn) <= 0 or abs(from_refp - into_refn) > 0.1 * (from_refp + into_refn):
        raise ValueError(f"reference charges of {from_refp:.4g} and {into_refn:.4g} C a clock do not match")
    if not 0.5 * REFERENCE < swing < 1.05 * REFERENCE:
        raise ValueError(f"plate swing of {swing:.4g} V")
    return (from_refp + into_refn) / 2 * REFERENCE / swing


def window_charge(time, current, start, stop):
    """Charge a current carries from start to stop, trapezoidal on the solver's own points."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, current)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)))


def delivered_charge(steps, input_charges, x2, bits):
    """Charge a dump delivers to each virtual ground, from the first integrator's steps.

    Over a clock x1 (x1p less x1n) steps down by the differential charge that came in through R1
    and by the resonator's, which follows x2, and up by twice the dump's charge for a one, all
    over the same C1. A fit of the steps on the measured input charge, x2 and the bit gives C1
    from the input and the dump's charge against it, whatever the drawn C1 holds.
    """
    steps, input_charges, x2, bits = (np.asarray(values, dtype=float) for values in (steps, input_charges, x2, bits))
    if not steps.shape == input_charges.shape == x2.shape == bits.shape or steps.size < 8:
        raise ValueError("steps, input charges, x2 and bits do not match")
    columns = np.column_stack([input_charges, bits] + ([x2] if np.any(x2) else []))
    scale = np.max(np.abs(columns), axis=0)
    if np.any(scale == 0):
        raise ValueError("the input charge or the bit never moves")
    fit, *_ = np.linalg.lstsq(columns / scale, steps, rcond=None)
    per_charge, per_bit = fit[0] / scale[0], fit[1] / scale[1]
    if per_charge >= 0 or per_bit <= 0:
        raise ValueError(f"x1 steps {per_charge:+.4g} V/C with the input and {per_bit:+.4g} V with a one")
    return -per_bit / per_charge / 2


def clock_steps(wave, starts, tclk):
    """Step of x1 over each clock from each start, with the input charge and x2 of that clock."""
    time = wave["time"]
    for probe in ("i(vsense_p)", "i(vsense_n)", "v(xdut.x1p)", "v(xdut.x1n)", "v(xdut.x2p)", "v(xdut.x2n)"):
        if probe not in wave:
            raise ValueError(f"the wave lacks {probe}")
    bounds = np.append(starts, starts[-1] + tclk)
    x1 = sample(time, wave["v(xdut.x1p)"] - wave["v(xdut.x1n)"], bounds)
    x2 = sample(time, wave["v(xdut.x2p)"] - wave["v(xdut.x2n)"], starts)
    current = wave["i(vsense_p)"] - wave["i(vsense_n)"]
    charges = np.array([window_charge(time, current, start, start + tclk) for start in starts])
    return np.diff(x1), charges, x2


def full_scale_ratio(corner, full_scale):
    """Full scale the levels are held against, over the specified one: 1 at typical."""
    if corner == TYPICAL_CORNER:
        return 1.0
    return full_scale / FULL_SCALE


def sample(time, values, at):
    """Values at the given times, linearly interpolated."""
    if np.min(at) < time[0] or np.max(at) > time[-1]:
        raise ValueError("sample time outside the waveform")
    return np.interp(at, time, values)


def clock_mean(time, values, start, tclk, clocks=1):
    """Mean over whole clocks from start, on a uniform grid of 64 points a clock."""
    at = start + np.arange(64 * clocks) * tclk / 64
    return float(np.mean(sample(time, values, at)))


def settle_offsets(wave, tclk, tstart):
    """Largest offset of each probe group at the first record from its mean over that record's last 8 clocks, mV.

    Both means are taken at the same input level, because the class-AB gates follow the signal.
    """
    time = wave["time"]
    end = tstart + (RECORD - 8) * tclk
    figures = {}
    for group, probes in SETTLE_PROBES.items():
        offsets = []
        for probe in probes:
            if probe not in wave:
                raise ValueError(f"the wave lacks {probe}")
            # a probe named for the other view of the first integrator reads a loose node at 0 V
            if np.max(np.abs(wave[probe])) < LOOSE_PROBE:
                raise ValueError(f"{probe} stays at 0 V, so it reads no net of the circuit")
            early = clock_mean(time, wave[probe], tstart, tclk)
            late = clock_mean(time, wave[probe], end, tclk, clocks=8)
            offsets.append(abs(early - late))
        figures[f"{group}_settle_mv"] = 1e3 * max(offsets)
    return figures


def swing(wave, start, stop):
    """Largest excursion of either side of each integrator from vcm, V."""
    time = wave["time"]
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise ValueError("no samples inside the records")
    figures = {}
    for name in ("x1", "x2"):
        sides = [wave[f"v(xdut.{name}{side})"][inside] for side in ("p", "n")]
        figures[f"{name}_swing_v"] = float(max(np.max(np.abs(side - VCM)) for side in sides))
    return figures


def analyse(wave, params, corner):
    """Figures of one convert run."""
    time = wave["time"]
    tclk, tclock0, tstart = params["tclk"], params["tclock0"], params["tstart"]
    vdd = float(np.median(wave["v(vdd)"][time > params["tramp"]]))

    # decisions: rising edge d, registered bit read one clock later
    count = RECORDS * RECORD
    first = int(round((tstart - tclock0) / tclk))
    edges = tclock0 + 50e-12 + (first + np.arange(count)) * tclk
    bits = np.where(sample(time, wave["v(dout)"], edges + tclk) > vdd / 2, 1.0, -1.0)

    # charge of a dump, sampled in phase 1 after the dump has settled, and the full scale it sets
    steps, input_charges, x2 = clock_steps(wave, edges + STEP_PHASE * tclk, tclk)
    charge = delivered_charge(steps, input_charges, x2, bits)
    held = held_charge(params, plate_swing(wave, params, vdd))
    full_scale = 2 * charge * params["replica_r_ohm"] / tclk
    ratio = full_scale_ratio(corner, full_scale)
    figures = {"r1_ohm": params["replica_r_ohm"], "dac_charge_fc": 1e15 * charge,
               "held_charge_fc": 1e15 * held, "fs_ratio": full_scale / FULL_SCALE}
    x1 = wave["v(xdut.x1p)"] - wave["v(xdut.x1n)"]
    errors = []
    for index, level in enumerate(INPUTS):
        mean = triangular_mean(bits[index * RECORD : (index + 1) * RECORD])
        expected = level / ratio
        figures[f"mean_{index}"] = mean
        errors.append(100.0 * abs(mean - expected))
    figures["err_pct"] = max(errors)

    # first integrator at the record edges
    record_edges = tstart + np.arange(RECORDS + 1) * RECORD * tclk
    figures["x1_edge_v"] = float(np.max(np.abs(sample(time, x1, record_edges))))

    # settle: integrators near vcm and in range at every decision from then on
    everything = tclock0 + 50e-12 + np.arange(first + count) * tclk
    x1_at = sample(time, x1, everything)
    x2_at = sample(time, wave["v(xdut.x2p)"] - wave["v(xdut.x2n)"], everything)
    cm1 = sample(time, (wave["v(xdut.x1p)"] + wave["v(xdut.x1n)"]) / 2, everything)
    cm2 = sample(time, (wave["v(xdut.x2p)"] + wave["v(xdut.x2n)"]) / 2, everything)
    bad = (np.abs(cm1 - VCM) > SETTLE_CM) | (np.abs(cm2 - VCM) > SETTLE_CM) \
        | (np.abs(x1_at) > SETTLE_DIFFERENTIAL) | (np.abs(x2_at) > SETTLE_DIFFERENTIAL)
    if np.any(bad[first:]):
        raise ValueError("integrators leave their range during the records")
    settled = int(np.nonzero(bad)[0][-1]) + 1 if np.any(bad) else 0
    figures["settle_ns"] = (everything[settled] - params["tramp"]) * 1e9

    figures.update(swing(wave, tstart, record_edges[-1]))
    figures.update(settle_offsets(wave, tclk, tstart))

    # phi2 switch state against dout in mid phi2
    middle = edges + 0.75 * tclk
    dout = sample(time, wave["v(dout)"], middle) > vdd / 2
    straight = sample(time, wave["v(xdut.p2s)"], middle) > vdd / 2
    crossed = sample(time, wave["v(xdut.p2c)"], middle) > vdd / 2
    figures["phase_mismatch_clocks"] = int(np.sum((straight != dout) | (crossed == dout)))
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise SystemExit("SIGNOFF_CORNER is not set")
    params = read_params(folder / "convert_params.txt")
    wave = read_wave(folder / "convert_wave.txt")
    figures = analyse(wave, params, corner)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        print(f"convert_post: {error}", file=sys.stderr)
        sys.exit(1)
