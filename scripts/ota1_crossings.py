#!/usr/bin/env python3
"""OTA1's loop margins at every crossing of process, supply and temperature, in both views.

For the schematic first integrator with its wire loads (signoff/sulcus_schematic.toml) and the
extracted one (signoff/sulcus.toml), writes a configuration whose corners are tt, ss and ff at
1.08 and 1.32 V and -20 and 85 C, with the passives that the locked corners pair with each
process, runs the pm_ota1 bench in both ranges and both clock phases at each of them, and
prints the worst figure of each row over all runs with where it fell. Exits non-zero when a run
failed or left a figure out.
"""

import argparse
import csv
import math
import subprocess
import sys
import tomllib
from pathlib import Path

from crossed_corners import table

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "ota1_crossings"
BENCH = "pm_ota1"
AT = {"wide": [0, 1], "phase": [1, 2]}
VIEWS = {"schematic": "signoff/sulcus_schematic.toml", "extracted": "signoff/sulcus.toml"}
# the passives that the locked corners pair with each process; typical passives at tt
PASSIVES = {"tt": {}, "ss": {"res": "wcs", "cap": "wcs", "hbt": "wcs"},
            "ff": {"res": "bcs", "cap": "bcs", "hbt": "bcs"}}


class CrossingError(Exception):
    pass


def corner_name(process, vdd, temp):
    supply = f"{vdd:.2f}".replace(".", "p")
    heat = f"m{-temp}" if temp < 0 else f"{temp}"
    return f"{process}_{supply}V_{heat}C"


def crossings():
    return [dict(name=corner_name(process, vdd, temp), process=process, vdd=vdd, temp=temp,
                 **PASSIVES[process])
            for process in ("tt", "ss", "ff") for vdd in (1.08, 1.32) for temp in (-20, 85)]


def rows_of(project):
    """The project's pm_ota1 rows that run both clock phases."""
    rows = [row for row in project.get("spec", [])
            if row["figure"].startswith(BENCH + ".") and "phase" in row.get("at", {})]
    if not rows:
        raise CrossingError("the configuration holds no pm_ota1 row over both clock phases")
    return rows


def config(project_path):
    """One view's configuration with the crossings as its corners and its pm_ota1 rows."""
    limits = tomllib.loads((ROOT / "signoff" / "sulcus.limits.toml").read_text())
    project = tomllib.loads((ROOT / project_path).read_text())
    parts = [f'kind = "{limits["kind"]}"', f'kit = "{limits["kit"]}"', table("models", limits["models"])]
    parts += [table("[corner]", corner) for corner in crossings()]
    for row in rows_of(project):
        parts.append(table("[spec]", {key: entry for key, entry in row.items() if key not in ("corners", "reason")}))
    parts.append(table("library", project["library"]))
    parts += [table("[cell]", cell) for cell in project.get("cell", [])]
    parts.append(table("spice", project["spice"]))
    parts += [table("[bench]", bench) for bench in project["bench"] if bench["name"] == BENCH]
    return "\n\n".join(parts) + "\n", [row["name"] for row in rows_of(project)]


def read_values(path, rows, corners):
    """Worst (lowest) value of each row with where it fell, from signoff's values.csv.

    Every row must hold a number for each corner, range and phase.
    """
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"{path} is missing")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise CrossingError(f"{path} lacks the row, where and value columns")
        found = {row: {} for row in rows}
        for line in reader:
            if line["row"] not in found:
                continue
            try:
                number = float(line["value"])
            except (TypeError, ValueError) as error:
                raise CrossingError(f"{path}: {line['row']} at {line['where']} is not a number") from error
            if not math.isfinite(number):
                raise CrossingError(f"{path}: {line['row']} at {line['where']} is not a number")
            found[line["row"]][line["where"]] = number
    expected = len(corners) * len(AT["wide"]) * len(AT["phase"])
    worst = {}
    for row, values in found.items():
        if len(values) != expected:
            raise CrossingError(f"{path}: {row} has {len(values)} of {expected} runs")
        missing = [corner for corner in corners if not any(where.split()[0] == corner for where in values)]
        if missing:
            raise CrossingError(f"{path}: {row} has no run at {', '.join(missing)}")
        where = min(values, key=values.get)
        worst[row] = (values[where], where)
    return worst


def worst_by_corner(path, rows, corners):
    """Lowest value of each row at each corner over ranges and phases: {row: {corner: (value, where)}}."""
    read_values(path, rows, corners)
    with Path(path).open(newline="") as handle:
        lines = [line for line in csv.DictReader(handle) if line["row"] in rows]
    table = {row: {} for row in rows}
    for line in lines:
        corner, number = line["where"].split()[0], float(line["value"])
        if corner in corners and (corner not in table[line["row"]] or number < table[line["row"]][corner][0]):
            table[line["row"]][corner] = (number, line["where"])
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("-j", type=int, default=4, help="parallel runs of signoff sim")
    args = parser.parse_args(argv)
    OUT.mkdir(parents=True, exist_ok=True)
    corners = [corner["name"] for corner in crossings()]
    failed = False
    for view, project_path in VIEWS.items():
        text, rows = config(project_path)
        path = OUT / f"{view}.toml"
        path.write_text(text)
        runs = OUT / view
        command = ["signoff", "sim", str(path.relative_to(ROOT)), BENCH, "--corner", ",".join(corners),
                   "--at", "wide=0,1", "--at", "phase=1,2", "-j", str(args.j), "--out", str(runs.relative_to(ROOT))]
        print(f"running {BENCH} on the {view} first integrator at {len(corners)} crossings", flush=True)
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        (OUT / f"{view}.log").write_text(result.stdout + result.stderr)
        print(result.stdout.strip(), flush=True)
        if result.returncode != 0:
            print(f"signoff sim exited with code {result.returncode} on the {view} view "
                  f"(a missed row or a failed run; log in {OUT / (view + '.log')})", flush=True)
            failed = True
        try:
            worst = read_values(runs / "spec" / "values.csv", rows, corners)
        except CrossingError as error:
            print(f"ota1_crossings: {error}", flush=True)
            failed = True
            continue
        for row, by_corner in worst_by_corner(runs / "spec" / "values.csv", rows, corners).items():
            for corner in corners:
                number, where = by_corner[corner]
                print(f"{row} ({view}) at {corner} = {number:.2f} deg, worst at {where}", flush=True)
        for row, (number, where) in worst.items():
            print(f"worst {row} ({view}) = {number:.2f} deg at {where}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
