#!/usr/bin/env python3
"""Layout of sulcus_int1"""

import os
import re
import sys
from collections import defaultdict
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "layout"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STDCELLS = KIT / "libs.ref" / "sg13g2_stdcell"
TOP = "sulcus_int1"
GRID = 0.005

# layers
ACTIV, GATPOLY, CONT, NSD, METAL1, PSD, VIA1, METAL2 = (1, 0), (5, 0), (6, 0), (7, 0), (8, 0), (14, 0), (19, 0), (10, 0)
VIA2, METAL3, NWELL, VIA3, METAL4, VIA4, METAL5 = (29, 0), (30, 0), (31, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)

# routing pitches
STUB_WIDTH = 0.26
TRACK_WIDTH = 0.26
TRACK_PITCH = 2.0
STUB_PITCH = 1.0


def snap(value):
    return round(round(value / GRID) * GRID, 4)


# ---------------------------------------------------------------- netlist

def read_subcircuits(paths):
    """Subcircuit name to (ports, element lines), continuation lines joined."""
    subcircuits = {}
    for path in paths:
        lines = []
        for raw in Path(path).read_text().splitlines():
            text = raw.split("$")[0].rstrip()
            if not text.strip() or text.lstrip().startswith("*"):
                continue
            if text.startswith("+") and lines:
                lines[-1] += " " + text[1:]
            else:
                lines.append(text)
        current = None
        for line in lines:
            fields = line.split()
            keyword = fields[0].lower()
            if keyword == ".subckt":
                current = fields[1]
                subcircuits[current] = (fields[2:], [])
            elif keyword == ".ends":
                current = None
            elif current is not None:
                subcircuits[current][1].append(fields)
    return subcircuits


def parse_value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise ValueError(f"unreadable value {text}")
    scale = {"": 1, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "m": 1e-3, "k": 1e3}
    return float(match.group(1)) * scale[match.group(2).lower()[:1]]


def flatten(subcircuits, name, prefix="", nets=None):
    """Leaf devices of a subcircuit: (name, model, nodes, params), with flat net names."""
    ports, elements = subcircuits[name]
    nets = dict(zip(ports, ports)) if nets is None else nets
    def net(node):
        return nets.get(node, f"{prefix}{node}")
    devices = []
    for fields in elements:
        words = [word for word in fields if "=" not in word]
        params = dict(word.split("=", 1) for word in fields if "=" in word)
        model = words[-1]
        nodes = [net(node) for node in words[1:-1]]
        instance = prefix + words[0].lower()
        if model == "cparasitic":
            continue
        if model in subcircuits:
            inner = dict(zip(subcircuits[model][0], nodes))
            devices += flatten(subcircuits, model, instance + ".", inner)
        else:
            devices.append((instance, model, nodes, params))
    return devices


# ---------------------------------------------------------------- device cells

def kit_cells(devices):
    """Draw every device size once with the kit's PCells, and read the standard cells used."""
    import klayout.db as pya
    sys.modules["pya"] = pya
    python = KIT / "libs.tech" / "klayout" / "python"
    sys.path[:0] = [str(python), str(python / "pycell4klayout-api" / "source" / "python")]
    import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)

    layout = pya.Layout()
    layout.dbu = 0.001
    names = {}
    for _, model, _, params in devices:
        key = device_key(model, params)
        if key in names or model.startswith("sg13g2_"):
            continue
        kind, pcell = key[0], dict(key[1:])
        # draw one PCell at a time, as the kit's PCells are not reentrant
        cell = layout.create_cell(kind, "SG13_dev", pcell)
        static = layout.cell(layout.convert_cell_to_static(cell.cell_index()))
        static.name = "dev_" + "_".join(f"{value}" for _, value in key[1:]).replace(".", "p") + f"_{kind}"
        names[key] = static.name
    for length in sorted(tap_lengths(devices)):
        for kind in ("ptap1", "ntap1"):
            cell = layout.create_cell(kind, "SG13_dev", {"w": "1u", "l": f"{length}u"})
            static = layout.cell(layout.convert_cell_to_static(cell.cell_index()))
            static.name = f"dev_{kind}_{length}".replace(".", "p")
            names[(kind, length)] = static.name
    holder = layout.create_cell("holder")
    for name in names.values():
        holder.insert(pya.CellInstArray(layout.cell(name).cell_index(), pya.Trans()))
    BUILD.mkdir(parents=True, exist_ok=True)
    path = BUILD / "devices.gds"
    layout.write(str(path))

    library = gdstk.read_gds(str(path))
    cells = {cell.name: cell for cell in library.cells}
    standard = gdstk.read_gds(str(STDCELLS / "gds" / "sg13g2_stdcell.gds"))
    used = {model for _, model, _, _ in devices if model.startswith("sg13g2_")}
    for cell in standard.cells:
        if cell.name in used:
            cells[cell.name] = cell
    return {key: cells[name] for key, name in names.items()}, cells


