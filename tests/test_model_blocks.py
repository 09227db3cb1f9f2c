"""Model bench measurements on synthetic inputs"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "model"))
import blocks  # noqa: E402
import parameters  # noqa: E402
from blocks import FULL_SCALE, BlockError  # noqa: E402

VDD = 1.2
FCLK = 96e6
BAND = 1296e3
TCLK = 1 / FCLK
R1 = 7.5e3
C1 = 4e-12
R2 = 11.64e3
C2 = 2e-12
RG = 606.7e3
K1 = 1 / (R1 * C1 * FCLK)
K2 = 1 / (R2 * C2 * FCLK)
OTA_GAIN = 1e4

# R_g that puts the resonance exactly at band/sqrt(3), kg k2 = omega0^2 in radians a clock
RG_CENTRED = K2 / (C1 * FCLK * (2 * math.pi * BAND / math.sqrt(3) / FCLK) ** 2)

# ac dec 20 10 2g, as the loop and OTA sweeps run
BENCH_GRID = 10 * 10 ** (np.arange(167) / 20)


def write_lines(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


# ---- tables and parameter files -------------------------------------------------------------

def test_read_table_real_columns(tmp_path):
    print("checking a real wrdata table by vector name")
    path = write_lines(tmp_path / "noise.txt", [
        " frequency       inoise_spectrum",
        " 1.00000000e+03  6.04245514e-08 ",
        " 1.12201845e+03  5.73063531e-08 ",
        " 1.25892541e+03  5.43000000e-08 ",
    ])
    table = blocks.read_table(path)
    assert list(table) == ["frequency", "inoise_spectrum"]
    assert table["frequency"] == pytest.approx([1e3, 1.12201845e3, 1.25892541e3], rel=1e-12)
    assert table["inoise_spectrum"] == pytest.approx([6.04245514e-8, 5.73063531e-8, 5.43e-8], rel=1e-12)


def test_read_table_complex_pairs(tmp_path):
    print("checking a complex wrdata table, each vector named twice")
    path = write_lines(tmp_path / "sum.txt", [
        " frequency       source          source          sum             sum            ",
        " 1.00000000e+05  1.00000000e+00 -6.12323400e-17  4.62681018e-01 -3.29351449e-04 ",
        " 1.12201845e+05  1.00000000e+00 -6.12323400e-17  4.62680958e-01 -3.69538355e-04 ",
    ])
    table = blocks.read_table(path, complex_values=True)
    assert list(table) == ["frequency", "source", "sum"]
    assert np.isrealobj(table["frequency"])
    assert table["frequency"] == pytest.approx([1e5, 1.12201845e5], rel=1e-12)
    assert table["sum"][1].real == pytest.approx(0.462680958, rel=1e-12)
    assert table["sum"][1].imag == pytest.approx(-3.69538355e-4, rel=1e-12)
    assert table["source"][0] == pytest.approx(1.0, abs=1e-12)


BAD_TABLES = {
    "garbled number": (False, ["time ck", "0 0.1", "1e-9 0.1x"]),
    "short row": (False, ["time ck", "0 0.1", "1e-9"]),
    "extra column": (False, ["time ck", "0 0.1 0.2", "1e-9 0.1 0.2"]),
    "non-finite value": (False, ["time ck", "0 0.1", "1e-9 nan"]),
    "header only": (False, ["time ck"]),
    "one row": (False, ["time ck", "0 0.1"]),
    "unpaired complex names": (True, ["frequency sum source", "1 0.5 0", "2 0.5 0"]),
    "complex names out of order": (True, ["frequency sum source sum source",
                                          "1 0.5 0 1 0", "2 0.5 0 1 0"]),
    "complex column missing": (True, ["frequency sum sum", "1 0.5", "2 0.5"]),
}


@pytest.mark.parametrize("case", list(BAD_TABLES))
def test_read_table_rejects(tmp_path, case):
    print(f"checking that a table with {case} fails")
    complex_values, lines = BAD_TABLES[case]
    path = write_lines(tmp_path / "table.txt", lines)
    with pytest.raises(BlockError):
        blocks.read_table(path, complex_values=complex_values)


def test_read_table_missing_file(tmp_path):
    print("checking that a missing table fails")
    with pytest.raises(BlockError):
        blocks.read_table(tmp_path / "absent.txt")


def test_read_params_known_answer(tmp_path):
    print("checking a parameter file")
    path = write_lines(tmp_path / "params.txt", ["vsupply 1.2", "wide 1", "tclk 1.04167E-08"])
    params = blocks.read_params(path, ["tclk", "wide"])
    assert params == {"vsupply": 1.2, "wide": 1.0, "tclk": 1.04167e-8}


@pytest.mark.parametrize("lines", [["tclk 1e-8", "wide"], ["tclk 1e-8", "wide one"],
                                   ["tclk 1e-8 2e-8", "wide 1"], ["tclk 1e-8"]],
                         ids=["no value", "garbled value", "two values", "name missing"])
def test_read_params_rejects(tmp_path, lines):
    print(f"checking that parameter lines {lines} fail")
    path = write_lines(tmp_path / "params.txt", lines)
    with pytest.raises(BlockError):
        blocks.read_params(path, ["tclk", "wide"])


def test_read_params_missing_file(tmp_path):
    print("checking that a missing parameter file fails")
    with pytest.raises(BlockError):
        blocks.read_params(tmp_path / "absent.txt", ["tclk"])


def test_environment(tmp_path, monkeypatch):
    print("checking the header, netlist and folder from the environment")
    header = write_lines(tmp_path / "header.spice", ["* header"])
    netlist = write_lines(tmp_path / "cells.spice", ["* cells"])
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert blocks.environment() == (header, netlist, tmp_path / "run")

    # a netlist that is not there
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    with pytest.raises(BlockError):
        blocks.environment()

    # a variable that is not set
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(BlockError):
        blocks.environment()


def test_corner_conditions(monkeypatch):
    print("checking supply and temperature of the corner")
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    monkeypatch.setenv("SIGNOFF_TEMP", "-20")
    vdd, kelvin = parameters.corner_conditions()
    assert vdd == pytest.approx(1.08)
    assert kelvin == pytest.approx(253.15)

    monkeypatch.setenv("SIGNOFF_TEMP", "hot")
    with pytest.raises(BlockError):
        parameters.corner_conditions()
    monkeypatch.delenv("SIGNOFF_TEMP")
    with pytest.raises(BlockError):
        parameters.corner_conditions()


# ---- deck composition -----------------------------------------------------------------------

TEMPLATE = """* sulcus model: composition case
.param wide=1
.param flow=10k fhigh=1296k
.include ip/sulcus_int2.spice
.nodeset v(xint1.xota.ap)=0.65 v(xint1.xdac.a1)=1.0 v(xint2.xota.ap)=0.64
.end
"""

INT1_SCHEMATIC = """.subckt sulcus_int1 vinp vinn ox1p ox1n x1p x1n cmo1 cmi1 vgp vgn vrefp vrefn p1 p1b p2s p2sb p2c p2cb vcm ib1 wide wideb vdd vss
XC1P1 vgp x1p cap_cmim w=25.75u l=25.75u
XOTA vgn vgp ox1p ox1n vcm ib1 cmo1 cmi1 wide vdd vss sulcus_ota1
.ends sulcus_int1
"""

INT1_EXTRACTED = """.subckt sulcus_int1 vinp vinn ox1p ox1n x1p x1n cmo1 cmi1 vgp vgn vrefp vrefn p1 p1b p2s p2sb p2c p2cb vcm ib1 wide wideb vdd vss
X2 xota_tail vgp xota_an vss sg13_lv_nmos ad=9.52p pd=56.68u as=5.32p ps=28.38u w=28u l=1.5u
X5 xota_ap xota_gnp cap_cmim l=25.8u w=25.8u
.ends
"""

INT2_SCHEMATIC = """.subckt sulcus_int2 x1p x1n ox2p ox2n x2p x2n cmo2 cmi2 vg1p vg1n vcm ib2 wide wideb vdd vss
XOTA vg2n vg2p ox2p ox2n vcm ib2 cmo2 cmi2 wide vdd vss sulcus_ota2
.ends sulcus_int2
"""

INT2_EXTRACTED = """.subckt sulcus_int2 x1p x1n ox2p ox2n x2p x2n cmo2 cmi2 vg1p vg1n vcm ib2 wide wideb vdd vss
X1 xota_tail vg2p xota_an vss sg13_lv_nmos w=20u l=1.5u
.ends sulcus_int2
"""


def composed(tmp_path, cells, template=TEMPLATE, params=None, includes=()):
    header = write_lines(tmp_path / "header.spice", ["* corner header"])
    netlist = tmp_path / "cells.spice"
    netlist.write_text(cells)
    text = blocks.compose(template, header, netlist, params, includes)
    return text.splitlines(), header, netlist


def test_compose_layout_and_params(tmp_path):
    print("checking the deck head, .param values and the ip include path")
    lines, header, netlist = composed(tmp_path, INT1_SCHEMATIC, params={"wide": 0, "fhigh": "432k"},
                                      includes=["ip/sulcus_sum.spice"])
    assert lines == [
        "* sulcus model: composition case",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'ip/sulcus_sum.spice'}",
        ".param wide=0",
        ".param flow=10k fhigh=432k",
        f".include {ROOT}/ip/sulcus_int2.spice",
        ".nodeset v(xint1.xota.ap)=0.65 v(xint1.xdac.a1)=1.0 v(xint2.xota.ap)=0.64",
        ".end",
    ]


def test_compose_two_params_on_one_line(tmp_path):
    print("checking both values of a multi-parameter .param line")
    lines, _, _ = composed(tmp_path, INT1_SCHEMATIC, params={"fhigh": "432k", "flow": "1k"})
    assert ".param flow=1k fhigh=432k" in lines
    assert ".param wide=1" in lines


@pytest.mark.parametrize("name", ["high", "fclk", "wid"])
def test_compose_missing_param_fails(tmp_path, name):
    print(f"checking that a template without .param {name} fails")
    with pytest.raises(BlockError):
        composed(tmp_path, INT1_SCHEMATIC, params={name: 1})


def test_compose_param_on_two_lines_fails(tmp_path):
    print("checking that a parameter set on two lines fails")
    template = TEMPLATE.replace(".end", ".param wide=0\n.end")
    with pytest.raises(BlockError):
        composed(tmp_path, INT1_SCHEMATIC, template=template, params={"wide": 1})


@pytest.mark.parametrize("cells, rewritten", [
    (INT1_EXTRACTED + INT2_SCHEMATIC, True),
    (INT2_SCHEMATIC + INT1_EXTRACTED, True),
    (INT1_SCHEMATIC + INT2_EXTRACTED, False),
    (INT2_EXTRACTED + INT1_SCHEMATIC, False),
], ids=["extracted int1 first", "extracted int1 second", "schematic int1 first",
        "schematic int1 second"])
def test_compose_inner_names(tmp_path, cells, rewritten):
    print(f"checking the first integrator's inner names, rewritten {rewritten}")
    lines, _, _ = composed(tmp_path, cells)
    nodeset = [line for line in lines if line.startswith(".nodeset")]
    if rewritten:
        expected = ".nodeset v(xint1.xota_ap)=0.65 v(xint1.xdac_a1)=1.0 v(xint2.xota.ap)=0.64"
    else:
        expected = ".nodeset v(xint1.xota.ap)=0.65 v(xint1.xdac.a1)=1.0 v(xint2.xota.ap)=0.64"
    assert nodeset == [expected]


@pytest.mark.parametrize("cells", [INT2_SCHEMATIC, INT1_SCHEMATIC.replace("XOTA", "XAMP")],
                         ids=["no sulcus_int1", "no OTA in sulcus_int1"])
def test_compose_unknown_netlist_fails(tmp_path, cells):
    print("checking that a netlist without a readable first integrator fails")
    with pytest.raises(BlockError):
        composed(tmp_path, cells)


@pytest.mark.parametrize("template", ["", ".param wide=1\n.end\n", "\n* title\n.end\n"],
                         ids=["empty", "no title", "blank first line"])
def test_compose_without_title_fails(tmp_path, template):
    print("checking that a template without its title line fails")
    with pytest.raises(BlockError):
        composed(tmp_path, INT1_SCHEMATIC, template=template)


# ---- OTA gain and unity frequency -----------------------------------------------------------

def test_gain_and_unity_single_pole():
    print("checking DC gain and unity frequency of a single-pole OTA")
    gain, pole = 3000.0, 20e3
    response = gain / (1 + 1j * BENCH_GRID / pole)
    found_gain, unity = blocks.gain_and_unity(BENCH_GRID, response)
    assert found_gain == pytest.approx(gain, rel=1e-6)
    assert unity == pytest.approx(pole * math.sqrt(gain**2 - 1), rel=1e-4)


def shaped_gain(knots):
    """Magnitude straight on log-log axes between (frequency, gain) knots, on the bench grid."""
    frequency, magnitude = np.log10(np.array(knots, float)).T
    return 10 ** np.interp(np.log10(BENCH_GRID), frequency, magnitude)


@pytest.mark.parametrize("first_steep", [True, False])
def test_gain_and_unity_takes_first_crossing(first_steep):
    print(f"checking that the first of two unity crossings counts, first steep {first_steep}")
    # knots on grid points, so the crossings lie at 10^7.3 and 10^7.9 Hz exactly
    first, second = 10**7.3, 10**7.9
    if first_steep:
        knots = [(10, 1e3), (1e4, 1e3), (10**7.1, 4), (first, 1), (10**7.4, 0.5),
                 (10**7.7, 1.5), (second, 1), (10**9.5, 0.1)]
    else:
        knots = [(10, 1e3), (1e4, 1e3), (first, 1), (10**7.4, 0.9),
                 (10**7.7, 3), (second, 1), (10**8.0, 0.2), (10**9.5, 0.1)]
    _, unity = blocks.gain_and_unity(BENCH_GRID, shaped_gain(knots))
    assert unity == pytest.approx(first, rel=1e-6)


BAD_GAINS = {
    "never crosses": (BENCH_GRID, 3000 / (1 + 1j * BENCH_GRID / 1e12)),
    "below unity at start": (BENCH_GRID, 0.8 / (1 + 1j * BENCH_GRID / 1e3)),
    "falling frequency": (BENCH_GRID[::-1], 3000 / (1 + 1j * BENCH_GRID[::-1] / 2e4)),
    "repeated frequency": (np.r_[BENCH_GRID[:50], BENCH_GRID[49:]],
                           3000 / (1 + 1j * np.r_[BENCH_GRID[:50], BENCH_GRID[49:]] / 2e4)),
    "mismatched columns": (BENCH_GRID, 3000 / (1 + 1j * BENCH_GRID[:-1] / 2e4)),
    "three points": (BENCH_GRID[:3], np.array([10.0, 2.0, 0.5])),
}


@pytest.mark.parametrize("case", list(BAD_GAINS))
def test_gain_and_unity_rejects(case):
    print(f"checking that a gain sweep with {case} fails")
    frequency, response = BAD_GAINS[case]
    with pytest.raises(BlockError):
        blocks.gain_and_unity(frequency, response)


@pytest.mark.parametrize("where", ["before the crossing", "at the crossing"])
def test_gain_and_unity_rejects_non_finite(where):
    print(f"checking that a NaN {where} fails")
    response = 3000 / (1 + 1j * BENCH_GRID / 20e3)
    crossing = int(np.nonzero(np.abs(response) < 1)[0][0])
    response[crossing if where == "at the crossing" else 40] = np.nan
    with pytest.raises(BlockError):
        blocks.gain_and_unity(BENCH_GRID, response)


# ---- loop coefficients ----------------------------------------------------------------------

def integrator_voltages(frequency, resistor, capacitor, across_resistor):
    """Voltages across R and C of an integrator whose R current all flows into its C."""
    current = across_resistor / resistor
    return across_resistor, current / (2j * math.pi * frequency * capacitor)


def test_integrator_gain_known_answer():
    print("checking T / (R C) from the voltages across R and C")
    frequency = FCLK / 10
    across_resistor, across_capacitor = integrator_voltages(frequency, R1, C1, 0.3 + 0.1j)
    value = blocks.integrator_gain(frequency, across_resistor, across_capacitor, FCLK)
    assert value == pytest.approx(K1, rel=1e-9)

    # the capacitor voltage inverted gives the negative gain
    value = blocks.integrator_gain(frequency, across_resistor, -across_capacitor, FCLK)
    assert value == pytest.approx(-K1, rel=1e-9)


@pytest.mark.parametrize("across_capacitor", [0.3 + 0.1j, complex("nan+0j")],
                         ids=["in phase", "non-finite"])
def test_integrator_gain_rejects(across_capacitor):
    print(f"checking that a capacitor voltage of {across_capacitor} fails")
    with pytest.raises(BlockError):
        blocks.integrator_gain(FCLK / 10, 0.3 + 0.1j, across_capacitor, FCLK)


def loop_sweep(frequency, r1=R1, c1=C1, r2=R2, c2=C2, rg=RG, gain=OTA_GAIN, source=0.5,
               cg1=0.0, cg2=0.0):
    """p-side node voltages of both integrators and the resonator, driven differentially.

    C1 runs from vg1p to x1p, R2 from x1p to vg2p, C2 from vg2p to x2p and R_g from x2n to
    vg1p, as in the cells. Each OTA gives x = -gain vg on its own side, where gain may be one
    value a frequency. C_g1 and C_g2 run from each virtual ground to ground.
    """
    frequency = np.asarray(frequency, float)
    s = 2j * math.pi * frequency
    matrix = np.zeros((frequency.size, 5, 5), complex)
    drive = np.zeros((frequency.size, 5), complex)

    # unknowns vinp, vg1p, x1p, vg2p, x2p with x2n = -x2p
    matrix[:, 0, 0] = 1 / 25 + 1 / r1
    matrix[:, 0, 1] = -1 / r1
    drive[:, 0] = source / 25
    matrix[:, 1, 0] = 1 / r1
    matrix[:, 1, 1] = -1 / r1 - 1 / rg - s * c1 - s * cg1
    matrix[:, 1, 2] = s * c1
    matrix[:, 1, 4] = -1 / rg
    matrix[:, 2, 2] = 1
    matrix[:, 2, 1] = gain
    matrix[:, 3, 2] = 1 / r2
    matrix[:, 3, 3] = -1 / r2 - s * c2 - s * cg2
    matrix[:, 3, 4] = s * c2
    matrix[:, 4, 4] = 1
    matrix[:, 4, 3] = gain
    nodes = np.linalg.solve(matrix, drive[..., None])[..., 0]

    return {"frequency": frequency, "in_p": np.full(frequency.size, source + 0j),
            "vinp": nodes[:, 0], "vg1p": nodes[:, 1], "x1p": nodes[:, 2],
            "vg2p": nodes[:, 3], "x2p": nodes[:, 4], "x2n": -nodes[:, 4]}


@pytest.mark.parametrize("rg", [RG, RG_CENTRED], ids=["cell values", "resonance at the read point"])
def test_loop_coefficients_at_read_points(rg):
    print(f"checking k1, k2, kg, R1 and C1 on a sweep through both read points, R_g {rg:.4g} ohm")
    grid = np.sort(np.r_[BENCH_GRID, FCLK * blocks.COEFFICIENT_FRACTION,
                         BAND * blocks.RESONATOR_FRACTION])
    found = blocks.loop_coefficients(loop_sweep(grid, rg=rg), FCLK, BAND)
    # k1 reads about 0.7 % high, the resonator's share of the C1 current at fclk/10
    assert found["k1"] == pytest.approx(K1, rel=0.01)
    assert found["k2"] == pytest.approx(K2, rel=1e-6)
    assert found["kg"] == pytest.approx(1 / (rg * C1 * FCLK), rel=0.01)
    assert found["r1_ohm"] == pytest.approx(R1, rel=1e-9)
    assert found["c1_f"] == pytest.approx(C1, rel=0.01)


@pytest.mark.parametrize("rg", [RG, RG_CENTRED],
                         ids=["cell values", "resonance at the read point"])
def test_loop_coefficients_on_bench_grid(rg):
    print(f"checking k1, k2 and kg on the 20 points a decade sweep, R_g {rg:.4g} ohm")
    found = blocks.loop_coefficients(loop_sweep(BENCH_GRID, rg=rg), FCLK, BAND)
    assert found["k1"] == pytest.approx(K1, rel=0.02)
    assert found["k2"] == pytest.approx(K2, rel=0.02)
    assert found["kg"] == pytest.approx(1 / (rg * C1 * FCLK), rel=0.02)


def test_loop_coefficients_narrow_range():
    print("checking the narrow range's doubled capacitors and 2.25 R_g")
    fclk, band = 48e6, 432e3
    grid = np.sort(np.r_[BENCH_GRID, fclk * blocks.COEFFICIENT_FRACTION,
                         band * blocks.RESONATOR_FRACTION])
    sweep = loop_sweep(grid, c1=2 * C1, c2=2 * C2, rg=2.25 * RG)
    found = blocks.loop_coefficients(sweep, fclk, band)
    assert found["k1"] == pytest.approx(1 / (R1 * 2 * C1 * fclk), rel=0.01)
    assert found["k2"] == pytest.approx(1 / (R2 * 2 * C2 * fclk), rel=1e-6)
    assert found["kg"] == pytest.approx(1 / (2.25 * RG * 2 * C1 * fclk), rel=0.01)


def test_loop_coefficients_reversed_resonator_fails():
    print("checking that a resonator fed from x2p fails")
    sweep = loop_sweep(BENCH_GRID)
    sweep["x2n"] = sweep["x2p"]
    with pytest.raises(BlockError):
        blocks.loop_coefficients(sweep, FCLK, BAND)


def test_loop_coefficients_short_sweep_fails():
    print("checking that a sweep ending below fclk/10 fails")
    sweep = loop_sweep(BENCH_GRID[BENCH_GRID < 5e6])
    with pytest.raises(BlockError):
        blocks.loop_coefficients(sweep, FCLK, BAND)


def test_ac_r1_known_answer_and_non_resistor():
    print("checking R1 from the 25 ohm source resistor, and a reactive R1")
    pick = {name: values[100] for name, values in loop_sweep(BENCH_GRID).items()}
    assert blocks.ac_r1_ohm(pick) == pytest.approx(R1, rel=1e-9)

    reactive = {name: values[100] for name, values in loop_sweep(BENCH_GRID, r1=R1 * (1 + 0.2j)).items()}
    with pytest.raises(BlockError):
        blocks.ac_r1_ohm(reactive)

    negative = dict(pick, in_p=2 * pick["vinp"] - pick["in_p"])
    with pytest.raises(BlockError):
        blocks.ac_r1_ohm(negative)


# ---- summing network ------------------------------------------------------------------------

SUM_GRID = 1e5 * 10 ** (np.arange(101) / 20)


@pytest.mark.parametrize("weight, tau_clocks", [(0.462, 0.112), (0.538, 0.05)])
def test_summing_weight_and_pole(weight, tau_clocks):
    print(f"checking weight {weight} and pole {tau_clocks} clocks")
    source = np.full(SUM_GRID.size, 1.0 + 0j)
    node = weight / (1 + 2j * math.pi * SUM_GRID * tau_clocks / FCLK)
    found_weight, found_tau = blocks.summing_weight_and_pole(SUM_GRID, source, node, FCLK)
    assert found_weight == pytest.approx(weight, rel=1e-4)
    assert found_tau == pytest.approx(tau_clocks, rel=0.01)

    # one hertz as the clock gives seconds
    _, seconds = blocks.summing_weight_and_pole(SUM_GRID, 0.5 * source, 0.5 * node, 1.0)
    assert seconds == pytest.approx(tau_clocks / FCLK, rel=0.01)


BAD_SUMS = {
    "negative weight": -0.462 / (1 + 2j * math.pi * SUM_GRID * 0.112 / FCLK),
    "pole above the sweep": 0.462 / (1 + 2j * math.pi * SUM_GRID * 1e-4 / FCLK),
    "pole below the sweep": 0.462 / (1 + 2j * math.pi * SUM_GRID * 1e3 / FCLK),
}


@pytest.mark.parametrize("case", list(BAD_SUMS))
def test_summing_weight_and_pole_rejects(case):
    print(f"checking that a summing path with {case} fails")
    with pytest.raises(BlockError):
        blocks.summing_weight_and_pole(SUM_GRID, np.ones(SUM_GRID.size), BAD_SUMS[case], FCLK)


def test_summing_weight_and_pole_rejects_non_finite():
    print("checking that a NaN in the summing path fails")
    node = 0.462 / (1 + 2j * math.pi * SUM_GRID * 0.112 / FCLK)
    node[10] = np.nan
    with pytest.raises(BlockError):
        blocks.summing_weight_and_pole(SUM_GRID, np.ones(SUM_GRID.size), node, FCLK)


# ---- DAC dumps ------------------------------------------------------------------------------

TCLOCK0 = 10e-9
GAP = 0.3e-9
EDGE = 40e-12
PULSE_START = 0.55
PHASE2 = 1 - PULSE_START - GAP / TCLK
VIN = 0.04
# the run's input step differs from the AC k1, so a k1 taken from elsewhere shows
K1_RUN = 0.331
DAC_GAIN = 0.9
DUMP = K1_RUN * DAC_GAIN
DAC_CLOCKS = 7
SETTLING_STEP = 0.6
# share of each dump that reaches C1 after the next edge, over the first eighth of that clock
TAIL = 0.04
TAIL_START = 0.1e-9
TAIL_LENGTH = TCLK / 8


def pulses(time, rises, falls):
    """Square pulses with straight 40 ps edges centred on the given crossing times."""
    level = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        level += np.clip(np.minimum((time - rise) / EDGE, (fall - time) / EDGE) + 0.5, 0, 1)
    return VDD * level


def dac_wave(taus=(0.1, 0.1), dumps=None, crossed=None, vin=VIN, clocks=DAC_CLOCKS, flat=False,
             skip=(), sample=5e-12, tail=TAIL):
    """Clock, phases, plates and x1 of a run of dumps under a steady input.

    taus are in clocks per slice, dumps are the full x1 steps of each dump in units of the full
    scale, and crossed marks the dumps on p2c (every second one, from the second, by default).
    tail is the share of each dump (one for all or one a dump) that arrives after the next ck
    edge, starting 0.1 ns after it and done before the middle of phase 1; the rest arrives in
    phase 2. x1 rises k1 vin / 0.4 a clock from tclock0, a straight dump lowers it and a crossed
    one raises it. x1p falls as x1 rises.
    """
    time = np.arange(0, TCLOCK0 + (clocks + 1) * TCLK, sample)
    edges = TCLOCK0 + 50e-12 + np.arange(clocks) * TCLK
    p1_rise, p1_fall = edges + GAP, edges + TCLK / 2 - GAP
    p2_rise, p2_fall = edges + PULSE_START * TCLK, edges + TCLK - GAP
    dumps = [DUMP] * clocks if dumps is None else dumps
    crossed = [number % 2 == 1 for number in range(clocks)] if crossed is None else crossed
    crossed = np.array(crossed, bool)
    kept = np.array([number not in skip for number in range(clocks)])

    wave = {"time": time, "ck": pulses(time, edges[kept], edges[kept] + TCLK / 2),
            "p1": pulses(time, p1_rise, p1_fall),
            "p2s": pulses(time, p2_rise[~crossed], p2_fall[~crossed]),
            "p2c": pulses(time, p2_rise[crossed], p2_fall[crossed])}

    # each slice holds 0.8 V until phi2 and decays until the next phi1 recharges it
    for index, tau in enumerate(taus, start=1):
        across = np.full_like(time, 0.8)
        if not flat:
            for start, stop, recharge in zip(p2_rise, p2_fall, np.r_[p1_rise[1:], np.inf]):
                inside = (time >= start) & (time < recharge)
                across[inside] = 0.8 * np.exp(-(np.minimum(time[inside], stop) - start) / (tau * TCLK))
        wave[f"a{index}"], wave[f"b{index}"] = 0.6 + across / 2, 0.6 - across / 2

    # input ramp from the first clock, each dump spread over its phase 2 and its tail after the edge
    x1 = K1_RUN * vin / FULL_SCALE * np.clip((time - TCLOCK0) / TCLK, 0, None)
    tails = np.broadcast_to(np.asarray(tail, float), (clocks,))
    late = edges + TCLK + TAIL_START
    for start, stop, step, is_crossed, share, after in zip(p2_rise, p2_fall, dumps, crossed, tails, late):
        sign = -1.0 if is_crossed else 1.0
        x1 -= sign * step * ((1 - share) * np.clip((time - start) / (stop - start), 0, 1)
                             + share * np.clip((time - after) / TAIL_LENGTH, 0, 1))
    wave["x1p"], wave["x1n"] = 0.6 - FULL_SCALE * x1 / 2, 0.6 + FULL_SCALE * x1 / 2
    return wave


def dac_params(wide=1, vin=VIN):
    return {"tclk": TCLK, "tclock0": TCLOCK0, "wide": wide, "vin": vin}


def test_dump_time_constant_known_answer():
    print("checking the dump time constant of one slice in seconds")
    from int1_dump_post import phases

    wave = dac_wave(taus=(0.1, 0.07))
    dumps = phases(wave, VDD)
    assert blocks.dump_time_constant(wave, dumps[2], "a1", "b1") == pytest.approx(0.1 * TCLK, rel=1e-3)
    assert blocks.dump_time_constant(wave, dumps[2], "a2", "b2") == pytest.approx(0.07 * TCLK, rel=1e-3)


def test_dump_time_constant_flat_plate_fails():
    print("checking that a plate that holds its charge fails")
    from int1_dump_post import phases

    wave = dac_wave(flat=True)
    with pytest.raises(BlockError):
        blocks.dump_time_constant(wave, phases(wave, VDD)[2], "a1", "b1")


def test_dac_parameters_wide_known_answer():
    print("checking k1, DAC gain, tail, dump shape and phase-2 timing of the wide range")
    found = blocks.dac_parameters(dac_wave(taus=(0.1, 0.5)), dac_params(wide=1), VDD)
    assert found["k1"] == pytest.approx(K1_RUN, rel=1e-6)
    assert found["dac_gain"] == pytest.approx(DAC_GAIN, rel=1e-6)
    assert found["dac_tail"] == pytest.approx(TAIL, abs=1e-6)
    assert found["tau_d"] == pytest.approx(0.1, rel=1e-3)
    assert found["pulse_start"] == pytest.approx(PULSE_START, rel=1e-4)
    assert found["phase2_clocks"] == pytest.approx(PHASE2, rel=1e-4)
    assert found["residue"] == pytest.approx(math.exp(-PHASE2 / 0.1), rel=1e-2)


def test_dac_parameters_narrow_averages_both_slices():
    print("checking that the narrow range averages the time constants of both slices")
    found = blocks.dac_parameters(dac_wave(taus=(0.08, 0.12)), dac_params(wide=0), VDD)
    assert found["tau_d"] == pytest.approx(0.10, rel=1e-3)
    assert found["residue"] == pytest.approx(math.exp(-PHASE2 / 0.10), rel=1e-2)
    assert found["k1"] == pytest.approx(K1_RUN, rel=1e-6)
    assert found["dac_gain"] == pytest.approx(DAC_GAIN, rel=1e-6)
    assert found["dac_tail"] == pytest.approx(TAIL, abs=1e-6)


@pytest.mark.parametrize("vin", [0.02, 0.04, 0.08])
def test_dac_parameters_input_leaves_the_dump_step(vin):
    print(f"checking that an input of {vin * 1e3:.0f} mV gives the same k1, DAC gain and tail")
    found = blocks.dac_parameters(dac_wave(vin=vin), dac_params(vin=vin), VDD)
    assert found["k1"] == pytest.approx(K1_RUN, rel=1e-6)
    assert found["dac_gain"] == pytest.approx(DAC_GAIN, rel=1e-6)
    assert found["dac_tail"] == pytest.approx(TAIL, abs=1e-6)


def test_dac_parameters_scales_by_the_printed_input():
    print("checking that k1 is the step over the input that dac_params.txt gives")
    found = blocks.dac_parameters(dac_wave(vin=VIN), dac_params(vin=VIN / 2), VDD)
    assert found["k1"] == pytest.approx(2 * K1_RUN, rel=1e-6)
    assert found["dac_gain"] == pytest.approx(DAC_GAIN / 2, rel=1e-6)
    # the tail is a share of the dump, so the input scale leaves it
    assert found["dac_tail"] == pytest.approx(TAIL, abs=1e-6)


@pytest.mark.parametrize("first", ["crossed", "straight"])
def test_dac_parameters_either_dump_first(first):
    print(f"checking that the measured dumps may start with a {first} one")
    crossed = [(number % 2 == 1) == (first == "crossed") for number in range(DAC_CLOCKS)]
    found = blocks.dac_parameters(dac_wave(crossed=crossed), dac_params(), VDD)
    assert found["k1"] == pytest.approx(K1_RUN, rel=1e-6)
    assert found["dac_gain"] == pytest.approx(DAC_GAIN, rel=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_dac_parameters_reads_measured_dumps_only(order):
    print(f"checking that the settling dump and the last dumps do not count, order {order}")
    # crossed and straight dumps carry equal sums in either order, so k1 stays exact
    measured = [0.24, 0.25, 0.30, 0.29][::order]
    dumps = [SETTLING_STEP] + measured + [SETTLING_STEP] * (DAC_CLOCKS - 5)
    found = blocks.dac_parameters(dac_wave(dumps=dumps), dac_params(), VDD)
    assert found["k1"] == pytest.approx(K1_RUN, rel=1e-6)
    assert found["dac_gain"] == pytest.approx(0.27 / K1_RUN, rel=1e-6)


@pytest.mark.parametrize("first", ["crossed", "straight"])
@pytest.mark.parametrize("tail", [0.05, -0.03, 0.0])
def test_dac_parameters_tail_known_answer(tail, first):
    print(f"checking a tail of {tail:+.2f} of each dump after the next edge, {first} dump first")
    crossed = [(number % 2 == 1) == (first == "crossed") for number in range(DAC_CLOCKS)]
    found = blocks.dac_parameters(dac_wave(crossed=crossed, tail=tail), dac_params(), VDD)
    assert found["dac_tail"] == pytest.approx(tail, abs=1e-6)
    assert found["k1"] == pytest.approx(K1_RUN, rel=1e-6)
    assert found["dac_gain"] == pytest.approx(DAC_GAIN, rel=1e-6)


@pytest.mark.parametrize("first", ["crossed", "straight"])
@pytest.mark.parametrize("straight, crossed", [(0.06, 0.02), (0.02, 0.06)])
def test_dac_parameters_unequal_tails_average(straight, crossed, first):
    print(f"checking tails of {straight} on p2s and {crossed} on p2c, {first} dump first")
    on_p2c = [(number % 2 == 1) == (first == "crossed") for number in range(DAC_CLOCKS)]
    tails = [crossed if is_crossed else straight for is_crossed in on_p2c]
    found = blocks.dac_parameters(dac_wave(crossed=on_p2c, tail=tails), dac_params(), VDD)
    assert found["dac_tail"] == pytest.approx((straight + crossed) / 2, abs=1e-6)
    assert found["k1"] == pytest.approx(K1_RUN, rel=1e-6)
    assert found["dac_gain"] == pytest.approx(DAC_GAIN, rel=1e-6)


def test_dac_parameters_disagreeing_steps_fail():
    print("checking that a measured dump without a step fails")
    dumps = [DUMP, DUMP, 0.01, DUMP, DUMP, DUMP, DUMP]
    with pytest.raises(BlockError):
        blocks.dac_parameters(dac_wave(dumps=dumps), dac_params(), VDD)


def swapped(wave, first, second):
    wave[first], wave[second] = wave[second], wave[first]
    return wave


def without(mapping, name):
    return {key: value for key, value in mapping.items() if key != name}


def poisoned(wave, name, value):
    wave[name] = wave[name].copy()
    wave[name][len(wave[name]) // 2] = value
    return wave


BAD_DAC_RUNS = {
    "four dumps": lambda: (dac_wave(clocks=5), dac_params()),
    "plates that never dump": lambda: (dac_wave(flat=True), dac_params()),
    "three crossed dumps of four": lambda: (
        dac_wave(crossed=[False, True, True, True, False, True, False]), dac_params()),
    "only crossed dumps": lambda: (dac_wave(crossed=[True] * DAC_CLOCKS), dac_params()),
    "p2s and p2c swapped": lambda: (swapped(dac_wave(), "p2s", "p2c"), dac_params()),
    "x1p and x1n swapped": lambda: (swapped(dac_wave(), "x1p", "x1n"), dac_params()),
    "a clock pulse missing": lambda: (dac_wave(skip=(3,)), dac_params()),
    "ck never rising": lambda: (dict(dac_wave(), ck=np.zeros_like(dac_wave()["time"])), dac_params()),
    "zero input": lambda: (dac_wave(), dac_params(vin=0.0)),
    "negative input": lambda: (dac_wave(vin=-VIN), dac_params(vin=-VIN)),
    "x1 falling with the input": lambda: (dac_wave(vin=-VIN), dac_params()),
    "NaN in x1p": lambda: (poisoned(dac_wave(), "x1p", np.nan), dac_params()),
    "infinity in ck": lambda: (poisoned(dac_wave(), "ck", np.inf), dac_params()),
    "NaN in an unused plate": lambda: (poisoned(dac_wave(), "a2", np.nan), dac_params()),
}


@pytest.mark.parametrize("case", list(BAD_DAC_RUNS))
def test_dac_parameters_rejects(case):
    print(f"checking that a DAC run with {case} fails")
    wave, params = BAD_DAC_RUNS[case]()
    with pytest.raises(BlockError):
        blocks.dac_parameters(wave, params, VDD)


@pytest.mark.parametrize("wave_name, param_name", [("ck", None), (None, "vin"), (None, "tclk")])
def test_dac_parameters_missing_input_fails(wave_name, param_name):
    print(f"checking that a DAC run without {wave_name or param_name} fails")
    wave, params = dac_wave(), dac_params()
    if wave_name:
        wave = without(wave, wave_name)
    if param_name:
        params = without(params, param_name)
    with pytest.raises((BlockError, KeyError)):
        blocks.dac_parameters(wave, params, VDD)


def written_dac_run(folder, monkeypatch, param_lines):
    """A DAC run folder as the deck leaves it, with the deck itself not run."""
    where = folder / "dac_wide"
    where.mkdir()
    # every 10 ps keeps each 40 ps edge straight between samples and the file short
    wave = dac_wave(sample=10e-12)
    names = list(wave)
    rows = np.column_stack([wave[name] for name in names])
    write_lines(where / "dac_wave.txt", [" ".join(names)]
                + [" ".join(f"{value:.9e}" for value in row) for row in rows])
    write_lines(where / "dac_params.txt", param_lines)
    monkeypatch.setattr(blocks, "compose", lambda *args, **options: "* DAC deck")
    monkeypatch.setattr(blocks, "run_deck", lambda *args: "")


DAC_PARAM_LINES = ["vsupply 1.2", "wide 1", f"vin {VIN}", f"tclk {TCLK:.9e}", f"tclock0 {TCLOCK0}"]


def test_dac_reads_its_files(tmp_path, monkeypatch):
    print("checking k1, DAC gain and tail through the written wave and parameter files")
    written_dac_run(tmp_path, monkeypatch, DAC_PARAM_LINES)
    found, wave = parameters.dac(tmp_path, tmp_path / "h", tmp_path / "n", "wide", VDD)
    assert found["k1"] == pytest.approx(K1_RUN, rel=1e-6)
    assert found["dac_gain"] == pytest.approx(DAC_GAIN, rel=1e-6)
    assert found["dac_tail"] == pytest.approx(TAIL, abs=1e-5)
    assert found["pulse_start"] == pytest.approx(PULSE_START, rel=1e-4)
    assert "ck" in wave


@pytest.mark.parametrize("name", ["vin", "tclk"])
def test_dac_without_a_parameter_fails(tmp_path, monkeypatch, name):
    print(f"checking that dac_params.txt without {name} fails")
    written_dac_run(tmp_path, monkeypatch, [line for line in DAC_PARAM_LINES
                                            if not line.startswith(name + " ")])
    with pytest.raises(BlockError):
        parameters.dac(tmp_path, tmp_path / "h", tmp_path / "n", "wide", VDD)


# ---- clock switching point, edges and jitter ------------------------------------------------

SWEEP = np.arange(0, 1201) * 1e-3


@pytest.mark.parametrize("rising", [True, False])
def test_switching_point_known_answer(rising):
    print(f"checking the switching point of a tanh transfer, rising {rising}")
    sense = 1 if rising else -1
    node = VDD / 2 * (1 + sense * np.tanh((SWEEP - 0.6034) / 0.02))
    found = blocks.switching_point({"v-sweep": SWEEP, "ck": node}, "ck", VDD)
    assert found == pytest.approx(0.6034, abs=2e-6)


def test_switching_point_on_a_sweep_point():
    print("checking a transfer that passes half the supply exactly on a sweep point")
    node = VDD / 2 * (1 + np.tanh((SWEEP - 0.5) / 0.02))
    assert node[500] == VDD / 2
    found = blocks.switching_point({"v-sweep": SWEEP, "ck": node}, "ck", VDD)
    assert found == pytest.approx(0.5, abs=1e-9)


@pytest.mark.parametrize("node", [
    VDD / 2 * (1 + np.tanh((SWEEP - 0.4) / 0.02)) - VDD / 2 * (1 + np.tanh((SWEEP - 0.8) / 0.02)),
    np.full(SWEEP.size, 0.2),
], ids=["crossed twice", "never crossed"])
def test_switching_point_rejects(node):
    print("checking that a sweep without a single crossing fails")
    with pytest.raises(BlockError):
        blocks.switching_point({"v-sweep": SWEEP, "ck": node}, "ck", VDD)


EDGE_TIME = np.arange(0, 30e-9, 10e-12)


def trapezoid(*edges):
    """Waveform from 0 V through edges of (start, slope in V/s); a positive slope rises."""
    knots_time, knots_level, level = [0.0], [0.0], 0.0
    for start, slope in edges:
        knots_time += [start, start + VDD / abs(slope)]
        knots_level += [level, VDD if slope > 0 else 0.0]
        level = knots_level[-1]
    knots_time.append(EDGE_TIME[-1])
    knots_level.append(level)
    return np.interp(EDGE_TIME, knots_time, knots_level)


def test_edge_slope_rising_and_falling():
    print("checking the slope of the rising and of the falling edge")
    wave = trapezoid((3e-9, 12e9), (10e-9, -6e9))
    assert blocks.edge_slope(EDGE_TIME, wave, VDD, True) == pytest.approx(12e9, rel=1e-6)
    assert blocks.edge_slope(EDGE_TIME, wave, VDD, False) == pytest.approx(6e9, rel=1e-6)


@pytest.mark.parametrize("first, second", [(12e9, 4e9), (4e9, 12e9)])
def test_edge_slope_takes_first_edge(first, second):
    print(f"checking that the first of two falling edges counts, {first:.0e} then {second:.0e} V/s")
    wave = trapezoid((2e-9, 12e9), (6e-9, -first), (12e-9, 12e9), (18e-9, -second))
    assert blocks.edge_slope(EDGE_TIME, wave, VDD, False) == pytest.approx(first, rel=1e-6)


def test_edge_slope_without_edge_fails():
    print("checking that a waveform that never falls fails")
    with pytest.raises(BlockError):
        blocks.edge_slope(EDGE_TIME, trapezoid((3e-9, 12e9)), VDD, False)


def test_edge_jitter():
    print("checking noise over slope and its bad inputs")
    assert blocks.edge_jitter(3e-4, 6e9) == pytest.approx(5e-14, rel=1e-12)
    for noise, slope in ((0.0, 6e9), (3e-4, 0.0), (-3e-4, 6e9), (math.nan, 6e9), (3e-4, math.nan)):
        with pytest.raises(BlockError):
            blocks.edge_jitter(noise, slope)


def jitter_wave(cut_crosses=True):
    # ck rises fast and then falls slower; the ramp climbs 1.2 V in 8 ns from 14 ns
    wave = {"time": EDGE_TIME, "ck": trapezoid((3e-9, 12e9), (8e-9, -6e9)),
            "ramp": np.interp(EDGE_TIME, [0, 14e-9, 22e-9, 30e-9], [0, 0, VDD, VDD])}
    wave["cut"] = trapezoid((18e-9, 12e9)) if cut_crosses else np.zeros_like(EDGE_TIME)
    return wave


def test_jitter_combination():
    print("checking the phase-2 start jitter from ck's falling edge and the ramp")
    noise = {"ck": 3e-4, "rd": 2.8e-4}
    total, clock_edge, ramp_edge = parameters.jitter(noise, jitter_wave(), VDD)
    assert clock_edge == pytest.approx(3e-4 / 6e9, rel=1e-6)
    assert ramp_edge == pytest.approx(2.8e-4 / (VDD / 8e-9), rel=1e-6)
    assert total == pytest.approx(math.hypot(3e-4 / 6e9, 2.8e-4 / (VDD / 8e-9)), rel=1e-6)


def test_jitter_without_cut_fails():
    print("checking that a phase 2 never cut from the ramp fails")
    with pytest.raises(BlockError):
        parameters.jitter({"ck": 3e-4, "rd": 2.8e-4}, jitter_wave(cut_crosses=False), VDD)


# ---- input noise ----------------------------------------------------------------------------

NOISE_GRID = 1e3 * 10 ** (np.arange(87) / 20)
NOISE_LOW = 10e3
WHITE = (8e-9) ** 2


@pytest.mark.parametrize("corner", [0.0, 20e3, 150e3])
@pytest.mark.parametrize("order", [1, -1])
def test_flicker_corner_known_answer(corner, order):
    print(f"checking a flicker corner of {corner:.0f} Hz, order {order}")
    density = np.sqrt(WHITE * (1 + corner / NOISE_GRID))
    found = blocks.flicker_corner(NOISE_GRID[::order], density[::order], NOISE_LOW, BAND)
    assert found == pytest.approx(corner, rel=1e-6, abs=1e-3)


def test_flicker_corner_reads_the_band_only():
    print("checking that points outside the band do not count")
    density = np.sqrt(WHITE * (1 + 50e3 / NOISE_GRID))
    outside = (NOISE_GRID < NOISE_LOW) | (NOISE_GRID > BAND)
    density[outside] *= 10
    found = blocks.flicker_corner(NOISE_GRID, density, NOISE_LOW, BAND)
    assert found == pytest.approx(50e3, rel=1e-6)


@pytest.mark.parametrize("frequency, density", [
    (NOISE_GRID, np.sqrt(1e-4 / NOISE_GRID**2)),
    (NOISE_GRID[:24], np.full(24, 8e-9)),
], ids=["no white floor", "too few points in the band"])
def test_flicker_corner_rejects(frequency, density):
    print("checking that a spectrum without a white floor or points in the band fails")
    with pytest.raises(BlockError):
        blocks.flicker_corner(frequency, density, NOISE_LOW, BAND)


def test_flicker_corner_rejects_non_finite():
    print("checking that a NaN in the band fails")
    density = np.sqrt(WHITE * (1 + 50e3 / NOISE_GRID))
    density[50] = np.nan
    with pytest.raises(BlockError):
        blocks.flicker_corner(NOISE_GRID, density, NOISE_LOW, BAND)


@pytest.mark.parametrize("corner", [0.0, 50e3])
def test_white_density_known_answer(corner):
    print(f"checking S_w back from the band average, corner {corner:.0f} Hz")
    average = WHITE * (1 + corner * math.log(BAND / NOISE_LOW) / (BAND - NOISE_LOW))
    found = blocks.white_density(math.sqrt(average), corner, NOISE_LOW, BAND)
    assert found == pytest.approx(WHITE, rel=1e-12)


@pytest.mark.parametrize("density, corner, low, high", [
    (0.0, 50e3, NOISE_LOW, BAND), (-8e-9, 50e3, NOISE_LOW, BAND), (8e-9, -1.0, NOISE_LOW, BAND),
    (8e-9, 50e3, BAND, NOISE_LOW), (8e-9, 50e3, 0.0, BAND),
    (math.nan, 50e3, NOISE_LOW, BAND), (8e-9, math.nan, NOISE_LOW, BAND),
], ids=["zero density", "negative density", "negative corner", "band reversed", "zero low edge",
        "non-finite density", "non-finite corner"])
def test_white_density_rejects(density, corner, low, high):
    print("checking that a bad band density, corner or band fails")
    with pytest.raises(BlockError):
        blocks.white_density(density, corner, low, high)


# ---- virtual-ground capacitance -------------------------------------------------------------

# single-pole OTA of DC gain 1e4 and unity gain near 2 fclk
GROUND_GAIN = 1e4
GROUND_POLE_HZ = 2 * FCLK / GROUND_GAIN


def single_pole(frequency, gain=GROUND_GAIN, pole_hz=GROUND_POLE_HZ):
    return gain / (1 + 1j * np.asarray(frequency) / pole_hz)


def integrator_nodes(frequency, ratio, resistor=R1, capacitor=C1, source=0.5):
    """Source, virtual-ground and output voltages of an active-RC integrator.

    (v_s - v_g) / R = s C (v_g - v_out) + s C_g v_g with v_out = -A(s) v_g, solved for v_g.
    """
    frequency = np.asarray(frequency, float)
    s = 2j * math.pi * frequency
    gain = single_pole(frequency)
    ground = (source / resistor) / (1 / resistor + s * capacitor * (1 + gain) + s * ratio * capacitor)
    return {"frequency": frequency, "vs": np.full(frequency.size, source + 0j), "vg": ground,
            "vout": -gain * ground}


def ground_grid(fclk=FCLK):
    return np.sort(np.r_[BENCH_GRID, [fclk * fraction for fraction in blocks.GROUND_FRACTIONS]])


@pytest.mark.parametrize("grid", ["read points", "bench grid"])
@pytest.mark.parametrize("ratio", [0.4, 0.0, 1.7])
def test_virtual_ground_ratio_known_answer(ratio, grid):
    print(f"checking C_g / C = {ratio} of a single-pole integrator on the {grid}")
    frequency = ground_grid() if grid == "read points" else BENCH_GRID
    ac = integrator_nodes(frequency, ratio)
    found = blocks.virtual_ground_ratio(ac, FCLK, "vs", "vg", "vout")
    assert found == pytest.approx(ratio, rel=0.02, abs=0.02 * 0.4)


@pytest.mark.parametrize("ratio", [0.4, 0.1])
def test_virtual_ground_ratio_does_not_scale_with_r_or_c(ratio):
    print(f"checking C_g / C = {ratio} with the narrow range's 2 C1 and another R1")
    frequency = ground_grid(48e6)
    for resistor, capacitor in ((R1, 2 * C1), (2.3 * R1, C1), (R1 / 3, C1 / 2)):
        ac = integrator_nodes(frequency, ratio, resistor=resistor, capacitor=capacitor)
        assert blocks.virtual_ground_ratio(ac, 48e6, "vs", "vg", "vout") == pytest.approx(
            ratio, rel=0.02)


def test_virtual_ground_ratio_reads_the_named_nodes():
    # Two integrators in one table with different ratios, so the wrong nodes give the wrong one
    print("checking that each integrator is read from its own nodes")
    frequency = ground_grid()
    first, second = integrator_nodes(frequency, 0.4), integrator_nodes(frequency, 0.15, source=0.2)
    ac = {"frequency": frequency, "s1": first["vs"], "g1": first["vg"], "o1": first["vout"],
          "s2": second["vs"], "g2": second["vg"], "o2": second["vout"]}
    assert blocks.virtual_ground_ratio(ac, FCLK, "s1", "g1", "o1") == pytest.approx(0.4, rel=0.02)
    assert blocks.virtual_ground_ratio(ac, FCLK, "s2", "g2", "o2") == pytest.approx(0.15, rel=0.02)


def garbled_ground(case):
    frequency = ground_grid()
    if case == "negative C":
        ac = integrator_nodes(frequency, 0.4)
        ac["vout"] = 2 * ac["vg"] - ac["vout"]
        return ac
    if case == "ratio above 5":
        return integrator_nodes(frequency, 6.0)
    if case == "negative ratio":
        return integrator_nodes(frequency, -0.3)
    if case == "sweep ending below fclk/5":
        return integrator_nodes(BENCH_GRID[BENCH_GRID < 15e6], 0.4)
    ac = integrator_nodes(frequency, 0.4)
    read = blocks.nearest_point(frequency, FCLK / 10)
    if case == "NaN at a read point":
        ac["vg"][read] = complex("nan")
    elif case == "infinite output":
        ac["vout"][read] = complex("inf")
    elif case == "NaN frequency":
        ac["frequency"] = frequency.copy()
        ac["frequency"][3] = np.nan
    return ac


@pytest.mark.parametrize("case", ["negative C", "ratio above 5", "negative ratio",
                                  "sweep ending below fclk/5", "NaN at a read point",
                                  "infinite output", "NaN frequency"])
def test_virtual_ground_ratio_rejects(case):
    print(f"checking that a sweep with {case} fails")
    with pytest.raises(BlockError):
        blocks.virtual_ground_ratio(garbled_ground(case), FCLK, "vs", "vg", "vout")


def patch_integrators(monkeypatch, sweep):
    """Loop, OTA and noise runs replaced by synthetic tables, read by file name."""
    tables = {"loop_ac.txt": sweep,
              "ota1_ac.txt": {"frequency": BENCH_GRID, "gain": single_pole(BENCH_GRID, 2000.0)},
              "ota2_ac.txt": {"frequency": BENCH_GRID, "gain": single_pole(BENCH_GRID, 1500.0)},
              "loop_noise.txt": {"frequency": BENCH_GRID, "inoise_spectrum": np.ones(BENCH_GRID.size)}}
    monkeypatch.setattr(parameters, "deck", lambda name: "")
    monkeypatch.setattr(blocks, "compose", lambda *arguments, **options: "")
    monkeypatch.setattr(blocks, "run_deck", lambda *arguments: None)
    monkeypatch.setattr(blocks, "read_table", lambda path, complex_values=False: tables[Path(path).name])
    monkeypatch.setattr(blocks, "flicker_corner", lambda *arguments: 30e3)


@pytest.mark.parametrize("name", ["c_vg1", "c_vg2"])
@pytest.mark.parametrize("cg1, cg2", [(0.4, 0.15), (0.15, 0.4)])
def test_integrators_measure_each_virtual_ground(tmp_path, monkeypatch, cg1, cg2, name):
    # The resonator's current also enters vg1p, and must not be read as C_g1.
    print(f"checking {name} of a loop of single-pole OTAs with C_g1 = {cg1} C1, C_g2 = {cg2} C2")
    grid = ground_grid()
    sweep = loop_sweep(grid, gain=single_pole(grid), cg1=cg1 * C1, cg2=cg2 * C2)
    patch_integrators(monkeypatch, sweep)
    found = parameters.integrators(tmp_path, tmp_path / "h", tmp_path / "n", "wide")
    assert found[name] == pytest.approx({"c_vg1": cg1, "c_vg2": cg2}[name], rel=0.02)


def test_virtual_ground_ratio_missing_node_fails():
    print("checking that a table without the virtual-ground node fails")
    ac = integrator_nodes(ground_grid(), 0.4)
    del ac["vg"]
    with pytest.raises((KeyError, BlockError)):
        blocks.virtual_ground_ratio(ac, FCLK, "vs", "vg", "vout")


# ---- per-corner assembly --------------------------------------------------------------------

FOUND = {
    "wide": {"k1": 0.347, "k2": 0.447, "kg": 0.0043, "r1_ohm": 7.5e3, "c1_f": 4e-12,
             "ota1_gain": 2000.0, "ota1_unity_hz": 900e6, "ota2_gain": 1500.0,
             "ota2_unity_hz": 700e6, "noise_corner_hz": 30e3, "c_vg1": 0.312, "c_vg2": 0.127},
    "narrow": {"k1": 0.350, "k2": 0.450, "kg": 0.0019, "r1_ohm": 7.4e3, "c1_f": 8e-12,
               "ota1_gain": 2100.0, "ota1_unity_hz": 800e6, "ota2_gain": 1600.0,
               "ota2_unity_hz": 600e6, "noise_corner_hz": 12e3, "c_vg1": 0.084, "c_vg2": 0.263},
}
DENSITY = {"wide": 8e-9, "narrow": 11e-9}
# the DAC run's k1 sits below the AC one, by a different share in each range
CHARGE = {
    "wide": {"k1": 0.331, "dac_gain": 0.94, "dac_tail": 0.052, "pulse_start": 0.57,
             "tau_d": 0.067, "residue": 0.001, "phase2_clocks": 0.46},
    "narrow": {"k1": 0.322, "dac_gain": 0.97, "dac_tail": -0.018, "pulse_start": 0.53,
               "tau_d": 0.034, "residue": 0.0002, "phase2_clocks": 0.48},
}
JITTERS = {"wide": (2e-12, 0.4e-12, 1.96e-12), "narrow": (3e-12, 0.5e-12, 2.96e-12)}


def patch_corner(tmp_path, monkeypatch, charge):
    """Block runs replaced by fixed figures; returns the supply each DAC run was given."""
    dac_calls = {}

    def dac(folder, header, netlist, name, vdd):
        dac_calls[name] = vdd
        return charge[name], name

    monkeypatch.setattr(blocks, "environment", lambda: (tmp_path / "h", tmp_path / "n", tmp_path))
    monkeypatch.setattr(parameters, "corner_conditions", lambda: (1.2, 300.15))
    monkeypatch.setattr(parameters, "summing_network",
                        lambda folder, header, netlist: {"w1": 0.46, "w2": 0.54, "tau_s_s": 1.1e-9})
    monkeypatch.setattr(parameters, "comparator", lambda folder, header, netlist, vdd:
                        {"comp_offset_v": 2e-3, "comp_delay_s": 1.5e-9})
    monkeypatch.setattr(parameters, "clock_noise", lambda folder, header, netlist, vdd:
                        {"ck": 3e-4, "rd": 2.8e-4})
    monkeypatch.setattr(parameters, "integrators", lambda folder, header, netlist, name: dict(FOUND[name]))
    monkeypatch.setattr(parameters, "input_noise",
                        lambda folder, header, netlist, name, kelvin: DENSITY[name])
    monkeypatch.setattr(parameters, "dac", dac)
    monkeypatch.setattr(parameters, "jitter", lambda noise, wave, vdd: JITTERS[wave])
    return dac_calls


def test_corner_blocks_assembly(tmp_path, monkeypatch):
    print("checking how the block figures of each range go into the model")
    found, density, charge, jitters = FOUND, DENSITY, CHARGE, JITTERS
    dac_calls = patch_corner(tmp_path, monkeypatch, CHARGE)

    result, figures = parameters.corner_blocks(report=lambda text: None)
    assert dac_calls == {"wide": 1.2, "narrow": 1.2}
    for name, fclk, band in (("wide", 96e6, 1296e3), ("narrow", 48e6, 432e3)):
        model = result[name]
        assert model.fs_hz == fclk
        kg = found[name]["kg"] * charge[name]["k1"] / found[name]["k1"]
        assert model.k1 == charge[name]["k1"]
        assert model.k2 == found[name]["k2"]
        assert model.kg == pytest.approx(kg, rel=1e-12)
        assert (model.w1, model.w2) == (0.46, 0.54)
        assert model.tau_s == pytest.approx(1.1e-9 * fclk, rel=1e-12)
        assert model.dac_gain == charge[name]["dac_gain"]
        assert model.dac_tail == charge[name]["dac_tail"]
        assert model.tau_d == charge[name]["tau_d"]
        assert model.pulse_start == charge[name]["pulse_start"]
        assert model.ota1_gain == found[name]["ota1_gain"]
        assert model.ota2_unity_hz == found[name]["ota2_unity_hz"]
        corner = found[name]["noise_corner_hz"]
        white = density[name] ** 2 / (1 + corner * math.log(band / 10e3) / (band - 10e3))
        assert model.noise_white_v2hz == pytest.approx(white, rel=1e-12)
        assert model.noise_corner_hz == corner
        assert (model.comp_offset_v, model.comp_delay_s) == (2e-3, 1.5e-9)
        assert model.jitter_s == jitters[name][0]
        assert (model.c_vg1, model.c_vg2) == (found[name]["c_vg1"], found[name]["c_vg2"])

        table = figures[name]
        assert table["k1"] == charge[name]["k1"]
        assert table["k1_ac"] == found[name]["k1"]
        assert table["kg"] == pytest.approx(kg, rel=1e-12)
        assert table["dac_gain"] == charge[name]["dac_gain"]
        assert table["dac_tail"] == charge[name]["dac_tail"]
        assert table["pulse_start_clocks"] == charge[name]["pulse_start"]
        assert table["tau_s_clocks"] == pytest.approx(1.1e-9 * fclk, rel=1e-12)
        assert table["r1_kohm"] == pytest.approx(found[name]["r1_ohm"] / 1e3, rel=1e-12)
        assert table["c1_pf"] == pytest.approx(found[name]["c1_f"] * 1e12, rel=1e-12)
        assert table["ota1_gain_db"] == pytest.approx(20 * math.log10(found[name]["ota1_gain"]), rel=1e-12)
        assert table["ota2_unity_mhz"] == pytest.approx(found[name]["ota2_unity_hz"] / 1e6, rel=1e-12)
        assert table["noise_nv"] == pytest.approx(density[name] * 1e9, rel=1e-12)
        assert table["residue_pct"] == pytest.approx(100 * charge[name]["residue"], rel=1e-12)
        assert table["jitter_ps"] == pytest.approx(jitters[name][0] * 1e12, rel=1e-12)
        assert table["jitter_ck_ps"] == pytest.approx(jitters[name][1] * 1e12, rel=1e-12)
        assert table["jitter_ramp_ps"] == pytest.approx(jitters[name][2] * 1e12, rel=1e-12)
        assert table["comp_offset_mv"] == pytest.approx(2.0, rel=1e-12)
        assert (table["c_vg1"], table["c_vg2"]) == (found[name]["c_vg1"], found[name]["c_vg2"])


@pytest.mark.parametrize("tail", [0.5, -0.5, math.nan])
def test_corner_blocks_rejects_a_tail_out_of_range(tmp_path, monkeypatch, tail):
    print(f"checking that a DAC run with a tail of {tail} gives no Blocks")
    charge = dict(CHARGE, narrow=dict(CHARGE["narrow"], dac_tail=tail))
    patch_corner(tmp_path, monkeypatch, charge)
    with pytest.raises(ValueError, match="dac_tail"):
        parameters.corner_blocks(report=lambda text: None)


def test_corner_blocks_without_a_tail_fails(tmp_path, monkeypatch):
    print("checking that a DAC run without its tail gives no Blocks")
    charge = dict(CHARGE, wide=without(CHARGE["wide"], "dac_tail"))
    patch_corner(tmp_path, monkeypatch, charge)
    with pytest.raises(KeyError, match="dac_tail"):
        parameters.corner_blocks(report=lambda text: None)


@pytest.mark.parametrize("name", ["c_vg1", "c_vg2"])
def test_corner_blocks_without_a_virtual_ground_fails(tmp_path, monkeypatch, name):
    print(f"checking that an AC run without {name} gives no Blocks")
    patch_corner(tmp_path, monkeypatch, CHARGE)
    monkeypatch.setattr(parameters, "integrators", lambda folder, header, netlist, wave:
                        without(FOUND[wave], name))
    with pytest.raises(KeyError, match=name):
        parameters.corner_blocks(report=lambda text: None)


@pytest.mark.parametrize("name", ["c_vg1", "c_vg2"])
@pytest.mark.parametrize("value", [-0.05, math.nan])
def test_corner_blocks_rejects_a_bad_virtual_ground(tmp_path, monkeypatch, name, value):
    print(f"checking that {name} = {value} gives no Blocks")
    patch_corner(tmp_path, monkeypatch, CHARGE)
    monkeypatch.setattr(parameters, "integrators", lambda folder, header, netlist, wave:
                        dict(FOUND[wave], **{name: value}))
    with pytest.raises(ValueError, match=name):
        parameters.corner_blocks(report=lambda text: None)
