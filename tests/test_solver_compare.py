"""Chaos-free comparison of convert runs (scripts/solver_compare.py)."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import solver_compare  # noqa: E402


def first_order(level, step, start, clocks=solver_compare.RECORD):
    """Ideal first-order loop: x1 gains step * (level - b) each clock."""
    x, bits, states = start, [], [start]
    for _ in range(clocks):
        bit = 1.0 if x > 0 else -1.0
        x += step * (level - bit)
        bits.append(bit)
        states.append(x)
    return np.array(bits), np.array(states)


@pytest.mark.parametrize("level, step", [(0.3, 0.14), (-0.45, 0.07)])
def test_corrected_mean_is_the_input(level, step):
    bits, x1 = first_order(level, step, start=0.05)
    (plain, corrected, fitted), = solver_compare.corrected_means(bits, x1)
    assert fitted == pytest.approx(step, rel=1e-9)
    assert corrected == pytest.approx(level, abs=1e-9)
    assert abs(plain - level) > 1e-4


def test_two_starting_states_agree_after_correction():
    first = solver_compare.corrected_means(*first_order(0.2, 0.1, start=0.03))
    second = solver_compare.corrected_means(*first_order(0.2, 0.1, start=-0.07))
    assert first[0][0] != second[0][0]
    assert first[0][1] == pytest.approx(second[0][1], abs=1e-9)


def test_records_in_both_orders():
    low = first_order(-0.25, 0.1, start=0.01)
    high = first_order(0.35, 0.1, start=0.01)
    bits = np.concatenate([low[0], high[0]])
    x1 = np.concatenate([low[1][:-1], high[1] - high[1][0] + low[1][-1]])
    results = [corrected for _, corrected, _ in solver_compare.corrected_means(bits, x1)]
    assert results == pytest.approx([-0.25, 0.35], abs=1e-9)
    bits = np.concatenate([high[0], low[0]])
    x1 = np.concatenate([high[1][:-1], low[1] - low[1][0] + high[1][-1]])
    results = [corrected for _, corrected, _ in solver_compare.corrected_means(bits, x1)]
    assert results == pytest.approx([0.35, -0.25], abs=1e-9)


def test_truncated_or_garbled_input_fails():
    bits, x1 = first_order(0.1, 0.1, start=0.0)
    with pytest.raises(ValueError):
        solver_compare.corrected_means(bits[:-1], x1[:-1])
    with pytest.raises(ValueError):
        solver_compare.corrected_means(bits, x1[:-1])
    with pytest.raises(ValueError):
        solver_compare.corrected_means(bits * 0.5, x1)
    with pytest.raises(ValueError):
        solver_compare.corrected_means(np.ones(solver_compare.RECORD), np.zeros(solver_compare.RECORD + 1))


def test_missing_run_fails(tmp_path):
    with pytest.raises(OSError):
        solver_compare.read_run(tmp_path)
