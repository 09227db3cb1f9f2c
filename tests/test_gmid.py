"""Tests of the gm/ID table helpers"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "design"))
import gmid  # noqa: E402


def synthetic_curve():
    """Square-law device above a 0.4 V threshold with a weak-inversion limit of 25 /V."""
    vgs = np.linspace(0.0, 1.2, 241)
    overdrive = np.maximum(vgs - 0.4, 0.0)
    gm_id = 1 / (1 / 25 + overdrive / 2)
    ids = 1e-6 * np.exp(np.cumsum(gm_id) * (vgs[1] - vgs[0]))
    gm = gm_id * ids
    curve = gmid.derive(vgs, ids, gm, gm / 20, gm / (2 * np.pi * 1e9))
    curve["ids"] = ids
    return curve


def test_derive_known_values():
    print("checking derived ratios on a synthetic device")
    curve = synthetic_curve()
    assert np.allclose(curve["gm_gds"], 20)
    assert np.allclose(curve["ft"], 1e9)
    assert np.allclose(curve["id_w"], curve["ids"] / (gmid.WIDTH * 1e-6))
    assert np.allclose(curve["gm_id"][:80], 25)


def test_lookup_on_the_strong_inversion_side():
    print("checking the gm/ID lookup against the square law")
    curve = synthetic_curve()
    for target in (8, 12, 16):
        point = gmid.at_gm_id(curve, target)
        expected = 0.4 + 2 * (1 / target - 1 / 25)
        assert point["vgs"] == pytest.approx(expected, abs=0.005)
    assert gmid.at_gm_id(curve, 8)["id_w"] > gmid.at_gm_id(curve, 16)["id_w"]


def test_lookup_out_of_range():
    print("checking targets outside the swept range")
    curve = synthetic_curve()
    assert gmid.at_gm_id(curve, 40) is None
    assert gmid.at_gm_id(curve, 1) is None


def test_failed_simulation_raises(monkeypatch, tmp_path):
    print("checking that a failed ngspice run raises")
    monkeypatch.setattr(gmid, "OUT", tmp_path)
    monkeypatch.setattr(gmid, "MODELS", tmp_path / "missing")
    with pytest.raises(RuntimeError):
        gmid.sweep("tt_1p20V_27C", "nmos")
