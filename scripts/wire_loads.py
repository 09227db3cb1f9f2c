#!/usr/bin/env python3
"""Estimated wire loads and junctions of the first integrator from its extraction"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
from int1 import read_subcircuits  # noqa: E402

TOP = "sulcus_int1"
SCHEMATICS = [ROOT / "ip" / "sulcus_int1.spice", ROOT / "ip" / "sulcus_ota1.spice", ROOT / "ip" / "sulcus_dac.spice"]
GROUNDS = ("vss", "vdd")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

# A coupling of at least COUPLING between two signal nets that one schematic sees is kept
# between them; every other coupling goes to ground, and loads under SMALLEST are dropped. A
# junction passes within TOLERANCE of the drawn device, or within JUNCTION_SLACK.
COUPLING = 5e-15
SMALLEST = 0.5e-15
TOLERANCE = 0.05
PREFIX = "XCW"
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
JUNCTION_SLACK = {"area": 0.05e-12, "perimeter": 0.5e-6}


class LoadError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)", text.lower())
    if not match:
        raise LoadError(f"not a number: {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def subcircuits(paths):
    """Subcircuit name to (ports, element fields) of SPICE files."""
    for path in paths:
        if not Path(path).is_file():
            raise LoadError(f"{path} is missing")
    return read_subcircuits(paths)


def element(fields):
    """Name, nodes, model and parameters of an X line."""
    words = [word for word in fields if "=" not in word]
    params = dict(word.split("=", 1) for word in fields if "=" in word)
    return words[0], words[1:-1], words[-1], params


# ---------------------------------------------------------------- extraction

def read_extracted(path):
    """Coupling capacitors by net pair, devices, and the nets tied only through Rfloat."""
    found = subcircuits([path])
    if TOP not in found:
        raise LoadError(f"{path} holds no subcircuit {TOP}")
    couplings = defaultdict(float)
    devices, floating = [], set()
    for fields in found[TOP][1]:
        keyword = fields[0].lower()
        line = " ".join(fields)
        if keyword.startswith("c"):
            if len(fields) != 4:
                raise LoadError(f"garbled capacitor: {line}")
            pair = tuple(sorted(fields[1:3]))
            couplings[pair] += number(fields[3])
        elif keyword.startswith("rfloat"):
            floating.add(fields[1])
        elif keyword.startswith("x"):
            devices.append(element(fields))
        else:
            raise LoadError(f"unexpected line: {line}")
    if not couplings:
        raise LoadError(f"{path} holds no wiring capacitance")
    return dict(couplings), devices, floating


# ---------------------------------------------------------------- schematic

def read_schematics(paths):
    """Subcircuit name to (ports, elements)."""
    cells = {name: (ports, [element(fields) for fields in elements])
             for name, (ports, elements) in subcircuits(paths).items()}
    if TOP not in cells:
        raise LoadError(f"no subcircuit {TOP} in the schematics")
    return cells


class Hierarchy:
    """Where each extracted net lives in the schematics, and which schematic sees two nets."""

    def __init__(self, cells):
        self.cells = cells
        self.children = {}
        for name, nodes, model, _ in cells[TOP][1]:
            if model in cells:
                ports = cells[model][0]
                self.children[name.lower() + "_"] = (model, dict(zip(nodes, ports)))
        self.nets = {cell: self.cell_nets(cell) for cell in cells}

    def cell_nets(self, cell):
        ports, elements = self.cells[cell]
        nets = set(ports)
        for _, nodes, model, _ in elements:
            if model != "cparasitic":
                nets.update(nodes)
        return nets

    def locate(self, net):
        """(cell, local name) of an extracted net, "ground" for a supply, None for a cell's inner net."""
        if net in GROUNDS:
            return "ground"
        for prefix, (cell, _) in self.children.items():
            if net.startswith(prefix):
                local = net[len(prefix):]
                return (cell, local) if local in self.nets[cell] else None
        if net in self.nets[TOP]:
            return (TOP, net)
        return None

    def common(self, first, second):
        """(cell, net, net) where one schematic sees both, else None."""
        for (cell_a, net_a), (cell_b, net_b) in ((first, second), (second, first)):
            if cell_a == cell_b:
                return cell_a, net_a, net_b
            if cell_a == TOP:
                for cell, ports in self.children.values():
                    if cell == cell_b and net_a in ports:
                        return cell_b, ports[net_a], net_b
        return None