def tap_length(params):
    """Well or substrate tie as tall as the fingers, so no diffusion is far from a tie."""
    return round(max(1.0, parse_value(params["w"]) * 1e6 / int(params.get("ng", 1))), 2)


def tap_lengths(devices):
    return {tap_length(params) for _, model, _, params in devices if model in ("sg13_lv_nmos", "sg13_lv_pmos")}


def device_key(model, params):
    """PCell kind and parameters of a SPICE device."""
    if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        return ("nmos" if model.endswith("nmos") else "pmos", ("w", params["w"]), ("l", params["l"]),
                ("ng", int(params.get("ng", 1))))
    if model == "rppd":
        return ("rppd", ("w", params["w"]), ("l", params["l"]), ("b", int(params.get("b", 0))))
    if model == "cap_cmim":
        return ("cmim", ("w", params["w"]), ("l", params["l"]))
    return (model,)


def shapes(cell, layer):
    """Bounding boxes of a cell's polygons on one layer, flattened."""
    boxes = []
    for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1]):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        boxes.append((snap(x0), snap(y0), snap(x1), snap(y1)))
    return sorted(boxes)


def std_pins(name):
    """Metal1 pin rectangles of a standard cell from the kit's LEF."""
    text = (STDCELLS / "lef" / "sg13g2_stdcell.lef").read_text()
    body = re.search(rf"MACRO {name}\b(.*?)END {name}\b", text, re.S).group(1)
    pins = {}
    for match in re.finditer(r"PIN (\w+)(.*?)END \1", body, re.S):
        rects = [tuple(float(v) for v in rect.split()) for rect in re.findall(r"RECT ([\d. -]+);", match.group(2))]
        pins[match.group(1)] = rects
    width, height = (float(v) for v in re.search(r"SIZE ([\d.]+) BY ([\d.]+)", body).groups())
    return pins, width, height


# ---------------------------------------------------------------- drawing

