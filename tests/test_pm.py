"""Tests of the phase-margin extraction"""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pm_post  # noqa: E402

POST = Path(__file__).resolve().parent.parent / "benches" / "pm_post.py"
CASES = Path(__file__).resolve().parent / "cases"
FREQUENCY = np.logspace(3, 10, 281)


def two_pole(unity_hz, pole_hz, sign=1.0):
    """Integrator with one extra pole: unity_hz/s times 1/(1 + s/pole)."""
    s = 2j * np.pi * FREQUENCY
    return sign * (2 * np.pi * unity_hz / s) / (1 + s / (2 * np.pi * pole_hz))


def expected_margin(unity_hz, pole_hz):
    ratio = unity_hz / pole_hz
    crossing = pole_hz * np.sqrt((-1 + np.sqrt(1 + 4 * ratio**2)) / 2)
    return 90 - np.degrees(np.arctan(crossing / pole_hz)), crossing


def pole_and_delay(unity_hz, delay_s, sign=1.0):
    """Integrator with a pure delay: its margin is 90 - 360 unity_hz delay_s degrees."""
    s = 2j * np.pi * FREQUENCY
    return sign * (2 * np.pi * unity_hz / s) * np.exp(-s * delay_s)


def three_crossings(falls_hz, rise_hz, margins_deg):
    """Loop gain that falls through unity at falls_hz[0], rises at rise_hz, falls at falls_hz[1].

    Its log magnitude is a cubic in log frequency with those three roots, and its phase moves
    linearly in log frequency, so the margin at each falling crossing is the one asked.
    """
    x = np.log10(FREQUENCY)
    first, rise, last = np.log10(falls_hz[0]), np.log10(rise_hz), np.log10(falls_hz[1])
    magnitude = 10 ** (-0.1 * (x - first) * (x - rise) * (x - last))
    phase = -180 + np.interp(x, [first, last], margins_deg)
    return magnitude * np.exp(1j * np.radians(phase))


def probe_data(gain, ratio=3.0):
    """Probe voltages and current that a driver of impedance Z and a load of ratio*Z would give."""
    forward = gain * (1 + ratio) / ratio
    voltage_gain = forward + 1 / ratio
    current_gain = (1 + forward) * ratio
    load_side = 1 / (1 + voltage_gain)
    driver_side = -voltage_gain / (1 + voltage_gain)
    into_driver = current_gain / (1 + current_gain)
    return load_side, driver_side, into_driver


def write_probe(folder, prefix, gain):
    load_side, driver_side, into_driver = probe_data(gain)
    voltage = np.column_stack([FREQUENCY, load_side.real, FREQUENCY, load_side.imag,
                               FREQUENCY, driver_side.real, FREQUENCY, driver_side.imag])
    current = np.column_stack([FREQUENCY, into_driver.real, FREQUENCY, into_driver.imag])
    np.savetxt(folder / f"{prefix}_voltage.txt", voltage)
    np.savetxt(folder / f"{prefix}_current.txt", current)


def write_run(folder, dm, cmfb, cm_out, wide=1):
    write_probe(folder, "pm_dm", dm)
    write_probe(folder, "pm_cmfb", cmfb)
    write_probe(folder, "pm_cm", cm_out)
    (folder / "pm_range.txt").write_text(f"wide {wide}\n")


def test_tian_combination_recovers_loop_gain():
    print("checking the Tian combination on a synthetic loop")
    gain = two_pole(100e6, 150e6)
    assert np.allclose(pm_post.loop_gain(*probe_data(gain)), gain, rtol=1e-9)


def test_known_margin():
    print("checking a two-pole loop of known margin")
    for unity, pole in [(100e6, 100e6), (100e6, 300e6), (200e6, 100e6)]:
        expected, crossing = expected_margin(unity, pole)
        degrees, hertz = pm_post.margin(FREQUENCY, two_pole(unity, pole))
        assert degrees == pytest.approx(expected, abs=0.3)
        assert hertz == pytest.approx(crossing, rel=0.01)


def test_pole_and_delay_margin():
    print("checking a single pole with delay against its analytic margin")
    for delay, expected in [(1e-9, 54.0), (2e-9, 18.0)]:
        degrees, hertz = pm_post.margin(FREQUENCY, pole_and_delay(100e6, delay))
        assert degrees == pytest.approx(expected, abs=0.3)
        assert hertz == pytest.approx(100e6, rel=1e-3)
    degrees, _ = pm_post.margin(FREQUENCY, pole_and_delay(100e6, 1e-9, sign=-1.0))
    assert degrees == pytest.approx(126.0, abs=0.3)


def test_swapped_sign_moves_the_margin():
    print("checking that a swapped loop sign gives another margin")
    expected, _ = expected_margin(100e6, 300e6)
    degrees, _ = pm_post.margin(FREQUENCY, two_pole(100e6, 300e6, sign=-1.0))
    assert degrees == pytest.approx(180 - expected, abs=0.3)
    assert abs(degrees - expected) > 30