def rename_unlabelled(couplings, devices, floating, hierarchy):
    """Give nets that the extraction left unnamed the top-level schematic name they match.

    A net is matched by the models and named neighbours of the devices on it, which is
    enough for the middle nodes of series resistors.
    """
    def signature(net, elements, names):
        found = []
        for _, nodes, model, _ in elements:
            if model == "cparasitic" or net not in nodes:
                continue
            others = tuple(sorted(names(node) for node in nodes if node != net))
            found.append((model, others))
        return tuple(sorted(found))

    top_elements = hierarchy.cells[TOP][1]
    extracted_nets = {node for _, nodes, _, _ in devices for node in nodes}
    candidates = {}
    for net in hierarchy.nets[TOP] - extracted_nets:
        key = signature(net, top_elements, lambda node: node)
        candidates.setdefault(key, []).append(net)

    names = {}
    for net in sorted({node for pair in couplings for node in pair}):
        if net in floating or hierarchy.locate(net) is not None:
            continue
        if any(net.startswith(prefix) for prefix in hierarchy.children):
            continue
        if not any(net in nodes for _, nodes, _, _ in devices):
            continue
        key = signature(net, devices, lambda node: node)
        match = candidates.get(key, [])
        if len(match) != 1:
            raise LoadError(f"unnamed net {net} matches {len(match)} schematic nets")
        names[net] = match[0]
    renamed = defaultdict(float)
    for (first, second), value in couplings.items():
        pair = tuple(sorted((names.get(first, first), names.get(second, second))))
        renamed[pair] += value
    return dict(renamed)


def loads(extracted, paths=SCHEMATICS):
    """Wire loads of each schematic: {(cell, net, other): farads}, other "vss" for ground."""
    couplings, devices, floating = read_extracted(extracted)
    hierarchy = Hierarchy(read_schematics(paths))
    couplings = rename_unlabelled(couplings, devices, floating, hierarchy)
    result = defaultdict(float)
    for (first, second), value in couplings.items():
        where = [hierarchy.locate(first), hierarchy.locate(second)]
        signals = [place for place in where if place not in (None, "ground")]
        if len(signals) == 2 and value >= COUPLING:
            shared = hierarchy.common(*signals)
            if shared is not None:
                cell, net_a, net_b = shared
                result[(cell,) + tuple(sorted((net_a, net_b)))] += value
                continue
        for cell, net in signals:
            result[(cell, net, "vss")] += value
    return {key: value for key, value in result.items() if value >= SMALLEST}


# ---------------------------------------------------------------- junctions

def schematic_mos(cells, cell=TOP, prefix="", nets=None):
    """Transistors of the schematics, flattened, with nets named as the extraction names them."""
    ports = cells[cell][0]
    nets = dict(zip(ports, ports)) if nets is None else nets
    found = []
    for name, nodes, model, params in cells[cell][1]:
        flat = [nets.get(node, prefix + node) for node in nodes]
        if model in cells:
            found += schematic_mos(cells, model, prefix + name.lower() + "_", dict(zip(cells[model][0], flat)))
        elif model in MOS_MODELS:
            found.append((prefix + name.lower(), flat, model, params))
    return found


def device_key(nodes, model):
    drain, gate, source, bulk = nodes
    return model, gate, bulk, tuple(sorted((drain, source)))


def terminals(nodes, params, where):
    """Area and perimeter of each diffusion net of one transistor."""
    sides = {}
    for node, area, perimeter in ((nodes[0], "ad", "pd"), (nodes[2], "as", "ps")):
        if area not in params or perimeter not in params:
            raise LoadError(f"{where} has no {area} or {perimeter}")
        sides[node] = (number(params[area]), number(params[perimeter]))
    return sides


