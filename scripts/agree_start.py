#!/usr/bin/env python3
"""Agreement figure against the model's starting state"""

import argparse
import re
import sys
from pathlib import Path


ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches"), str(ROOT / "benches" / "model")]
import blocks  # noqa: E402
from agree_bench import (clock_samples, model_rms, previous_bit, rms, rms_error_pct,  # noqa: E402
                         sine_inputs)
from blocks import RANGES  # noqa: E402
from parameters import blocks_from_figures as rebuild_blocks  # noqa: E402
from sulcus_model.model import X1, X2  # noqa: E402

SHIFT_V = 1e-3
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$")


def read_figures(path):
    figures = {}
    for line in Path(path).read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def blocks_from_figures(figures, fclk):
    """The wide-range Blocks that the agreement run printed, at its printed precision."""
    if abs(fclk - RANGES["wide"]["fclk"]) > 1e-3 * fclk:
        raise SystemExit(f"agree_start: a clock of {fclk:.4g} Hz is not the wide range's")
    try:
        return rebuild_blocks(lambda key: figures[key], "wide")
    except KeyError as error:
        raise SystemExit(f"agree_start: the run printed no {error}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="folder of one agree run (holds command.log and agree/)")
    parser.add_argument("--vdd", type=float, required=True)
    args = parser.parse_args()

    figures = read_figures(args.run / "command.log")
    wave = blocks.read_wave(args.run / "agree" / "agree_wave.txt")
    params = blocks.read_params(args.run / "agree" / "agree_params.txt",
                                ["tclk", "tsine", "fsine", "amplitude", "clocks"])
    edges, states, _ = clock_samples(wave, params, args.vdd)
    model_blocks = blocks_from_figures(figures, 1 / params["tclk"])
    inputs = sine_inputs(edges, params)
    circuit = rms(states[:-1, X1])

    print(f"agree_start: {args.run}")
    results = {}
    for label, state, shift in (("as run", X1, 0.0), ("x1 +1 mV", X1, SHIFT_V), ("x1 -1 mV", X1, -SHIFT_V),
                                ("x2 +1 mV", X2, SHIFT_V), ("x2 -1 mV", X2, -SHIFT_V)):
        start = states[0].copy()
        start[state] += shift / blocks.FULL_SCALE
        pending = previous_bit(wave, edges[0], params["tclk"], args.vdd) * model_blocks.dump_charge
        results[label] = rms_error_pct(model_rms(model_blocks, inputs, start, pending)[0], circuit)
        print(f"  {label:<10} rms_err_pct = {results[label]:.3f}"
              f"  (printed by the run: {figures.get('rms_err_pct', float('nan')):.3f})")
    change = max(abs(value - results["as run"]) for value in results.values())
    print(f"  largest change for a start 1 mV away: {change:.3f} points of rms_err_pct")


if __name__ == "__main__":
    main()
