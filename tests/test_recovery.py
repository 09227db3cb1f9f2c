"""Recovery measurement of the overload and range-change benches."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import recovery_post as post

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
VDD = 1.2
TRAMP = 100e-9
T0 = 120e-9
FAST = 10e-9
SLOW = 20e-9
EDGE = 100e-12
# normal pattern at +0.5 FS, one value a clock
PATTERN_BITS = (1.0, 1.0, 1.0, -1.0)
PATTERN_X1 = (0.10, -0.10, 0.15, -0.05)
PATTERN_X2 = (0.05, 0.10, 0.12, 0.02)


def waveform(periods, x1, x2, bits):
    """Waves as the decks write them, with x held over each clock and the bit registered mid-clock.

    Each clock rises over 100 ps from its start, so it crosses mid-supply 50 ps later.
    """
    starts = T0 + np.concatenate([[0.0], np.cumsum(periods)])
    rows = []
    previous = -1.0
    for k, period in enumerate(periods):
        start = starts[k]
        for offset, clock, bit in ((0.0, 0.0, previous), (EDGE, VDD, previous),
                                   (period / 2, VDD, previous), (period / 2 + EDGE, 0.0, bits[k])):
            rows.append((start + offset, clock, bit, x1[k], x2[k]))
        previous = bits[k]
    rows = np.array(rows)
    time = np.concatenate([[0.0, TRAMP], rows[:, 0]])
    pad = lambda column, first: np.concatenate([[first, first], column])
    return {
        "time": time,
        "v(clk)": pad(rows[:, 1], 0.0),
        "v(dout)": pad(np.where(rows[:, 2] > 0, VDD, 0.0), 0.0),
        "v(xdut.x1p)": pad(0.6 + rows[:, 3] / 2, 0.6),
        "v(xdut.x1n)": pad(0.6 - rows[:, 3] / 2, 0.6),
        "v(xdut.x2p)": pad(0.6 + rows[:, 4] / 2, 0.6),
        "v(xdut.x2n)": pad(0.6 - rows[:, 4] / 2, 0.6),
        "v(vdd)": np.full(time.size, VDD),
    }


def normal(count, phase=0):
    take = lambda pattern: np.array([pattern[(k + phase) % 4] for k in range(count)])
    return take(PATTERN_X1), take(PATTERN_X2), take(PATTERN_BITS)


def overload_run(x1_late=17, x2_late=0, bits_late=0, after=128):
    """64 normal clocks, 128 overloaded, then the step back at clock 192."""
    count = 192 + after + 1
    x1, x2, bits = normal(count)
    x1[64:192], x2[64:192], bits[64:192] = 0.9, -1.1, 1.0
    x1[192 : 192 + x1_late] = 0.5
    x2[192 : 192 + x2_late] = 0.5
    bits[192 : 192 + bits_late] = -1.0
    return waveform(np.full(count, FAST), x1, x2, bits)


def event_time(clock, periods):
    return T0 + float(np.sum(periods[:clock]))


def test_rising_edges_known_answer():
    print("edges of a two-period clock")
    periods = np.array([FAST] * 4 + [SLOW] * 3)
    zeros = np.zeros(periods.size)
    wave = waveform(periods, zeros, zeros, np.ones(periods.size))
    edges = post.rising_edges(wave["time"], wave["v(clk)"], VDD / 2)
    expected = T0 + EDGE / 2 + np.concatenate([[0.0], np.cumsum(periods[:-1])])
    assert edges == pytest.approx(expected, abs=1e-15)


def test_overload_counts_from_the_step_edge():
    print("x1 disturbed for 17 clocks")
    record = post.Record(overload_run(x1_late=17), TRAMP)
    clocks, _, start, final = record.segment(event_time(64, [FAST] * 64), event_time(192, [FAST] * 192),
                                             record.edges.size, FAST, 0.5)
    assert start == 192
    assert final == pytest.approx(0.5)
    assert clocks == 17


def test_undisturbed_loop_reads_zero():
    print("no disturbance")
    record = post.Record(overload_run(x1_late=0), TRAMP)
    clocks, _, _, _ = record.segment(event_time(64, [FAST] * 64), event_time(192, [FAST] * 192),
                                     record.edges.size, FAST, 0.5)
    assert clocks == 0


@pytest.mark.parametrize("x1_late, x2_late", [(17, 9), (9, 17)])
def test_latest_integrator_sets_recovery(x1_late, x2_late):
    print(f"x1 late {x1_late}, x2 late {x2_late}")
    record = post.Record(overload_run(x1_late=x1_late, x2_late=x2_late), TRAMP)
    clocks, _, _, _ = record.segment(event_time(64, [FAST] * 64), event_time(192, [FAST] * 192),
                                     record.edges.size, FAST, 0.5)
    assert clocks == 17


def test_running_mean_known_answer():
    # Alternating bits read 0 on every 32-clock window. With the first 20 bits
    # forced high, the window from clock 15 holds 3 extra ones of weights 1, 3
    # and 5, off by 18/272, and the one from clock 16 only 12/272.
    print("bitstream off for 20 clocks")
    count = 256
    bits = np.where(np.arange(count) % 2 == 0, 1.0, -1.0)
    x1 = np.where(np.arange(count) % 2 == 0, 0.1, -0.1)
    x2 = np.zeros(count)
    bits[64:84] = 1.0
    clocks, _ = post.recovery(x1, x2, bits, 64, count, [(32, 64), (count - 32, count)], 0.0)
    assert clocks == 16


@pytest.mark.parametrize("first, second", [(0.9, -1.1), (-1.1, 0.9)])
def test_peak_is_the_larger_magnitude(first, second):
    print(f"peaks {first} then {second}")
    count = 200
    x1, x2, bits = normal(count)
    x1[80:90], x1[100:110] = first, second
    x2[80:90], x2[100:110] = second, first
    record = post.Record(waveform(np.full(count, FAST), x1, x2, bits), TRAMP)
    assert record.peak(T0, T0 + count * FAST) == pytest.approx((1.1, 1.1))


def test_range_change_counts_new_clocks():
    # 12 clocks of 20 ns would read 24 in the old clock, 6 in a doubled one
    print("x1 disturbed for 12 slow clocks")
    periods = np.array([FAST] * 96 + [SLOW] * 129)
    x1, x2, bits = normal(periods.size)
    x1[96:108] = 0.6
    record = post.Record(waveform(periods, x1, x2, bits), TRAMP)
    when = event_time(96, periods)
    clocks, _, start, _ = record.segment(when, when, record.edges.size, SLOW, 0.5)
    assert start == 96
    assert clocks == 12


def test_wrong_clock_period_fails():
    print("period check against a doubled clock")
    periods = np.array([FAST] * 96 + [SLOW] * 129)
    x1, x2, bits = normal(periods.size)
    record = post.Record(waveform(periods, x1, x2, bits), TRAMP)
    when = event_time(96, periods)
    with pytest.raises(ValueError, match="period"):
        record.segment(when, when, record.edges.size, FAST, 0.5)


@pytest.mark.parametrize("late, message", [(70, "not recovered"), (128, "outside its normal range")])
def test_unrecovered_loop_fails(late, message):
    print(f"x1 out of range for {late} of 128 clocks")
    record = post.Record(overload_run(x1_late=late), TRAMP)
    with pytest.raises(ValueError, match=message):
        record.segment(event_time(64, [FAST] * 64), event_time(192, [FAST] * 192),
                       record.edges.size, FAST, 0.5)


def test_wrong_final_level_fails():
    print("bitstream settles away from the input")
    record = post.Record(overload_run(), TRAMP)
    with pytest.raises(ValueError, match="settles"):
        record.segment(event_time(64, [FAST] * 64), event_time(192, [FAST] * 192),
                       record.edges.size, FAST, 0.0)


def test_missing_node_fails():
    print("wave without x2n")
    wave = overload_run()
    del wave["v(xdut.x2n)"]
    with pytest.raises(ValueError, match="lacks"):
        post.Record(wave, TRAMP)


def test_garbled_params_fail():
    print("garbled parameter file")
    with pytest.raises(ValueError):
        post.read_params(CASES / "recovery_garbled_params.txt", ("tramp",))


def test_truncated_wave_fails():
    print("truncated wave file")
    with pytest.raises(ValueError):
        post.read_wave(CASES / "recovery_truncated_wave.txt")


@pytest.mark.parametrize("bench", ["overload", "range_change", "nonsense"])
def test_script_exits_non_zero_without_data(tmp_path, bench):
    print(f"{bench} on an empty folder")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER="tt_1p20V_27C")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "recovery_post.py"), bench],
                            env=environment, capture_output=True, text=True, check=False)
    assert result.returncode != 0
    assert " = " not in result.stdout
