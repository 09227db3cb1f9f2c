"""Tests of the finger merge of the extracted first integrator"""

import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from scripts.merge_fingers import merge, number  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "merge_fingers.py"
HEAD = ".subckt cell a b c vss"
TAIL = ".ends cell"
FIRST = "X1 a b c vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=1u l=0.13u"
SECOND = "X2 c b a vss sg13_lv_nmos ad=3p pd=8u as=5p ps=12u w=1.5u l=0.13u"


def devices(lines):
    return [line for line in lines if line.startswith("XM")]


def parameters(line):
    return {field.split("=")[0]: field.split("=")[1] for field in line.split()[6:]}


def test_number_scales():
    assert number("2.5u") == pytest.approx(2.5e-6)
    assert number("3p") == pytest.approx(3e-12)
    assert number("1e-3") == pytest.approx(1e-3)
    with pytest.raises(ValueError):
        number("abc")


def test_fingers_of_opposite_sense_merge_with_their_areas():
    result, fingers, _ = merge([HEAD, FIRST, SECOND, TAIL])
    merged = devices(result)
    assert fingers == 2 and len(merged) == 1
    assert merged[0].split()[1:6] == ["a", "b", "c", "vss", "sg13_lv_nmos"]
    values = parameters(merged[0])
    assert values["ng"] == "2"
    assert number(values["w"]) == pytest.approx(2.5e-6)
    # drain a: 1p from the first finger and 5p from the second, whose source is a
    assert number(values["ad"]) == pytest.approx(6e-12)
    assert number(values["as"]) == pytest.approx(5e-12)
    assert number(values["pd"]) == pytest.approx(16e-6)
    assert number(values["ps"]) == pytest.approx(14e-6)


def test_order_of_fingers_does_not_matter():
    forward = devices(merge([HEAD, FIRST, SECOND, TAIL])[0])
    backward = devices(merge([HEAD, SECOND, FIRST, TAIL])[0])
    assert parameters(forward[0]) == parameters(backward[0])


def test_other_gate_or_length_stays_apart():
    other_gate = SECOND.replace(" b a ", " vss a ")
    other_length = SECOND.replace("l=0.13u", "l=0.5u")
    assert len(devices(merge([HEAD, FIRST, other_gate, TAIL])[0])) == 2
    assert len(devices(merge([HEAD, FIRST, other_length, TAIL])[0])) == 2


def test_shorted_dummy_dropped_and_other_lines_kept():
    dummy = "X3 vss vss vss vss sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=1u l=0.13u"
    capacitor = "C1 a vss 1f"
    result, fingers, _ = merge([HEAD, FIRST, dummy, capacitor, TAIL])
    assert fingers == 1
    assert capacitor in result and result[-1] == TAIL
    assert parameters(devices(result)[0])["ng"] == "1"


@pytest.mark.parametrize("line", [
    FIRST.replace(" as=2p", ""),
    FIRST.replace("w=1u", "w1u"),
    FIRST + " ng=2",
])
def test_garbled_transistor_fails(line):
    with pytest.raises(ValueError):
        merge([HEAD, line, TAIL])


def test_missing_ends_fails():
    with pytest.raises(ValueError):
        merge([HEAD, FIRST])


def test_second_subcircuit_fails():
    with pytest.raises(ValueError):
        merge([HEAD, FIRST, TAIL, HEAD.replace("cell", "other"), SECOND, TAIL])


def test_command_fails_on_missing_or_empty_input(tmp_path):
    missing = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                             capture_output=True, text=True)
    assert missing.returncode != 0
    empty = tmp_path / "empty.spice"
    empty.write_text(f"{HEAD}\n{TAIL}\n")
    result = subprocess.run([sys.executable, str(SCRIPT), str(empty), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "no transistors" in result.stderr