def test_phase_winding_past_180():
    print("checking a loop whose phase winds above +180 degrees")
    # two right-half-plane open-loop poles wind the phase up before the crossing
    s = 2j * np.pi * FREQUENCY
    right = 2 * np.pi * 1e6
    gain = 1e4 / (1 - s / right) ** 2 / (1 + s / (2 * np.pi * 1e9))
    degrees, _ = pm_post.margin(FREQUENCY, gain)
    at = np.argmin(np.abs(np.abs(gain) - 1))
    assert degrees == pytest.approx(180 - abs(np.degrees(np.angle(gain[at]))), abs=1.0)


def test_worse_of_two_crossings_in_both_orders():
    print("checking that the worse of two falling crossings is reported, either one first")
    for margins, worst_hz in [((28.0, 70.0), 1e6), ((70.0, 28.0), 1.7e9)]:
        gain = three_crossings((1e6, 1.7e9), 224e6, margins)
        found = pm_post.crossings(FREQUENCY, gain)
        assert [hertz for _, hertz in found] == pytest.approx([1e6, 1.7e9], rel=0.01)
        assert [degrees for degrees, _ in found] == pytest.approx(list(margins), abs=0.3)
        degrees, hertz = pm_post.margin(FREQUENCY, gain, pm_post.resonance_band(1))
        assert degrees == pytest.approx(28.0, abs=0.3)
        assert hertz == pytest.approx(worst_hz, rel=0.01)


def test_resonance_band():
    print("checking the resonance band of both ranges")
    wide, narrow = pm_post.resonance_hz(1), pm_post.resonance_hz(0)
    assert wide == pytest.approx(669.6e3, rel=0.005)
    assert wide / narrow == pytest.approx(3.0, rel=1e-6)
    for range_pin, centre in [(1, wide), (0, narrow)]:
        low, high = pm_post.resonance_band(range_pin)
        assert low < centre / 1.21 and centre / 0.81 < high
        assert high < 1.5 * centre and low > 0.5 * centre
    assert pm_post.resonance_band(1)[1] < 1e6


def test_crossing_in_the_band_is_left_out(tmp_path):
    print("checking that a crossing at the resonance is left out in its own range only")
    resonance = pm_post.resonance_hz(1)
    dm = three_crossings((0.8 * resonance, 100e6), 1.2 * resonance, (20.0, 60.0))
    write_run(tmp_path, dm, two_pole(30e6, 60e6), 0.1 * two_pole(1e3, 1e9), wide=1)
    figures = dict(pm_post.evaluate(tmp_path))
    assert figures["dm_deg"] == pytest.approx(60.0, abs=0.3)
    assert figures["dm_ugf_mhz"] == pytest.approx(100.0, rel=0.01)
    (tmp_path / "pm_range.txt").write_text("wide 0\n")
    figures = dict(pm_post.evaluate(tmp_path))
    assert figures["dm_deg"] == pytest.approx(20.0, abs=0.3)
    assert figures["dm_ugf_mhz"] == pytest.approx(0.8 * resonance / 1e6, rel=0.01)


def test_no_crossing_fails():
    print("checking that a loop below unity gives no margin")
    with pytest.raises(pm_post.MarginError):
        pm_post.margin(FREQUENCY, 0.5 * two_pole(1e3, 1e9))


def test_crossing_only_in_the_band_fails():
    print("checking that a loop crossing only at the resonance gives no margin")
    band = pm_post.resonance_band(1)
    gain = 0.5 * two_pole(np.sqrt(band[0] * band[1]) / 0.5, 1e9)
    assert len(pm_post.crossings(FREQUENCY, gain)) == 1
    with pytest.raises(pm_post.MarginError):
        pm_post.margin(FREQUENCY, gain, band)


def test_gain_above_unity_at_the_top_fails():
    print("checking that a loop still above unity at 10 GHz fails")
    with pytest.raises(pm_post.MarginError):
        pm_post.margin(FREQUENCY, two_pole(100e6, 300e6) + 2.0)


def test_worst_in_both_orders():
    print("checking the worst pick in both orders")
    assert pm_post.worst([("a", 50.0), ("b", 60.0)]) == ("a", 50.0)
    assert pm_post.worst([("b", 60.0), ("a", 50.0)]) == ("a", 50.0)
    with pytest.raises(pm_post.MarginError):
        pm_post.worst([])


