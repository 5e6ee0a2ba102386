"""Probed nets against the run's netlists"""

import shutil

import numpy as np
import pytest

from benchfiles import PROBE_CASES, run_post, write_netlists, write_table

from measure import probes
from measure.table import MeasureError

PRESENT = {
    "hierarchical": [("net", "x1.nbias"), ("net", "x1.xbias.start"), ("net", "x1.xref.vhead"),
                     ("net", "x1.cout")],
    "flat": [("net", "x1.nbias"), ("net", "x1.xbias_start"), ("net", "x1.xref_vhead"), ("net", "x1.cout")],
}
WRAPPER = ("x1 in in out vdd vdd 0 tia_open", "x1 in out vdd vdd 0 tia")


def case(tmp_path, form):
    folder = tmp_path / form
    shutil.copytree(PROBE_CASES / form, folder)
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert old in text, f"{old!r} not in {path}"
    path.write_text(text.replace(old, new))


# Nets that are there

@pytest.mark.parametrize("form", sorted(PRESENT))
def test_present_nets_pass(tmp_path, form):
    print(f"{form} netlist")
    assert probes.check_run(case(tmp_path, form)) == PRESENT[form]


def test_a_source_inside_an_instance():
    cells = ".subckt core a b\nvbreak a a_return dc 0\nr1 a_return b 1k\n.ends core\n"
    deck = ".include cells.spice\nx1 n1 n2 core\n.control\nlet i = i(v.x1.vbreak)\nlet v = v(x1.a_return)\n.endc\n"
    assert probes.check([("cells.spice", cells), ("run.sp", deck)]) == [
        ("source", "x1.vbreak"), ("net", "x1.a_return")]
    with pytest.raises(MeasureError, match=r"i\(v.x1.vbrake\).*no element vbrake"):
        probes.check([("cells.spice", cells), ("run.sp", deck.replace("v.x1.vbreak", "v.x1.vbrake"))])


@pytest.mark.parametrize("line", [".ic v(x1.xbias.strat)=0", ".save v(x1.xbias.strat)",
                                  ".nodeset v(x1.xbias.strat)=0.5"])
def test_dot_lines_outside_control_are_probes_too(tmp_path, line):
    folder = case(tmp_path, "hierarchical")
    edit(folder / "run.sp", "cload out 0 150f", f"cload out 0 150f\n{line}")
    with pytest.raises(MeasureError, match="x1.xbias.strat"):
        probes.check_run(folder)
    edit(folder / "run.sp", "strat", "start")
    assert ("net", "x1.xbias.start") in probes.check_run(folder)


def test_the_first_definition_wins():
    # The deck's own copy comes after cells.spice, so ngspice never sees it
    cells = ".subckt leaf a\nr1 a inner 1k\n.ends leaf\n"
    deck = ".subckt leaf a\nr1 a other 1k\n.ends leaf\nx1 n leaf\nxprobe p x1.other 0 0 kitfet\n"
    with pytest.raises(MeasureError, match="x1.other.*leaf \\(cells.spice\\) has no net other"):
        probes.check([("cells.spice", cells), ("run.sp", deck)])
    assert probes.check([("cells.spice", cells), ("run.sp", deck.replace("x1.other", "x1.inner"))]) == [
        ("net", "x1.inner")]


# Nets that are not

@pytest.mark.parametrize("form, old, new, message", [
    ("hierarchical", "x1.xbias.start", "x1.xbias.strat", "x1.xbias.strat .*tia_bias .cells.spice. has no net strat"),
    ("hierarchical", "x1.xref.vhead", "x1.xopen.xref.vhead", "x1.xopen.xref.vhead .*tia_open .run.sp. has no instance xopen"),
    ("hierarchical", "v(x1.cout)", "v(x1.xcore.cout_)", "x1.xcore.cout_ .*tia_core .cells.spice. has no net cout_"),
    ("hierarchical", "x1.nbias", "x1.xbuffer.nbias", "x1.xbuffer.nbias .*has no instance xbuffer"),
    ("flat", "x1.xbias_start", "x1.xbias.start", "x1.xbias.start .*tia_open .cells.spice. has no instance xbias"),
    ("flat", "x1.xbias_start", "x1.xbias_strat", "x1.xbias_strat .*tia_open .cells.spice. has no net xbias_strat"),
    ("flat", "v(x1.xref_vhead)", "v(x1.xref_vheda)", "x1.xref_vheda .*has no net xref_vheda"),
    ("flat", "x1.xbias_start", "x1.xbias_start.x0.d", "x1.xbias_start.x0.d .*has no instance xbias_start"),
])
def test_absent_nets_fail(tmp_path, form, old, new, message):
    print(f"{form} netlist, {old} read as {new}")
    folder = case(tmp_path, form)
    edit(folder / "run.sp", old, new)
    with pytest.raises(MeasureError, match=message):
        probes.check_run(folder)


