"""Model blocks rebuilt from an agreement run's log"""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import agree_start  # noqa: E402

FCLK = 96e6

# band-average density of 23.0813 nV/rtHz with an 11.6531 kHz flicker corner over 10 kHz to 1296 kHz
WHITE = 23.0813e-9 ** 2 / (1 + 11653.1 * math.log(1296e3 / 10e3) / (1296e3 - 10e3))

# figures as the agreement run prints them, with round gains so dB slips show
FIGURES = {
    "k1": 0.331, "k1_ac": 0.346875, "k2": 0.449263, "kg": 0.00414683,
    "w1": 0.462681, "w2": 0.537318, "tau_s_clocks": 0.108603,
    "r1_kohm": 7.50012, "c1_pf": 4.00394,
    "ota1_gain_db": 60.0, "ota1_unity_mhz": 197.349,
    "ota2_gain_db": 40.0, "ota2_unity_mhz": 112.132,
    "noise_nv": 23.0813, "noise_corner_khz": 11.6531, "c_vg1": 0.318427, "c_vg2": 0.126503,
    "dac_gain": 0.94382, "dac_tail": 0.0413527, "tau_d_clocks": 0.0674018,
    "pulse_start_clocks": 0.568722,
    "residue_pct": 0.107895, "comp_offset_mv": -0.00488281, "comp_delay_ns": 0.873644,
    "jitter_ps": 0.966934, "jitter_ck_ps": 0.914705, "jitter_ramp_ps": 0.313492,
}

REQUIRED = ["k1", "k2", "kg", "w1", "w2", "tau_s_clocks", "dac_gain", "dac_tail", "tau_d_clocks",
            "pulse_start_clocks", "ota1_gain_db", "ota1_unity_mhz", "ota2_gain_db",
            "ota2_unity_mhz", "noise_nv", "noise_corner_khz", "comp_offset_mv", "comp_delay_ns",
            "jitter_ps", "c_vg1", "c_vg2"]


def write_log(path, figures, extra=()):
    lines = ["model: running sum in /run/sum", "model: wide range parameters done",
             "agree: running the whole modulator"]
    lines += [f"{name} = {value:.6g}" for name, value in figures.items()]
    lines += ["x1_rms_model = 0.23098", "rms_err_pct = 2.185", *extra,
              "agree: done in 2.5 s of this process's CPU"]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_read_figures_parses_numbers_only(tmp_path):
    print("checking that only name = number lines are read, signs and exponents included")
    path = tmp_path / "command.log"
    path.write_text("\n".join([
        "model: running dac in /run/dac_wide",
        "k1 = 0.331",
        "comp_offset_mv = -0.00488281",
        "kg = 4.14683e-03",
        "  jitter_ps = 0.966934  ",
        "  as run     rms_err_pct = 2.185  (printed by the run: 2.185)",
        "agree: done in 2.5 s of this process's CPU",
        "corner = tt",
        "k2 = 0.449263 V",
        "w1: 0.46",
        "",
    ]) + "\n")
    assert agree_start.read_figures(path) == {
        "k1": 0.331, "comp_offset_mv": -0.00488281, "kg": 4.14683e-3, "jitter_ps": 0.966934}


def test_read_figures_whole_log(tmp_path):
    print("checking every figure of a full agreement log")
    figures = agree_start.read_figures(write_log(tmp_path / "command.log", FIGURES))
    expected = dict(FIGURES, x1_rms_model=0.23098, rms_err_pct=2.185)
    assert figures == pytest.approx(expected, rel=1e-5)


def test_read_figures_missing_log_fails(tmp_path):
    print("checking that a missing log fails")
    with pytest.raises(OSError):
        agree_start.read_figures(tmp_path / "absent.log")


def test_blocks_from_figures_units():
    print("checking each Blocks field from its printed unit")
    model = agree_start.blocks_from_figures(FIGURES, FCLK)
    assert model.fs_hz == FCLK
    assert model.k1 == 0.331
    assert (model.k2, model.kg) == (0.449263, 0.00414683)
    assert (model.w1, model.w2) == (0.462681, 0.537318)
    assert model.tau_s == 0.108603
    assert model.dac_gain == 0.94382
    assert model.dac_tail == 0.0413527
    assert model.tau_d == 0.0674018
    assert model.pulse_start == 0.568722
    assert model.ota1_gain == pytest.approx(1000.0, rel=1e-12)
    assert model.ota2_gain == pytest.approx(100.0, rel=1e-12)
    assert model.ota1_unity_hz == pytest.approx(197.349e6, rel=1e-12)
    assert model.ota2_unity_hz == pytest.approx(112.132e6, rel=1e-12)
    assert model.noise_white_v2hz == pytest.approx(WHITE, rel=1e-9)
    assert model.noise_corner_hz == pytest.approx(11653.1, rel=1e-12)
    assert model.comp_offset_v == pytest.approx(-4.88281e-6, rel=1e-12)
    assert model.comp_delay_s == pytest.approx(0.873644e-9, rel=1e-12)
    assert model.jitter_s == pytest.approx(0.966934e-12, rel=1e-12)
    assert (model.c_vg1, model.c_vg2) == (0.318427, 0.126503)
    assert model.seed == 1


