"""Noise budget arithmetic and device grouping of the noise bench"""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import noise_post as post

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
MERGE = ROOT / "scripts" / "merge_fingers.py"
KELVIN = 358.15
R1 = 7.5e3
C_DAC = 347e-15
FCLK = 96e6

SCHEMATIC_CELLS = """
.subckt sulcus_int1 vinp vinn ox1p ox1n x1p x1n cmo1 cmi1 vgp vgn vrefp vrefn p1 p1b p2s p2sb p2c p2cb vcm ib1 wide wideb vdd vss
XR1P1 vinp r1p vss rppd w=2u l=28.75u b=0   $ R1 = 7.5k
XR1P2 r1p vgp vss rppd w=2u l=28.75u b=0
XC1P1 vgp x1p cap_cmim w=25.75u l=25.75u
XMRP c1bp wideb vgp vss sg13_lv_nmos w=72u l=0.5u ng=2 ad=12.24p as=24.48p pd=0.68u ps=73.36u   $ 0.24 kohm
XOTA vgn vgp ox1p ox1n vcm ib1 cmo1 cmi1 wide vdd vss sulcus_ota1
XDAC vgn vgp vrefp vrefn p1 p1b p2s p2sb p2c p2cb wide vdd vss sulcus_dac
.ends sulcus_int1
"""


def merged_cells(tmp_path, extra=""):
    """The Magic-style case, with optional extra lines, through the finger merge script."""
    source = tmp_path / "noise_int1_magic.spice"
    text = (CASES / "noise_int1_magic.spice").read_text()
    source.write_text(text.replace(".ends sulcus_int1", extra + ".ends sulcus_int1"))
    target = tmp_path / "merged.spice"
    subprocess.run([sys.executable, str(MERGE), str(source), str(target)], check=True, capture_output=True)
    return target.read_text()


def test_dac_capacitance_follows_full_scale_and_r1():
    print("checking C_D from the full scale: 0.4 V / (2 R1 0.8 V fs)")
    assert post.dac_capacitance(R1, FCLK) * 1e15 == pytest.approx(347.2, abs=0.1)
    assert post.dac_capacitance(2 * R1, FCLK) == pytest.approx(post.dac_capacitance(R1, FCLK) / 2)
    # the noise gain is then 1 + FS / V_ref at any R1
    for r1 in (0.9 * R1, R1, 1.11 * R1):
        assert post.noise_gain(r1, post.dac_capacitance(r1, FCLK), FCLK) == pytest.approx(1.5)


def test_kt_c_term_known_answer():
    # 16 kT R1^2 C_D fs at 85 C: 12.18 nV/rtHz
    assert post.kt_c_term(R1, C_DAC, FCLK, KELVIN) * 1e9 == pytest.approx(12.18, abs=0.02)
    # a factor of 2 in C_D moves it by root 2
    assert post.kt_c_term(R1, 2 * C_DAC, FCLK, KELVIN) == pytest.approx(math.sqrt(2) * post.kt_c_term(R1, C_DAC, FCLK, KELVIN))


def test_expressions_give_the_lines_of_the_plan():
    print("checking kT/C and noise gain against the plan's budget at ss_1p08V_85C")
    # R1 11 % and the MIM 10 % high: 14.2 nV/rtHz and a noise gain of 1.61
    r1, c_dac = 1.11 * R1, 1.1 * C_DAC
    assert post.kt_c_term(r1, c_dac, FCLK, KELVIN) * 1e9 == pytest.approx(14.2, abs=0.05)
    assert post.noise_gain(r1, c_dac, FCLK) == pytest.approx(1.61, abs=0.005)


def test_sampled_term_of_a_plain_kt_c_is_half_the_dac_term_power():
    # kT/C left on C_D gives 8 kT R1^2 C_D fs, half the power of both phases' kT/C
    v2 = post.BOLTZMANN * KELVIN / C_DAC
    sampled = post.sampled_term(R1, C_DAC, FCLK, v2)
    assert sampled == pytest.approx(post.kt_c_term(R1, C_DAC, FCLK, KELVIN) / math.sqrt(2))


def test_noise_gain_known_answer():
    assert post.noise_gain(R1, C_DAC, FCLK) == pytest.approx(1.4998, abs=1e-3)


