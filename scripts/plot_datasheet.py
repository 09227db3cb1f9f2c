#!/usr/bin/env python3
"""Curves of the datasheet"""

import argparse
import math
import sys
import time
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches"), str(ROOT / "benches" / "model"),
                str(ROOT / "scripts")]
import blocks as block_sims  # noqa: E402
from datasheet_tables import (InputError, load_config, load_runs, merged_models, say,  # noqa: E402
                              typical_corner)
from model_bench import FLOOR_LEVELS, PEAK_LEVELS, PHASES  # noqa: E402
from parameters import NOISE_LOW, SEED  # noqa: E402
from sulcus_model.model import Blocks, dynamic_range, run  # noqa: E402
from sulcus_model.sndr import coherent_bin, spectrum  # noqa: E402
from sulcus_model.sweep import TONES_IN_BAND  # noqa: E402

DOC = ROOT / "doc"
SIZE = (8.0, 5.0)
DPI = 80
SPECTRUM_RECORD = 2**14
SPECTRUM_LEVEL = -6.0

# The log prints six digits, which is enough to start a different limit cycle, so the rebuilt
# sweep matches the run's only in its statistics. The peak moves on the 0.5 dB grid of levels.
ZERO_DB_TOLERANCE_DB = 0.5
PEAK_TOLERANCE_DB = 1.0

NOISE_LABELS = {
    "r1_nv": "R1",
    "dac_ktc_nv": "DAC kT/C, both phases",
    "dac_sampled_nv": "OTA1 noise sampled on C_D",
    "ota1_nv": "OTA1, with the DAC noise gain",
    "dac_switch_nv": "DAC switches",
    "bank_nv": "C1 bank switch",
    "int2_nv": "second integrator",
    "other_nv": "other devices",
}
NOISE_TOTAL = "vn_nv"


def blocks_from_figures(figures, name):
    """Blocks of one range from the figures a model run printed, as the bench builds them."""
    setting = block_sims.RANGES[name]

    def get(key):
        if f"{key}_{name}" not in figures:
            raise InputError(f"the model run printed no {key}_{name}")
        return figures[f"{key}_{name}"]

    corner = 1e3 * get("noise_corner_khz")
    try:
        # the run prints the band-average density, so the white part is derived again
        white = block_sims.white_density(1e-9 * get("noise_nv"), corner, NOISE_LOW, setting["band"])
        return Blocks(
            fs_hz=setting["fclk"], k1=get("k1"), k2=get("k2"), kg=get("kg"), w1=get("w1"),
            w2=get("w2"), tau_s=get("tau_s_clocks"), dac_gain=get("dac_gain"),
            tau_d=get("tau_d_clocks"), pulse_start=get("pulse_start_clocks"),
            ota1_gain=10 ** (get("ota1_gain_db") / 20), ota1_unity_hz=1e6 * get("ota1_unity_mhz"),
            ota2_gain=10 ** (get("ota2_gain_db") / 20), ota2_unity_hz=1e6 * get("ota2_unity_mhz"),
            noise_white_v2hz=white, noise_corner_hz=corner,
            comp_offset_v=1e-3 * get("comp_offset_mv"), comp_delay_s=1e-9 * get("comp_delay_ns"),
            jitter_s=1e-12 * get("jitter_ps"), seed=SEED, dac_tail=get("dac_tail"),
            c_vg1=get("c_vg1"), c_vg2=get("c_vg2"))
    except (ValueError, TypeError, block_sims.BlockError) as error:
        raise InputError(f"the {name} range figures do not make a model: {error}") from error


def oversampling(name):
    setting = block_sims.RANGES[name]
    return setting["fclk"] / (2 * setting["band"])


def read_noise_budget(path):
    """Lines of the noise budget that the noise post printed, in nV/rtHz."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error}") from error
    lines = {}
    for line in text.splitlines():
        fields = line.split(" = ")
        if len(fields) != 2 or not fields[0].strip().endswith("_nv"):
            continue
        name = fields[0].strip()
        if name in lines:
            raise InputError(f"{path}: {name} is printed twice")
        try:
            value = float(fields[1])
        except ValueError:
            raise InputError(f"{path}: {name} = {fields[1]!r} is not a number") from None
        if not math.isfinite(value) or value < 0:
            raise InputError(f"{path}: {name} = {value} is not a noise density")
        lines[name] = value
    if NOISE_TOTAL not in lines:
        raise InputError(f"{path} holds no {NOISE_TOTAL}")
    total = lines.pop(NOISE_TOTAL)
    if not lines:
        raise InputError(f"{path} holds no budget lines")

    # the post prints four digits, so the lines meet the total to well within a percent
    summed = math.sqrt(sum(value**2 for value in lines.values()))
    if not math.isclose(summed, total, rel_tol=0.01):
        raise InputError(f"{path}: the lines add up to {summed:.4g}, the total reads {total:.4g}")
    return lines, total


def worst_where(runs, row, specs):
    """Run and place of a row's worst value."""
    for source in runs:
        values = [(value, where) for name, where, value in source.values if name == row]
        if values:
            return source, (min(values) if "min" in specs[row] else max(values))[1]
    raise InputError(f"no run measured the row {row}")


