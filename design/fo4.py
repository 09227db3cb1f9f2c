#!/usr/bin/env python3
"""FO4 delay of sg13g2_inv_1 at the signoff corners"""

import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "design"))
from comp_post import crossings  # noqa: E402
from ngspice_run import MODELS, PDK, run_deck  # noqa: E402

OUT = ROOT / "build" / "design" / "fo4"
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
    data = folder / "fo4.dat"
    run_deck(folder, "fo4", deck(corner, data), data)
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
