"""Corner and crossing table tests"""

import pytest

from measure import crossings
from measure.table import MeasureError

HEADER = "row,where,value,unit,netlist\n"


def run_folder(tmp_path, lines, cells=None):
    spec = tmp_path / "run" / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text(HEADER + "".join(line + "\n" for line in lines))
    for name, text in (cells or {}).items():
        folder = spec / name
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(text)
    return tmp_path / "run"


def log(tmp_path, bench, corner, text):
    folder = tmp_path / "run" / "spec" / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(text)


LIMITS = {"zt": ("min", 71), "noise": ("max", 90), "peaking": ("max", 2)}
LIMITS_WITH_STABILITY = dict(LIMITS, stability=("min", 45))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_min_row_is_the_least(tmp_path, order):
    lines = ["zt,tt cpd=100f,73.5,dBohm,schematic", "zt,tt cpd=300f,72.1,dBohm,schematic"][::order]
    table = crossings.corner_table(run_folder(tmp_path, lines), ["tt"], LIMITS)
    assert table[0][1][0] == "72.1"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_max_row_is_the_greatest(tmp_path, order):
    lines = ["peaking,tt cpd=100f,0.4,dB,schematic", "peaking,tt cpd=300f,1.8,dB,schematic"][::order]
    table = crossings.corner_table(run_folder(tmp_path, lines), ["tt"], LIMITS)
    assert table[0][1][2] == "1.8 (target)"


def test_limit_and_target_marks():
    assert crossings.cell(70.5, ("min", 71), 71.5) == "70.5 (limit)"
    assert crossings.cell(71.2, ("min", 71), 71.5) == "71.2 (target)"
    assert crossings.cell(72.0, ("min", 71), 71.5) == "72"
    assert crossings.cell(95.0, ("max", 90), 75) == "95 (limit)"
    assert crossings.cell(80.0, ("max", 90), 75) == "80 (target)"
    assert crossings.cell(60.0, ("max", 90), 75) == "60"


def test_corners_kept_apart(tmp_path):
    lines = ["noise,tt cpd=200f,40,nA,schematic", "noise,ff_hot cpd=200f,80,nA,schematic"]
    table = dict(crossings.corner_table(run_folder(tmp_path, lines), ["tt", "ff_hot"], LIMITS))
    assert table["tt"][3] == "40"
    assert table["ff_hot"][3] == "80 (target)"


def test_missing_row_reads_failed(tmp_path):
    table = crossings.corner_table(run_folder(tmp_path, ["zt,tt cpd=200f,73,dBohm,schematic"]),
                                   ["tt"], LIMITS)
    assert table[0][1][1] == "failed"


@pytest.mark.parametrize("line, message", [("zt,tt cpd=200f,abc,dBohm,schematic", "not a number"),
                                           ("zt,tt cpd=200f,nan,dBohm,schematic", "non-finite"),
                                           ("zt,,73,dBohm,schematic", "no corner")])
def test_garbled_values_fail(tmp_path, line, message):
    with pytest.raises(MeasureError, match=message):
        crossings.read_values(run_folder(tmp_path, [line]) / "spec" / "values.csv")


