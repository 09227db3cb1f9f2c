"""Noise budget arithmetic of the noise bench."""

import math
import shutil
import subprocess

import pytest

import noise_post as post

KELVIN = 358.15
R1 = 7.5e3
C_DAC = 347e-15
FCLK = 96e6


def test_kt_c_term_known_answer():
    # 16 kT R1^2 C_D fs at 85 C: 12.18 nV/rtHz
    assert post.kt_c_term(R1, C_DAC, FCLK, KELVIN) * 1e9 == pytest.approx(12.18, abs=0.02)
    # a factor of 2 in C_D moves it by root 2
    assert post.kt_c_term(R1, 2 * C_DAC, FCLK, KELVIN) == pytest.approx(math.sqrt(2) * post.kt_c_term(R1, C_DAC, FCLK, KELVIN))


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


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is needed")
def test_plain_rc_integrates_to_kt_over_c(tmp_path):
    shutil.copy("tests/cases/noise_rc.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "noise_rc.sp"], cwd=tmp_path, check=True, capture_output=True)
    values = post.read_values(tmp_path / "noise_rc_out.txt")
    assert values["onoise_total"] ** 2 == pytest.approx(post.BOLTZMANN * KELVIN / C_DAC, rel=0.03)


def test_budget_groups_devices_and_applies_the_noise_gain():
    # R1 6 nV, OTA1 4 nV (times the noise gain), int2 2 nV, in a 1 Hz band
    inband = {
        "inoise_total": math.sqrt(36 + 16 + 4) * 1e-9,
        "inoise_total_n.xint1.xr1p1.nr1": 6e-9,
        "inoise_total_n.xint1.xr1p1.nr1_thermal": 6e-9,
        "inoise_total_n.xint1.xota.xm1.nsg13_lv_nmos": 4e-9,
        "inoise_total_n.xint2.xr2p1.nr1": 2e-9,
    }
    dump = {"onoise_total": math.sqrt(post.BOLTZMANN * KELVIN / C_DAC)}
    params = {"r1_ohm": R1, "c_dac_f": C_DAC, "fclk": FCLK}
    lines = post.budget(inband, dump, params, KELVIN, 0.0, 1.0)
    assert lines["r1_nv"] == pytest.approx(6.0)
    assert lines["ota1_nv"] == pytest.approx(4.0 * post.noise_gain(R1, C_DAC, FCLK))
    assert lines["int2_nv"] == pytest.approx(2.0)
    assert lines["dac_sampled_nv"] == pytest.approx(0.0, abs=1e-3)
    expected = math.sqrt(36 + (4 * post.noise_gain(R1, C_DAC, FCLK)) ** 2 + 4 + lines["dac_ktc_nv"] ** 2)
    assert lines["vn_nv"] == pytest.approx(expected)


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
    inband = {"inoise_total": 10e-9, "inoise_total_n.xint1.xr1p1.nr1": 2e-9}
    with pytest.raises(ValueError):
        post.group_totals(inband, 0.0, 1.0)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "noise_inband.txt"
    path.write_text("inoise_total = 1e-6\nsomething odd\n")
    with pytest.raises(ValueError):
        post.read_values(path)
    with pytest.raises(OSError):
        post.read_values(tmp_path / "missing.txt")


EXTRACTED_CELLS = """
.subckt sulcus_int1 vinp vinn ox1p ox1n x1p x1n cmo1 cmi1 vgp vgn vdd vss
X0 net_1 vinp vss rppd l=28.75u w=2u b=0
X1 vgp net_1 vss rppd l=28.75u w=2u b=0
X2 xota_ap vgn xota_tail vss sg13_lv_nmos w=28u l=1.5u
X3 ox1p xota_ap vdd vdd sg13_lv_pmos w=24u l=0.25u
X4 xdac_a1s p2s vgp vss sg13_lv_nmos w=2u l=0.13u
X5 xota_cms ox1p vss rppd l=230u w=0.5u b=0
.ends
"""


def test_extracted_devices_are_grouped_by_their_nets():
    print("grouping an extracted first integrator")
    groups = post.extracted_groups(EXTRACTED_CELLS)
    assert groups == {"x0": "r1", "x1": "r1", "x2": "ota1", "x3": "ota1", "x5": "ota1"}
    assert post.group_of("inoise_total_n.xint1.x2.nsg13_lv_nmos", groups) == "ota1"
    assert post.group_of("inoise_total_n.xint1.x1.nr1", groups) == "r1"
    assert post.group_of("inoise_total_n.xint1.x4.nsg13_lv_nmos", groups) == "other"
    assert post.group_of("inoise_total_n.xint2.xota.xm1.nsg13_lv_nmos", groups) == "int2"
    assert post.group_of("inoise_total_n.xint1.xota.xm1.nsg13_lv_nmos", {}) == "ota1"
