#!/usr/bin/env python3
"""Plot of the averaged bitstream of the convert bench against its input."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import convert_post  # noqa: E402

WINDOW = 64


def decisions(folder):
    """Bitstream (+1/-1) and input level of every clock from the first record on."""
    params = convert_post.read_params(folder / "convert_params.txt")
    wave = convert_post.read_wave(folder / "convert_wave.txt")
    tclk, tclock0, tstart = params["tclk"], params["tclock0"], params["tstart"]
    first = int(round((tstart - tclock0) / tclk))
    count = convert_post.RECORDS * convert_post.RECORD
    edges = tclock0 + 50e-12 + (first + np.arange(count)) * tclk
    vdd = float(np.median(wave["v(vdd)"][wave["time"] > params["tramp"]]))
    bits = np.where(convert_post.sample(wave["time"], wave["v(dout)"], edges + tclk) > vdd / 2, 1.0, -1.0)
    levels = np.repeat(convert_post.INPUTS, convert_post.RECORD)
    return bits, levels


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_convert.py RUN_FOLDER OUTPUT.png")
    runs = Path(sys.argv[1])
    figure, axes = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    for axis, (wide, label) in zip(axes, ((1, "wide, 96 MHz"), (0, "narrow, 48 MHz"))):
        folder = runs / f"tt_1p20V_27C_wide_{wide}.0"
        print(f"plotting {folder}")
        bits, levels = decisions(folder)
        weight = np.convolve(np.ones(WINDOW // 2), np.ones(WINDOW // 2))
        weight /= weight.sum()
        # normalise at the record edges, where the window is cut short
        average = np.convolve(bits, weight, mode="same") / np.convolve(np.ones(bits.size), weight, mode="same")
        clocks = np.arange(bits.size)
        axis.step(clocks, levels, where="post", color="black", linewidth=1, label="input (FS)")
        axis.plot(clocks, average, color="tab:blue", linewidth=1, label=f"bitstream, {WINDOW}-clock triangle")
        axis.set_ylabel(label)
        axis.set_ylim(-0.8, 0.8)
        axis.grid(alpha=0.3)
    axes[0].legend(loc="upper left", fontsize=8)
    axes[1].set_xlabel("clock")
    figure.suptitle("sulcus_mod at tt_1p20V_27C (extracted first integrator, convert bench)", fontsize=10)
    figure.tight_layout()
    figure.savefig(sys.argv[2], dpi=80)
    print(f"wrote {sys.argv[2]}")


if __name__ == "__main__":
    main()