class Drawing:
    """Top cell, with a vertical Metal3 stub for every terminal and a Metal4 track for every net."""

    def __init__(self):
        self.cell = gdstk.Cell(TOP)
        self.stubs = []
        self.used_x = []

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        x, y = snap(x), snap(y)
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def place(self, cell, x, y):
        self.cell.add(gdstk.Reference(cell, (snap(x), snap(y))))

    def via(self, lower, x, y, reach=0.0):
        """Stack of vias from Metal<lower> up to Metal3 at (x, y)."""
        metals = {1: METAL1, 2: METAL2, 3: METAL3}
        cuts = {1: VIA1, 2: VIA2}
        for level in range(lower, 3):
            self.pad(metals[level], x, y, reach)
            self.square(cuts[level], x, y, 0.19)
            self.pad(metals[level + 1], x, y, reach)

    def pad(self, layer, x, y, reach=0.0):
        """Landing pad of a via, 0.29 by 0.5 um for the minimum metal area, shifted by reach."""
        x, y = snap(x), snap(y + reach)
        self.box(layer, x - 0.145, y - 0.25, x + 0.145, y + 0.25)

    def free_x(self, start):
        """Smallest x on the half-micron grid at or after start that is a micron from every stub."""
        x = snap(round(start * 2 + 0.499) / 2)
        while any(abs(x - used) < 0.99 for used in self.used_x):
            x += 0.5
        return snap(x)

    def stub(self, net, x, y, lower, reach=0.0):
        """Terminal on Metal<lower> at (x, y), carried on Metal3 to its net's track."""
        if any(abs(x - used) < 0.49 for used in self.used_x):
            raise ValueError(f"stub of {net} at x = {x} collides")
        self.used_x.append(x)
        self.via(lower, x, y, reach)
        self.stubs.append((net, snap(x), snap(y)))

    def spans(self):
        """Left and right end of each net's stubs, nets in order of their left end."""
        ends = {}
        for net, x, _ in self.stubs:
            left, right = ends.get(net, (x, x))
            ends[net] = (min(left, x), max(right, x))
        return sorted(ends.items(), key=lambda item: item[1])

    def levels(self, bottom):
        """Track of each net: nets whose spans do not overlap share a track, 4 um apart at least."""
        ends, level = [], {}
        for net, (left, right) in self.spans():
            for index, end in enumerate(ends):
                if end + 4.0 < left:
                    ends[index] = max(right, left + 0.6)
                    break
            else:
                index = len(ends)
                ends.append(max(right, left + 0.6))
            level[net] = snap(bottom + (index + 0.5) * TRACK_PITCH)
        return level

    def tracks(self, bottom, top, ports):
        """Metal4 tracks between bottom and top, shared by nets that do not overlap, and each stub run to its own."""
        level = self.levels(bottom)
        nets = list(level)
        if max(level.values()) + TRACK_PITCH / 2 > top:
            raise ValueError(f"the tracks do not fit between {bottom} and {top}")
        for net in nets:
            xs = [x for n, x, _ in self.stubs if n == net]
            y = level[net]
            left, right = min(xs) - 0.145, max(max(xs) + 0.145, min(xs) + 0.6)
            self.box(METAL4, left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)
            if net in ports:
                self.box((50, 2), left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)
                self.cell.add(gdstk.Label(net, (min(xs), y), layer=50, texttype=25))
        for net, x, y in self.stubs:
            end = level[net]
            self.box(METAL3, x - STUB_WIDTH / 2, min(y, end) - 0.145, x + STUB_WIDTH / 2, max(y, end) + 0.145)
            self.square(VIA3, x, end, 0.19)
            self.square(METAL4, x, end, 0.29)
        missing = sorted(set(ports) - set(nets))
        if missing:
            raise ValueError(f"ports without a terminal: {missing}")
        return max(level.values()) + TRACK_PITCH


def mos(drawing, cell, tap, x, nets, kind):
    """A transistor at x on the row, with its gate, source, drain and body brought out."""
    activ = max(shapes(cell, ACTIV), key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))
    stripes = sorted(set(box for box in shapes(cell, METAL1) if box[0] >= activ[0] and box[2] <= activ[2]))
    if activ[3] - activ[1] < 0.5:
        raise ValueError(f"fingers of {cell.name} are narrower than the 0.5 um that the straps need")
    top = max(activ[3], max(box[3] for box in stripes))
    gates = sorted(set(box for box in shapes(cell, GATPOLY)))
    drain, gate, source, body = nets
    offset = 2.2
    origin = x + offset
    drawing.place(cell, origin, 0)
    right = origin + activ[2]

    # body tap on the left, in its own well for a PMOS
    tap_x = x + 0.4
    if kind == "pmos":
        drawing.box(NWELL, x - 0.1, -0.9, origin + activ[2] + 0.31, max(top + 0.31, 1.6))
    drawing.place(tap, tap_x, -0.05)
    tap_metal = max(shapes(tap, METAL1), key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))
    tap_y = -0.05 + tap_metal[1] + 0.3

    # gate strap over a poly bar above the fingers
    gx0, gx1 = origin + gates[0][0], origin + gates[-1][2]
    if gx1 - gx0 < 0.34:
        middle = (gx0 + gx1) / 2
        gx0, gx1 = middle - 0.17, middle + 0.17
    for box in gates:
        drawing.box(GATPOLY, origin + box[0], top, origin + box[2], top + 0.58)
    drawing.box(GATPOLY, gx0, top + 0.14, gx1, top + 0.58)
    count = int((gx1 - gx0 - 0.14 - 0.16) / 0.34) + 1
    for index in range(count):
        drawing.square(CONT, gx0 + 0.15 + index * 0.34, top + 0.38, 0.16)
    drawing.box(METAL1, gx0, top + 0.23, gx1, top + 0.53)

    # source stripes joined below, drain stripes joined on Metal2
    sources, drains = stripes[0::2], stripes[1::2]
    for box in sources:
        drawing.box(METAL1, origin + box[0], -0.5, origin + box[2], box[1] + 0.1)
    middle = (activ[1] + top) / 2
    for box in drains:
        centre = origin + (box[0] + box[2]) / 2
        drawing.box(METAL1, centre - 0.105, middle - 0.225, centre + 0.105, middle + 0.225)
        drawing.square(VIA1, centre, middle, 0.19)
        drawing.square(METAL2, centre, middle, 0.29)

    # stubs to the right of the device
    stub_s = drawing.free_x(max(right, gx1) + 0.6)
    drawing.box(METAL1, origin + sources[0][0], -0.5, stub_s + 0.145, -0.2)
    drawing.stub(source, stub_s, -0.35, 1, reach=-0.1)
    stub_d = drawing.free_x(stub_s + 0.5)
    first = origin + (drains[0][0] + drains[0][2]) / 2
    drawing.box(METAL2, first - 0.145, middle - 0.145, stub_d + 0.145, middle + 0.145)
    drawing.stub(drain, stub_d, middle, 2)
    stub_g = drawing.free_x(stub_d + 0.5)
    drawing.box(METAL1, gx0, top + 0.23, stub_g + 0.145, top + 0.53)
    drawing.stub(gate, stub_g, top + 0.38, 1)
    drawing.stub(body, tap_x + 0.5, tap_y, 1)
    return stub_g + 1.0


