#!/usr/bin/env python3
"""Crossed corners: each block's shortest bench at corners that cross process, supply and passives"""

import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "crossed"
CORNERS = [
    {"name": "ff_1p08V_85C", "process": "ff", "vdd": 1.08, "temp": 85, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
    {"name": "ss_1p08V_m20C_bcs", "process": "ss", "vdd": 1.08, "temp": -20, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
    {"name": "ff_1p32V_m20C_wcs", "process": "ff", "vdd": 1.32, "temp": -20, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
]
BENCHES = ["pm_ota1", "pm_ota2", "noise", "comp", "dump"]


def value(item):
    if isinstance(item, str):
        return '"' + item + '"'
    if isinstance(item, bool):
        return "true" if item else "false"
    if isinstance(item, list):
        return "[" + ", ".join(value(entry) for entry in item) + "]"
    if isinstance(item, dict):
        return "{" + ", ".join(f"{key} = {value(entry)}" for key, entry in item.items()) + "}"
    return repr(item)


def table(name, entries):
    lines = [f"[{name}]"] + [f"{key} = {value(entry)}" for key, entry in entries.items() if not isinstance(entry, list) or not entry or not isinstance(entry[0], dict)]
    return "\n".join(lines)


def config():
    """The project's configuration with the crossed corners in place of the locked ones."""
    limits = tomllib.loads((ROOT / "signoff" / "sulcus.limits.toml").read_text())
    project = tomllib.loads((ROOT / "signoff" / "sulcus.toml").read_text())
    parts = [f'kind = "{limits["kind"]}"', f'kit = "{limits["kit"]}"', table("models", limits["models"])]
    parts += [table("[corner]", corner) for corner in CORNERS]
    for row in limits["spec"]:
        row = {key: entry for key, entry in row.items() if key not in ("corners", "reason")}
        parts.append(table("[spec]", row))
    parts.append(table("library", project["library"]))
    for cell in project.get("cell", []):
        parts.append(table("[cell]", cell))
    parts.append(table("spice", project["spice"]))
    parts += [table("[bench]", bench) for bench in project["bench"]]
    return "\n\n".join(parts) + "\n"


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    path = OUT / "crossed.toml"
    path.write_text(config())
    print(f"wrote {path}", flush=True)
    failed = False
    for corner in CORNERS:
        for bench in BENCHES:
            print(f"running {bench} at {corner['name']}", flush=True)
            command = ["signoff", "sim", str(path.relative_to(ROOT)), bench, "--corner", corner["name"],
                       "-j", "1", "--out", str((OUT / f"{bench}_{corner['name']}").relative_to(ROOT))]
            if bench not in ("noise", "comp"):
                command += ["--at", "wide=0,1"]
            if bench == "pm_ota1":
                command += ["--at", "phase=1,2"]
            if bench == "comp":
                command += ["--samples", "2"]
            result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
            (OUT / f"{bench}_{corner['name']}.log").write_text(result.stdout + result.stderr)
            print(result.stdout.strip(), flush=True)
            failed |= result.returncode != 0
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
