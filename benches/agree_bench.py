#!/usr/bin/env python3
"""Model against the transistors over 256 clocks of a sine"""

import math
import sys
import time
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent / "model"))
import blocks  # noqa: E402
from blocks import FULL_SCALE, BlockError  # noqa: E402
from parameters import corner_blocks, corner_conditions  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from sulcus_model.model import X1, run  # noqa: E402

SEEDS = 16
FIXTURE = blocks.ROOT / "benches" / "modulator_fixture.spice"
# each sine source's positive node faces the input resistor, so vinp rises with the sine
SINE_SOURCES = {
    "Rinp inp_source inp_sense 25":
        "Vsine_p inp_sine inp_source SIN(0 {amplitude/2} {fsine} {tsine})\nRinp inp_sine inp_sense 25",
    "Rinn inn_source inn_sense 25":
        "Vsine_n inn_sine inn_source SIN(0 {-amplitude/2} {fsine} {tsine})\nRinn inn_sine inn_sense 25",
}


def say(text):
    print(text, file=sys.stderr, flush=True)


def deck_text(header, netlist):
    """The agreement deck with the modulator fixture, its input fed through a sine source."""
    fixture = FIXTURE.read_text()
    for line, replacement in SINE_SOURCES.items():
        if fixture.count(line) != 1:
            raise BlockError(f"the modulator fixture has no single line '{line}'")
        fixture = fixture.replace(line, replacement)
    template = (Path(__file__).resolve().parent / "model" / "agree.sp").read_text()
    if template.count("* FIXTURE") != 1:
        raise BlockError("the agreement deck has no fixture mark")
    return blocks.compose(template.replace("* FIXTURE", fixture), header, netlist)


def clock_samples(wave, params, vdd):
    """Model states at each comparator clock edge of the sine record, and the bits decided there.

    States are in units of the full scale with the model's signs: x1 and y rise with the input,
    the virtual-ground errors are what each OTA amplifies.
    """
    from comp_post import crossings

    time, tclk = wave["time"], params["tclk"]
    edges = crossings(time, wave["ck"], vdd / 2, True)
    edges = edges[edges >= params["tsine"] - tclk / 4]
    count = int(params["clocks"])
    if edges.size < count + 1:
        raise BlockError(f"{edges.size} clock edges after the sine starts, {count + 1} needed")
    edges = edges[:count + 1]
    if np.max(np.abs(np.diff(edges) - tclk)) > 0.05 * tclk:
        raise BlockError("clock edges of the record are not one clock apart")

    def at(name):
        return np.interp(edges, time, wave[name])

    states = np.column_stack([
        (at("x1n") - at("x1p")) / FULL_SCALE,
        (at("vg1p") - at("vg1n")) / FULL_SCALE,
        (at("x2p") - at("x2n")) / FULL_SCALE,
        (at("vg2n") - at("vg2p")) / FULL_SCALE,
        (at("sp") - at("sn")) / FULL_SCALE,
    ])
    # each bit is registered once ck has fallen, half a clock after its edge
    bits = np.where(np.interp(edges + tclk * 0.75, time, wave["dout"]) > vdd / 2, 1.0, -1.0)
    return edges, states, bits


def previous_bit(wave, edge, tclk, vdd):
    """Bit decided at the clock edge before `edge`, registered half a clock after it."""
    return 1.0 if np.interp(edge - tclk / 4, wave["time"], wave["dout"]) > vdd / 2 else -1.0


def sine_inputs(edges, params):
    """Input at the middle of each clock, in units of the full scale."""
    middle = edges[:-1] + params["tclk"] / 2
    level = params["amplitude"] / FULL_SCALE
    return level * np.sin(2 * math.pi * params["fsine"] * (middle - params["tsine"]))


def rms(values):
    values = np.asarray(values, float)
    if values.ndim != 1 or values.size < 16 or not np.all(np.isfinite(values)):
        raise BlockError("x1 record is too short or holds non-finite values")
    return math.sqrt(float(np.mean(values**2)))


def model_rms(blocks, inputs, start, pending=0.0, seeds=SEEDS):
    """RMS of the model's x1 over the record, the mean over runs of `seeds` noise seeds.

    One run is one draw of the loop's pattern, which moves its RMS by a few percent, so the
    model's figure is the mean of several and the spread is returned with it.
    """
    rows = [replace(blocks, seed=seed) for seed in range(1, seeds + 1)]
    result = run(rows, np.tile(inputs, (seeds, 1)), start=start, states=True, pending=pending)
    values = [rms(row[:, X1]) for row in result.states]
    return float(np.mean(values)), float(np.std(values)), result.bits


def rms_error_pct(model, circuit):
    """The model's RMS of x1 against the circuit's, as a percentage of the circuit's."""
    if not (math.isfinite(model) and math.isfinite(circuit)) or circuit <= 0 or model < 0:
        raise BlockError(f"RMS values {model!r} and {circuit!r} are not valid")
    return 100 * abs(model - circuit) / circuit


def main():
    start = time.process_time()
    corner, figures = corner_blocks(ranges=("wide",), report=say)
    header, netlist, folder = blocks.environment()
    vdd, _ = corner_conditions()

    say("agree: running the whole modulator")
    where = folder / "agree"
    blocks.run_deck(where, "agree", deck_text(header, netlist), ["agree_wave.txt", "agree_params.txt"])
    wave = blocks.read_wave(where / "agree_wave.txt")
    params = blocks.read_params(where / "agree_params.txt",
                                ["tclk", "tsine", "fsine", "amplitude", "clocks"])
    edges, states, bits = clock_samples(wave, params, vdd)

    # run the model from the circuit's state at the first edge
    # the dump decided at the edge before the record still has its tail to deliver
    previous = previous_bit(wave, edges[0], params["tclk"], vdd)
    model, spread, model_bits = model_rms(corner["wide"], sine_inputs(edges, params), states[0],
                                          pending=previous * corner["wide"].dump_charge)
    circuit = rms(states[:-1, X1])
    error = rms_error_pct(model, circuit)

    for key, value in figures["wide"].items():
        print(f"{key} = {value:.6g}")
    print(f"x1_rms_model = {model:.5g}")
    print(f"x1_rms_model_spread = {spread:.5g}")
    print(f"x1_rms_circuit = {circuit:.5g}")
    print(f"bit_mean_model = {np.mean(model_bits):.4f}")
    print(f"bit_mean_circuit = {np.mean(bits[:-1]):.4f}")
    print(f"rms_err_pct = {error:.3f}")
    say(f"agree: done in {time.process_time() - start:.1f} s of this process's CPU")


if __name__ == "__main__":
    try:
        main()
    except (BlockError, ValueError, OSError) as error:
        print(f"agree: {error}", file=sys.stderr)
        sys.exit(1)
