"""Tests of the flicker-noise table helpers"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "design"))
import flicker  # noqa: E402


def write_spectrum(path, densities, frequencies=None):
    frequencies = flicker.FREQUENCIES if frequencies is None else frequencies
    path.write_text("".join(f" {f:.6e}  {d:.6e}\n" for f, d in zip(frequencies, densities)))
    return path


def one_over_f(white, corner):
    """Density of a white floor plus a 1/f part that meets it at corner."""
    return np.array([white * math.sqrt(1 + corner / f) for f in flicker.FREQUENCIES])


def test_area_density_scales_with_the_root_of_area():
    print("checking density times sqrt(W L)")
    assert flicker.area_density(100e-9, 10.0, 1.0) == pytest.approx(100e-9 * math.sqrt(10))
    # four times the area halves the density, and the figure holds
    assert flicker.area_density(50e-9, 20.0, 1.0) == pytest.approx(flicker.area_density(100e-9, 10.0, 0.5))


def test_flicker_corner_known_answer():
    print("checking the flicker corner of a synthetic spectrum")
    density = one_over_f(5e-9, 200e3)
    # the highest point still holds 0.2 % of flicker power, which the estimate ignores
    assert flicker.flicker_corner(np.array(flicker.FREQUENCIES), density) == pytest.approx(200e3, rel=0.01)
    assert flicker.flicker_corner(np.array(flicker.FREQUENCIES), one_over_f(5e-9, 20e3)) == pytest.approx(20e3, rel=0.01)


def test_flat_spectrum_has_its_corner_at_the_lowest_point():
    print("checking a white spectrum")
    assert flicker.flicker_corner(np.array(flicker.FREQUENCIES), np.full(6, 4e-9)) == flicker.FREQUENCIES[0]


def test_area_for_a_target():
    print("checking the area for a density target")
    assert flicker.area_for(50e-9, 500e-9) == pytest.approx(100.0)
    assert flicker.area_for(25e-9, 500e-9) == pytest.approx(400.0)
    with pytest.raises(ValueError):
        flicker.area_for(0.0, 500e-9)


def test_bias_points_on_the_strong_inversion_side():
    print("checking bias lookup on a square-law device")
    vgs = np.linspace(0.0, 1.2, 241)
    overdrive = np.maximum(vgs - 0.4, 0.0)
    gm_id = 1 / (1 / 25 + overdrive / 2)
    ids = 1e-6 * np.exp(np.cumsum(gm_id) * (vgs[1] - vgs[0]))
    points = flicker.bias_points(vgs, ids, gm_id * ids)
    for target in flicker.TARGETS:
        assert points[target][0] == pytest.approx(0.4 + 2 * (1 / target - 1 / 25), abs=0.005)
    lower, higher = min(flicker.TARGETS), max(flicker.TARGETS)
    assert points[lower][1] > points[higher][1]


def test_read_spectrum(tmp_path):
    print("reading a spectrum file")
    density = one_over_f(5e-9, 100e3)
    frequency, read = flicker.read_spectrum(write_spectrum(tmp_path / "good.dat", density))
    assert np.allclose(read, density, rtol=1e-5)
    assert np.allclose(frequency, flicker.FREQUENCIES)


def test_garbled_or_missing_spectrum_fails(tmp_path):
    print("checking that a short, garbled or missing spectrum fails")
    with pytest.raises(ValueError):
        flicker.read_spectrum(write_spectrum(tmp_path / "short.dat", [1e-9] * 5, flicker.FREQUENCIES[:5]))
    with pytest.raises(ValueError):
        flicker.read_spectrum(write_spectrum(tmp_path / "zero.dat", [1e-9] * 5 + [0.0]))
    with pytest.raises(ValueError):
        shifted = [f * 2 for f in flicker.FREQUENCIES]
        flicker.read_spectrum(write_spectrum(tmp_path / "shifted.dat", [1e-9] * 6, shifted))
    (tmp_path / "text.dat").write_text("frequency density\nnan nan\n")
    with pytest.raises(ValueError):
        flicker.read_spectrum(tmp_path / "text.dat")
    with pytest.raises(OSError):
        flicker.read_spectrum(tmp_path / "missing.dat")
