#!/usr/bin/env python3
"""Loop coefficients and component values."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from sulcus_model.loop import Loop, ntf_impulse  # noqa: E402

FULL_SCALE = 0.4
REFERENCE = 0.8
R1 = 7.5e3
C1 = 4e-12
C2 = 1e-12
C_SUM = 100e-15
TAU_SUM = 0.1
TAU_DUMP = 0.1
FIT_SAMPLES = 12

RANGES = {
    "wide": {"fs": 96e6, "band": 1296e3, "scale": 1},
    "narrow": {"fs": 48e6, "band": 432e3, "scale": 2},
}


def resonator_omega(band, fs):
    """Noise-transfer zeros at band/sqrt(3), in radians per clock."""
    return 2 * np.pi * band / np.sqrt(3) / fs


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


def design(k2=0.5):
    """Coefficients of the wide range and component values of both ranges."""
    wide = RANGES["wide"]
    k1 = 1.0 / (R1 * C1 * wide["fs"])
    omega0 = resonator_omega(wide["band"], wide["fs"])
    kg = omega0**2 / k2
    weights, misfit = fit_weights(k1, k2, kg, TAU_SUM, omega0)
    r_parallel = TAU_SUM / (wide["fs"] * C_SUM)

    values = {}
    for name, setting in RANGES.items():
        fs, scale = setting["fs"], setting["scale"]
        omega = resonator_omega(setting["band"], fs)
        c1, c2 = C1 * scale, C2 * scale
        c_dac = FULL_SCALE / (2 * R1 * REFERENCE * fs)
        values[name] = {
            "fs_hz": fs,
            "k1": 1.0 / (R1 * c1 * fs),
            "k2": k2,
            "kg": omega**2 / k2,
            "r1_ohm": R1,
            "c1_f": c1,
            "c_dac_f": c_dac,
            "r2_ohm": 1.0 / (k2 * c2 * fs),
            "c2_f": c2,
            "rg_ohm": 1.0 / (omega**2 / k2 * c1 * fs),
            "ra_ohm": r_parallel / weights[0],
            "rb_ohm": r_parallel / weights[1],
            "c_sum_f": C_SUM,
            "tau_sum_clocks": r_parallel * C_SUM * fs,
        }
    return {"k1": k1, "k2": k2, "kg": kg, "weights": weights, "misfit": misfit, "values": values}


def loop_for(values, tau_s=None):
    """Normalised loop of one range."""
    weights = (values["rb_ohm"] / (values["ra_ohm"] + values["rb_ohm"]),
               values["ra_ohm"] / (values["ra_ohm"] + values["rb_ohm"]))
    return Loop(values["k1"], values["k2"], values["kg"], weights[0], weights[1],
                values["tau_sum_clocks"] if tau_s is None else tau_s, TAU_DUMP)


def main():
    result = design()
    print(f"k1 = {result['k1']:.4f}  k2 = {result['k2']:.4f}  kg = {result['kg']:.5f}")
    print(f"summing weights = {result['weights'][0]:.4f}, {result['weights'][1]:.4f}"
          f"  (impulse misfit {100 * result['misfit']:.2f} %)")
    units = {"_ohm": ("kOhm", 1e-3), "_f": ("fF", 1e15), "_hz": ("MHz", 1e-6)}
    for name, values in result["values"].items():
        print(f"\n{name} range")
        for key, value in values.items():
            for suffix, (unit, factor) in units.items():
                if key.endswith(suffix):
                    print(f"  {key[: -len(suffix)]:<12} {value * factor:10.3f} {unit}")
                    break
            else:
                print(f"  {key:<12} {value:10.4f}")


if __name__ == "__main__":
    main()
