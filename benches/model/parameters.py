"""Model parameters of one corner from its block simulations"""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
from blocks import RANGES, BlockError  # noqa: E402

sys.path.insert(0, str(blocks.ROOT))
from sulcus_model.model import Blocks  # noqa: E402

DECKS = Path(__file__).resolve().parent
NOISE_LOW = 10e3
SEED = 1


def deck(name):
    return (DECKS / name).read_text()


def corner_conditions():
    """Supply and temperature that signoff gives this run."""
    try:
        vdd, temperature = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        raise BlockError(f"SIGNOFF_VDD or SIGNOFF_TEMP is missing or garbled: {error}") from error
    return vdd, temperature + 273.15


def summing_network(folder, header, netlist):
    """Weights and pole (in seconds) of the summing network into the comparator."""
    blocks.run_deck(folder / "sum", "sum", blocks.compose(deck("sum.sp"), header, netlist),
                    ["sum_x1.txt", "sum_x2.txt"])
    found = {}
    for name in ("x1", "x2"):
        table = blocks.read_table(folder / "sum" / f"sum_{name}.txt", complex_values=True)
        # one hertz as the clock gives the pole in seconds
        found[name] = blocks.summing_weight_and_pole(table["frequency"], table["source"],
                                                     table["sum"], 1.0)
    return {"w1": found["x1"][0], "w2": found["x2"][0],
            "tau_s_s": (found["x1"][1] + found["x2"][1]) / 2}


def comparator(folder, header, netlist, vdd):
    """Untrimmed offset of this corner's nominal comparator and its decision time at 10 uV."""
    from comp_post import UNRESOLVED_NS, analyse

    text = blocks.compose((blocks.ROOT / "benches" / "comp.sp").read_text(), header, netlist)
    blocks.run_deck(folder / "comp", "comp", text, ["search.txt"])
    figures = dict(analyse(folder / "comp", vdd))
    if figures["tdec_10uv_ns"] >= UNRESOLVED_NS:
        raise BlockError("the comparator does not resolve 10 uV")
    return {"comp_offset_v": 1e-3 * figures["offset_mv"],
            "comp_delay_s": 1e-9 * figures["tdec_10uv_ns"]}


def clock_noise(folder, header, netlist, vdd):
    """Noise of ck at the buffer's switching point and of the phase ramp with ck low."""
    template = deck("clock.sp")
    where = folder / "clock"
    blocks.run_deck(where, "clock_sweep", blocks.compose(template, header, netlist, {"sweep": 1}),
                    ["clock_dc.txt"])
    coarse = blocks.switching_point(blocks.read_table(where / "clock_dc.txt"), "ck", vdd)
    fine = {"sweep": 1, "low": f"{coarse - 2e-3:.6f}", "high": f"{coarse + 2e-3:.6f}", "step": "2u"}
    blocks.run_deck(where, "clock_fine", blocks.compose(template, header, netlist, fine),
                    ["clock_dc.txt"])
    switching = blocks.switching_point(blocks.read_table(where / "clock_dc.txt"), "ck", vdd)

    noise = {}
    for node, level in (("ck", switching), ("rd", 0.0)):
        settings = {"sweep": 0, "vclk": f"{level:.9f}"}
        blocks.run_deck(where, f"clock_{node}", blocks.compose(template, header, netlist, settings),
                        ["clock_noise.txt"])
        noise[node] = blocks.read_params(where / "clock_noise.txt", ["ck", "rd"])[node]
    return noise


def jitter(noise, wave, vdd):
    """RMS jitter of the phase-2 start: ck's falling edge and the ramp's threshold crossing.

    The end of phase 2 follows ck's rising edge alone, so the start is the worse edge.
    """
    from comp_post import crossings

    time = wave["time"]
    clock_edge = blocks.edge_jitter(noise["ck"], blocks.edge_slope(time, wave["ck"], vdd, False))
    cut = crossings(time, wave["cut"], vdd / 2, True)
    if cut.size == 0:
        raise BlockError("phase 2 is never cut from the ramp")
    ramp_slope = abs(float(np.interp(cut[0], time, np.gradient(wave["ramp"], time))))
    ramp_edge = blocks.edge_jitter(noise["rd"], ramp_slope)
    return math.hypot(clock_edge, ramp_edge), clock_edge, ramp_edge