def junctions(extracted, paths=SCHEMATICS):
    """(instance, net, schematic area and perimeter, drawn area and perimeter) of every diffusion."""
    _, devices, _ = read_extracted(extracted)
    drawn = {}
    for name, nodes, model, params in devices:
        if model in MOS_MODELS:
            drawn.setdefault(device_key(nodes, model), []).append((name, nodes, params))
    found = []
    for name, nodes, model, params in schematic_mos(read_schematics(paths)):
        matches = drawn.get(device_key(nodes, model), [])
        if len(matches) != 1:
            raise LoadError(f"{name} matches {len(matches)} extracted transistors")
        _, drawn_nodes, drawn_params = matches[0]
        mine = terminals(nodes, params, name)
        theirs = terminals(drawn_nodes, drawn_params, matches[0][0])
        for net in mine:
            found.append((name, net, mine[net], theirs[net]))
        # the kit's default pre_layout=1 adds its own overlap estimate to the extraction's
        setting, drawn_setting = params.get("pre_layout", "1"), drawn_params.get("pre_layout", "1")
        if setting != drawn_setting:
            found.append((name, "pre_layout", setting, drawn_setting))
    return found


def junction_problems(found):
    problems = []
    for name, net, mine, theirs in found:
        if net == "pre_layout":
            problems.append(f"{name}: pre_layout={mine}, the extracted device has pre_layout={theirs}")
            continue
        for label, have, want, unit, scale in (("area", mine[0], theirs[0], "um2", 1e12),
                                               ("perimeter", mine[1], theirs[1], "um", 1e6)):
            if abs(have - want) > max(TOLERANCE * max(have, want), JUNCTION_SLACK[label]):
                problems.append(f"{name}: {label} on {net} is {have * scale:.3g} {unit}, "
                                f"the drawn device has {want * scale:.3g} {unit}")
    return problems


# ---------------------------------------------------------------- output and check

def instance(net, other):
    return f"{PREFIX}_{net}" if other == "vss" else f"{PREFIX}_{net}_{other}"


def lines(found):
    """cparasitic lines of each cell, grounded loads first."""
    text = defaultdict(list)
    for (cell, net, other), value in sorted(found.items(), key=lambda item: (item[0][2] != "vss", item[0])):
        text[cell].append(f"{instance(net, other)} {net} {other} cparasitic c={value * 1e15:.1f}f")
    return dict(text)


def write_loaded(found, folder, paths=SCHEMATICS):
    """Copies of the schematics with each subcircuit's wire loads before its .ends."""
    text = lines(found)
    placed = set()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for path in paths:
        path = Path(path)
        source = path.read_text().splitlines()
        out = source[:1] + [f"* generated by scripts/wire_loads.py from {path.name} and the drawn block's extraction"]
        current = None
        for line in source[1:]:
            fields = line.split()
            keyword = fields[0].lower() if fields else ""
            if keyword == ".subckt":
                current = fields[1]
            elif keyword == ".ends" and current is not None:
                if current in text:
                    out += ["* wire loads of the drawn block"] + text[current] + [""]
                    placed.add(current)
                current = None
            out.append(line)
        target = folder / path.name
        target.write_text("\n".join(out) + "\n")
        written.append(target)
    missing = sorted(set(text) - placed)
    if missing:
        raise LoadError(f"no subcircuit for the loads of {', '.join(missing)}")
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", help="flat netlist of sulcus_int1, its fingers merged")
    parser.add_argument("--check", action="store_true",
                        help="compare the schematics' junctions and pre_layout with the extraction")
    parser.add_argument("--write", metavar="FOLDER", help="write the schematics with the wire loads into FOLDER")
    args = parser.parse_args(argv)
    try:
        found = loads(args.extracted)
        if args.check:
            print(f"comparing the schematics' transistors with {args.extracted}", flush=True)
            problems = junction_problems(junctions(args.extracted))
            for problem in problems:
                print(problem)
            if problems:
                print(f"wire_loads: {len(problems)} junctions differ; write them again from this script's output")
                return 1
            print("wire_loads: every junction and pre_layout setting agrees")
        if args.write:
            for path in write_loaded(found, args.write):
                print(f"wire_loads: wrote {path}")
        if not (args.check or args.write):
            for cell, text in lines(found).items():
                print(f"* {cell}")
                print("\n".join(text))
            print("* junctions of the drawn transistors")
            for name, net, mine, theirs in junctions(args.extracted):
                if net == "pre_layout":
                    print(f"{name}: pre_layout={theirs}")
                else:
                    print(f"{name} {net}: {theirs[0] * 1e12:.4g}p {theirs[1] * 1e6:.4g}u")
    except LoadError as error:
        print(f"wire_loads: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
