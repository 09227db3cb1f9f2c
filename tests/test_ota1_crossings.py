"""Tests of the crossed-corner summary of OTA1's loop margins"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import ota1_crossings  # noqa: E402

ROWS = ["pm_ota1_dm_schematic", "pm_ota1_cm_schematic"]
CORNERS = ["tt_1p08V_m20C", "ss_1p32V_m20C"]


def write_values(path, values):
    """signoff's values.csv with one line per (row, corner, wide, phase, value)."""
    lines = ["row,where,value,unit,netlist"]
    lines += [f"{row},{corner} phase={phase:.1f} wide={wide:.1f},{value},deg,schematic"
              for row, corner, wide, phase, value in values]
    path.write_text("\n".join(lines) + "\n")
    return path


def full(special=None):
    """Every run at 60 degrees, but for the (row, corner, wide, phase) keys in special."""
    special = special or {}
    return [(row, corner, wide, phase, special.get((row, corner, wide, phase), 60.0))
            for row in ROWS for corner in CORNERS for wide in (0, 1) for phase in (1, 2)]


def test_corner_names_follow_the_locked_names():
    assert ota1_crossings.corner_name("ss", 1.08, -20) == "ss_1p08V_m20C"
    assert ota1_crossings.corner_name("ff", 1.32, 85) == "ff_1p32V_85C"
    names = [corner["name"] for corner in ota1_crossings.crossings()]
    assert len(set(names)) == 12
    slow = [corner for corner in ota1_crossings.crossings() if corner["process"] == "ss"]
    assert all(corner["res"] == "wcs" for corner in slow)


@pytest.mark.parametrize("low, high", [(51.5, 57.0), (57.0, 51.5)])
def test_worst_is_the_lowest_in_either_order(tmp_path, low, high):
    special = {(ROWS[0], CORNERS[0], 1, 1): low, (ROWS[0], CORNERS[1], 0, 2): high}
    path = write_values(tmp_path / "values.csv", full(special))
    worst = ota1_crossings.worst_overall(ota1_crossings.read_runs(path, ROWS, CORNERS))
    number, where = worst[ROWS[0]]
    assert number == pytest.approx(51.5)
    expected = "tt_1p08V_m20C phase=1.0 wide=1.0" if low < high else "ss_1p32V_m20C phase=2.0 wide=0.0"
    assert where == expected
    assert worst[ROWS[1]][0] == pytest.approx(60.0)


def test_missing_run_fails(tmp_path):
    values = full()[1:]
    path = write_values(tmp_path / "values.csv", values)
    with pytest.raises(ota1_crossings.CrossingError, match="of 8 runs"):
        ota1_crossings.read_runs(path, ROWS, CORNERS)


def test_missing_corner_fails(tmp_path):
    values = [(row, CORNERS[0], wide, phase, value) for row, _, wide, phase, value in full()]
    path = write_values(tmp_path / "values.csv", values)
    with pytest.raises(ota1_crossings.CrossingError):
        ota1_crossings.read_runs(path, ROWS, CORNERS)


@pytest.mark.parametrize("garbled", ["nan deg?", "nan", ""])
def test_garbled_value_fails(tmp_path, garbled):
    values = full()
    values[3] = values[3][:4] + (garbled,)
    path = write_values(tmp_path / "values.csv", values)
    with pytest.raises(ota1_crossings.CrossingError, match="not a number"):
        ota1_crossings.read_runs(path, ROWS, CORNERS)


def test_missing_or_headless_file_fails(tmp_path):
    with pytest.raises(ota1_crossings.CrossingError, match="missing"):
        ota1_crossings.read_runs(tmp_path / "values.csv", ROWS, CORNERS)
    path = tmp_path / "headless.csv"
    path.write_text("pm_ota1_dm_schematic;tt_1p08V_m20C;60\n")
    with pytest.raises(ota1_crossings.CrossingError, match="columns"):
        ota1_crossings.read_runs(path, ROWS, CORNERS)


@pytest.mark.parametrize("low, high", [(52.0, 58.0), (58.0, 52.0)])
def test_worst_by_corner_keeps_each_corners_lowest(tmp_path, low, high):
    special = {(ROWS[1], CORNERS[0], 0, 1): low, (ROWS[1], CORNERS[0], 1, 2): high,
               (ROWS[1], CORNERS[1], 1, 1): 57.0}
    path = write_values(tmp_path / "values.csv", full(special))
    table = ota1_crossings.worst_by_corner(ota1_crossings.read_runs(path, ROWS, CORNERS), CORNERS)
    assert table[ROWS[1]][CORNERS[0]][0] == pytest.approx(52.0)
    expected = "phase=1.0 wide=0.0" if low < high else "phase=2.0 wide=1.0"
    assert table[ROWS[1]][CORNERS[0]][1].endswith(expected)
    assert table[ROWS[1]][CORNERS[1]][0] == pytest.approx(57.0)
    assert table[ROWS[0]][CORNERS[1]][0] == pytest.approx(60.0)


def test_worst_by_corner_fails_on_a_missing_run(tmp_path):
    path = write_values(tmp_path / "values.csv", full()[:-1])
    with pytest.raises(ota1_crossings.CrossingError):
        ota1_crossings.read_runs(path, ROWS, CORNERS)


def test_a_missing_phase_or_a_repeated_run_fails(tmp_path):
    # runs without a phase in their place, as if the parameter never reached the deck
    lines = ["row,where,value,unit,netlist"]
    lines += [f"{row},{corner} wide={wide}.0,60,deg,schematic" for row in ROWS for corner in CORNERS
              for wide in (0, 1) for _ in (1, 2)]
    path = tmp_path / "values.csv"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ota1_crossings.CrossingError, match="range or phase"):
        ota1_crossings.read_runs(path, ROWS, CORNERS)
    # one run written twice in place of another
    values = full()
    values[1] = values[0]
    path = write_values(tmp_path / "repeated.csv", values)
    with pytest.raises(ota1_crossings.CrossingError, match="twice"):
        ota1_crossings.read_runs(path, ROWS, CORNERS)
