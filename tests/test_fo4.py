"""Tests of the FO4 delay measurement"""

import numpy as np
import pytest

from design import fo4


def edges(time, rises, falls, vdd=1.2, edge=20e-12):
    """Piecewise-linear logic signal, low at the start, crossing vdd/2 at the given times."""
    points, values = [0.0], [0.0]
    for at, level in sorted([(t, 1.0) for t in rises] + [(t, 0.0) for t in falls]):
        points += [at - edge / 2, at + edge / 2]
        values += [values[-1], level]
    return vdd * np.interp(time, points, values)


def write_chain(path, fall_delay, rise_delay, vdd=1.2):
    """wrdata file of three chain nodes; stage two to three has the given delays."""
    time = np.linspace(0, 8e-9, 8001)
    vin = edges(time, [1e-9, 5e-9], [3e-9, 7e-9], vdd)
    out = vdd - edges(time, [1e-9 + fall_delay, 5e-9 + fall_delay],
                      [3e-9 + rise_delay, 7e-9 + rise_delay], vdd)
    np.savetxt(path, np.column_stack([time, vin, time, vin, time, out]))


def test_crossings_both_senses():
    print("checking crossings of a triangle in both senses")
    time = np.linspace(0, 4, 401)
    wave = np.interp(time, [0, 1, 2, 3, 4], [0, 1, 0, 1, 0])
    assert np.allclose(fo4.crossings(time, wave, 0.5, True), [0.5, 2.5])
    assert np.allclose(fo4.crossings(time, wave, 0.5, False), [1.5, 3.5])


def test_fo4_known_answer_both_orders(tmp_path):
    print("checking rising and falling delays in both orders")
    for fall, rise in ((60e-12, 90e-12), (90e-12, 60e-12)):
        path = tmp_path / "chain.dat"
        write_chain(path, fall, rise)
        tphl, tplh = fo4.fo4(path, 1.2)
        assert tphl == pytest.approx(fall * 1e12, abs=1.0)
        assert tplh == pytest.approx(rise * 1e12, abs=1.0)


def test_fo4_rejects_bad_input(tmp_path):
    print("checking missing, garbled and edgeless records")
    with pytest.raises(OSError):
        fo4.fo4(tmp_path / "missing.dat", 1.2)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("0 0 0 0\n1 1 1 1\n")
    with pytest.raises(ValueError):
        fo4.fo4(garbled, 1.2)
    flat = tmp_path / "flat.dat"
    time = np.linspace(0, 1e-9, 11)
    np.savetxt(flat, np.column_stack([time, time * 0, time, time * 0, time, time * 0 + 1.2]))
    with pytest.raises(ValueError):
        fo4.fo4(flat, 1.2)


def test_corners_from_limits(tmp_path):
    print("checking the corner list and an empty limits file")
    names = [corner["name"] for corner in fo4.corners()]
    assert names[0] == "tt_1p20V_27C" and "ff_1p32V_m20C" in names
    empty = tmp_path / "limits.toml"
    empty.write_text('kind = "models"\n')
    with pytest.raises(ValueError):
        fo4.corners(empty)