def integrators(folder, header, netlist, name):
    """Loop coefficients, OTA gains and the input noise shape of one range."""
    setting = RANGES[name]
    where = folder / f"loop_{name}"
    text = blocks.compose(deck("loop.sp"), header, netlist,
                          {"wide": setting["pin"], "fclk": setting["fclk"]},
                          includes=["ip/sulcus_int2.spice"])
    blocks.run_deck(where, "loop", text,
                    ["loop_ac.txt", "ota1_ac.txt", "ota2_ac.txt", "loop_noise.txt"])
    ac = blocks.read_table(where / "loop_ac.txt", True)
    found = blocks.loop_coefficients(ac, setting["fclk"], setting["band"])
    found["c_vg1"] = blocks.virtual_ground_ratio(ac, setting["fclk"], "vinp", "vg1p", "x1p",
                                                 feedback="x2n")
    found["c_vg2"] = blocks.virtual_ground_ratio(ac, setting["fclk"], "x1p", "vg2p", "x2p")
    for ota in ("ota1", "ota2"):
        table = blocks.read_table(where / f"{ota}_ac.txt", True)
        found[f"{ota}_gain"], found[f"{ota}_unity_hz"] = blocks.gain_and_unity(
            table["frequency"], table["gain"])
    spectrum = blocks.read_table(where / "loop_noise.txt")
    found["noise_corner_hz"] = blocks.flicker_corner(spectrum["frequency"],
                                                     spectrum["inoise_spectrum"],
                                                     NOISE_LOW, setting["band"])
    return found


def input_noise(folder, header, netlist, name, kelvin):
    """Band-average input noise density of the noise bench's estimate, in V/rtHz."""
    from noise_post import budget, device_groups, read_params, read_values

    setting = RANGES[name]
    where = folder / f"noise_{name}"
    text = blocks.compose((blocks.ROOT / "benches" / "noise.sp").read_text(), header, netlist,
                          {"wide": setting["pin"], "fclk": setting["fclk"],
                           "fhigh": setting["band"]},
                          includes=["ip/sulcus_int2.spice", "ip/sulcus_ota2.spice",
                                    "ip/sulcus_sum.spice", "ip/sulcus_bias.spice"])
    blocks.run_deck(where, "noise", text, ["noise_params.txt", "noise_inband.txt", "noise_dump.txt"])
    try:
        lines = budget(read_values(where / "noise_inband.txt"),
                       read_values(where / "noise_dump.txt"),
                       read_params(where / "noise_params.txt"), kelvin, NOISE_LOW,
                       setting["band"], device_groups(Path(netlist).read_text()))
    except ValueError as error:
        raise BlockError(f"noise budget: {error}") from error
    return 1e-9 * lines["vn_nv"]


def dac(folder, header, netlist, name, vdd):
    """DAC charge, dump shape and phase-2 timing of one range, and the clock waveform."""
    where = folder / f"dac_{name}"
    text = blocks.compose(deck("dac.sp"), header, netlist, {"wide": RANGES[name]["pin"]},
                          includes=["ip/sulcus_int2.spice"])
    blocks.run_deck(where, "dac", text, ["dac_wave.txt", "dac_params.txt"])
    wave = blocks.read_wave(where / "dac_wave.txt")
    params = blocks.read_params(where / "dac_params.txt", ["tclk", "tclock0", "wide", "vin"])
    return blocks.dac_parameters(wave, params, vdd), wave