def test_white_source_density_is_recovered():
    white = 8e-9
    low, high = 10e3, 1296e3
    assert post.density(white * math.sqrt(high - low), low, high) == pytest.approx(white)
    with pytest.raises(ValueError):
        post.density(1e-6, high, low)


def test_plain_rc_integrates_to_kt_over_c(tmp_path):
    print("integrating the noise of a plain RC in ngspice")
    assert shutil.which("ngspice"), "ngspice is needed"
    shutil.copy(CASES / "noise_rc.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "noise_rc.sp"], cwd=tmp_path, check=True, capture_output=True)
    values = post.read_values(tmp_path / "noise_rc_out.txt")
    assert values["onoise_total"] ** 2 == pytest.approx(post.BOLTZMANN * KELVIN / C_DAC, rel=0.03)


def budget_case():
    """R1 6 nV, OTA1 4 nV (a transistor and a resistor), DAC switch 1 nV, int2 2 nV, 1 Hz band."""
    inband = {
        "inoise_total": math.sqrt(36 + 16 + 1 + 4) * 1e-9,
        "inoise_total_n.xint1.x0.nr1": 6e-9,
        "inoise_total_n.xint1.x0.nr1_body thermal noise": 6e-9,
        "inoise_total_n.xint1.xm0.nsg13_lv_nmos": math.sqrt(15) * 1e-9,
        "inoise_total_n.xint1.xm0.nsg13_lv_nmos_flicker": 3e-9,
        "inoise_total_n.xint1.x12.nr1": 1e-9,
        "inoise_total_n.xint1.xm3.nsg13_lv_pmos": 1e-9,
        "inoise_total_n.xint2.xr2p.nr1": 2e-9,
    }
    devices = {"x0": "r1", "xm0": "ota1", "x12": "ota1", "xm3": "dac"}
    return inband, devices


def test_budget_groups_devices_and_applies_the_noise_gain():
    print("checking the budget lines on a known set of device totals")
    inband, devices = budget_case()
    c_dac = post.dac_capacitance(R1, FCLK)
    dump = {"onoise_total": math.sqrt(post.BOLTZMANN * KELVIN / c_dac)}
    params = {"r1_ohm": R1, "fclk": FCLK}
    lines = post.budget(inband, dump, params, KELVIN, 0.0, 1.0, devices)
    assert lines["r1_nv"] == pytest.approx(6.0)
    assert lines["ota1_nv"] == pytest.approx(4.0 * 1.5)
    assert lines["dac_switch_nv"] == pytest.approx(1.0)
    assert lines["int2_nv"] == pytest.approx(2.0)
    assert lines["other_nv"] == pytest.approx(0.0)
    assert lines["dac_sampled_nv"] == pytest.approx(0.0, abs=1e-3)
    assert lines["dac_ktc_nv"] == pytest.approx(post.kt_c_term(R1, c_dac, FCLK, KELVIN) * 1e9)
    assert lines["c_dac_ff"] == pytest.approx(347.2, abs=0.1)
    assert lines["noise_gain"] == pytest.approx(1.5)
    expected = math.sqrt(36 + 6.0**2 + 1 + 4 + lines["dac_ktc_nv"] ** 2)
    assert lines["vn_nv"] == pytest.approx(expected)


def test_ota1_of_resistors_alone_fails():
    print("checking that an OTA1 group without transistors fails")
    inband, devices = budget_case()
    devices["xm0"] = "other"
    with pytest.raises(ValueError, match="transistor"):
        post.group_totals(inband, 0.0, 1.0, devices)


def test_generator_of_an_unknown_int1_device_fails():
    inband, devices = budget_case()
    del devices["xm3"]
    with pytest.raises(ValueError, match="xm3"):
        post.group_totals(inband, 0.0, 1.0, devices)


def test_sampled_line_leaves_out_the_dump_path_kt_c():
    print("checking the sampled line against a known excess over kT/C")
    passive = post.BOLTZMANN * KELVIN / C_DAC
    excess = (80e-6) ** 2
    assert post.sampled_excess(passive + excess, C_DAC, KELVIN) == pytest.approx(excess)
    # 80 uV across C_D referred by 8 R1^2 fs C_D^2 gives 5.77 nV/rtHz
    sampled = post.sampled_term(R1, C_DAC, FCLK, post.sampled_excess(passive + excess, C_DAC, KELVIN))
    assert sampled * 1e9 == pytest.approx(5.77, abs=0.02)
    # a doubled C_D has half the kT/C to take away
    assert post.sampled_excess(passive + excess, 2 * C_DAC, KELVIN) == pytest.approx(passive / 2 + excess)
    with pytest.raises(ValueError):
        post.sampled_excess(0.5 * passive, C_DAC, KELVIN)


def test_totals_that_do_not_add_up_fail():
    inband, devices = budget_case()
    inband["inoise_total"] = 20e-9
    with pytest.raises(ValueError):
        post.group_totals(inband, 0.0, 1.0, devices)


def test_garbled_files_fail(tmp_path):
    path = tmp_path / "noise_inband.txt"
    path.write_text("inoise_total = 1e-6\nsomething odd\n")
    with pytest.raises(ValueError):
        post.read_values(path)
    with pytest.raises(OSError):
        post.read_values(tmp_path / "missing.txt")
    params = tmp_path / "noise_params.txt"
    params.write_text("fclk 9.6E+07\n")
    with pytest.raises(ValueError, match="r1_ohm"):
        post.read_params(params)
    params.write_text("r1_ohm 7500\nfclk\n")
    with pytest.raises(ValueError):
        post.read_params(params)


def test_merged_extraction_is_grouped_by_whole_instance_names(tmp_path):
    print("grouping a netlist written by scripts/merge_fingers.py")
    text = merged_cells(tmp_path)
    assert text.startswith("* generated by scripts/merge_fingers.py")
    groups = post.device_groups(text)
    assert {name: group for name, group in groups.items() if name.startswith("xm")} == {
        "xm0": "ota1", "xm1": "ota1", "xm2": "ota1", "xm3": "dac", "xm4": "bank"}
    assert groups["x0"] == groups["x1"] == "r1"
    assert groups["x12"] == "ota1"
    assert groups["x11"] == "other"
    assert post.group_of("inoise_total_n.xint1.xm0.nsg13_lv_nmos", groups) == "ota1"
    assert post.group_of("inoise_total_n.xint1.xm0.nsg13_lv_nmos_flicker", groups) == "ota1"
    assert post.group_of("inoise_total_n.xint1.x1.nr1", groups) == "r1"
    assert post.group_of("inoise_total_n.xint2.xota.xm1.nsg13_lv_nmos", groups) == "int2"
    assert post.group_of("inoise_total_n.xbias.xm0.nsg13_lv_nmos", groups) == "other"
    # a name that shares only its start with a device is not that device
    with pytest.raises(ValueError):
        post.group_of("inoise_total_n.xint1.xm01.nsg13_lv_nmos", groups)


def test_ungrouped_transistor_fails(tmp_path):
    print("checking that a transistor outside every group fails")
    stray = "X13 net_9 wide net_10 vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.13u pre_layout=0\n"
    text = merged_cells(tmp_path, stray)
    with pytest.raises(ValueError, match="XM5"):
        post.device_groups(text)


def test_schematic_blocks_are_grouped_by_subcircuit():
    groups = post.device_groups(SCHEMATIC_CELLS)
    assert groups == {"xr1p1": "r1", "xr1p2": "r1", "xc1p1": "other", "xmrp": "bank",
                      "xota": "ota1", "xdac": "dac"}
    assert post.group_of("inoise_total_n.xint1.xota.xm1.nsg13_lv_nmos", groups) == "ota1"
    assert post.group_of("inoise_total_n.xint1.xdac.xms1a.nsg13_lv_pmos", groups) == "dac"


def test_netlist_without_the_block_fails():
    with pytest.raises(ValueError):
        post.device_groups(".subckt sulcus_int2 a b\nX1 a b rppd w=1u l=1u\n.ends\n")
    with pytest.raises(ValueError):
        post.device_groups(".subckt sulcus_int1 a b\n.ends\n")


def test_cli_fails_without_the_netlist(tmp_path):
    print("checking that the post script fails without cells.spice")
    (tmp_path / "noise_params.txt").write_text("r1_ohm 7500\nfclk 9.6E+07\n")
    (tmp_path / "noise_inband.txt").write_text("inoise_total = 1e-6\n")
    (tmp_path / "noise_dump.txt").write_text("onoise_total = 1e-4\n")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "noise_post.py")], capture_output=True,
                            text=True, env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_TEMP": "27"})
    assert result.returncode != 0
    assert "cells.spice" in result.stderr
