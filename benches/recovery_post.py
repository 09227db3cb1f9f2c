#!/usr/bin/env python3
"""Loop recovery of the overload and range-change benches."""

import os
import sys
from pathlib import Path

import numpy as np

from comp_post import crossings
from convert_post import read_params, read_wave, triangular_mean

# running mean of the bitstream, triangular so that its steps are finer than 2/32
WINDOW = 32
TOLERANCE = 0.05
# normal operation: clocks before the disturbance and at the end of the record
REFERENCE = 32
# Widen the reference range by half its span on each side. The pattern of a DC
# input drifts over hundreds of clocks, so 32 clocks see only part of it.
MARGIN = 0.5
AGREEMENT = 1.0
FINAL = 64
PERIOD_TOLERANCE = 0.02
NODES = ("time", "v(clk)", "v(dout)", "v(xdut.x1p)", "v(xdut.x1n)", "v(xdut.x2p)", "v(xdut.x2n)", "v(vdd)")


def rising_edges(time, clock, threshold):
    """Times at which the clock crosses the threshold upwards, interpolated."""
    return crossings(time, clock, threshold, rising=True)


def first_at_or_after(edges, when):
    """Index of the first edge at or after a time."""
    index = int(np.searchsorted(edges, when))
    if index >= edges.size:
        raise ValueError(f"no clock edge after {when:.4g} s")
    return index


def envelope(values, windows):
    """Range of values over the given index windows, widened by MARGIN of its span."""
    chosen = np.concatenate([values[start:stop] for start, stop in windows])
    if chosen.size == 0:
        raise ValueError("empty reference window")
    low, high = float(np.min(chosen)), float(np.max(chosen))
    spare = MARGIN * (high - low)
    return low - spare, high + spare


def check_agreement(x1, x2, reference):
    """Fail when the end of the record lies outside the start's range widened by its span.

    Both windows set the normal range, so a loop still disturbed at the end would
    otherwise widen the range and read as recovered.
    """
    (start, stop), (end_start, end_stop) = reference
    for name, x in (("x1", x1), ("x2", x2)):
        low, high = float(np.min(x[start:stop])), float(np.max(x[start:stop]))
        span = high - low
        if np.min(x[end_start:end_stop]) < low - AGREEMENT * span or np.max(x[end_start:end_stop]) > high + AGREEMENT * span:
            raise ValueError(f"{name} at the end of the record is outside its normal range")


def recovery(x1, x2, bits, start, stop, reference, final):
    """Clocks from edge start until x1, x2 and the running mean stay in their normal range.

    Every array holds one value for each rising edge. Edges start to stop-1 are judged,
    and 0 means the loop never left its range.
    """
    limits = [envelope(x, reference) for x in (x1, x2)]
    bad = np.zeros(stop - start, dtype=bool)
    for x, (low, high) in zip((x1, x2), limits):
        bad |= (x[start:stop] < low) | (x[start:stop] > high)
    for offset in range(stop - start - WINDOW + 1):
        first = start + offset
        if abs(triangular_mean(bits[first : first + WINDOW]) - final) > TOLERANCE:
            bad[offset] = True
    clocks = int(np.nonzero(bad)[0][-1]) + 1 if np.any(bad) else 0
    if clocks > stop - start - FINAL:
        raise ValueError(f"loop not recovered {stop - start - FINAL} clocks before the record ends")
    return clocks, limits


