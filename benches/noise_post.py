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
# extracted first integrator: flat instances, grouped by the nets they touch
EXTRACTED = re.compile(r"\.xint1\.(x\d+)(?:\.|_|$)")
R1_NETS = {"vinp", "vinn", "vgp", "vgn"}
OTA1_PORTS = {"ox1p", "ox1n", "cmo1", "cmi1"}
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


def sampled_excess(total_v2, c_dac, kelvin):
    """Noise across C_D at the end of phi2 beyond the dump path's own kT/C.

    The kT/C of phi2 is already in the DAC kT/C line, so only what the amplifier and the
    rest of the circuit add is sampled here. A total below kT/C means a broken run.
    """
    passive = BOLTZMANN * kelvin / c_dac
    if total_v2 < 0.97 * passive:
        raise ValueError(f"noise across C_D ({total_v2:.3e} V2) is below its own kT/C ({passive:.3e} V2)")
    return max(total_v2 - passive, 0.0)


def noise_gain(r1, c_dac, fclk):
    """C_D returns -C_D v_vg every clock, a conductance across the virtual grounds."""
    return 1 + 2 * r1 * c_dac * fclk


def extracted_groups(text):
    """Group of each device of an extracted sulcus_int1, from the nets that it touches.

    R1 is the poly resistors on the input and virtual-ground nets; OTA1 is every device on an
    inner net of the amplifier or on its own ports.
    """
    groups = {}
    inside = False
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = fields[1] == "sulcus_int1"
            continue
        if fields[0].lower() == ".ends" or not inside or not fields[0].lower().startswith("x"):
            continue
        words = [word for word in fields if "=" not in word]
        model, nodes = words[-1], words[1:-1]
        if model == "rppd" and R1_NETS & set(nodes):
            groups[fields[0].lower()] = "r1"
        elif any(node.startswith("xota_") or node in OTA1_PORTS for node in nodes):
            groups[fields[0].lower()] = "ota1"
    return groups


def group_of(name, extracted):
    """Device group of one noise generator name."""
    match = EXTRACTED.search(name)
    if match and match.group(1) in extracted:
        return extracted[match.group(1)]
    for group, pattern in GROUPS:
        if pattern.search(name):
            return group
    return "other"


def group_totals(values, low, high, extracted=None):
    """In-band input-referred density of each device group, from ngspice's integrated totals."""
    totals = {name: 0.0 for name, _ in GROUPS}
    totals["other"] = 0.0
    prefix = "inoise_total_"
    devices = [name for name in values if name.startswith(prefix)]
    if "inoise_total" not in values:
        raise ValueError("no inoise_total")
    leaves = _leaves(devices)
    for name in leaves:
        totals[group_of(name, extracted or {})] += values[name] ** 2
    grouped = sum(totals.values())
    total = values["inoise_total"] ** 2
    if not 0.9 * total <= grouped <= 1.1 * total:
        raise ValueError(f"device totals {grouped:.3e} do not add up to {total:.3e}")
    return {name: density(math.sqrt(value), low, high) for name, value in totals.items()}


def _leaves(devices):
    """Device totals, leaving out each device's per-generator breakdown."""
    return [name for name in devices if not any(name.startswith(other + "_") for other in devices if other != name)]


def budget(inband, dump, params, kelvin, low, high, extracted=None):
    """Lines of the noise budget in nV/rtHz."""
    groups = group_totals(inband, low, high, extracted)
    for name in ("r1", "ota1"):
        if groups[name] <= 0:
            raise ValueError(f"no device of the {name} group was found")
    r1, c_dac, fclk = params["r1_ohm"], params["c_dac_f"], params["fclk"]
    if "onoise_total" not in dump:
        raise ValueError("no onoise_total for the dump path")
    lines = {
        "r1_nv": groups["r1"],
        "dac_ktc_nv": kt_c_term(r1, c_dac, fclk, kelvin),
        "dac_sampled_nv": sampled_term(r1, c_dac, fclk,
                                       sampled_excess(dump["onoise_total"] ** 2, c_dac, kelvin)),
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
    cells = folder / "cells.spice"
    extracted = extracted_groups(cells.read_text()) if cells.exists() else {}
    lines = budget(inband, dump, params, float(temperature) + 273.15, 10e3, 1296e3, extracted)
    for name, value in lines.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        print(f"noise_post: {error}", file=sys.stderr)
        sys.exit(1)
