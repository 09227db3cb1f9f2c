#!/usr/bin/env python3
"""Phase margins from Tian probe runs"""

import os
import sys
from pathlib import Path

import numpy as np

PROBES = {"dm": "pm_dm", "cm_out": "pm_cm", "cmfb": "pm_cmfb"}


class MarginError(Exception):
    pass


def read_columns(path, count):
    """Frequency and `count` values from an ngspice wrdata file (x, y pairs)."""
    path = Path(path)
    if not path.is_file():
        raise MarginError(f"{path} is missing")
    try:
        raw = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MarginError(f"{path} is garbled: {error}") from error
    if raw.shape[0] < 10 or raw.shape[1] != 2 * count:
        raise MarginError(f"{path} has shape {raw.shape}, expected {2 * count} columns")
    if not np.all(np.isfinite(raw)):
        raise MarginError(f"{path} holds non-finite values")
    frequency = raw[:, 0]
    if np.any(np.diff(frequency) <= 0) or np.any(raw[:, 0::2] != frequency[:, None]):
        raise MarginError(f"{path} has a broken frequency column")
    return frequency, raw[:, 1::2]


def read_probe(folder, prefix):
    """Loop gain of one probe from its voltage and current injection runs."""
    frequency, voltage = read_columns(Path(folder) / f"{prefix}_voltage.txt", 4)
    frequency_i, current = read_columns(Path(folder) / f"{prefix}_current.txt", 2)
    if frequency.shape != frequency_i.shape or np.any(frequency != frequency_i):
        raise MarginError(f"{prefix}: the two runs have different frequencies")
    load_side = voltage[:, 0] + 1j * voltage[:, 1]
    driver_side = voltage[:, 2] + 1j * voltage[:, 3]
    into_driver = current[:, 0] + 1j * current[:, 1]
    return frequency, loop_gain(load_side, driver_side, into_driver)


def loop_gain(load_side, driver_side, into_driver):
    """Tian's combination of the voltage and current loop gains.

    load_side, driver_side: probe-node voltages with a unit series voltage injected.
    into_driver: current into the driver side with a unit current injected.
    """
    if np.any(load_side == 0) or np.any(into_driver == 1):
        raise MarginError("degenerate probe data")
    voltage_gain = -driver_side / load_side
    current_gain = into_driver / (1 - into_driver)
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def margin(frequency, gain):
    """Phase margin in degrees and unity-gain frequency at the last unity crossing.

    The angle to the -1 point is used, so a loop whose phase winds past 180 degrees
    (open-loop poles in the right half plane) still reads correctly.
    Raises when the loop never falls through unity.
    """
    magnitude = np.abs(gain)
    falling = np.where((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if falling.size == 0:
        raise MarginError("no unity-gain crossing")
    index = falling[-1]
    if np.any(magnitude[index + 1:] >= 1):
        raise MarginError("loop gain rises through unity again")
    # interpolate on log magnitude against log frequency
    low, high = np.log(magnitude[index]), np.log(magnitude[index + 1])
    share = low / (low - high)
    crossing = np.exp(np.log(frequency[index])
                      + share * (np.log(frequency[index + 1]) - np.log(frequency[index])))
    step = gain[index + 1] / gain[index]
    phase = np.angle(gain[index]) + share * np.angle(step)
    phase = np.angle(np.exp(1j * phase))
    return 180.0 - abs(np.degrees(phase)), crossing


def peak_db(gain):
    return float(20 * np.log10(np.max(np.abs(gain))))


def worst(margins):
    """Smallest of several (name, degrees) pairs."""
    if not margins:
        raise MarginError("no margins to compare")
    return min(margins, key=lambda item: item[1])


def evaluate(folder):
    """Figures of one run folder as (name, value) pairs."""
    figures = []
    frequency, gain = read_probe(folder, PROBES["dm"])
    dm_deg, dm_hz = margin(frequency, gain)
    figures += [("dm_deg", dm_deg), ("dm_ugf_mhz", dm_hz / 1e6)]

    # The output probe does not cut the CMFB loop, so its gain may stay below unity;
    # the CMFB probe must cross.
    common = []
    frequency, gain = read_probe(folder, PROBES["cmfb"])
    cmfb_deg, cmfb_hz = margin(frequency, gain)
    common.append(("cmfb", cmfb_deg))
    figures += [("cmfb_deg", cmfb_deg), ("cmfb_ugf_mhz", cmfb_hz / 1e6)]
    frequency, gain = read_probe(folder, PROBES["cm_out"])
    figures.append(("cm_out_peak_db", peak_db(gain)))
    if np.max(np.abs(gain)) >= 1:
        out_deg, _ = margin(frequency, gain)
        common.append(("cm_out", out_deg))
        figures.append(("cm_out_deg", out_deg))
    figures.append(("cm_deg", worst(common)[1]))
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    print(f"reading probe runs in {folder}", file=sys.stderr)
    try:
        figures = evaluate(folder)
    except MarginError as error:
        print(f"pm_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
