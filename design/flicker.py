#!/usr/bin/env python3
"""Flicker noise per gate area of the sg13_lv devices"""

import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "design" / "flicker"
sys.path.insert(0, str(ROOT / "design"))
from ngspice_run import MODELS, run_deck  # noqa: E402

CORNERS = {
    "tt_1p20V_27C": ("mos_tt", "res_typ", 1.2, 27),
    "ss_1p08V_85C": ("mos_ss", "res_wcs", 1.08, 85),
}
KINDS = ("nmos", "pmos")
LENGTHS = [0.5, 1.0, 2.0, 4.0]
WIDTH = 10.0
VDS = 0.4
STEP = 0.005
TARGETS = [10, 14, 18]
FREQUENCIES = [1e3, 1e4, 1e5, 1e6, 1e7, 1e8]
BOLTZMANN = 1.380649e-23


def geometry(width, length):
    """Instance parameters with junctions of a single finger."""
    area = width * 0.34
    perimeter = 2 * (width + 0.34)
    return (f"w={width}u l={length}u ng=1 as={area:.4g}p ad={area:.4g}p "
            f"ps={perimeter:.4g}u pd={perimeter:.4g}u")


def model_name(kind):
    return "nsg13_lv_nmos" if kind == "nmos" else "nsg13_lv_pmos"


def header(title, section, temp):
    return [f"* {title}", f".lib {MODELS}/cornerMOSlv.lib {section}", f".temp {temp}"]