def resistor(drawing, cell, x, y, nets):
    """A poly resistor standing on its lower end, both ends carried down on stubs to its right."""
    ends = shapes(cell, METAL1)
    low, high = ends[0], ends[-1]
    width = max(box[2] for box in shapes(cell, (14, 0)))
    drawing.place(cell, x, y)
    stub_low = drawing.free_x(x + width + 0.6)
    stub_high = drawing.free_x(stub_low + 0.5)
    for box, stub, net in ((low, stub_low, nets[0]), (high, stub_high, nets[1])):
        middle = y + (box[1] + box[3]) / 2
        drawing.box(METAL1, x + box[0], y + box[1], stub + 0.145, y + box[3])
        drawing.stub(net, stub, middle, 1)
    return stub_high + 1.5


def capacitor(drawing, cell, x, y, nets):
    """A MIM capacitor: top plate out on TopMetal1 to a Metal5 island, bottom plate on Metal5."""
    mim = shapes(cell, (36, 0))[0]
    width, height = mim[2], mim[3]
    drawing.place(cell, x, y)
    top_net, bottom_net = nets

    # bottom plate tab at the foot of the right side
    stub_bottom = drawing.free_x(x + width + 1.0)
    drawing.box(METAL5, x + width, y + 0.3, stub_bottom + 0.3, y + 1.3)
    drawing.square(VIA4, stub_bottom, y + 0.8, 0.19)
    drawing.pad(METAL4, stub_bottom, y + 0.8)
    drawing.square(VIA3, stub_bottom, y + 0.8, 0.19)
    drawing.stub(bottom_net, stub_bottom, y + 0.8, 3)

    # top plate tab at the head of the right side, down to a Metal5 island that reaches the stub
    island = x + width + 0.6 + 0.6
    tab_top = y + height - 0.6
    stub_top = drawing.free_x(max(island + 2.1, stub_bottom + 0.5))
    drawing.box(TOPMETAL1, x + width - 1.0, tab_top - 1.64, island + 1.7, tab_top)
    drawing.box(METAL5, island, tab_top - 1.64, stub_top + 0.5, tab_top)
    drawing.square(TOPVIA1, island + 0.85, tab_top - 0.82, 0.42)
    drawing.square(VIA4, stub_top, tab_top - 0.82, 0.19)
    drawing.pad(METAL4, stub_top, tab_top - 0.82)
    drawing.square(VIA3, stub_top, tab_top - 0.82, 0.19)
    drawing.stub(top_net, stub_top, tab_top - 0.82, 3)
    return stub_top + 0.5 + 0.6 + 0.6