def corner_blocks(ranges=("wide", "narrow"), report=print):
    """Blocks of the model for each range at this corner, with the figures behind them."""
    header, netlist, folder = blocks.environment()
    vdd, kelvin = corner_conditions()

    shared = summing_network(folder, header, netlist)
    shared.update(comparator(folder, header, netlist, vdd))
    noise = clock_noise(folder, header, netlist, vdd)

    result, figures = {}, {}
    for name in ranges:
        fclk = RANGES[name]["fclk"]
        found = integrators(folder, header, netlist, name)
        band_density = input_noise(folder, header, netlist, name, kelvin)
        charge, wave = dac(folder, header, netlist, name, vdd)
        # the resonator feeds the same virtual grounds, so its gain scales as the input's
        scale = charge["k1"] / found["k1"]
        rms, clock_edge, ramp_edge = jitter(noise, wave, vdd)
        corner = found["noise_corner_hz"]
        result[name] = Blocks(
            fs_hz=fclk, k1=charge["k1"], k2=found["k2"], kg=found["kg"] * scale,
            w1=shared["w1"], w2=shared["w2"], tau_s=shared["tau_s_s"] * fclk,
            dac_gain=charge["dac_gain"], tau_d=charge["tau_d"], pulse_start=charge["pulse_start"],
            ota1_gain=found["ota1_gain"], ota1_unity_hz=found["ota1_unity_hz"],
            ota2_gain=found["ota2_gain"], ota2_unity_hz=found["ota2_unity_hz"],
            noise_white_v2hz=blocks.white_density(band_density, corner, NOISE_LOW,
                                                  RANGES[name]["band"]),
            noise_corner_hz=corner, comp_offset_v=shared["comp_offset_v"],
            comp_delay_s=shared["comp_delay_s"], jitter_s=rms, seed=SEED,
            dac_tail=charge["dac_tail"], c_vg1=found["c_vg1"], c_vg2=found["c_vg2"])
        figures[name] = {
            "k1": charge["k1"], "k1_ac": found["k1"], "k2": found["k2"], "kg": found["kg"] * scale,
            "w1": shared["w1"], "w2": shared["w2"], "tau_s_clocks": shared["tau_s_s"] * fclk,
            "r1_kohm": 1e-3 * found["r1_ohm"], "c1_pf": 1e12 * found["c1_f"],
            "ota1_gain_db": 20 * math.log10(found["ota1_gain"]),
            "ota1_unity_mhz": 1e-6 * found["ota1_unity_hz"],
            "ota2_gain_db": 20 * math.log10(found["ota2_gain"]),
            "ota2_unity_mhz": 1e-6 * found["ota2_unity_hz"],
            "noise_nv": 1e9 * band_density, "noise_corner_khz": 1e-3 * corner,
            "c_vg1": found["c_vg1"], "c_vg2": found["c_vg2"],
            "dac_gain": charge["dac_gain"], "dac_tail": charge["dac_tail"],
            "tau_d_clocks": charge["tau_d"],
            "pulse_start_clocks": charge["pulse_start"], "residue_pct": 100 * charge["residue"],
            "comp_offset_mv": 1e3 * shared["comp_offset_v"],
            "comp_delay_ns": 1e9 * shared["comp_delay_s"],
            "jitter_ps": 1e12 * rms, "jitter_ck_ps": 1e12 * clock_edge,
            "jitter_ramp_ps": 1e12 * ramp_edge,
        }
        report(f"model: {name} range parameters done")
    return result, figures


def blocks_from_figures(value, name):
    """Blocks of one range rebuilt from the figures that the model bench prints for it.

    `value(key)` returns the printed figure `key` of that range. The bench prints the band-average
    noise density, so the white part is derived from it again as corner_blocks derives it.
    """
    setting = RANGES[name]
    corner = 1e3 * value("noise_corner_khz")
    white = blocks.white_density(1e-9 * value("noise_nv"), corner, NOISE_LOW, setting["band"])
    return Blocks(
        fs_hz=setting["fclk"], k1=value("k1"), k2=value("k2"), kg=value("kg"), w1=value("w1"),
        w2=value("w2"), tau_s=value("tau_s_clocks"), dac_gain=value("dac_gain"),
        tau_d=value("tau_d_clocks"), pulse_start=value("pulse_start_clocks"),
        ota1_gain=10 ** (value("ota1_gain_db") / 20), ota1_unity_hz=1e6 * value("ota1_unity_mhz"),
        ota2_gain=10 ** (value("ota2_gain_db") / 20), ota2_unity_hz=1e6 * value("ota2_unity_mhz"),
        noise_white_v2hz=white, noise_corner_hz=corner,
        comp_offset_v=1e-3 * value("comp_offset_mv"), comp_delay_s=1e-9 * value("comp_delay_ns"),
        jitter_s=1e-12 * value("jitter_ps"), seed=SEED, dac_tail=value("dac_tail"),
        c_vg1=value("c_vg1"), c_vg2=value("c_vg2"))
