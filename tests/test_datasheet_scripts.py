"""Readers of the datasheet scripts"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import datasheet_tables as tables  # noqa: E402
import plot_datasheet as plots  # noqa: E402
from datasheet_tables import InputError  # noqa: E402

SPECS = {
    "convert_tt": {"name": "convert_tt", "bench": "convert", "max": 1.5, "unit": "% FS",
                   "about": "largest error (schematic, whole circuit)"},
    "pm_ota1_dm": {"name": "pm_ota1_dm", "bench": "pm_ota1", "min": 55, "unit": "deg",
                   "about": "phase margin (schematic)"},
}
CORNERS = [{"name": "tt_1p20V_27C", "process": "tt"}, {"name": "ss_1p08V_85C", "process": "ss"}]

VALUES = """row,where,value,unit,netlist
convert_tt,tt_1p20V_27C wide=0,0.750969,% FS,schematic
convert_tt,tt_1p20V_27C wide=1,0.169574,% FS,schematic
pm_ota1_dm,tt_1p20V_27C wide=0,63.45,deg,schematic
pm_ota1_dm,ss_1p08V_85C wide=1,58.63,deg,schematic
"""

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest error (schematic, whole circuit) | at most 1.5 | 0.75097 | % FS | tt_1p20V_27C wide=0 | 0.16957 | 0.75097 | met |
| phase margin (schematic) | at least 55 | 58.63 | deg | ss_1p08V_85C wide=1 | 58.63 | 63.45 | met |
"""

NOISE_LOG = """noise_post: reading /somewhere/noise/ss_1p08V_85C
r1_nv = 18.24
dac_ktc_nv = 12.84
dac_sampled_nv = 7.626
ota1_nv = 11.24
dac_switch_nv = 0.2243
bank_nv = 0.01392
int2_nv = 5.05
other_nv = 1.505
vn_nv = 26.64
c_dac_ff = 312.6
noise_gain = 1.5
"""

# figures of the wide range as a model run prints them
MODEL_FIGURES = {
    "k1": 0.331, "k2": 0.449263, "kg": 0.00414683, "w1": 0.462681, "w2": 0.537318,
    "tau_s_clocks": 0.108603, "dac_gain": 0.94382, "dac_tail": 0.0413527, "tau_d_clocks": 0.0674018,
    "pulse_start_clocks": 0.568722, "ota1_gain_db": 60.0, "ota1_unity_mhz": 197.349,
    "ota2_gain_db": 40.0, "ota2_unity_mhz": 112.132, "noise_nv": 23.0813, "noise_corner_khz": 11.6531,
    "comp_offset_mv": -0.00488281, "comp_delay_ns": 0.873644, "jitter_ps": 0.966934,
    "c_vg1": 0.318427, "c_vg2": 0.126503,
}


def model_log(figures, name="wide"):
    lines = ["model: running sum in /tmp/x"]
    lines += [f"{key}_{name} = {value:.6g}" for key, value in figures.items()]
    lines += ["model: done in 9.6 s of this process's CPU"]
    return "\n".join(lines) + "\n"


def write(path, text):
    path.write_text(text)
    return path


def spec_folder(tmp_path, values=VALUES, table=TABLE):
    folder = tmp_path / "spec"
    folder.mkdir()
    write(folder / "values.csv", values)
    write(folder / "table.md", table)
    return folder


def test_command_log_figures(tmp_path):
    print("reading the figures of a model command.log")
    log = write(tmp_path / "command.log", "model: running sum in /tmp/x\nk1_wide = 0.283396\n"
                "dr_wide_db = 60.77\nmodel: done in 9.6 s of this process's CPU\n")
    assert tables.read_figures(log) == {"k1_wide": 0.283396, "dr_wide_db": 60.77}


@pytest.mark.parametrize("text", ["k1_wide = 0.28\nk1_wide = 0.29\n", "k1_wide = abc\n",
                                  "k1_wide = nan\n", "model: running sum\n", ""])
def test_garbled_command_log_fails(tmp_path, text):
    print(f"refusing the command.log {text!r}")
    with pytest.raises(InputError):
        tables.read_figures(write(tmp_path / "command.log", text))


def test_missing_command_log_fails(tmp_path):
    with pytest.raises(InputError):
        tables.read_figures(tmp_path / "command.log")


def test_values_csv(tmp_path):
    print("reading values.csv")
    values = tables.read_values(write(tmp_path / "values.csv", VALUES), SPECS)
    assert values[0] == ("convert_tt", "tt_1p20V_27C wide=0", 0.750969)
    assert len(values) == 4


