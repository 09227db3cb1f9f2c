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


def read_runs(path, rows, corners):
    """Value of each row at each (corner, wide, phase), from signoff's values.csv.

    Every row must hold one finite number for each corner, range and phase, and no other.
    """
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"{path} is missing")
    expected = {(corner, wide, phase) for corner in corners for wide in AT["wide"] for phase in AT["phase"]}
    found = {row: {} for row in rows}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise CrossingError(f"{path} lacks the row, where and value columns")
        for line in reader:
            if line["row"] not in found:
                continue
            try:
                number = float(line["value"])
            except (TypeError, ValueError) as error:
                raise CrossingError(f"{path}: {line['row']} at {line['where']} is not a number") from error
            if not math.isfinite(number):
                raise CrossingError(f"{path}: {line['row']} at {line['where']} is not a number")
            key = run_key(line["where"], path)
            if key in found[line["row"]]:
                raise CrossingError(f"{path}: {line['row']} holds {line['where']} twice")
            found[line["row"]][key] = (number, line["where"])
    for row, values in found.items():
        missing = sorted(expected - set(values))
        if missing or set(values) - expected:
            raise CrossingError(f"{path}: {row} has {len(values)} of {len(expected)} runs"
                                + (f", none at {missing[0]}" if missing else ", and runs of other corners"))
    return found


def run_key(where, path):
    """(corner, wide, phase) of a values.csv place such as 'ss_1p08V_m20C phase=1.0 wide=0.0'."""
    words = where.split()
    try:
        settings = dict(word.split("=") for word in words[1:])
        return words[0], int(float(settings["wide"])), int(float(settings["phase"]))
    except (IndexError, KeyError, ValueError) as error:
        raise CrossingError(f"{path}: the place {where!r} lacks its range or phase") from error


def worst_by_corner(runs, corners):
    """Lowest (value, where) of each row at each corner over ranges and phases."""
    return {row: {corner: min(found for key, found in values.items() if key[0] == corner)
                  for corner in corners}
            for row, values in runs.items()}


def worst_overall(runs):
    """Lowest (value, where) of each row over every run."""
    return {row: min(values.values()) for row, values in runs.items()}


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
        folder = OUT / view
        command = ["signoff", "sim", str(path.relative_to(ROOT)), BENCH, "--corner", ",".join(corners),
                   "--at", "wide=0,1", "--at", "phase=1,2", "-j", str(args.j), "--out", str(folder.relative_to(ROOT))]
        print(f"running {BENCH} on the {view} first integrator at {len(corners)} crossings", flush=True)
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        (OUT / f"{view}.log").write_text(result.stdout + result.stderr)
        print(result.stdout.strip(), flush=True)
        if result.returncode != 0:
            print(f"signoff sim exited with code {result.returncode} on the {view} view "
                  f"(a missed row or a failed run; log in {OUT / (view + '.log')})", flush=True)
            failed = True
        try:
            found = read_runs(folder / "spec" / "values.csv", rows, corners)
        except CrossingError as error:
            print(f"ota1_crossings: {error}", flush=True)
            failed = True
            continue
        for row, by_corner in worst_by_corner(found, corners).items():
            for corner in corners:
                number, where = by_corner[corner]
                print(f"{row} ({view}) at {corner} = {number:.2f} deg, worst at {where}", flush=True)
        for row, (number, where) in worst_overall(found).items():
            print(f"worst {row} ({view}) = {number:.2f} deg at {where}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
