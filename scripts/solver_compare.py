#!/usr/bin/env python3
"""Compare convert runs made with different solver settings, free of the loop's chaos.

A bitstream's plain mean over a record carries the change of the first integrator's state
over that record. Two runs whose trajectories part therefore differ by up to a few tenths of
a percent even where the circuit is simulated equally well. Over a record of N clocks,

    x1[N] - x1[0] = sum_k (c - s * b_k)   so   c / s = mean(b) + (x1[N] - x1[0]) / (N * s),

where s is the first integrator's step per DAC dump and c its drift per clock from the input.
The right-hand side, the corrected mean, no longer depends on where the trajectory ends, and
two settings that simulate the circuit alike give the same corrected means. s and c are fitted
by least squares on the record's own clocks.

Usage: solver_compare.py REFERENCE_FOLDER FOLDER...   (each holds convert_wave.txt and
convert_params.txt of one convert run)
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import convert_post  # noqa: E402

RECORD = convert_post.RECORD


def corrected_means(bits, x1, record=RECORD):
    """(plain mean, corrected mean, step) of each record.

    bits: decisions as +1 or -1; x1: the first integrator's differential output at each
    decision, one value more than bits.
    """
    bits = np.asarray(bits, dtype=float)
    x1 = np.asarray(x1, dtype=float)
    if x1.size != bits.size + 1:
        raise ValueError(f"{x1.size} states for {bits.size} decisions; one more state is needed")
    if bits.size < record or bits.size % record:
        raise ValueError(f"{bits.size} decisions do not make whole records of {record}")
    if not np.all(np.isin(bits, (-1.0, 1.0))):
        raise ValueError("decisions must be +1 or -1")
    results = []
    for start in range(0, bits.size, record):
        b = bits[start : start + record]
        x = x1[start : start + record + 1]
        if np.all(b == b[0]):
            raise ValueError("a record with one decision value does not fix the step")
        design = np.vstack([np.ones_like(b), -b]).T
        c, s = np.linalg.lstsq(design, np.diff(x), rcond=None)[0]
        plain = float(np.mean(b))
        results.append((plain, plain + float(x[-1] - x[0]) / (record * s), float(s)))
    return results


def read_run(folder):
    """Decisions and x1 at each decision of the three records of one convert run."""
    folder = Path(folder)
    params = convert_post.read_params(folder / "convert_params.txt")
    wave = convert_post.read_wave(folder / "convert_wave.txt")
    tclk, tclock0, tstart = params["tclk"], params["tclock0"], params["tstart"]
    first = int(round((tstart - tclock0) / tclk))
    edges = tclock0 + 50e-12 + (first + np.arange(convert_post.RECORDS * RECORD + 1)) * tclk
    vdd = float(np.median(wave["v(vdd)"][wave["time"] > params["tramp"]]))
    dout = convert_post.sample(wave["time"], wave["v(dout)"], edges[:-1] + tclk)
    bits = np.where(dout > vdd / 2, 1.0, -1.0)
    x1 = convert_post.sample(wave["time"], wave["v(xdut.x1p)"] - wave["v(xdut.x1n)"], edges)
    return bits, x1


def main(argv):
    if len(argv) < 3:
        raise SystemExit(__doc__)
    reference = corrected_means(*read_run(argv[1]))
    for folder in argv[1:]:
        print(folder)
        for index, ((plain, corrected, step), (_, ref, _)) in enumerate(zip(corrected_means(*read_run(folder)), reference)):
            print(f"  record {index}: mean {plain:+.5f} corrected {corrected:+.5f} step {1e3 * step:.1f} mV"
                  f"  corrected against the reference {100 * (corrected - ref):+.3f} % FS")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (ValueError, OSError) as error:
        print(f"solver_compare: {error}", file=sys.stderr)
        sys.exit(1)
