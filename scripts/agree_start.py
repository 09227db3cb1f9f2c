#!/usr/bin/env python3
"""Agreement figure against the model's starting state"""

import argparse
import re
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches"), str(ROOT / "benches" / "model")]
import blocks  # noqa: E402
from agree_bench import (clock_samples, model_rms, previous_bit, rms, rms_error_pct,  # noqa: E402
                         sine_inputs)
from sulcus_model.model import X1, X2, Blocks, run  # noqa: E402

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
    try:
        return Blocks(
            fs_hz=fclk, k1=figures["k1"], k2=figures["k2"], kg=figures["kg"],
            w1=figures["w1"], w2=figures["w2"], tau_s=figures["tau_s_clocks"],
            dac_gain=figures["dac_gain"], tau_d=figures["tau_d_clocks"],
            pulse_start=figures["pulse_start_clocks"],
            ota1_gain=10 ** (figures["ota1_gain_db"] / 20), ota1_unity_hz=1e6 * figures["ota1_unity_mhz"],
            ota2_gain=10 ** (figures["ota2_gain_db"] / 20), ota2_unity_hz=1e6 * figures["ota2_unity_mhz"],
            noise_white_v2hz=(1e-9 * figures["noise_nv"]) ** 2,
            noise_corner_hz=1e3 * figures["noise_corner_khz"],
            comp_offset_v=1e-3 * figures["comp_offset_mv"], comp_delay_s=1e-9 * figures["comp_delay_ns"],
            jitter_s=1e-12 * figures["jitter_ps"], seed=1, dac_tail=figures["dac_tail"],
            c_vg1=figures["c_vg1"], c_vg2=figures["c_vg2"])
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

    # the run prints the band-average density, so the white part is derived as the bench derives it
    corner = model_blocks.noise_corner_hz
    white = blocks.white_density(np.sqrt(model_blocks.noise_white_v2hz), corner, 10e3, 1296e3)
    model_blocks = replace(model_blocks, noise_white_v2hz=white)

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
