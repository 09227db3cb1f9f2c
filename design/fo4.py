#!/usr/bin/env python3
"""FO4 delay of sg13g2_inv_1 at the signoff corners"""

import os
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "design" / "fo4"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech" / "ngspice" / "models"
OSDI = PDK / "libs.tech" / "ngspice" / "osdi"
CELLS = PDK / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
LIMITS = ROOT / "signoff" / "sulcus.limits.toml"

PERIOD_NS = 4.0
EDGE_PS = 100
STAGES = 4


def corners(path=LIMITS):
    """Corners of the locked limits file, in its order."""
    table = tomllib.loads(Path(path).read_text())
    rows = table.get("corner", [])
    if not rows:
        raise ValueError(f"no [[corner]] in {path}")
    return rows


def header(corner):
    process = corner["process"]
    res = {"tt": "res_typ"}.get(process, f"res_{corner.get('res', 'typ')}")
    cap = {"tt": "cap_typ"}.get(process, f"cap_{corner.get('cap', 'typ')}")
    return [f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
            f".lib {MODELS}/cornerRES.lib {res}",
            f".lib {MODELS}/cornerCAP.lib {cap}",
            f".include {CELLS}",
            f".temp {corner['temp']}",
            f".param vdd={corner['vdd']}"]


def deck(corner, data):
    """A chain of inverters, each loaded by three dummies beside the next stage (fanout 4)."""
    lines = [f"* fo4 {corner['name']}"] + header(corner)
    lines += ["Vdd vdd 0 {vdd}",
              f"Vin src 0 pulse(0 {{vdd}} 0.5n {EDGE_PS}p {EDGE_PS}p "
              f"{PERIOD_NS / 2 - EDGE_PS / 1000}n {PERIOD_NS}n)",
              "Rin src n0 50"]
    for stage in range(STAGES):
        node, nxt = f"n{stage}", f"n{stage + 1}"
        lines.append(f"X{stage} {nxt} {node} vdd 0 sg13g2_inv_1")
        for dummy in range(3):
            lines.append(f"Xd{stage}_{dummy} y{stage}_{dummy} {nxt} vdd 0 sg13g2_inv_1")
    lines += [".options method=gear reltol=1e-4",
              ".control",
              f"tran 1p {0.5 + 2 * PERIOD_NS}n",
              f"wrdata {data} v(n1) v(n2) v(n3)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def crossings(time, wave, level, rising):
    """Times at which wave crosses level in one direction, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 2:
        raise ValueError("time and wave must be equal 1-D arrays of two points or more")
    if not np.all(np.isfinite(wave)) or not np.all(np.diff(time) >= 0):
        raise ValueError("wave not finite or time not ascending")
    below = wave < level
    if rising:
        index = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        index = np.nonzero(~below[:-1] & below[1:])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def stage_delay(time, vin, vout, vdd, input_rising):
    """Delay from each 50% input edge of one sense to the next 50% output edge of an inverter."""
    level = vdd / 2
    starts = crossings(time, vin, level, input_rising)
    ends = crossings(time, vout, level, not input_rising)
    if starts.size == 0 or ends.size == 0:
        raise ValueError("no complete edge in the record")
    delays = []
    for start in starts:
        later = ends[ends > start]
        if later.size:
            delays.append(later[0] - start)
    if not delays:
        raise ValueError("no output edge follows an input edge")
    return float(np.mean(delays))


def fo4(data, vdd):
    """Mean of rising and falling FO4 delays of the middle stage, in ps."""
    raw = np.loadtxt(data, ndmin=2)
    if raw.shape[1] < 6:
        raise ValueError(f"{data}: expected 6 columns, got {raw.shape[1]}")
    time, vin, vout = raw[:, 2], raw[:, 3], raw[:, 5]
    fall = stage_delay(time, vin, vout, vdd, input_rising=True)
    rise = stage_delay(time, vin, vout, vdd, input_rising=False)
    return 1e12 * fall, 1e12 * rise


def run(corner):
    folder = OUT / corner["name"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\n"
        + "".join(f"osdi {OSDI}/{name}.osdi\n"
                  for name in ["psp103", "psp103_nqs", "r3_cmc", "mosvar"]))
    data = folder / "fo4.dat"
    if data.exists():
        data.unlink()
    (folder / "fo4.sp").write_text(deck(corner, data))
    result = subprocess.run(["ngspice", "-b", "fo4.sp"], cwd=folder,
                            capture_output=True, text=True)
    (folder / "fo4.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not data.exists():
        raise RuntimeError(f"ngspice failed at {corner['name']}, see {folder}/fo4.log")
    return fo4(data, corner["vdd"])


def main():
    rows = []
    for corner in corners():
        print(f"simulating {corner['name']}", flush=True)
        fall, rise = run(corner)
        rows.append((corner["name"], fall, rise, (fall + rise) / 2))

    # write and print the table
    OUT.mkdir(parents=True, exist_ok=True)
    lines = ["corner,tphl_ps,tplh_ps,fo4_ps"]
    lines += [f"{name},{fall:.1f},{rise:.1f},{mean:.1f}" for name, fall, rise, mean in rows]
    (OUT / "fo4.csv").write_text("\n".join(lines) + "\n")
    print(f"{'corner':<16}{'tphl ps':>10}{'tplh ps':>10}{'FO4 ps':>10}")
    for name, fall, rise, mean in rows:
        print(f"{name:<16}{fall:>10.1f}{rise:>10.1f}{mean:>10.1f}")


if __name__ == "__main__":
    main()
