#!/usr/bin/env python3
"""Input-referred noise budget of the first integrator"""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from design.coefficients import FULL_SCALE, REFERENCE  # noqa: E402

BOLTZMANN = 1.380649e-23
GROUPS = ("r1", "ota1", "dac", "bank", "int2", "other")
INT1_DEVICE = re.compile(r"\.xint1\.([^.]+)\.")
INT2_DEVICE = re.compile(r"\.xint2\.")
TRANSISTOR = re.compile(r"nsg13_lv_[np]mos")
MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}
BLOCKS = {"sulcus_ota1": "ota1", "sulcus_dac": "dac"}
R1_NETS = {"vinp", "vinn", "vgp", "vgn"}
OTA1_PORTS = {"ox1p", "ox1n", "cmo1", "cmi1", "ib1"}
BANK_NETS = {"c1bp", "c1bn"}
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
    for name in ("r1_ohm", "fclk"):
        if name not in params:
            raise ValueError(f"{path} lacks {name}")
        if not params[name] > 0:
            raise ValueError(f"{path}: {name} is {params[name]}")
    return params


def density(total_rms, low, high):
    """Band RMS over the root of the bandwidth."""
    if high <= low:
        raise ValueError("empty band")
    return total_rms / math.sqrt(high - low)


def dac_capacitance(r1, fclk):
    """C_D that sets the specified full scale with this R1: FS / (2 R1 V_ref fs)."""
    return FULL_SCALE / (2 * r1 * REFERENCE * fclk)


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


def _statements(text):
    """Netlist lines with continuations joined and comments removed."""
    statements = []
    for line in text.splitlines():
        line = line.split(" $")[0].split("\t$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)
    return statements


def _group_of_device(model, nodes):
    nets = set(nodes)
    if model in BLOCKS:
        return BLOCKS[model]
    if model == "rppd" and nets & R1_NETS:
        return "r1"
    if any(net.startswith("xota_") for net in nets) or nets & OTA1_PORTS:
        return "ota1"
    if any(net.startswith("xdac_") for net in nets):
        return "dac"
    if nets & BANK_NETS:
        return "bank"
    return None


def device_groups(text):
    """Group of every instance of sulcus_int1, by its whole instance name.

    Schematic blocks go by their subcircuit; drawn devices by the nets they touch, since the
    extracted and merged netlist names them X0, XM7 and so on. A transistor that fits no group
    fails, so that OTA1 can never lose its devices to the rest.
    """
    groups = {}
    inside = found = False
    for statement in _statements(text):
        fields = statement.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == "sulcus_int1"
            found = found or inside
            continue
        if keyword.startswith(".ends"):
            inside = False
            continue
        if not inside or keyword.startswith("."):
            continue
        if keyword.startswith("x"):
            words = [word for word in fields if "=" not in word]
            model, nodes = words[-1].lower(), [word.lower() for word in words[1:-1]]
        else:
            model, nodes = keyword[0], [word.lower() for word in fields[1:3]]
        group = _group_of_device(model, nodes)
        if group is None and model in MOS_MODELS:
            raise ValueError(f"transistor {fields[0]} of sulcus_int1 ({' '.join(nodes)}) is in no group")
        groups[keyword] = group or "other"
    if not found:
        raise ValueError("no subcircuit sulcus_int1 in the netlist")
    if not groups:
        raise ValueError("sulcus_int1 holds no device")
    return groups


def group_of(name, devices):
    """Device group of one noise generator name."""
    match = INT1_DEVICE.search(name)
    if match:
        if match.group(1) not in devices:
            raise ValueError(f"{name} is not a device of the netlist of sulcus_int1")
        return devices[match.group(1)]
    if INT2_DEVICE.search(name):
        return "int2"
    return "other"


def group_totals(values, low, high, devices):
    """In-band input-referred density of each device group, from ngspice's integrated totals."""
    totals = {name: 0.0 for name in GROUPS}
    prefix = "inoise_total_"
    if "inoise_total" not in values:
        raise ValueError("no inoise_total")
    leaves = _leaves([name for name in values if name.startswith(prefix)])
    ota1_transistors = 0
    for name in leaves:
        group = group_of(name, devices)
        totals[group] += values[name] ** 2
        ota1_transistors += group == "ota1" and bool(TRANSISTOR.search(name))
    if ota1_transistors == 0:
        raise ValueError("no transistor noise was found in the ota1 group")
    grouped = sum(totals.values())
    total = values["inoise_total"] ** 2
    if not 0.9 * total <= grouped <= 1.1 * total:
        raise ValueError(f"device totals {grouped:.3e} do not add up to {total:.3e}")
    return {name: density(math.sqrt(value), low, high) for name, value in totals.items()}


def _leaves(devices):
    """Device totals, leaving out each device's per-generator breakdown."""
    return [name for name in devices if not any(name.startswith(other + "_") for other in devices if other != name)]


def budget(inband, dump, params, kelvin, low, high, devices):
    """Lines of the noise budget in nV/rtHz, with C_D set by the full scale and this run's R1."""
    groups = group_totals(inband, low, high, devices)
    for name in ("r1", "ota1"):
        if groups[name] <= 0:
            raise ValueError(f"no device of the {name} group was found")
    r1, fclk = params["r1_ohm"], params["fclk"]
    c_dac = dac_capacitance(r1, fclk)
    gain = noise_gain(r1, c_dac, fclk)
    if "onoise_total" not in dump:
        raise ValueError("no onoise_total for the dump path")
    lines = {
        "r1_nv": groups["r1"],
        "dac_ktc_nv": kt_c_term(r1, c_dac, fclk, kelvin),
        "dac_sampled_nv": sampled_term(r1, c_dac, fclk,
                                       sampled_excess(dump["onoise_total"] ** 2, c_dac, kelvin)),
        "ota1_nv": groups["ota1"] * gain,
        "dac_switch_nv": groups["dac"],
        "bank_nv": groups["bank"],
        "int2_nv": groups["int2"],
        "other_nv": groups["other"],
    }
    lines = {name: value * 1e9 for name, value in lines.items()}
    lines["vn_nv"] = math.sqrt(sum(value**2 for value in lines.values()))
    lines["c_dac_ff"] = c_dac * 1e15
    lines["noise_gain"] = gain
    return lines


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    temperature = os.environ.get("SIGNOFF_TEMP")
    if temperature is None:
        raise SystemExit("SIGNOFF_TEMP is not set")
    print(f"noise_post: reading {folder}", file=sys.stderr)
    params = read_params(folder / "noise_params.txt")
    inband = read_values(folder / "noise_inband.txt")
    dump = read_values(folder / "noise_dump.txt")
    devices = device_groups((folder / "cells.spice").read_text())
    lines = budget(inband, dump, params, float(temperature) + 273.15, 10e3, 1296e3, devices)
    for name, value in lines.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        print(f"noise_post: {error}", file=sys.stderr)
        sys.exit(1)
