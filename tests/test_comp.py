"""Tests of the comp bench measurements"""

from pathlib import Path

import numpy as np
import pytest

import comp_post

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2


def bisection(offset, vmin=-0.03, vmax=0.03, steps=16):
    """Trace that the bench writes for an ideal comparator with the given threshold."""
    lsb = (vmax - vmin) / 2 ** steps
    low, high = 0, 2 ** steps
    lines = [f"range {vmin} {vmax} {steps}"]
    for step in range(steps):
        middle = (low + high) // 2
        decision = int(vmin + middle * lsb > offset)
        lines.append(f"search {step} {middle} {decision}")
        if decision:
            high = middle
        else:
            low = middle
    return "\n".join(lines) + "\n"


def clock(time, rise=1e-9, fall=6e-9, edge=100e-12):
    """ck with linear edges, crossing vdd/2 at rise and fall."""
    up = np.clip((time - rise) / edge + 0.5, 0, 1)
    down = np.clip((time - fall) / edge + 0.5, 0, 1)
    return VDD * (up - down)


def step(time, at, high=True, edge=50e-12):
    """Signal that crosses vdd/2 at the given time, rising or falling."""
    ramp = np.clip((time - at) / edge + 0.5, 0, 1)
    return VDD * (ramp if high else 1 - ramp)


def write_wave(path, time, signals):
    columns = []
    for signal in signals:
        columns += [time, signal]
    np.savetxt(path, np.column_stack(columns))


def write_run(folder, delays, registered=None, kick=0.0):
    """A bench folder with a 2.5 mV offset and the given decision delays in ns (None: unresolved)."""
    (folder / "search.txt").write_text((CASES / "comp_search_2p5mv.txt").read_text())
    time = np.linspace(0, 7e-9, 1401)
    ck = clock(time)
    for name, delay in delays.items():
        positive = name.startswith("p")
        if delay is None:
            winner = np.zeros_like(time)
        else:
            winner = step(time, 1e-9 + delay * 1e-9)
        loser = np.full_like(time, VDD)
        set_, reset = (winner, loser) if positive else (loser, winner)
        bit_high = positive if registered is None else registered[name]
        bit = np.full_like(time, VDD if bit_high else 0.0)
        bump = kick * np.exp(-((time - 2e-9) / 0.3e-9) ** 2)
        inp = 0.6 + bump
        inn = 0.6 - bump / 3
        write_wave(folder / f"tdec_{name}", time, [ck, set_, reset, bit, inp, inn])


def test_search_known_offset(tmp_path):
    print("checking the offset read from a bisection trace, both signs")
    assert comp_post.read_search(CASES / "comp_search_2p5mv.txt") == pytest.approx(2.5e-3, abs=1e-6)
    for offset in (4.321e-3, -4.321e-3):
        path = tmp_path / "search.txt"
        path.write_text(bisection(offset))
        assert comp_post.read_search(path) == pytest.approx(offset, abs=1e-6)


def test_search_rejects_bad_traces(tmp_path):
    print("checking that truncated, garbled and out-of-range traces fail")
    for name in ("comp_search_truncated.txt", "comp_search_garbled.txt"):
        with pytest.raises(ValueError):
            comp_post.read_search(CASES / name)
    path = tmp_path / "search.txt"
    for offset in (0.05, -0.05):
        path.write_text(bisection(offset))
        with pytest.raises(ValueError):
            comp_post.read_search(path)
    lines = bisection(1e-3).splitlines()
    lines[3] = lines[3].replace(lines[3].split()[2], "12345")
    path.write_text("\n".join(lines))
    with pytest.raises(ValueError):
        comp_post.read_search(path)
    with pytest.raises(FileNotFoundError):
        comp_post.read_search(tmp_path / "missing.txt")