def test_missing_values_fail(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        crossings.read_values(tmp_path / "values.csv")


def test_values_need_their_columns(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("a,b\n1,2\n")
    with pytest.raises(MeasureError, match="not a values table"):
        crossings.read_values(path)


def test_formula_of_printed_figures():
    figures = crossings.read_log_figures_text("tail_vds_mv = 160\nnoise\ntail_vdsat_mv = 95\n")
    assert crossings.formula_value("tail_vds_mv - tail_vdsat_mv", figures) == pytest.approx(65)
    assert crossings.formula_value("tail_vdsat_mv - tail_vds_mv", figures) == pytest.approx(-65)
    with pytest.raises(MeasureError, match="not printed"):
        crossings.formula_value("sink_margin_mv", figures)


def test_last_printed_value_wins():
    figures = crossings.read_log_figures_text("gain = 0.5\ngain = 0.8\n")
    assert figures["gain"] == pytest.approx(0.8)


@pytest.mark.parametrize("order", [1, -1])
def test_block_worst_over_runs(tmp_path, order):
    run_folder(tmp_path, ["zt,tt cpd=200f,73,dBohm,schematic"])
    values = [55.0, 48.0][::order]
    for value, name in zip(values, ["tt_cpd_100f", "tt_cpd_300f"]):
        log(tmp_path, "block_core", name, f"loop_pm_deg_300f = {value}\n")
    table = crossings.block_table(tmp_path / "run", ["tt"], LIMITS_WITH_STABILITY)
    column = [bench for bench, *_ in crossings.BLOCKS].index("block_core")
    assert table[0][1][column] == "48 (target)"


def test_block_limit_comes_from_its_row(tmp_path):
    run_folder(tmp_path, ["zt,tt cpd=200f,73,dBohm,schematic"])
    log(tmp_path, "block_core", "tt_cpd_300f", "loop_pm_deg_300f = 40\n")
    column = [bench for bench, *_ in crossings.BLOCKS].index("block_core")
    table = crossings.block_table(tmp_path / "run", ["tt"], LIMITS_WITH_STABILITY)
    assert table[0][1][column] == "40 (limit)"
    table = crossings.block_table(tmp_path / "run", ["tt"], LIMITS)
    assert table[0][1][column] == "40 (target)"


def test_block_not_run_and_failed(tmp_path):
    run_folder(tmp_path, ["zt,tt cpd=200f,73,dBohm,schematic"])
    log(tmp_path, "block_bias", "tt", "something else = 3\n")
    table = crossings.block_table(tmp_path / "run", ["tt"], LIMITS_WITH_STABILITY)
    benches = [bench for bench, *_ in crossings.BLOCKS]
    assert table[0][1][benches.index("block_bias")] == "failed"
    assert table[0][1][benches.index("block_ref")] == "not run"


def test_core_netlist(tmp_path):
    core = ".subckt tia_core inn inp fb cout nbias pbias vdd vss\n"
    run = run_folder(tmp_path, ["zt,tt cpd=200f,73,dBohm,schematic"],
                     {"ac/tt": "* tia_core, extracted by Magic\n" + core, "dc/tt": "* bias\n"})
    assert crossings.leaf_netlist(run) == "extracted"
    (run / "spec" / "loop" / "tt").mkdir(parents=True)
    (run / "spec" / "loop" / "tt" / "cells.spice").write_text("* TIA core amplifier\n" + core)
    with pytest.raises(MeasureError, match="some runs"):
        crossings.leaf_netlist(run)


def test_each_leaf_is_read_apart(tmp_path):
    core = ".subckt tia_core inn inp fb cout nbias pbias vdd vss\n"
    bias = ".subckt tia_bias en nbias pbias pd vdd vss\n"
    run = run_folder(tmp_path, ["zt,tt cpd=200f,73,dBohm,schematic"],
                     {"ac/tt": "* tia_core, extracted by Magic\n" + core + "* Beta-multiplier bias\n" + bias})
    assert crossings.leaf_netlist(run, "tia_core") == "extracted"
    assert crossings.leaf_netlist(run, "tia_bias") == "schematic"
    with pytest.raises(MeasureError, match="no bench run that simulated tia_ref"):
        crossings.leaf_netlist(run, "tia_ref")


def test_core_netlist_needs_a_core_run(tmp_path):
    run = run_folder(tmp_path, ["zt,tt cpd=200f,73,dBohm,schematic"], {"dc/tt": "* bias\n"})
    with pytest.raises(MeasureError, match="no bench run"):
        crossings.leaf_netlist(run)


def test_corners_follow_includes(tmp_path):
    (tmp_path / "limits.toml").write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n')
    (tmp_path / "extra.toml").write_text(
        f'include = "{tmp_path / "limits.toml"}"\n[[corner]]\nname = "sf_cold"\nprocess = "sf"\n'
        'vdd = 1.62\ntemp = -40\n')
    corners = crossings.corners_of(tmp_path / "extra.toml")
    assert list(corners) == ["tt", "sf_cold"]
    assert crossings.describe(corners["sf_cold"]) == "sf, 1.62 V, -40 C, passives typical"


def test_table_rows_must_fit_headings():
    text = crossings.rst_table(["A", "Long heading"], [["1", "2"]])
    assert text.splitlines()[1].split() == ["A", "Long", "heading"]
    with pytest.raises(MeasureError):
        crossings.rst_table(["A", "B"], [["1"]])