def test_common_mode_worst_of_both_probes(tmp_path):
    print("checking cm_deg against both common-mode probes")
    low, _ = expected_margin(100e6, 100e6)
    high, _ = expected_margin(100e6, 300e6)
    write_run(tmp_path, two_pole(100e6, 300e6), two_pole(100e6, 100e6), two_pole(100e6, 300e6))
    figures = dict(pm_post.evaluate(tmp_path))
    assert figures["cm_deg"] == pytest.approx(low, abs=0.3)
    assert figures["dm_deg"] == pytest.approx(high, abs=0.3)
    write_run(tmp_path, two_pole(100e6, 300e6), two_pole(100e6, 300e6), two_pole(100e6, 100e6))
    figures = dict(pm_post.evaluate(tmp_path))
    assert figures["cm_deg"] == pytest.approx(low, abs=0.3)
    # an output probe below unity leaves the CMFB probe alone
    write_run(tmp_path, two_pole(100e6, 300e6), two_pole(100e6, 300e6), 0.1 * two_pole(1e3, 1e9))
    figures = dict(pm_post.evaluate(tmp_path))
    assert figures["cm_deg"] == pytest.approx(high, abs=0.3)
    assert "cm_out_deg" not in figures


def test_missing_and_garbled_input(tmp_path):
    print("checking missing and garbled probe files")
    with pytest.raises(pm_post.MarginError):
        pm_post.evaluate(tmp_path)
    write_run(tmp_path, two_pole(100e6, 300e6), two_pole(100e6, 300e6), two_pole(1e3, 1e9))
    (tmp_path / "pm_cmfb_current.txt").write_text("1e3 0.5 1e3\nnot a number\n")
    with pytest.raises(pm_post.MarginError):
        pm_post.evaluate(tmp_path)
    (tmp_path / "pm_cmfb_current.txt").write_text("")
    with pytest.raises(pm_post.MarginError):
        pm_post.evaluate(tmp_path)


def test_missing_and_garbled_range(tmp_path):
    print("checking missing and garbled range lines")
    write_run(tmp_path, two_pole(100e6, 300e6), two_pole(100e6, 300e6), two_pole(1e3, 1e9))
    assert pm_post.read_range(tmp_path) == 1
    (tmp_path / "pm_range.txt").unlink()
    with pytest.raises(pm_post.MarginError):
        pm_post.evaluate(tmp_path)
    for case in ("pm_range_garbled.txt", "pm_range_half.txt"):
        shutil.copy(CASES / case, tmp_path / "pm_range.txt")
        with pytest.raises(pm_post.MarginError):
            pm_post.evaluate(tmp_path)
    (tmp_path / "pm_range.txt").write_text("")
    with pytest.raises(pm_post.MarginError):
        pm_post.evaluate(tmp_path)


def test_script_exit_status(tmp_path):
    print("checking the script's exit status and output")
    result = subprocess.run([sys.executable, str(POST)], env={"SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "dm_deg" not in result.stdout
    write_run(tmp_path, two_pole(100e6, 300e6), two_pole(100e6, 100e6), two_pole(1e3, 1e9))
    result = subprocess.run([sys.executable, str(POST)], env={"SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode == 0
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["dm_deg"]) == pytest.approx(expected_margin(100e6, 300e6)[0], abs=0.3)
    assert float(lines["cm_deg"]) == pytest.approx(expected_margin(100e6, 100e6)[0], abs=0.3)


@pytest.mark.parametrize("held, asked", [(1, "2"), (2, "1.0")])
def test_phase_held_must_be_the_phase_asked(tmp_path, held, asked):
    print(f"checking a deck that held phase {held} in a run that asked for {asked}")
    (tmp_path / "pm_phase.txt").write_text(f"phase {held}\n")
    with pytest.raises(pm_post.MarginError, match="asked for"):
        pm_post.check_phase(tmp_path, asked)
    assert pm_post.check_phase(tmp_path, str(held)) == held
    assert pm_post.check_phase(tmp_path, None) == held


def test_phase_missing_or_garbled(tmp_path):
    print("checking missing and garbled phase lines")
    assert pm_post.check_phase(tmp_path, None) is None
    with pytest.raises(pm_post.MarginError, match="missing"):
        pm_post.check_phase(tmp_path, "1")
    for text in ("phase\n", "phase one\n", "phase 3\n", "wide 1\n", "phase 1 2\n"):
        (tmp_path / "pm_phase.txt").write_text(text)
        with pytest.raises(pm_post.MarginError):
            pm_post.check_phase(tmp_path, "1")
    (tmp_path / "pm_phase.txt").write_text("phase 1\n")
    with pytest.raises(pm_post.MarginError):
        pm_post.check_phase(tmp_path, "first")


def test_evaluate_checks_the_phase(tmp_path, monkeypatch):
    print("checking that evaluate reads the phase against SIGNOFF_PHASE")
    write_run(tmp_path, two_pole(100e6, 300e6), two_pole(100e6, 300e6), two_pole(1e3, 1e9))
    (tmp_path / "pm_phase.txt").write_text("phase 2\n")
    monkeypatch.setenv("SIGNOFF_PHASE", "1")
    with pytest.raises(pm_post.MarginError):
        pm_post.evaluate(tmp_path)
    monkeypatch.setenv("SIGNOFF_PHASE", "2")
    assert dict(pm_post.evaluate(tmp_path))["dm_deg"] > 0