def save(figure, path, run_name):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={
        "Software": "scripts/plot_datasheet.py",
        "Description": f"generated by scripts/plot_datasheet.py from the {run_name}"})
    plt.close(figure)
    say(f"plot: wrote {path}")


# ---- curves -----------------------------------------------------------------------------

def sweep(figures, corner, name):
    """Amplitude sweep of one corner and range, checked against the levels that the run printed."""
    say(f"plot: sweeping the model at {corner}, {name} range")
    result = dynamic_range(blocks_from_figures(figures, name), oversampling(name), phases=PHASES,
                           peak_levels=PEAK_LEVELS, floor_levels=FLOOR_LEVELS)
    printed = {}
    for key in (f"zero_db_dbfs_{name}", f"peak_dbfs_{name}", f"dr_{name}_db"):
        if key not in figures:
            raise InputError(f"the model run at {corner} printed no {key}")
        printed[key] = figures[key]
    zero, peak = printed[f"zero_db_dbfs_{name}"], printed[f"peak_dbfs_{name}"]
    say(f"plot: 0 dB SNR at {result.zero_db_dbfs:.2f} dBFS and peak at {result.peak_dbfs:.2f} dBFS "
        f"rebuilt, {zero:.2f} and {peak:.2f} dBFS printed by the run")
    if (abs(result.zero_db_dbfs - zero) > ZERO_DB_TOLERANCE_DB
            or abs(result.peak_dbfs - peak) > PEAK_TOLERANCE_DB):
        raise InputError(f"the rebuilt sweep at {corner}, {name} range, does not match the run")
    return result, zero, peak, printed[f"dr_{name}_db"]


def plot_sndr(models, typical, name, run_name, path):
    least = min(models, key=lambda corner: models[corner][f"dr_{name}_db"])
    corners = [typical] if least == typical else [typical, least]
    figure, axis = plt.subplots(figsize=SIZE)
    for index, (corner, colour) in enumerate(zip(corners, ("tab:blue", "tab:red"))):
        result, zero, peak, dr = sweep(models[corner], corner, name)
        order = np.argsort(result.levels)
        levels, sndr = result.levels[order], result.sndr_db[order]
        axis.plot(levels, sndr, marker=".", color=colour, linewidth=1,
                  label=f"{corner}, DR {dr:.1f} dB")

        # mark the run's DR from its 0 dB SNR level to its peak level
        height = -6 - 8 * index
        axis.annotate("", xy=(peak, height), xytext=(zero, height),
                      arrowprops={"arrowstyle": "<->", "color": colour})
        axis.text((zero + peak) / 2, height + 1, f"DR {dr:.1f} dB", color=colour, ha="center",
                  fontsize=8)
        axis.plot([zero, zero], [0, height], color=colour, linewidth=0.8, linestyle=":")
        axis.plot([peak, peak], [np.interp(peak, levels, sndr), height], color=colour,
                  linewidth=0.8, linestyle=":")

        # the 0 dB SNR level extends the floor levels at a slope of one
        floor = levels[levels < PEAK_LEVELS.min()]
        axis.plot([zero, floor.min()], [0, floor.min() - zero], color=colour, linewidth=0.8,
                  linestyle="--")
    axis.axhline(0, color="black", linewidth=0.8)
    axis.set_xlabel("input level (dBFS)")
    axis.set_ylabel("SNDR (dB)")
    axis.set_xlim(-85, 6)
    axis.set_ylim(-25, 80)
    axis.grid(alpha=0.3)
    axis.legend(loc="upper left", fontsize=8)
    setting = block_sims.RANGES[name]
    axis.set_title(f"SNDR against input level, {name} range ({setting['band'] / 1e3:.0f} kHz, "
                   f"{setting['fclk'] / 1e6:.0f} MHz), model\n{run_name}", fontsize=9)
    save(figure, path, run_name)