def pin_points(pins, width, signals):
    """A via point for each signal pin and the side its Metal2 jog leaves the cell on."""
    chosen = {}
    for port in sorted(signals, key=lambda name: max((r[0] + r[2]) / 2 for r in pins[name])):
        candidates = []
        for rect in pins[port]:
            if rect[2] - rect[0] < 0.21 or rect[3] - rect[1] < 0.29:
                continue
            x = (rect[0] + rect[2]) / 2
            for y in (rect[1] + 0.15, (rect[1] + rect[3]) / 2, rect[3] - 0.15):
                if rect[1] + 0.145 <= y <= rect[3] - 0.145 and 0.6 <= y <= 3.2:
                    candidates.append((x, y))
        for x, y in candidates:
            side = "left" if x < width / 2 else "right"
            clash = False
            for other, (ox, oy, oside) in chosen.items():
                if abs(oy - y) < 0.5 and (oside == side or abs(ox - x) < 0.5):
                    clash = True
                # a jog must not pass over another pin's via
                low, high = (0, x) if side == "left" else (x, width)
                if abs(oy - y) < 0.5 and low - 0.3 <= ox <= high + 0.3:
                    clash = True
            if not clash:
                chosen[port] = (x, y, side)
                break
        else:
            raise ValueError(f"no free via point for pin {port}")
    return chosen


def standard(drawing, cell, name, x, nets, ports):
    """A kit standard cell on the row, each pin brought out on a Metal2 jog and a stub."""
    pins, width, height = std_pins(name)
    signals = [port for port in ports if port not in ("VDD", "VSS")]
    points = pin_points(pins, width, signals)
    lefts = sum(1 for _, _, side in points.values() if side == "left")
    origin = x + 0.6 + 0.5 * lefts
    drawing.place(cell, origin, 0)

    left_x = x + 0.5
    right_x = origin + width + 0.6
    for port, (px, py, side) in points.items():
        net = nets[ports.index(port)]
        px += origin
        drawing.square(VIA1, px, py, 0.19)
        if side == "left":
            stub = drawing.free_x(left_x)
            left_x = stub + 0.5
        else:
            stub = drawing.free_x(right_x)
            right_x = stub + 0.5
        drawing.box(METAL2, min(px, stub) - 0.145, py - 0.145, max(px, stub) + 0.145, py + 0.145)
        drawing.stub(net, stub, py, 2)
    for port, y in (("VDD", height), ("VSS", 0.0)):
        stub = drawing.free_x(right_x)
        drawing.box(METAL1, origin + width - 0.3, y - 0.22, stub + 0.145, y + 0.22)
        drawing.stub(nets[ports.index(port)], stub, y, 1)
        right_x = stub + 0.5
    return right_x + 1.0


# ---------------------------------------------------------------- floorplan

# nets that keep the long stub from the head of a resistor, so the other end's net stays short
STIFF_NETS = {"vdd", "vss", "ox1p", "ox1n", "xota.nab", "vinp", "vinn"}

# input pair split in halves, common-centroid as A B B A between dummies
PAIR = ("xota.xm1", "xota.xm2")
# R1 segments, common-centroid between dummies: p1 n1 n2 p2 (p3 n3 n4 p4)
R1_ORDER = ("xr1p1", "xr1n1", "xr1n2", "xr1p2", "xr1p3", "xr1n3", "xr1n4", "xr1p4")
# C1 bank: wide units then narrow units, each group common-centroid
C1_ORDER = ("xc1p1", "xc1n1", "xc1n2", "xc1p2", "xc1n3", "xc1p3", "xc1p4", "xc1n4",
            "xc1p5", "xc1n5", "xc1n6", "xc1p6", "xc1n7", "xc1p7", "xc1p8", "xc1n8")