def test_blocks_from_figures_takes_the_dac_run_k1():
    print("checking that k1 comes from the DAC run and not from the AC sweep")
    for k1, k1_ac in ((0.331, 0.346875), (0.346875, 0.331)):
        model = agree_start.blocks_from_figures(dict(FIGURES, k1=k1, k1_ac=k1_ac), FCLK)
        assert model.k1 == k1


def test_blocks_from_log(tmp_path):
    print("checking the Blocks rebuilt from a written log")
    figures = agree_start.read_figures(write_log(tmp_path / "command.log", FIGURES))
    model = agree_start.blocks_from_figures(figures, FCLK)
    assert model.k1 == pytest.approx(0.331, rel=1e-6)
    assert model.ota1_gain == pytest.approx(1000.0, rel=1e-6)
    assert model.noise_white_v2hz == pytest.approx(WHITE, rel=1e-6)
    assert model.dac_tail == pytest.approx(0.0413527, rel=1e-6)
    assert model.c_vg1 == pytest.approx(0.318427, rel=1e-6)
    assert model.c_vg2 == pytest.approx(0.126503, rel=1e-6)


@pytest.mark.parametrize("name", REQUIRED)
def test_blocks_from_figures_missing_figure_fails(name):
    print(f"checking that a run without {name} fails")
    figures = {key: value for key, value in FIGURES.items() if key != name}
    with pytest.raises(SystemExit) as failure:
        agree_start.blocks_from_figures(figures, FCLK)
    assert name in str(failure.value.code)


@pytest.mark.parametrize("text", ["nan", "inf", "", "0.331 V", "0.3.31", "-"])
def test_garbled_figure_fails(tmp_path, text):
    print(f"checking that k1 printed as '{text}' gives no Blocks")
    path = write_log(tmp_path / "command.log", {key: value for key, value in FIGURES.items()
                                                if key != "k1"}, extra=[f"k1 = {text}"])
    with pytest.raises((SystemExit, ValueError)):
        agree_start.blocks_from_figures(agree_start.read_figures(path), FCLK)


@pytest.mark.parametrize("tail", [-0.0216, 0.0])
def test_blocks_from_figures_keeps_the_sign_of_the_tail(tail):
    print(f"checking a printed dac_tail of {tail}")
    assert agree_start.blocks_from_figures(dict(FIGURES, dac_tail=tail), FCLK).dac_tail == tail


@pytest.mark.parametrize("tail", [0.5, -0.5, 1.2, float("nan")])
def test_blocks_from_figures_rejects_a_tail_out_of_range(tail):
    print(f"checking that a printed dac_tail of {tail} gives no Blocks")
    with pytest.raises(ValueError, match="dac_tail"):
        agree_start.blocks_from_figures(dict(FIGURES, dac_tail=tail), FCLK)


@pytest.mark.parametrize("first, second", [(0.318427, 0.126503), (0.126503, 0.318427), (0.0, 0.0)])
def test_blocks_from_figures_keeps_each_virtual_ground(first, second):
    print(f"checking printed c_vg1 = {first} and c_vg2 = {second}")
    model = agree_start.blocks_from_figures(dict(FIGURES, c_vg1=first, c_vg2=second), FCLK)
    assert (model.c_vg1, model.c_vg2) == (first, second)


@pytest.mark.parametrize("name", ["c_vg1", "c_vg2"])
@pytest.mark.parametrize("value", [-0.02, float("nan")])
def test_blocks_from_figures_rejects_a_bad_virtual_ground(name, value):
    print(f"checking that a printed {name} of {value} gives no Blocks")
    with pytest.raises(ValueError, match=name):
        agree_start.blocks_from_figures(dict(FIGURES, **{name: value}), FCLK)


@pytest.mark.parametrize("name", ["c_vg1", "c_vg2"])
def test_log_without_a_virtual_ground_fails(tmp_path, name):
    print(f"checking that a log printed before {name} existed gives no Blocks")
    path = write_log(tmp_path / "command.log",
                     {key: value for key, value in FIGURES.items() if key != name})
    with pytest.raises(SystemExit) as failure:
        agree_start.blocks_from_figures(agree_start.read_figures(path), FCLK)
    assert name in str(failure.value.code)


def test_blocks_from_figures_refuses_another_clock():
    print("checking that a run at the narrow range's clock is refused")
    with pytest.raises(SystemExit):
        agree_start.blocks_from_figures(FIGURES, 48e6)
