"""Figures of the int1 dump bench on synthetic waveforms with known answers"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import int1_dump_post as post  # noqa: E402

VDD = 1.2
TCLK = 10e-9
GAP = 0.3e-9
CLOCKS = 10
STEP = 0.13
C1_UNIT = 1.1e-12
C_HELD = 300e-15
SLOPE = 1e7
NAB = 0.41


def square(time, starts, stops):
    high = np.zeros_like(time)
    for start, stop in zip(starts, stops):
        high[(time >= start) & (time < stop)] = VDD
    return high


def synthetic(residues, excursions, residues_2=None, wide=1, peaks=None):
    """Waveforms of CLOCKS clocks: residues, excursions and device peaks are given per dump.

    Each plate network is a capacitance C_HELD charged to 0.8 V in phi1, so the references give
    C_HELD times the plate step of that phi1, spread evenly over it.
    """
    time = np.arange(0, CLOCKS * TCLK, 5e-12)
    starts = np.arange(CLOCKS) * TCLK
    p1_start, p1_stop = starts + GAP, starts + TCLK / 2 - GAP
    p1 = square(time, p1_start, p1_stop)
    p2_start = starts + TCLK / 2 + GAP
    p2_stop = starts + TCLK - GAP
    p2s = square(time, p2_start[0::2], p2_stop[0::2])
    p2c = square(time, p2_start[1::2], p2_stop[1::2])

    def plates(values):
        across = np.full_like(time, 0.8)
        for k in range(CLOCKS):
            inside = (time >= p2_start[k]) & (time < p2_stop[k])
            after = (time >= p2_stop[k]) & (time < starts[k] + TCLK + GAP)
            final = 0.8 * values[k]
            fraction = (time[inside] - p2_start[k]) / (p2_stop[k] - p2_start[k])
            across[inside] = 0.8 + (final - 0.8) * fraction
            across[after] = final
        return 0.6 + across / 2, 0.6 - across / 2

    slice_2 = residues_2 if residues_2 is not None else residues
    a1, b1 = plates(residues)
    a2, b2 = plates(slice_2)
    reference = np.zeros_like(time)
    for k in range(1, CLOCKS):
        phi1 = (time >= p1_start[k]) & (time < p1_stop[k])
        charge = C_HELD * 0.8 * (1 - residues[k - 1])
        if wide < 0.5:
            charge += C_HELD * 0.8 * (1 - slice_2[k - 1])
        reference[phi1] = charge / (p1_stop[k] - p1_start[k])
    x1 = np.zeros_like(time)
    vg = np.zeros_like(time)
    gates = np.zeros_like(time)
    currents = {column: np.full_like(time, 90e-6) for column in post.OUTPUT_DEVICES.values()}
    for k in range(CLOCKS):
        sign = 1 if k % 2 == 0 else -1
        x1[time >= p2_start[k]] += sign * STEP
        peak = (time >= p2_start[k]) & (time < p2_start[k] + 0.5e-9)
        vg[peak] = excursions[k]
        gates[peak] = sign * 0.02
        for column, values in (peaks or {}).items():
            currents[column][peak] = values[k]
    return {
        "time": time, "p1": p1, "p2s": p2s, "p2c": p2c,
        "x1p": 0.6 + x1 / 2, "x1n": 0.6 - x1 / 2,
        "vg1p": 0.6 + vg / 2, "vg1n": 0.6 - vg / 2,
        "a1": a1, "b1": b1, "a2": a2, "b2": b2,
        "replica_i": np.full_like(time, C1_UNIT * SLOPE),
        "gnp": NAB + 0.004 + gates, "gnn": NAB - 0.002 - gates, "nab": np.full_like(time, NAB),
        "refp_i": 1.02 * reference, "refn_i": 0.98 * reference,
        **currents,
    }


def write(path, wave):
    names = list(wave)
    rows = np.column_stack([wave[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_known_answer():
    print("checking residue, step, charge, held charge and excursion on a known wave")
    residues = [0.005] * CLOCKS
    excursions = [0.1] * CLOCKS
    figures = post.analyse(synthetic(residues, excursions), VDD, 1, SLOPE)
    assert figures["dump_residue_pct"] == pytest.approx(0.5, rel=1e-3)
    assert figures["x1_step_mv"] == pytest.approx(1e3 * STEP, rel=1e-3)
    assert figures["c1_unit_ff"] == pytest.approx(1100, rel=1e-6)
    charge = 4 * C1_UNIT * STEP / 2
    assert figures["dump_charge_fc"] == pytest.approx(1e15 * charge, rel=1e-3)
    assert figures["dump_held_fc"] == pytest.approx(1e15 * 0.8 * C_HELD, rel=2e-3)
    assert figures["dump_charge_ratio"] == pytest.approx(charge / (0.8 * C_HELD), rel=2e-3)
    assert figures["vg_excursion_mv"] == pytest.approx(100, rel=1e-3)
    assert figures["phi2_ns"] == pytest.approx(1e9 * (TCLK / 2 - 2 * GAP), rel=1e-2)


def test_held_charge_does_not_follow_the_residue():
    print("checking that a larger residue leaves the held charge alone")
    small = post.analyse(synthetic([0.005] * CLOCKS, [0.1] * CLOCKS), VDD, 1, SLOPE)
    large = post.analyse(synthetic([0.04] * CLOCKS, [0.1] * CLOCKS), VDD, 1, SLOPE)
    assert large["dump_held_fc"] == pytest.approx(small["dump_held_fc"], rel=2e-3)


def test_gate_figures_known_answer():
    print("checking gnp minus gnn and the gates against nab")
    figures = post.analyse(synthetic([0.005] * CLOCKS, [0.1] * CLOCKS), VDD, 1, SLOPE)
    # the alternating 20 mV pulses cancel over four dumps
    assert figures["gnp_gnn_mv"] == pytest.approx(6.0, abs=0.05)
    assert figures["gates_nab_mv"] == pytest.approx(1.0, abs=0.05)


def test_dump_peak_current_known_answer():
    # 0.8 V x 0.995 falls linearly over phi2 through C_HELD
    figures = post.analyse(synthetic([0.005] * CLOCKS, [0.1] * CLOCKS), VDD, 1, SLOPE)
    expected = C_HELD * 0.8 * 0.995 / (TCLK / 2 - 2 * GAP)
    assert figures["dump_peak_ua"] == pytest.approx(1e6 * expected, rel=1e-2)


@pytest.mark.parametrize("order", [1, -1])
def test_device_peaks_in_both_orders(order):
    print(f"checking the output-device peaks, order {order}")
    measured = [310e-6, 520e-6, 150e-6, 240e-6][::order]
    # a larger peak in a settling dump must not count
    mon = [900e-6] * post.FIRST_DUMP + measured + [900e-6] * (CLOCKS - post.FIRST_DUMP - 4)
    mopn = [-value for value in mon]
    wave = synthetic([0.005] * CLOCKS, [0.1] * CLOCKS, peaks={"mon_i": mon, "mopn_i": mopn})
    figures = post.analyse(wave, VDD, 1, SLOPE)
    assert figures["xmon_peak_ua"] == pytest.approx(520, rel=1e-6)
    assert figures["xmopn_peak_ua"] == pytest.approx(520, rel=1e-6)
    assert figures["xmop_peak_ua"] == pytest.approx(90, rel=1e-6)
    assert figures["xmonn_peak_ua"] == pytest.approx(90, rel=1e-6)


def test_narrow_range_doubles_charge():
    print("checking that the narrow range counts eight C1 units and both slices")
    narrow_wave = synthetic([0.005] * CLOCKS, [0.1] * CLOCKS, wide=0)
    narrow = post.analyse(narrow_wave, VDD, 0, SLOPE)
    wide = post.analyse(synthetic([0.005] * CLOCKS, [0.1] * CLOCKS), VDD, 1, SLOPE)
    assert narrow["dump_charge_fc"] == pytest.approx(2 * wide["dump_charge_fc"], rel=1e-6)
    assert narrow["dump_held_fc"] == pytest.approx(2 * wide["dump_held_fc"], rel=2e-3)
    assert narrow["dump_charge_ratio"] == pytest.approx(wide["dump_charge_ratio"], rel=2e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_residue_in_both_orders(order):
    print(f"checking the worst residue, order {order}")
    analysed = [0.002, -0.006, 0.003, 0.001][::order]
    residues = [0.0] * post.FIRST_DUMP + analysed + [0.0] * (CLOCKS - post.FIRST_DUMP - 4)
    figures = post.analyse(synthetic(residues, [0.05] * CLOCKS), VDD, 1, SLOPE)
    assert figures["dump_residue_pct"] == pytest.approx(-0.6, rel=1e-3)


@pytest.mark.parametrize("swap", [False, True])
def test_second_slice_counts_in_narrow_range(swap):
    print(f"checking that slice 2 is read in the narrow range, swapped {swap}")
    small, large = [0.002] * CLOCKS, [0.009] * CLOCKS
    slice_1, slice_2 = (large, small) if swap else (small, large)
    narrow = post.analyse(synthetic(slice_1, [0.05] * CLOCKS, slice_2, wide=0), VDD, 0, SLOPE)
    assert narrow["dump_residue_pct"] == pytest.approx(0.9, rel=1e-3)
    assert narrow["dump_held_fc"] == pytest.approx(2e15 * 0.8 * C_HELD, rel=2e-3)
    wide = post.analyse(synthetic(slice_1, [0.05] * CLOCKS, slice_2), VDD, 1, SLOPE)
    assert wide["dump_residue_pct"] == pytest.approx(100 * slice_1[0], rel=1e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_excursion_takes_the_larger_magnitude(sign):
    print(f"checking the excursion with the larger peak of sign {sign}")
    excursions = [0.08 * (-1) ** k for k in range(CLOCKS)]
    excursions[6] = sign * 0.14
    figures = post.analyse(synthetic([0.005] * CLOCKS, excursions), VDD, 1, SLOPE)
    assert figures["vg_excursion_mv"] == pytest.approx(140, rel=1e-3)


def test_too_few_dumps_fail():
    print("checking that a short run fails")
    wave = synthetic([0.005] * CLOCKS, [0.1] * CLOCKS)
    short = {name: values[: len(values) // 2] for name, values in wave.items()}
    with pytest.raises(ValueError):
        post.analyse(short, VDD, 1, SLOPE)


def test_reference_charge_of_the_wrong_sign_fails():
    print("checking that a reference that gives no charge fails")
    wave = synthetic([0.005] * CLOCKS, [0.1] * CLOCKS)
    wave["refn_i"] = -wave["refn_i"]
    with pytest.raises(ValueError):
        post.analyse(wave, VDD, 1, SLOPE)


@pytest.mark.parametrize("column", ["b1", "refp_i", "gnn", "mon_i"])
def test_missing_column_fails(tmp_path, column):
    print(f"checking that a wave without {column} fails")
    wave = synthetic([0.005] * CLOCKS, [0.1] * CLOCKS)
    del wave[column]
    path = tmp_path / "dump_wave.txt"
    write(path, wave)
    with pytest.raises(KeyError):
        post.analyse(post.read_wave(path), VDD, 1, SLOPE)


def test_garbled_and_truncated_files_fail(tmp_path):
    print("checking that garbled and truncated files fail")
    wave = synthetic([0.005] * CLOCKS, [0.1] * CLOCKS)
    path = tmp_path / "dump_wave.txt"
    write(path, wave)
    lines = path.read_text().splitlines()
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(lines[:50] + ["1.0 nan? x"] + lines[51:]) + "\n")
    with pytest.raises(ValueError):
        post.read_wave(garbled)
    truncated = tmp_path / "truncated.txt"
    truncated.write_text("\n".join(lines[:5]) + "\n")
    with pytest.raises(ValueError):
        post.read_wave(truncated)
    with pytest.raises(OSError):
        post.read_params(tmp_path / "dump_params.txt", ("vsupply",))


def test_cli_prints_named_figures(tmp_path, capsys, monkeypatch):
    print("checking the printed figures")
    path = tmp_path / "dump_wave.txt"
    write(path, synthetic([0.005] * CLOCKS, [0.1] * CLOCKS))
    (tmp_path / "dump_params.txt").write_text(f"vsupply {VDD}\nwide 1\nslope {SLOPE}\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main() == 0
    out = capsys.readouterr().out
    for name in ("vg_excursion_mv", "dump_residue_pct", "dump_charge_fc", "dump_held_fc", "dump_charge_ratio",
                 "gnp_gnn_mv", "xmon_peak_ua", "xmopn_peak_ua", "dump_peak_ua"):
        assert f"{name} = " in out


def test_cli_fails_on_a_missing_file(tmp_path):
    print("checking that the script fails without its wave")
    (tmp_path / "dump_params.txt").write_text(f"vsupply {VDD}\nwide 1\nslope {SLOPE}\n")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "int1_dump_post.py")], capture_output=True,
                            text=True, env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
    assert "dump_wave.txt" in result.stderr