@pytest.mark.parametrize("text", [
    VALUES.replace("63.45", "six"),
    VALUES.replace("convert_tt,tt_1p20V_27C wide=1", "convert_xx,tt_1p20V_27C wide=1"),
    VALUES.replace("63.45,deg", "63.45,mV"),
    VALUES.replace("row,where", "name,where"),
    VALUES + "pm_ota1_dm,tt_1p20V_27C\n",
    "",
])
def test_garbled_values_csv_fails(tmp_path, text):
    print("refusing a garbled values.csv")
    with pytest.raises(InputError):
        tables.read_values(write(tmp_path / "values.csv", text), SPECS)


def test_missing_values_csv_fails(tmp_path):
    with pytest.raises(InputError):
        tables.read_values(tmp_path / "values.csv", SPECS)


def test_source_column():
    print("model or not from each row's text, and the first integrator's view of its run")
    assert tables.source_of({"name": "dr", "bench": "model", "view": "extracted",
                             "about": "sweep (model, extracted first integrator)"}) == \
        "model, extracted first integrator"
    assert tables.source_of({"name": "agree", "bench": "agree", "view": "extracted",
                             "about": "RMS (model and schematic)"}) == "model and extracted first integrator"
    assert tables.source_of({"name": "convert", "bench": "convert", "view": "extracted",
                             "about": "largest error (schematic, whole circuit)"}) == "extracted first integrator"
    assert tables.source_of({"name": "convert", "bench": "convert", "view": "schematic",
                             "about": "largest error (schematic first integrator, whole circuit)"}) == \
        "schematic first integrator"
    assert tables.source_of({"name": "offset", "bench": "comp", "view": None,
                             "about": "offset (schematic)"}) == "schematic"
    assert tables.source_of({"name": "dec", "bench": "decimator", "about": "failed tests"}) == "RTL, Icarus"
    with pytest.raises(InputError):
        tables.source_of({"name": "power", "bench": "power", "view": "schematic", "about": "average power (96 MHz)"})
    with pytest.raises(InputError):
        tables.source_of({"name": "power", "bench": "power", "view": "schematic"})


def test_status_drops_the_view():
    assert tables.status_of("met on the schematic") == "met"
    assert tables.status_of("missed on the schematic (stretch)") == "missed (stretch)"
    assert tables.status_of("met") == "met"


def test_bench_holds_the_first_integrator(tmp_path, monkeypatch):
    print("finding the first integrator in a deck and its includes")
    monkeypatch.setattr(tables, "ROOT", tmp_path)
    write(tmp_path / "fixture.spice", "XDUT a b sulcus_mod\n")
    write(tmp_path / "whole.sp", "* whole\n.include fixture.spice\n")
    write(tmp_path / "alone.sp", "* comparator\nXcomp a b sulcus_comp\n")
    assert tables.holds_first_integrator({"name": "whole", "deck": "whole.sp"})
    assert not tables.holds_first_integrator({"name": "alone", "deck": "alone.sp"})
    assert tables.holds_first_integrator({"name": "model", "command": "x", "cell": ["sulcus_int1", "sulcus_comp"]})
    assert not tables.holds_first_integrator({"name": "logic", "command": "x", "cell": "sulcus_comp"})
    with pytest.raises(InputError):
        tables.holds_first_integrator({"name": "lost", "deck": "missing.sp"})


def test_first_integrator_view_of_a_configuration():
    assert tables.first_integrator_view({"cell": [{"name": "sulcus_int1", "extracted": "x.spice"}]}) == "extracted"
    assert tables.first_integrator_view({"cell": [{"name": "sulcus_int1", "schematic": ["x.spice"]}]}) == "schematic"
    assert tables.first_integrator_view({}) == "schematic"


def test_every_configured_row_has_a_source():
    print("every row of the sign-off configurations says where its figure comes from")
    specs, corners = tables.load_config()
    sources = {name: tables.source_of(spec) for name, spec in specs.items()}
    assert sources["convert_tt"] == "extracted first integrator"
    assert sources["convert_tt_schematic"] == "schematic first integrator"
    assert sources["comp_offset"] == "schematic"
    assert tables.typical_corner(corners) == "tt_1p20V_27C"


def test_worst_of_a_row(tmp_path):
    print("worst, least and greatest of a row")
    run = tables.Run(spec_folder(tmp_path), "test run", SPECS, CORNERS)
    cells = tables.row_result("pm_ota1_dm", SPECS["pm_ota1_dm"], [run])
    assert (cells["worst"], cells["where"], cells["least"], cells["greatest"]) == \
        ("58.63", "ss_1p08V_85C, wide", "58.63", "63.45")


