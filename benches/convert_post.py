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
# replica R1 segment and DAC capacitor read by the convert bench at tt_1p20V_27C
TYPICAL_REPLICA_R = 1875.2
TYPICAL_REPLICA_C = 348.99e-15
REPLICA_TOLERANCE = 1e-3
SETTLE_CM = 0.05
SETTLE_DIFFERENTIAL = 0.5
VCM = 0.6
# bias lines and OTA1's class-AB gates, read at the first record against the end of the run
SETTLE_PROBES = {
    "bias": ("v(xdut.ib1)", "v(xdut.ib2)"),
    "classab": ("v(xdut.xint1.xota_gnp)", "v(xdut.xint1.xota_gnn)"),
}


def read_params(path, names=("replica_r_ohm", "replica_c_f", "tclk", "tclock0", "tstart", "tramp")):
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


def full_scale_ratio(corner, replica_r, replica_c, typical_r, typical_c):
    """Corner full scale over the specified one: 1 at typical, else the R1 C_D ratio."""
    ratio = replica_r * replica_c / (typical_r * typical_c)
    if corner == TYPICAL_CORNER:
        if abs(ratio - 1.0) > REPLICA_TOLERANCE:
            raise ValueError(f"replica reads {ratio:.5f} of its typical value at {corner}")
        return 1.0
    return ratio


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


def analyse(wave, params, corner, typical_r, typical_c):
    """Figures of one convert run."""
    time = wave["time"]
    tclk, tclock0, tstart = params["tclk"], params["tclock0"], params["tstart"]
    vdd = float(np.median(wave["v(vdd)"][time > params["tramp"]]))

    # decisions: rising edge d, registered bit read one clock later
    count = RECORDS * RECORD
    first = int(round((tstart - tclock0) / tclk))
    edges = tclock0 + 50e-12 + (first + np.arange(count)) * tclk
    bits = np.where(sample(time, wave["v(dout)"], edges + tclk) > vdd / 2, 1.0, -1.0)

    ratio = full_scale_ratio(corner, params["replica_r_ohm"], params["replica_c_f"], typical_r, typical_c)
    figures = {}
    errors = []
    for index, level in enumerate(INPUTS):
        mean = triangular_mean(bits[index * RECORD : (index + 1) * RECORD])
        expected = level / ratio
        figures[f"mean_{index}"] = mean
        errors.append(100.0 * abs(mean - expected))
    figures["err_pct"] = max(errors)

    # first integrator at the record edges
    x1 = wave["v(xdut.x1p)"] - wave["v(xdut.x1n)"]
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
    figures = analyse(wave, params, corner, TYPICAL_REPLICA_R, TYPICAL_REPLICA_C)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        print(f"convert_post: {error}", file=sys.stderr)
        sys.exit(1)
