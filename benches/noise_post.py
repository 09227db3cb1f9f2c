#!/usr/bin/env python3
"""Input-referred noise budget of the first integrator."""

import math
import os
import re
import sys
from pathlib import Path

BOLTZMANN = 1.380649e-23
GROUPS = (
    ("r1", re.compile(r"xint1\.xr1")),
    ("ota1", re.compile(r"xint1\.xota\.")),
    ("int2", re.compile(r"xint2\.")),
)
LINE = re.compile(r"^\s*(\S.*?)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


def read_values(path):
    """Name = value lines that ngspice printed, every other non-blank line refused."""
    values = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise ValueError(f"unparsed line in {path}: {line!r}")
        values[match.group(1).lower()] = float(match.group(2))
    if not values:
        raise ValueError(f"{path} is empty")
    return values


def read_params(path):
    params = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) != 2:
            raise ValueError(f"unparsed line in {path}: {line!r}")
        params[fields[0]] = float(fields[1])
    for name in ("r1_ohm", "c_dac_f", "fclk"):
        if name not in params:
            raise ValueError(f"{path} lacks {name}")
    return params


def density(total_rms, low, high):
    """Band RMS over the root of the bandwidth."""
    if high <= low:
        raise ValueError("empty band")
    return total_rms / math.sqrt(high - low)


def kt_c_term(r1, c_dac, fclk, kelvin):
    """DAC kT/C of both phases referred to the differential input, V/rtHz."""
    return math.sqrt(16 * BOLTZMANN * kelvin * r1**2 * c_dac * fclk)


def sampled_term(r1, c_dac, fclk, dump_v2):
    """OTA noise left on C_D at the end of phi2, referred to the input, V/rtHz."""
    return math.sqrt(8 * r1**2 * fclk * c_dac**2 * dump_v2)


def noise_gain(r1, c_dac, fclk):
    """C_D returns -C_D v_vg every clock, a conductance across the virtual grounds."""
    return 1 + 2 * r1 * c_dac * fclk


def group_totals(values, low, high):
    """In-band input-referred density of each device group, from ngspice's integrated totals."""
    totals = {name: 0.0 for name, _ in GROUPS}
    totals["other"] = 0.0
    prefix = "inoise_total_"
    devices = [name for name in values if name.startswith(prefix)]
    if "inoise_total" not in values:
        raise ValueError("no inoise_total")
    leaves = _leaves(devices)
    for name in leaves:
        squared = values[name] ** 2
        for group, pattern in GROUPS:
            if pattern.search(name):
                totals[group] += squared
                break
        else:
            totals["other"] += squared
    grouped = sum(totals.values())
    total = values["inoise_total"] ** 2
    if not 0.9 * total <= grouped <= 1.1 * total:
        raise ValueError(f"device totals {grouped:.3e} do not add up to {total:.3e}")
    return {name: density(math.sqrt(value), low, high) for name, value in totals.items()}


def _leaves(devices):
    """Device totals, leaving out each device's per-generator breakdown."""
    return [name for name in devices if not any(name.startswith(other + "_") for other in devices if other != name)]


def budget(inband, dump, params, kelvin, low, high):
    """Lines of the noise budget in nV/rtHz."""
    groups = group_totals(inband, low, high)
    r1, c_dac, fclk = params["r1_ohm"], params["c_dac_f"], params["fclk"]
    if "onoise_total" not in dump:
        raise ValueError("no onoise_total for the dump path")
    lines = {
        "r1_nv": groups["r1"],
        "dac_ktc_nv": kt_c_term(r1, c_dac, fclk, kelvin),
        "dac_sampled_nv": sampled_term(r1, c_dac, fclk, dump["onoise_total"] ** 2),
        "ota1_nv": groups["ota1"] * noise_gain(r1, c_dac, fclk),
        "int2_nv": groups["int2"],
        "other_nv": groups["other"],
    }
    lines = {name: value * 1e9 for name, value in lines.items()}
    lines["vn_nv"] = math.sqrt(sum(value**2 for value in lines.values()))
    return lines


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    temperature = os.environ.get("SIGNOFF_TEMP")
    if temperature is None:
        raise SystemExit("SIGNOFF_TEMP is not set")
    params = read_params(folder / "noise_params.txt")
    inband = read_values(folder / "noise_inband.txt")
    dump = read_values(folder / "noise_dump.txt")
    lines = budget(inband, dump, params, float(temperature) + 273.15, 10e3, 1296e3)
    for name, value in lines.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        print(f"noise_post: {error}", file=sys.stderr)
        sys.exit(1)
