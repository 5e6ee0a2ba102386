"""Extracted wiring capacitance tests"""

import pathlib

import pytest

from measure import parasitics
from measure.table import MeasureError

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def write(tmp_path, text):
    path = tmp_path / "extracted.spice"
    path.write_text(text)
    return path


def test_reads_capacitors_and_skips_devices():
    capacitors = parasitics.read_capacitors(CASES / "extracted_small.spice")
    assert len(capacitors) == 6
    assert ("cout", "fb", pytest.approx(4e-15)) in capacitors


def test_joined_group_drops_its_own_capacitor():
    # inn-fb vanishes once joined: 2 (inn-vss) + 4 (fb-cout) + 0.5 (fb-vss)
    capacitors = parasitics.read_capacitors(CASES / "extracted_small.spice")
    assert parasitics.group_total(capacitors, ("inn", "fb")) == pytest.approx(6.5e-15)
    assert parasitics.group_total(capacitors, ("inn",)) == pytest.approx(3e-15)


@pytest.mark.parametrize("first, second", [("cout", "fb"), ("fb", "cout")])
def test_coupling_in_either_order(first, second):
    capacitors = parasitics.read_capacitors(CASES / "extracted_small.spice")
    assert parasitics.coupling(capacitors, first, second) == pytest.approx(4e-15)


def test_budgets_met_and_missed():
    capacitors = parasitics.read_capacitors(CASES / "extracted_small.spice")
    budgets = [("input", ("inn", "fb"), None, 7.0), ("coupling", ("cout",), "fb", 3.0),
               ("o1", ("o1",), None, 4.5)]
    rows = parasitics.budget_table(capacitors, budgets)
    assert [(item, round(value, 6), met) for item, value, _, met in rows] == [
        ("input", 6.5, True), ("coupling", 4.0, False), ("o1", 4.5, True)]


def test_doubled_capacitance_misses_its_budget(tmp_path):
    text = (CASES / "extracted_small.spice").read_text().replace("3e-15", "6e-15")
    capacitors = parasitics.read_capacitors(write(tmp_path, text))
    rows = parasitics.budget_table(capacitors, [("o1", ("o1",), None, 5.0)])
    assert rows[0][1] == pytest.approx(7.5)
    assert not rows[0][3]


def test_missing_net_fails():
    capacitors = parasitics.read_capacitors(CASES / "extracted_small.spice")
    with pytest.raises(MeasureError, match="o2"):
        parasitics.budget_table(capacitors, [("o2", ("o2",), None, 10.0)])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        parasitics.read_capacitors(tmp_path / "none.spice")


@pytest.mark.parametrize("line, message", [("C1 a b", "two nets"), ("C1 a b c 1f", "two nets"),
                                           ("C1 a b 1x", "not a capacitance"),
                                           ("C1 a b -1f", "negative")])
def test_garbled_capacitor_fails(tmp_path, line, message):
    with pytest.raises(MeasureError, match=message):
        parasitics.read_capacitors(write(tmp_path, f"* deck\n{line}\n"))


def test_netlist_without_capacitors_fails(tmp_path):
    with pytest.raises(MeasureError, match="no capacitors"):
        parasitics.read_capacitors(write(tmp_path, "* deck\nR1 a b 1k\n"))


def test_macro_names_the_core_nets_flat(tmp_path):
    text = (CASES / "extracted_small.spice").read_text().replace(" o1", " xcore_o1")
    capacitors = parasitics.read_capacitors(write(tmp_path, text))
    budgets = parasitics.budgets_for(capacitors)
    assert ("o1", ("xcore_o1",), None, 10.0) in budgets
    assert ("input node (inn and fb)", ("inn", "fb"), None, 10.0) in budgets
    assert ("cout to fb", ("cout",), "fb", 5.0) in budgets
    rows = parasitics.budget_table(capacitors, [budget for budget in budgets if budget[0] in ("o1", "cout to fb")])
    assert [(item, round(value, 6), met) for item, value, _, met in rows] == [
        ("cout to fb", 4.0, True), ("o1", 4.5, True)]


def test_leaf_keeps_the_core_names():
    capacitors = parasitics.read_capacitors(CASES / "extracted_small.spice")
    assert parasitics.budgets_for(capacitors) is parasitics.BUDGETS
    assert ("o1", ("o1",), None, 10.0) in parasitics.BUDGETS


def test_macro_without_a_core_net_fails(tmp_path):
    text = (CASES / "extracted_small.spice").read_text().replace(" o1", " xcore_o1")
    capacitors = parasitics.read_capacitors(write(tmp_path, text))
    with pytest.raises(MeasureError, match="xcore_o2"):
        parasitics.budget_table(capacitors, parasitics.budgets_for(capacitors))