def sweep_deck(kind, section, vdd, temp, data):
    """DC sweep of |VGS| for every length; the PMOS runs with negative drain and gate."""
    sign = 1 if kind == "nmos" else -1
    lines = header(f"flicker bias sweep {kind}", section, temp) + ["Vg g 0 0"]
    saves = []
    for index, length in enumerate(LENGTHS):
        lines.append(f"Vd{index} d{index} 0 {sign * VDS}")
        if kind == "nmos":
            lines.append(f"XM{index} d{index} g 0 0 sg13_lv_nmos {geometry(WIDTH, length)}")
        else:
            lines.append(f"Eg{index} gi{index} 0 g 0 -1")
            lines.append(f"XM{index} d{index} gi{index} 0 0 sg13_lv_pmos {geometry(WIDTH, length)}")
        saves += [f"@n.xm{index}.{model_name(kind)}[{field}]" for field in ("ids", "gm")]
    lines += [".control", "save " + " ".join(saves), f"dc Vg 0 {vdd} {STEP}",
              f"wrdata {data} " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def bias_points(vgs, ids, gm):
    """VGS and drain current where gm/ID falls through each target (strong-inversion side)."""
    gm_id = gm / np.maximum(ids, 1e-30)
    peak = int(np.argmax(gm_id))
    falling = gm_id[peak:]
    points = {}
    for target in TARGETS:
        if target > falling[0] or target < falling[-1]:
            continue
        order = np.argsort(falling)
        points[target] = (float(np.interp(target, falling[order], vgs[peak:][order])),
                          float(np.interp(target, falling[order], ids[peak:][order])))
    return points


def noise_deck(kind, section, temp, devices, folder):
    """One .noise run a device, output is the drain current through a unity transresistance."""
    sign = 1 if kind == "nmos" else -1
    lines = header(f"flicker noise {kind}", section, temp)
    for index, (length, vgs) in enumerate(devices):
        lines += [f"Vg{index} g{index} 0 dc {sign * vgs:.5f} ac 1",
                  f"Vd{index} d{index} 0 {sign * VDS}",
                  f"XM{index} d{index} g{index} 0 0 sg13_lv_{kind} {geometry(WIDTH, length)}",
                  f"H{index} o{index} 0 Vd{index} 1"]
    lines.append(".control")
    for index in range(len(devices)):
        lines += [f"noise v(o{index}) Vg{index} dec 1 {FREQUENCIES[0]:g} {FREQUENCIES[-1]:g}",
                  "setplot noise1",
                  f"wrdata {folder}/noise_{index}.dat inoise_spectrum",
                  "destroy all"]
    lines += ["echo done > " + str(folder / "noise_done.txt"), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_spectrum(path):
    """Frequency and input-referred density from one wrdata file, checked against FREQUENCIES."""
    raw = np.loadtxt(path, ndmin=2)
    if raw.shape != (len(FREQUENCIES), 2) or not np.all(np.isfinite(raw)):
        raise ValueError(f"{path} has shape {raw.shape} or non-finite values")
    if not np.allclose(raw[:, 0], FREQUENCIES, rtol=1e-3):
        raise ValueError(f"{path} has frequencies {raw[:, 0]}")
    if np.any(raw[:, 1] <= 0):
        raise ValueError(f"{path} holds a density that is not positive")
    return raw[:, 0], raw[:, 1]


def area_density(density, width_um, length_um):
    """Density times sqrt(W L), in V um/rtHz, the figure that holds when the area scales."""
    return density * math.sqrt(width_um * length_um)


def flicker_corner(frequency, density):
    """Frequency where a 1/f power meets the white floor, from the lowest and highest points."""
    white = density[-1] ** 2
    excess = density[0] ** 2 - white
    if excess <= 0:
        return frequency[0]
    return frequency[0] * excess / white


def area_for(density_target, area_figure):
    """Gate area in um2 that brings a V um/rtHz figure down to a V/rtHz density."""
    if density_target <= 0:
        raise ValueError("target must be positive")
    return (area_figure / density_target) ** 2


def characterise(corner, kind):
    section, _, vdd, temp = CORNERS[corner]
    folder = OUT / f"{corner}_{kind}"
    data = folder / "sweep.dat"
    run_deck(folder, "sweep", sweep_deck(kind, section, vdd, temp, data), data)
    raw = np.loadtxt(data)
    vgs = raw[:, 0]
    devices, rows = [], []
    for index, length in enumerate(LENGTHS):
        ids = np.abs(raw[:, 4 * index + 1])
        gm = np.abs(raw[:, 4 * index + 3])
        for target, (bias, current) in bias_points(vgs, ids, gm).items():
            devices.append((length, bias))
            rows.append({"length": length, "gm_id": target, "vgs": bias,
                         "id_w": current / WIDTH})
    done = folder / "noise_done.txt"
    run_deck(folder, "noise", noise_deck(kind, section, temp, devices, folder), done)
    for index, row in enumerate(rows):
        frequency, density = read_spectrum(folder / f"noise_{index}.dat")
        row["area_1k"] = area_density(density[0], WIDTH, row["length"])
        row["area_100k"] = area_density(density[2], WIDTH, row["length"])
        row["white"] = density[-1]
        row["corner_hz"] = flicker_corner(frequency, density)
    return rows


def resistor_ratio(corner):
    """rppd current noise against 4kT/R, R read from a 0.1 V drop."""
    mos, res, _, temp = CORNERS[corner]
    folder = OUT / f"{corner}_rppd"
    data = folder / "rppd.dat"
    text = "\n".join(header("rppd thermal noise", mos, temp) + [
        f".lib {MODELS}/cornerRES.lib {res}",
        "Vin in 0 dc 0.7 ac 1",
        "XR in out 0 rppd w=2u l=14.24u b=0",
        "Vout out 0 0.6",
        "H1 o 0 Vout 1",
        ".control",
        "op",
        "let ohms = 0.1 / abs(i(vout))",
        "noise v(o) Vin lin 1 100k 100k",
        "setplot noise1",
        "let density = onoise_spectrum",
        "echo \"$&op1.ohms $&density\" > " + str(data),
        ".endc", ".end"]) + "\n"
    run_deck(folder, "rppd", text, data)
    fields = data.read_text().split()
    if len(fields) != 2:
        raise ValueError(f"unparsed {data}")
    ohms, density = float(fields[0]), float(fields[1])
    expected = math.sqrt(4 * BOLTZMANN * (temp + 273.15) / ohms)
    return ohms, density, density / expected


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    for corner in CORNERS:
        ohms, density, ratio = resistor_ratio(corner)
        print(f"rppd 2 x 14.24 um at {corner}: {ohms:.0f} ohm, "
              f"{density * 1e12:.3f} pA/rtHz, {ratio:.3f} of 4kT/R", flush=True)
        if not 0.9 < ratio < 1.1:
            print("rppd thermal noise is missing from .noise", file=sys.stderr)
            return 1
    for corner in CORNERS:
        for kind in KINDS:
            print(f"extracting {kind} at {corner}", flush=True)
            rows = characterise(corner, kind)
            print(f"  {'L/um':>5} {'gm/ID':>5} {'VGS':>6} {'ID/W uA/um':>10} "
                  f"{'1k nV.um':>9} {'100k nV.um':>10} {'white nV*':>9} {'fc kHz*':>8}")
            for row in rows:
                print(f"  {row['length']:5.2f} {row['gm_id']:5d} {row['vgs']:6.3f} "
                      f"{row['id_w'] * 1e6:10.3f} {row['area_1k'] * 1e9:9.1f} "
                      f"{row['area_100k'] * 1e9:10.2f} {row['white'] * 1e9:9.2f} "
                      f"{row['corner_hz'] / 1e3:8.0f}")
    print(f"* at W = {WIDTH} um and the row's L; density times sqrt(W L) holds as the area scales,"
          " the white density and the corner do not")
    return 0


if __name__ == "__main__":
    sys.exit(main())