class Record:
    """Values at every rising clock edge of one run."""

    def __init__(self, wave, tramp):
        missing = [name for name in NODES if name not in wave]
        if missing:
            raise ValueError(f"wave lacks {', '.join(missing)}")
        time = wave["time"]
        self.time = time
        self.vdd = float(np.median(wave["v(vdd)"][time > tramp]))
        edges = rising_edges(time, wave["v(clk)"], self.vdd / 2)

        # the bit decided at an edge is registered by the next one
        self.edges = edges[:-1]
        self.x1_wave = wave["v(xdut.x1p)"] - wave["v(xdut.x1n)"]
        self.x2_wave = wave["v(xdut.x2p)"] - wave["v(xdut.x2n)"]
        self.x1 = np.interp(self.edges, time, self.x1_wave)
        self.x2 = np.interp(self.edges, time, self.x2_wave)
        self.bits = np.where(np.interp(edges[1:], time, wave["v(dout)"]) > self.vdd / 2, 1.0, -1.0)
        if self.edges.size < REFERENCE + FINAL:
            raise ValueError(f"only {self.edges.size} clock edges")

    def check_period(self, start, stop, period):
        measured = float(np.median(np.diff(self.edges[start:stop])))
        if abs(measured / period - 1.0) > PERIOD_TOLERANCE:
            raise ValueError(f"clock period {measured:.4g} s where {period:.4g} s was expected")

    def segment(self, reference_end, event, stop, period, final_level):
        """Recovery after an event, judged against the clocks before reference_end and at stop."""
        # the clock crosses mid-supply about 50 ps after the event, never a quarter period before
        before = first_at_or_after(self.edges, reference_end - period / 4)
        start = first_at_or_after(self.edges, event - period / 4)
        if before < REFERENCE or stop - start < FINAL:
            raise ValueError("record too short around the event")
        self.check_period(start, stop, period)
        final = triangular_mean(self.bits[stop - FINAL : stop])
        if abs(final - final_level) > TOLERANCE:
            raise ValueError(f"bitstream settles at {final:.4f}, not {final_level}")
        reference = [(before - REFERENCE, before), (stop - REFERENCE, stop)]
        check_agreement(self.x1, self.x2, reference)
        clocks, limits = recovery(self.x1, self.x2, self.bits, start, stop, reference, final)
        return clocks, limits, start, final

    def peak(self, begin, end):
        inside = (self.time >= begin) & (self.time <= end)
        return float(np.max(np.abs(self.x1_wave[inside]))), float(np.max(np.abs(self.x2_wave[inside])))


def overload(folder):
    params = read_params(folder / "overload_params.txt",
                         ("tramp", "reference_end", "event", "period_after", "level"))
    record = Record(read_wave(folder / "overload_wave.txt"), params["tramp"])
    stop = record.edges.size
    clocks, limits, start, final = record.segment(params["reference_end"], params["event"], stop,
                                                  params["period_after"], params["level"])

    # peaks from the overload start to the recovered clock
    x1_peak, x2_peak = record.peak(params["reference_end"], record.edges[start + clocks])
    return {
        "recovery_clocks": clocks,
        "x1_peak_v": x1_peak,
        "x2_peak_v": x2_peak,
        "x1_limit_v": max(abs(value) for value in limits[0]),
        "x2_limit_v": max(abs(value) for value in limits[1]),
        "final_mean": final,
    }


def range_change(folder):
    params = read_params(folder / "range_change_params.txt",
                         ("tramp", "event", "period_after", "event_reverse", "period_after_reverse", "level"))
    record = Record(read_wave(folder / "range_change_wave.txt"), params["tramp"])
    if params["event_reverse"] <= params["event"]:
        raise ValueError("range changes out of order")

    # wide 1 to 0, then 0 to 1 after the next change
    middle = first_at_or_after(record.edges, params["event_reverse"])
    clocks, limits, _, final = record.segment(params["event"], params["event"], middle,
                                              params["period_after"], params["level"])
    reverse, _, _, final_reverse = record.segment(params["event_reverse"], params["event_reverse"],
                                                  record.edges.size, params["period_after_reverse"],
                                                  params["level"])
    return {
        "recovery_clocks": clocks,
        "recovery_reverse_clocks": reverse,
        "x1_limit_v": max(abs(value) for value in limits[0]),
        "x2_limit_v": max(abs(value) for value in limits[1]),
        "final_mean": final,
        "final_reverse_mean": final_reverse,
    }


BENCHES = {"overload": overload, "range_change": range_change}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        raise SystemExit(f"usage: recovery_post.py {'|'.join(BENCHES)}")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    figures = BENCHES[argv[1]](folder)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (ValueError, OSError, KeyError) as error:
        print(f"recovery_post: {error}", file=sys.stderr)
        sys.exit(1)
