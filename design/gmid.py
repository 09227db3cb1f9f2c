#!/usr/bin/env python3
"""gm/ID tables of the sg13_lv devices"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "design"
sys.path.insert(0, str(ROOT / "design"))
from ngspice_run import MODELS, run_deck  # noqa: E402

CORNERS = {
    "tt_1p20V_27C": ("mos_tt", 1.2, 27),
    "ss_1p08V_85C": ("mos_ss", 1.08, 85),
    "ss_1p08V_m20C": ("mos_ss", 1.08, -20),
}
LENGTHS = [0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0]
WIDTH = 10.0
VDS = 0.5
STEP = 0.005
FIELDS = ["ids", "gm", "gds", "cgg"]
TARGETS = [8, 12, 16, 20]


def deck(kind, section, vdd, temp, data):
    """One DC sweep of every length at once; the PMOS sweep runs on |VGS|."""
    lines = [f"* gm/ID sweep {kind}",
             f".lib {MODELS}/cornerMOSlv.lib {section}",
             f".temp {temp}",
             "Vg g 0 0"]
    saves = []
    for index, length in enumerate(LENGTHS):
        area = WIDTH * 0.34
        perimeter = 2 * (WIDTH + 0.34)
        geometry = (f"w={WIDTH}u l={length}u ng=1 as={area}p ad={area}p "
                    f"ps={perimeter}u pd={perimeter}u")
        if kind == "nmos":
            lines.append(f"Vd{index} d{index} 0 {VDS}")
            lines.append(f"XM{index} d{index} g 0 0 sg13_lv_nmos {geometry}")
        else:
            # mirror the bias so that the same source sweeps |VGS|
            lines.append(f"Vd{index} d{index} 0 {-VDS}")
            lines.append(f"Eg{index} gi{index} 0 g 0 -1")
            lines.append(f"XM{index} d{index} gi{index} 0 0 sg13_lv_pmos {geometry}")
        model = "nsg13_lv_nmos" if kind == "nmos" else "nsg13_lv_pmos"
        saves += [f"@n.xm{index}.{model}[{field}]" for field in FIELDS]
    lines += [".control",
              "save " + " ".join(saves),
              f"dc Vg 0 {vdd} {STEP}",
              f"wrdata {data} " + " ".join(saves),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep(corner, kind):
    section, vdd, temp = CORNERS[corner]
    folder = OUT / "runs" / f"{corner}_{kind}"
    data = folder / "sweep.dat"
    run_deck(folder, "sweep", deck(kind, section, vdd, temp, data), data)
    raw = np.loadtxt(data)
    vgs = raw[:, 0]
    table = {}
    for index, length in enumerate(LENGTHS):
        ids, gm, gds, cgg = (np.abs(raw[:, 2 * (len(FIELDS) * index + k) + 1])
                             for k in range(len(FIELDS)))
        table[length] = derive(vgs, ids, gm, gds, cgg)
    return table


def derive(vgs, ids, gm, gds, cgg):
    """gm/ID, ID/W (A/m), gm/gds and fT against VGS."""
    tiny = 1e-30
    return {
        "vgs": vgs,
        "gm_id": gm / np.maximum(ids, tiny),
        "id_w": ids / (WIDTH * 1e-6),
        "gm_gds": gm / np.maximum(gds, tiny),
        "ft": gm / (2 * np.pi * np.maximum(cgg, tiny)),
    }


def at_gm_id(curve, target):
    """Values where gm/ID crosses target on the strong-inversion side."""
    gm_id = curve["gm_id"]
    peak = int(np.argmax(gm_id))
    falling = gm_id[peak:]
    if target > falling[0] or target < falling[-1]:
        return None
    order = np.argsort(falling)
    return {key: float(np.interp(target, falling[order], curve[key][peak:][order]))
            for key in ("vgs", "id_w", "gm_gds", "ft")}


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    for corner in CORNERS:
        for kind in ("nmos", "pmos"):
            print(f"sweeping {kind} at {corner}", flush=True)
            table = sweep(corner, kind)
            arrays = {}
            for length, curve in table.items():
                for key, value in curve.items():
                    arrays[f"L{length}_{key}"] = value
            np.savez(OUT / f"gmid_{corner}_{kind}.npz", **arrays)
            print(f"  {'L/um':>5} {'gm/ID':>5} {'VGS':>6} {'ID/W uA/um':>10} "
                  f"{'gm/gds':>7} {'fT GHz':>7}")
            for length, curve in table.items():
                for target in TARGETS:
                    point = at_gm_id(curve, target)
                    if point is None:
                        continue
                    print(f"  {length:5.2f} {target:5d} {point['vgs']:6.3f} "
                          f"{point['id_w']:10.3f} {point['gm_gds']:7.1f} "
                          f"{point['ft'] / 1e9:7.2f}")
    print(f"tables written to {OUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
