#!/usr/bin/env python3
"""Loop coefficients and component values"""

import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from sulcus_model.loop import Loop, ntf_impulse, run_many  # noqa: E402
from sulcus_model.sweep import (FLOOR_LEVELS, PEAK_LEVELS, PEAK_SMOOTHING, RECORD,  # noqa: E402,F401
                                 TONES_IN_BAND, averaged_sndr, dynamic_range_from_sweep,
                                 sine_rows)

FULL_SCALE = 0.4
REFERENCE = 0.8
R1 = 7.5e3
C1 = 4e-12
C2 = 2e-12
K2 = 0.5
TAU_SUM = 0.1
TAU_DUMP = 0.1
FIT_SAMPLES = 12

# The comparator input (20 fF, as the benches load it) and the 10 fF wire estimate sit on the
# summing node beside C_s, so they count in its pole.
C_SUM_NODE = 100e-15
C_SUM_PARASITIC = 30e-15

# rppd: 260 Ohm/sq on W + 0.012 um, 35 Ohm um at each head; cap_cmim 1.5 fF/um2 and 0.04 fF/um
RPPD_SHEET = 260.0
RPPD_WIDTH_GAIN = 0.012e-6
RPPD_HEAD = 35e-6
CMIM_AREA = 1.5e-3
CMIM_EDGE = 4e-11

RANGES = {
    "wide": {"fs": 96e6, "band": 1296e3, "scale": 1},
    "narrow": {"fs": 48e6, "band": 432e3, "scale": 2},
}

# RC corners: k2, the resonator and the summing pole move together, C_D/C1 holds
RC_SCALES = (0.81, 1.0, 1.21)
CENTRE_CANDIDATES = (1.0, 1.05, 1.1, 1.15, 1.2)
DR_LIMIT_DB = 63.0


def resonator_omega(band, fs):
    """Noise-transfer zeros at band/sqrt(3), in radians per clock."""
    return 2 * np.pi * band / np.sqrt(3) / fs


def oversampling(setting):
    return setting["fs"] / (2 * setting["band"])


def fit_weights(k1, k2, kg, tau_s, omega0):
    """Summing weights whose sampled loop matches the target impulse response."""
    target = ntf_impulse(omega0, FIT_SAMPLES)
    first = -Loop(k1, k2, kg, 1.0, 0.0, tau_s, TAU_DUMP).impulse(FIT_SAMPLES)
    second = -Loop(k1, k2, kg, 0.0, 1.0, tau_s, TAU_DUMP).impulse(FIT_SAMPLES)
    basis = np.column_stack([first, second])
    solution = np.linalg.lstsq(basis, target, rcond=None)[0]
    fit = basis @ solution
    weights = solution / solution.sum()
    return weights, float(np.max(np.abs(fit - target)) / np.max(np.abs(target)))


def at_rc_scale(loop, scale):
    """The loop with every RC product of the second integrator and the summing pole scaled."""
    return Loop(loop.k1, loop.k2 / scale, loop.kg / scale, loop.w1, loop.w2,
                loop.tau_s * scale, loop.tau_d, loop.pulse_start)


def design_loops():
    """Loops of both ranges at their design point, and the wide range's summing weights."""
    wide = RANGES["wide"]
    k1 = 1.0 / (R1 * C1 * wide["fs"])
    omega0 = resonator_omega(wide["band"], wide["fs"])
    weights, misfit = fit_weights(k1, K2, omega0**2 / K2, TAU_SUM, omega0)
    loops = {}
    for name, setting in RANGES.items():
        omega = resonator_omega(setting["band"], setting["fs"])
        # the summing network is not switched, so its pole is half as many clocks narrow
        tau_s = TAU_SUM * setting["fs"] / wide["fs"]
        loops[name] = Loop(k1, K2, omega**2 / K2, weights[0], weights[1], tau_s, TAU_DUMP)
    return loops, weights, misfit