def test_wrapper_paths_into_the_flat_macro_fail(tmp_path):
    # The start-up probe through the wrapper names no node of the flat macro
    folder = case(tmp_path, "flat")
    edit(folder / "run.sp", *WRAPPER)
    edit(folder / "run.sp", "x1.nbias", "x1.xopen.nbias")
    edit(folder / "run.sp", "x1.xbias_start", "x1.xopen.xbias.start")
    with pytest.raises(MeasureError, match=r"x1.xopen.xbias.start .*tia_open \(cells.spice\) has no instance xbias"):
        probes.check_run(folder)


def test_wrapper_paths_pass_only_where_the_wrapper_is_schematic(tmp_path):
    folder = case(tmp_path, "hierarchical")
    edit(folder / "run.sp", *WRAPPER)
    for old in ("x1.nbias", "x1.xbias.start", "x1.xref.vhead", "x1.cout"):
        edit(folder / "run.sp", old, old.replace("x1.", "x1.xopen."))
    assert probes.check_run(folder) == [("net", path.replace("x1.", "x1.xopen.")) for _, path in
                                        PRESENT["hierarchical"]]


def test_a_path_into_a_kit_device_fails(tmp_path):
    folder = case(tmp_path, "hierarchical")
    edit(folder / "run.sp", "x1.xbias.start", "x1.xbias.x0.start")
    with pytest.raises(MeasureError, match="x1.xbias.x0 is a sky130_fd_pr__pfet_01v8, whose netlist is not in the run"):
        probes.check_run(folder)


# Files missing or garbled

@pytest.mark.parametrize("form", sorted(PRESENT))
@pytest.mark.parametrize("name", ["run.sp", "cells.spice"])
def test_missing_files_fail(tmp_path, form, name):
    folder = case(tmp_path, form)
    (folder / name).unlink()
    with pytest.raises(MeasureError, match=f"{name}: cannot read"):
        probes.check_run(folder)


@pytest.mark.parametrize("form", sorted(PRESENT))
@pytest.mark.parametrize("name, old, new, message", [
    ("cells.spice", ".ends tia_", "* .ends tia_", "opens inside|has no .ends"),
    ("cells.spice", "* The cells", "+ The cells", "continuation with nothing before it"),
    ("run.sp", ".include cells.spice", "", "does not include cells.spice"),
    ("run.sp", "x1 in in out vdd vdd 0 tia_open", "x1", "instance x1 names no subcircuit"),
    ("run.sp", ".subckt tia in", ".ends tia\n.subckt tia in", ".ends with no .subckt"),
])
def test_garbled_files_fail(tmp_path, form, name, old, new, message):
    print(f"{form} {name}: {old!r} read as {new!r}")
    folder = case(tmp_path, form)
    edit(folder / name, old, new)
    with pytest.raises(MeasureError, match=message):
        probes.check_run(folder)


@pytest.mark.parametrize("form", sorted(PRESENT))
@pytest.mark.parametrize("text", ["", "not a netlist\n"])
def test_empty_or_foreign_cells_fail(tmp_path, form, text):
    folder = case(tmp_path, form)
    (folder / "cells.spice").write_text(text)
    with pytest.raises(MeasureError, match="whose netlist is not in the run"):
        probes.check_run(folder)


# The post command

@pytest.fixture
def dc_run(tmp_path):
    time = np.linspace(0, 16e-6, 161)
    write_table(tmp_path / "bias.txt", {"time": [0.0, 1e-9], "ibias": [19e-6, 20e-6]})
    write_table(tmp_path / "dc.txt", {"time": time, "ivdd": np.full_like(time, -1e-3),
                                      "vout": np.full_like(time, 0.25), "vlevel": np.full_like(time, 0.22)})
    return tmp_path


@pytest.mark.parametrize("form", sorted(PRESENT))
def test_post_passes_present_probes(dc_run, form):
    write_netlists(dc_run, form)
    result, figures = run_post("dc", dc_run, "--vdd", "1.8")
    assert result.returncode == 0, result.stderr
    assert "4 probed nets and sources found" in result.stderr
    assert figures["power_mw"] == pytest.approx(1.8)
    assert figures["offset_mv"] == pytest.approx(30.0)


@pytest.mark.parametrize("form, old, new", [("hierarchical", "x1.xbias.start", "x1.xopen.xbias.start"),
                                            ("flat", "x1.xbias_start", "x1.xbias.start")])
def test_post_fails_on_an_absent_probe(dc_run, form, old, new):
    write_netlists(dc_run, form)
    edit(dc_run / "run.sp", old, new)
    result, figures = run_post("dc", dc_run, "--vdd", "1.8")
    assert result.returncode != 0
    assert figures == {}
    assert f"probed net {new} is absent" in result.stderr


def test_post_fails_without_the_netlists(dc_run):
    result, figures = run_post("dc", dc_run, "--vdd", "1.8")
    assert result.returncode != 0
    assert figures == {}
    assert "run.sp: cannot read" in result.stderr
