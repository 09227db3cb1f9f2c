"""Tests of the wire loads and junctions taken from the extraction"""

import subprocess
import sys
from pathlib import Path

import pytest

from scripts import wire_loads

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCHEMATIC = [CASES / "wire_loads_schematic.spice"]
EXTRACTED = CASES / "wire_loads_extracted.spice"


def variant(source, tmp_path, old, new):
    """A copy of a case file with one text replaced."""
    text = source.read_text()
    assert old in text
    path = tmp_path / source.name
    path.write_text(text.replace(old, new))
    return path


def schematic_problems(tmp_path, old, new):
    """Junction problems of the case schematic with one text replaced."""
    path = variant(SCHEMATIC[0], tmp_path, old, new)
    return wire_loads.junction_problems(wire_loads.junctions(EXTRACTED, [path]))


def femto(found):
    return {key: round(value * 1e15, 3) for key, value in found.items()}


def test_loads_of_the_case():
    print("reading the case extraction", flush=True)
    found = femto(wire_loads.loads(EXTRACTED, SCHEMATIC))
    assert found == {
        ("sulcus_int1", "vgp", "vss"): 12.7,
        ("sulcus_int1", "out", "vgp"): 6.0,
        ("sulcus_int1", "mid", "vss"): 1.5,
        ("sulcus_int1", "out", "vss"): 4.0,
        ("amp", "bias", "vss"): 2.0,
        ("amp", "bias", "outp"): 5.5,
    }


def test_junctions_of_the_case_agree():
    assert wire_loads.junction_problems(wire_loads.junctions(EXTRACTED, SCHEMATIC)) == []


def test_loaded_copy_holds_each_load_in_its_subcircuit(tmp_path):
    print("writing the schematic with its wire loads", flush=True)
    written = wire_loads.write_loaded(wire_loads.loads(EXTRACTED, SCHEMATIC), tmp_path, SCHEMATIC)
    assert written == [tmp_path / SCHEMATIC[0].name]
    cells = wire_loads.read_schematics(written)
    loads = {cell: {(nodes[0], nodes[1]): params["c"] for name, nodes, model, params in elements
                    if model == "cparasitic"} for cell, (_, elements) in cells.items()}
    assert loads["sulcus_int1"] == {("vgp", "vss"): "12.7f", ("out", "vgp"): "6.0f", ("mid", "vss"): "1.5f",
                                    ("out", "vss"): "4.0f"}
    assert loads["amp"] == {("bias", "vss"): "2.0f", ("bias", "outp"): "5.5f"}
    devices = [name for name, _, model, _ in cells["amp"][1] if model != "cparasitic"]
    assert devices == ["XM1", "XM2", "XM3"]


def test_loads_without_their_subcircuit_fail(tmp_path):
    found = {("other", "a", "vss"): 1e-15}
    with pytest.raises(wire_loads.LoadError, match="other"):
        wire_loads.write_loaded(found, tmp_path, SCHEMATIC)


def test_halved_perimeter_is_reported(tmp_path):
    problems = schematic_problems(tmp_path, "pd=4.76u ps=9.36u", "pd=4.76u ps=4.68u")
    assert len(problems) == 1 and "perimeter on vdd" in problems[0]


def test_swapped_drain_and_source_areas_are_reported(tmp_path):
    problems = schematic_problems(tmp_path, "ad=0.76p as=1.36p", "ad=1.36p as=0.76p")
    assert len(problems) == 2


def test_garbled_capacitor_fails(tmp_path):
    path = variant(EXTRACTED, tmp_path, "C0 vgp vss 10f", "C0 vgp vss ten")
    with pytest.raises(wire_loads.LoadError):
        wire_loads.loads(path, SCHEMATIC)


def test_extraction_without_capacitance_fails(tmp_path):
    path = tmp_path / "bare.spice"
    path.write_text("\n".join(line for line in EXTRACTED.read_text().splitlines() if not line.startswith("C")))
    with pytest.raises(wire_loads.LoadError, match="no wiring"):
        wire_loads.loads(path, SCHEMATIC)


def test_unmatched_transistor_fails(tmp_path):
    path = variant(EXTRACTED, tmp_path, "X2 out vgp vss vss", "X2 out in vss vss")
    with pytest.raises(wire_loads.LoadError, match="matches 0"):
        wire_loads.junctions(path, SCHEMATIC)


def test_check_of_a_missing_extraction_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "wire_loads.py"), str(tmp_path / "none.spice"),
                             "--check"], capture_output=True, text=True)
    assert result.returncode == 1 and "missing" in result.stderr


def test_pre_layout_setting_unlike_the_extraction_is_reported(tmp_path):
    problems = schematic_problems(tmp_path, "ng=1 pre_layout=0 ad=0.68p", "ng=1 ad=0.68p")
    assert len(problems) == 1 and "xamp_xm1: pre_layout=1" in problems[0]