def sweep_sndr(loops, osr, levels):
    """SNDR of every loop at every level, with the in-band noise averaged over the tones."""
    inputs, bins = sine_rows(osr, levels)
    rows = [loop for loop in loops for _ in inputs]
    bits = run_many(rows, np.tile(inputs, (len(loops), 1)))
    return averaged_sndr(bits, bins * len(loops), levels, osr, groups=len(loops))


def dynamic_ranges(loops, osr):
    """Dynamic range of each loop from its amplitude sweep."""
    levels = np.concatenate([FLOOR_LEVELS, PEAK_LEVELS])
    floor = FLOOR_LEVELS.size
    return [dynamic_range_from_sweep(FLOOR_LEVELS, sndr[:floor], PEAK_LEVELS, sndr[floor:])[0]
            for sndr in sweep_sndr(loops, osr, levels)]


def worse_end(by_scale):
    """Lower dynamic range of the fast and slow ends, as (scale, dB)."""
    ends = [(scale, value) for scale, value in by_scale.items() if scale != 1.0]
    if len(ends) != 2:
        raise ValueError(f"expected two RC ends, got {sorted(by_scale)}")
    return min(ends, key=lambda item: item[1])


def balance_point(candidates, imbalance):
    """Centre at which the fast-minus-slow imbalance crosses zero, from a straight-line fit."""
    candidates, imbalance = np.asarray(candidates, float), np.asarray(imbalance, float)
    if candidates.size < 2 or candidates.shape != imbalance.shape:
        raise ValueError("need matching candidates and imbalances")
    slope, offset = np.polyfit(candidates, imbalance, 1)
    if slope <= 0:
        raise ValueError("the fast end does not gain as the centre moves long")
    centre = -offset / slope
    if not candidates.min() <= centre <= candidates.max():
        raise ValueError(f"balance at {centre:.3f} lies outside the candidates")
    return float(centre)


def centre_loop(loop, osr):
    """RC product, relative to the design point, at which the fast and slow corners lose alike."""
    fast, slow = RC_SCALES[0], RC_SCALES[-1]
    loops = [at_rc_scale(loop, centre * scale)
             for centre in CENTRE_CANDIDATES for scale in (fast, slow)]
    values = dynamic_ranges(loops, osr)
    imbalance = [values[2 * index] - values[2 * index + 1]
                 for index in range(len(CENTRE_CANDIDATES))]
    return balance_point(CENTRE_CANDIDATES, imbalance), imbalance


def rppd_length(ohms, width):
    return (ohms - 2 * RPPD_HEAD / width) * (width + RPPD_WIDTH_GAIN) / RPPD_SHEET


def cmim_side(farads):
    """Side of a square cap_cmim."""
    area, edge = CMIM_AREA, CMIM_EDGE
    return (-4 * edge + np.sqrt(16 * edge**2 + 4 * area * farads)) / (2 * area)


def component_values(loops, weights, centre):
    """R and C of both ranges with the second integrator and the summing pole `centre` long."""
    values = {}
    r_parallel = centre * TAU_SUM / (RANGES["wide"]["fs"] * C_SUM_NODE)
    for name, setting in RANGES.items():
        loop = loops[name]
        fs, scale = setting["fs"], setting["scale"]
        c1, c2 = C1 * scale, C2 * scale
        values[name] = {
            "fs_hz": fs,
            "k1": loop.k1,
            "k2": loop.k2 / centre,
            "kg": loop.kg / centre,
            "r1_ohm": R1,
            "c1_f": c1,
            "c_dac_f": FULL_SCALE / (2 * R1 * REFERENCE * fs),
            "r2_ohm": centre / (loop.k2 * c2 * fs),
            "c2_f": c2,
            "rg_ohm": centre / (loop.kg * c1 * fs),
            "ra_ohm": r_parallel / weights[0],
            "rb_ohm": r_parallel / weights[1],
            "c_sum_f": C_SUM_NODE - C_SUM_PARASITIC,
            "tau_sum_clocks": centre * loop.tau_s,
        }
    return values