def test_decision_time_known_answer():
    print("checking the decision time on a synthetic latch edge")
    time = np.linspace(0, 7e-9, 1401)
    ck = clock(time)
    assert comp_post.decision_time(time, ck, step(time, 1.8e-9), VDD) == pytest.approx(0.8, abs=0.005)
    assert comp_post.decision_time(time, ck, np.zeros_like(time), VDD) is None
    with pytest.raises(ValueError):
        comp_post.decision_time(time, ck, np.full_like(time, VDD), VDD)
    with pytest.raises(ValueError):
        comp_post.decision_time(time, np.zeros_like(time), step(time, 1.8e-9), VDD)


def test_decision_time_takes_the_last_edge():
    print("checking that a glitch before the final edge is not taken as the decision")
    time = np.linspace(0, 7e-9, 1401)
    glitch = step(time, 1.5e-9) * (1 - step(time, 1.7e-9) / VDD) + step(time, 2.2e-9)
    assert comp_post.decision_time(time, clock(time), glitch, VDD) == pytest.approx(1.2, abs=0.005)


def test_kickback_known_answer():
    print("checking kickback on a synthetic bump")
    time = np.linspace(0, 7e-9, 1401)
    bump = 3e-3 * np.exp(-((time - 2e-9) / 0.3e-9) ** 2)
    differential, common = comp_post.kickback(time, clock(time), 0.6 + bump, 0.6 - bump / 3, VDD)
    assert differential == pytest.approx(4.0, abs=0.01)
    assert common == pytest.approx(1.0, abs=0.01)


def test_analyse_picks_the_slower_sign(tmp_path):
    print("checking the worst decision time in both orders")
    for first, second in ((0.7, 0.9), (0.9, 0.7)):
        write_run(tmp_path, {"p1m": first, "n1m": second, "p10u": first + 0.5, "n10u": second + 0.3})
        figures = dict(comp_post.analyse(tmp_path, VDD))
        assert figures["offset_mv"] == pytest.approx(2.5, abs=1e-3)
        assert figures["tdec_1mv_ns"] == pytest.approx(0.9, abs=0.005)
        assert figures["tdec_10uv_ns"] == pytest.approx(max(first + 0.5, second + 0.3), abs=0.005)


def test_analyse_unresolved_and_wrong_bit(tmp_path):
    print("checking an unresolved 10 uV run and a wrongly registered bit")
    write_run(tmp_path, {"p1m": 0.7, "n1m": 0.8, "p10u": None, "n10u": 1.0}, kick=3e-3)
    figures = dict(comp_post.analyse(tmp_path, VDD))
    assert figures["tdec_10uv_ns"] == comp_post.UNRESOLVED_NS
    assert figures["kick_diff_mv"] == pytest.approx(4.0, abs=0.01)
    assert figures["kick_cm_mv"] == pytest.approx(1.0, abs=0.01)

    write_run(tmp_path, {"p1m": 0.7, "n1m": 0.8, "p10u": 1.0, "n10u": 1.0},
              registered={"p1m": False, "n1m": False, "p10u": True, "n10u": False})
    with pytest.raises(ValueError):
        comp_post.analyse(tmp_path, VDD)

    write_run(tmp_path, {"p1m": None, "n1m": 0.8, "p10u": 1.0, "n10u": 1.0})
    with pytest.raises(ValueError):
        comp_post.analyse(tmp_path, VDD)


def test_analyse_missing_or_garbled_wave(tmp_path):
    print("checking that a missing or garbled waveform fails")
    write_run(tmp_path, {"p1m": 0.7, "n1m": 0.8, "p10u": 1.0, "n10u": 1.0})
    (tmp_path / "tdec_n1m").write_text("0 1.2 0 0.0\nnot a number\n")
    with pytest.raises(ValueError):
        comp_post.analyse(tmp_path, VDD)
    (tmp_path / "tdec_n1m").unlink()
    with pytest.raises(OSError):
        comp_post.analyse(tmp_path, VDD)


def test_main_needs_the_run_folder(monkeypatch):
    print("checking that the post script fails without its environment")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(SystemExit) as exit_info:
        comp_post.main()
    assert exit_info.value.code not in (0, None)
