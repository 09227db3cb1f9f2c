#!/usr/bin/env python3
"""Phase margins from Tian probe runs"""

import os
import sys
from functools import lru_cache
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from design.coefficients import RC_SCALES, design  # noqa: E402

PROBES = {"dm": "pm_dm", "cm_out": "pm_cm", "cmfb": "pm_cmfb"}
RANGE_FILE = "pm_range.txt"
PHASE_FILE = "pm_phase.txt"

# Resonance band. Every loop that holds both integrators dips through unity in a notch at the
# NTF resonance of R_g with the two integrators, which is intended and is no amplifier margin.
# The band spans the RC corners and RESONANCE_SHIFT more either way for the wiring and junction
# capacitance that the design equations leave out. Below the resonance it reaches NOTCH_WIDTH
# further, because the gain falls into the notch well ahead of its centre where the OTA's own
# gain there is low (ss_1p08V_85C, narrow range).
RESONANCE_SHIFT = 1.1
NOTCH_WIDTH = 1.3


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


def read_range(folder):
    """The run's range pin, 1 for wide and 0 for narrow, from the line the deck writes."""
    path = Path(folder) / RANGE_FILE
    if not path.is_file():
        raise MarginError(f"{path} is missing")
    words = path.read_text().split()
    if len(words) != 2 or words[0] != "wide":
        raise MarginError(f"{path} is garbled: {' '.join(words)!r}")
    try:
        value = float(words[1])
    except ValueError as error:
        raise MarginError(f"{path} is garbled: {error}") from error
    for wide in (0, 1):
        if abs(value - wide) < 1e-6:
            return wide
    raise MarginError(f"{path} gives wide = {value}, neither 0 nor 1")


def check_phase(folder, expected):
    """The clock phase that the deck held, which must be the one signoff asked for (SIGNOFF_PHASE).

    A run given no phase keeps the deck's own (pm_ota1 holds phi2 then), and a deck without a
    phase (pm_ota2) writes no phase line.
    """
    path = Path(folder) / PHASE_FILE
    if not path.is_file():
        if expected is not None:
            raise MarginError(f"{path} is missing, but the run was given phase {expected}")
        return None
    words = path.read_text().split()
    try:
        held = float(words[1])
        asked = held if expected is None else float(expected)
    except (IndexError, ValueError) as error:
        raise MarginError(f"{path} or the phase {expected!r} is garbled") from error
    if len(words) != 2 or words[0] != "phase" or held not in (1.0, 2.0):
        raise MarginError(f"{path} is garbled: {' '.join(words)!r}")
    if held != asked:
        raise MarginError(f"the deck held phase {held:g}, the run asked for phase {asked:g}")
    return int(held)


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


def resonance_hz(wide):
    """NTF resonance of one range from the design's R_g, C1, R2 and C2."""
    values = design_values()["wide" if wide else "narrow"]
    product = values["rg_ohm"] * values["c1_f"] * values["r2_ohm"] * values["c2_f"]
    return 1 / (2 * np.pi * np.sqrt(product))


@lru_cache(maxsize=None)
def design_values():
    return design()["values"]


def resonance_band(wide):
    """Frequencies (low, high) whose unity crossings are the NTF resonance's, not a margin."""
    centre = resonance_hz(wide)
    return (centre / (max(RC_SCALES) * RESONANCE_SHIFT * NOTCH_WIDTH),
            centre / min(RC_SCALES) * RESONANCE_SHIFT)


def crossings(frequency, gain):
    """Every falling unity crossing as (phase margin in degrees, frequency).

    The angle to the -1 point is used, so a loop whose phase winds past 180 degrees
    (open-loop poles in the right half plane) still reads correctly.
    """
    magnitude = np.abs(gain)
    if magnitude[-1] >= 1:
        raise MarginError(f"loop gain is still above unity at {frequency[-1]:.3g} Hz")
    found = []
    for index in np.where((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]:
        # interpolate on log magnitude against log frequency
        low, high = np.log(magnitude[index]), np.log(magnitude[index + 1])
        share = low / (low - high)
        hertz = np.exp(np.log(frequency[index])
                       + share * (np.log(frequency[index + 1]) - np.log(frequency[index])))
        step = gain[index + 1] / gain[index]
        phase = np.angle(np.exp(1j * (np.angle(gain[index]) + share * np.angle(step))))
        found.append((180.0 - abs(np.degrees(phase)), float(hertz)))
    return found


def margin(frequency, gain, band=None):
    """Lowest phase margin over the falling unity crossings outside `band`, and its frequency.

    Raises when no crossing is left to judge.
    """
    judged = [(degrees, hertz) for degrees, hertz in crossings(frequency, gain)
              if band is None or not band[0] <= hertz <= band[1]]
    if not judged:
        raise MarginError("no unity-gain crossing outside the resonance band")
    return min(judged)


def peak_db(gain):
    return float(20 * np.log10(np.max(np.abs(gain))))


def worst(margins):
    """Smallest of several (name, degrees) pairs."""
    if not margins:
        raise MarginError("no margins to compare")
    return min(margins, key=lambda item: item[1])


def evaluate(folder):
    """Figures of one run folder as (name, value) pairs."""
    check_phase(folder, os.environ.get("SIGNOFF_PHASE"))
    band = resonance_band(read_range(folder))
    figures = [("band_low_mhz", band[0] / 1e6), ("band_high_mhz", band[1] / 1e6)]

    frequency, gain = read_probe(folder, PROBES["dm"])
    dm_deg, dm_hz = margin(frequency, gain, band)
    figures += [("dm_deg", dm_deg), ("dm_ugf_mhz", dm_hz / 1e6)]

    # The output probe does not cut the CMFB loop, so its gain may stay below unity;
    # the CMFB probe must cross.
    common = []
    frequency, gain = read_probe(folder, PROBES["cmfb"])
    cmfb_deg, cmfb_hz = margin(frequency, gain, band)
    common.append(("cmfb", cmfb_deg))
    figures += [("cmfb_deg", cmfb_deg), ("cmfb_ugf_mhz", cmfb_hz / 1e6)]
    frequency, gain = read_probe(folder, PROBES["cm_out"])
    figures.append(("cm_out_peak_db", peak_db(gain)))
    if np.max(np.abs(gain)) >= 1:
        out_deg, out_hz = margin(frequency, gain, band)
        common.append(("cm_out", out_deg))
        figures += [("cm_out_deg", out_deg), ("cm_out_ugf_mhz", out_hz / 1e6)]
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