def design(report=None):
    """Design point, centring, component values and the ideal dynamic range at the RC corners."""
    say = report or (lambda text: None)
    loops, weights, misfit = design_loops()

    say("centring the loop between the fast and slow RC corners (wide range)")
    centre, imbalance = centre_loop(loops["wide"], oversampling(RANGES["wide"]))

    say(f"sweeping the dynamic range at RC scales {', '.join(f'{s:g}' for s in RC_SCALES)}")
    dynamic_range = {}
    for name, setting in RANGES.items():
        corners = [at_rc_scale(loops[name], centre * scale) for scale in RC_SCALES]
        dynamic_range[name] = dict(zip(RC_SCALES, dynamic_ranges(corners, oversampling(setting))))

    return {
        "k1": loops["wide"].k1, "k2": K2, "kg": loops["wide"].kg,
        "weights": weights, "misfit": misfit,
        "centre": centre, "imbalance": dict(zip(CENTRE_CANDIDATES, imbalance)),
        "dynamic_range": dynamic_range,
        "values": component_values(loops, weights, centre),
    }


def loop_for(values, scale=1.0):
    """Normalised loop of one range from its component values, at an RC scale."""
    weights = (values["rb_ohm"] / (values["ra_ohm"] + values["rb_ohm"]),
               values["ra_ohm"] / (values["ra_ohm"] + values["rb_ohm"]))
    loop = Loop(values["k1"], values["k2"], values["kg"], weights[0], weights[1],
                values["tau_sum_clocks"], TAU_DUMP)
    return at_rc_scale(loop, scale)


def main():
    start = time.time()
    result = design(report=lambda text: print(text, flush=True))

    print(f"\nat the design point: k1 = {result['k1']:.4f}  k2 = {result['k2']:.4f}"
          f"  kg = {result['kg']:.5f}")
    print(f"summing weights = {result['weights'][0]:.4f}, {result['weights'][1]:.4f}"
          f"  (impulse misfit {100 * result['misfit']:.2f} %)")
    print("fast minus slow dynamic range against the centre: "
          + ", ".join(f"{c:.2f}: {d:+.1f} dB" for c, d in result["imbalance"].items()))
    print(f"centre: RC products {result['centre']:.3f} times the design point")

    print("\nideal dynamic range (dB) at RC scale " + "  ".join(f"{s:>5g}" for s in RC_SCALES))
    for name, by_scale in result["dynamic_range"].items():
        print(f"  {name:<8}" + " " * 21 + "  ".join(f"{by_scale[s]:5.1f}" for s in RC_SCALES))
    scale, value = worse_end(result["dynamic_range"]["wide"])
    print(f"worse end of the wide range: {value:.1f} dB at RC scale {scale:g}"
          f" (at least {DR_LIMIT_DB:g})")

    for name, values in result["values"].items():
        print(f"\n{name} range")
        for key, value in values.items():
            if key.endswith("_ohm"):
                print(f"  {key[:-4]:<14} {value * 1e-3:10.3f} kOhm")
            elif key.endswith("_f"):
                print(f"  {key[:-2]:<14} {value * 1e15:10.2f} fF")
            elif key.endswith("_hz"):
                print(f"  {key[:-3]:<14} {value * 1e-6:10.3f} MHz")
            else:
                print(f"  {key:<14} {value:10.4f}")

    print("\ndrawn sizes")
    wide, narrow = result["values"]["wide"], result["values"]["narrow"]
    for label, ohms, width in (("R2", wide["r2_ohm"], 1e-6),
                               ("R_g wide", wide["rg_ohm"], 0.5e-6),
                               ("R_g narrow extra", narrow["rg_ohm"] - wide["rg_ohm"], 0.5e-6),
                               ("Ra", wide["ra_ohm"], 1e-6),
                               ("Rb", wide["rb_ohm"], 1e-6)):
        print(f"  {label:<18} rppd w={width * 1e6:g}u l={rppd_length(ohms, width) * 1e6:.2f}u")
    for label, farads in (("C2 unit", wide["c2_f"]), ("C_s", wide["c_sum_f"])):
        side = cmim_side(farads) * 1e6
        print(f"  {label:<18} cap_cmim w={side:.2f}u l={side:.2f}u")
    print(f"\ndone in {time.time() - start:.1f} s")


if __name__ == "__main__":
    main()