def plot_spectrum(figures, corner, run_name, path):
    figure, axes = plt.subplots(2, 1, figsize=SIZE, sharey=True)
    for axis, name in zip(axes, ("wide", "narrow")):
        say(f"plot: spectrum of the model at {corner}, {name} range")
        setting = block_sims.RANGES[name]
        fclk, band = setting["fclk"], setting["band"]
        signal_bin = coherent_bin(TONES_IN_BAND[0] * band, fclk, SPECTRUM_RECORD)
        clocks = np.arange(SPECTRUM_RECORD)
        inputs = 10 ** (SPECTRUM_LEVEL / 20) * np.sin(2 * np.pi * signal_bin * clocks / SPECTRUM_RECORD)
        bits = run(blocks_from_figures(figures, name), inputs).bits
        power = spectrum(bits)
        frequency = np.arange(power.size) * fclk / SPECTRUM_RECORD
        axis.semilogx(frequency[1:], 10 * np.log10(power[1:] + 1e-30), color="tab:blue", linewidth=0.6)
        axis.axvline(band, color="tab:red", linewidth=1, label=f"band edge, {band / 1e3:.0f} kHz")
        axis.set_ylabel(f"{name} (dBFS)")
        axis.set_ylim(-140, 10)
        axis.grid(alpha=0.3)
        axis.legend(loc="lower right", fontsize=8)
    axes[1].set_xlabel("frequency (Hz)")
    axes[0].set_title(f"Output spectrum at {SPECTRUM_LEVEL:.0f} dBFS, {corner}, model, "
                      f"{SPECTRUM_RECORD} clocks, Hann window\n{run_name}", fontsize=9)
    save(figure, path, run_name)


def noise_budget(runs, specs):
    """Budget of the noise row's worst corner, with its run and place."""
    source, where = worst_where(runs, "noise", specs)
    log = source.folder / "noise" / where / "post.log"
    say(f"plot: noise budget from {log}")
    lines, total = read_noise_budget(log)
    return lines, total, source, where


def plot_noise(budget, specs, path):
    lines, total, source, where = budget
    names = list(lines)
    labels = [NOISE_LABELS.get(name, name) for name in names] + ["total"]
    values = [lines[name] for name in names] + [total]

    figure, axis = plt.subplots(figsize=SIZE)
    colours = ["tab:blue"] * len(names) + ["black"]
    positions = np.arange(len(values))[::-1]
    axis.barh(positions, values, color=colours, height=0.6)
    for position, value in zip(positions, values):
        axis.text(value, position, f" {value:.3g}", va="center", fontsize=8)
    if "max" in specs["noise"]:
        axis.axvline(specs["noise"]["max"], color="tab:red", linewidth=1,
                     label=f"limit, {specs['noise']['max']:g} nV/rtHz")
        axis.legend(loc="center right", fontsize=8)
    axis.set_yticks(positions, labels, fontsize=8)
    axis.set_xlabel("input-referred density, in-band average (nV/rtHz)")
    axis.grid(alpha=0.3, axis="x")
    axis.set_title(f"Noise budget at {where}, wide range, extracted first integrator, "
                   f"noise bench (estimate)\n{source.name}", fontsize=9)
    save(figure, path, source.name)


def main():
    parser = argparse.ArgumentParser(description="Draw the curves of the datasheet.")
    parser.add_argument("spec_folder", type=Path, help="spec/ folder of a sign-off run")
    parser.add_argument("run_name", help='the run, as in "sign-off run of commit abc1234"')
    parser.add_argument("--also", nargs=2, action="append", default=[], metavar=("FOLDER", "NAME"),
                        help="another spec folder and its run, for results the first does not hold")
    parser.add_argument("--out", type=Path, default=DOC)
    args = parser.parse_args()
    start = time.process_time()

    specs, corners = load_config()
    runs = load_runs([(args.spec_folder, args.run_name)] + [tuple(pair) for pair in args.also],
                     specs, corners)
    models = merged_models(runs, corners)
    model_run = " and ".join(source.name for source in runs if source.models)
    typical = typical_corner(corners)
    budget = noise_budget(runs, specs)

    args.out.mkdir(parents=True, exist_ok=True)
    for name in ("wide", "narrow"):
        plot_sndr(models, typical, name, model_run, args.out / f"sndr_{name}.png")
    plot_spectrum(models[typical], typical, model_run, args.out / "spectrum.png")
    plot_noise(budget, specs, args.out / "noise_budget.png")
    say(f"plot: done in {time.process_time() - start:.1f} s of this process's CPU")


if __name__ == "__main__":
    try:
        main()
    except InputError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        sys.exit(1)