def halves(device):
    """Two devices of half the width and fingers, which LVS merges back in parallel."""
    name, model, nodes, params = device
    fingers = int(params.get("ng", 1))
    if fingers % 2:
        raise ValueError(f"{name} has an odd finger count and cannot be split")
    width = parse_value(params["w"]) / 2
    half = dict(params, w=f"{width * 1e6:.4g}u", ng=str(fingers // 2))
    return [(f"{name}_a", model, nodes, half), (f"{name}_b", model, nodes, half)]


def arrange(devices):
    """Row of transistors and standard cells, and the row of passives above the tracks.

    Each block keeps its transistors below its own passives, the amplifier at the left and the
    DAC at the right, so that the amplifier's inner nets stay short.
    """
    by_name = {device[0]: device for device in devices}
    row, above = [], []
    def take(test):
        chosen = [device for device in devices if device[0] in by_name and test(device)]
        for device in chosen:
            by_name.pop(device[0])
        return chosen
    def active(device):
        return device[1] not in ("rppd", "cap_cmim")

    # input pair A B B A with a dummy at each end, then the rest of the amplifier
    first, second = (halves(by_name.pop(name)) for name in PAIR)
    dummy = ("dummy_pair", first[0][1], ["vss"] * 4, first[0][3])
    row += [dummy, first[0], second[0], second[1], first[1], dummy]
    row += take(lambda device: device[0].startswith("xota.") and active(device))
    above += take(lambda device: device[0].startswith("xota.") and device[1] == "rppd")
    above += take(lambda device: device[0].startswith("xota."))

    # R1 between dummies, the C1 bank and its switches
    segments = [by_name.pop(name) for name in R1_ORDER if name in by_name]
    dummy = ("dummy_r1", "rppd", ["vss", "vss", "vss"], segments[0][3])
    above += [dummy] + segments + [dummy]
    above += [by_name.pop(name) for name in C1_ORDER if name in by_name]
    row += take(lambda device: not device[0].startswith("xdac.") and active(device))

    # DAC switches and gating below its capacitors and resistors
    row += take(active)
    above += take(lambda device: device[1] == "rppd")
    above += take(lambda device: True)
    if by_name:
        raise ValueError(f"devices left unplaced: {sorted(by_name)}")
    return row, above


def build():
    subcircuits = read_subcircuits([ROOT / "ip" / f"{name}.spice" for name in ("sulcus_int1", "sulcus_ota1", "sulcus_dac")])
    subcircuits.update(read_subcircuits([STDCELLS / "spice" / "sg13g2_stdcell.spice"]))
    ports = subcircuits[TOP][0]
    devices = flatten({name: body for name, body in subcircuits.items() if not name.startswith("sg13g2_")}, TOP)
    print(f"{len(devices)} devices in {TOP}", flush=True)
    row, above = arrange(devices)
    devices_all = row + above
    pcells, cells = kit_cells(devices_all)
    print(f"{len(pcells)} device cells drawn", flush=True)

    def draw(top_of_tracks):
        drawing = Drawing()
        x = 0.0
        for name, model, nodes, params in row:
            if model.startswith("sg13g2_"):
                x = standard(drawing, cells[model], model, x, nodes, subcircuits[model][0])
            else:
                tap = pcells[("ntap1" if model.endswith("pmos") else "ptap1", tap_length(params))]
                x = mos(drawing, pcells[device_key(model, params)], tap, x, nodes, model[-4:])
        x = 0.0
        for name, model, nodes, params in above:
            cell = pcells[device_key(model, params)]
            if model == "rppd":
                ends = nodes[:2] if nodes[0] not in STIFF_NETS else nodes[1::-1]
                x = resistor(drawing, cell, x, top_of_tracks + 2.0, ends)
            else:
                x = capacitor(drawing, cell, x, top_of_tracks + 2.0, nodes[:2])
        return drawing

    # place once to count the tracks, then again with the channel as tall as they need
    first = draw(1000.0)
    row_top = max(polygon.bounding_box()[1][1] for polygon in first.cell.get_polygons()
                  if polygon.bounding_box()[1][1] < 500.0) + 1.0
    channel = row_top + 1.0
    top_of_tracks = max(first.levels(channel).values()) + TRACK_PITCH
    drawing = draw(top_of_tracks)
    drawing.tracks(channel, top_of_tracks, ports)

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(drawing.cell, *drawing.cell.dependencies(True))
    path = BUILD / f"{TOP}.gds"
    library.write_gds(str(path))
    (xmin, ymin), (xmax, ymax) = drawing.cell.bounding_box()
    print(f"wrote {path}: {xmax - xmin:.1f} x {ymax - ymin:.1f} um", flush=True)
    return path


def picture(gds, png):
    """Small picture of the layout with the kit's layer colours, text layers hidden."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(KIT / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"))
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        if node.source_layer == 63 or node.source_datatype == 25:
            node.visible = False
            view.set_layer_properties(layers, node)
        layers.next()
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 1200, 600)
    print(f"wrote {png}", flush=True)


if __name__ == "__main__":
    path = build()
    if len(sys.argv) == 3 and sys.argv[1] == "--png":
        picture(path, sys.argv[2])