def test_table_disagreeing_with_values_fails(tmp_path):
    run = tables.Run(spec_folder(tmp_path, table=TABLE.replace("| 58.63 | deg", "| 58.93 | deg")),
                     "test run", SPECS, CORNERS)
    with pytest.raises(InputError):
        tables.row_result("pm_ota1_dm", SPECS["pm_ota1_dm"], [run])


def test_garbled_table_fails(tmp_path):
    with pytest.raises(InputError):
        tables.Run(spec_folder(tmp_path, table=TABLE.replace("phase margin", "phase")),
                   "test run", SPECS, CORNERS)


def test_block_between_markers():
    print("replacing the generated block only")
    text = f"head\n{tables.BEGIN}\nold\n{tables.END}\ntail\n"
    assert tables.replace_block(text, f"{tables.BEGIN}\nnew\n{tables.END}") == \
        f"head\n{tables.BEGIN}\nnew\n{tables.END}\ntail\n"
    with pytest.raises(InputError):
        tables.replace_block("head\ntail\n", "new")


def test_noise_budget(tmp_path):
    print("reading the noise budget lines")
    lines, total = plots.read_noise_budget(write(tmp_path / "post.log", NOISE_LOG))
    assert total == 26.64
    assert lines["r1_nv"] == 18.24
    assert list(lines) == ["r1_nv", "dac_ktc_nv", "dac_sampled_nv", "ota1_nv", "dac_switch_nv",
                           "bank_nv", "int2_nv", "other_nv"]


@pytest.mark.parametrize("text", [
    NOISE_LOG.replace("vn_nv = 26.64", "vn_nv = 30.0"),
    NOISE_LOG.replace("ota1_nv = 11.24", "ota1_nv = eleven"),
    NOISE_LOG.replace("vn_nv = 26.64\n", ""),
    NOISE_LOG + "r1_nv = 18.24\n",
    "noise_post: no inoise_total\n",
])
def test_garbled_noise_budget_fails(tmp_path, text):
    print("refusing a garbled noise budget")
    with pytest.raises(InputError):
        plots.read_noise_budget(write(tmp_path / "post.log", text))


def test_missing_noise_budget_fails(tmp_path):
    with pytest.raises(InputError):
        plots.read_noise_budget(tmp_path / "post.log")


@pytest.mark.parametrize("first, second", [(0.318427, 0.126503), (0.126503, 0.318427)])
def test_model_figures_carry_each_virtual_ground(tmp_path, first, second):
    print(f"rebuilding the wide range with c_vg1 = {first} and c_vg2 = {second}")
    log = write(tmp_path / "command.log", model_log(dict(MODEL_FIGURES, c_vg1=first, c_vg2=second)))
    model = plots.blocks_from_figures(tables.read_figures(log), "wide")
    assert model.c_vg1 == pytest.approx(first, rel=1e-6)
    assert model.c_vg2 == pytest.approx(second, rel=1e-6)
    assert model.k1 == pytest.approx(0.331, rel=1e-6)
    assert model.dac_tail == pytest.approx(0.0413527, rel=1e-6)


@pytest.mark.parametrize("name", ["c_vg1", "c_vg2"])
def test_model_log_without_a_virtual_ground_fails(tmp_path, name):
    print(f"refusing a model log without {name}")
    figures = {key: value for key, value in MODEL_FIGURES.items() if key != name}
    log = write(tmp_path / "command.log", model_log(figures))
    with pytest.raises(InputError, match=f"{name}_wide"):
        plots.blocks_from_figures(tables.read_figures(log), "wide")


def test_model_log_of_the_other_range_fails(tmp_path):
    print("refusing narrow-range figures for the wide range")
    log = write(tmp_path / "command.log", model_log(MODEL_FIGURES, "narrow"))
    with pytest.raises(InputError):
        plots.blocks_from_figures(tables.read_figures(log), "wide")


@pytest.mark.parametrize("name", ["c_vg1", "c_vg2"])
def test_model_log_with_a_negative_virtual_ground_fails(tmp_path, name):
    print(f"refusing a model log with a negative {name}")
    log = write(tmp_path / "command.log", model_log(dict(MODEL_FIGURES, **{name: -0.05})))
    with pytest.raises(InputError, match=name):
        plots.blocks_from_figures(tables.read_figures(log), "wide")


def test_place_names_phase_and_range():
    assert tables.place("ss_1p32V_m20C phase=1 wide=1") == "ss_1p32V_m20C, phi1, wide"
    assert tables.place("ff_1p08V_85C phase=2 wide=0") == "ff_1p08V_85C, phi2, narrow"
    assert tables.place("tt_1p20V_27C wide=0") == "tt_1p20V_27C, narrow"
