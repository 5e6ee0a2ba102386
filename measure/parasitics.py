"""Wiring capacitance of an extracted netlist"""

import pathlib
import re

from measure.table import MeasureError, read_text, spice_number


# Budgets of the extracted core (fF): a group of nets against every other net,
# or the coupling between two nets
BUDGETS = [
    ("input node (inn and fb)", ("inn", "fb"), None, 10.0),
    ("cout to fb", ("cout",), "fb", 5.0),
    ("o1", ("o1",), None, 10.0),
    ("o2", ("o2",), None, 10.0),
    ("fbl", ("fbl",), None, 10.0),
    ("fbr", ("fbr",), None, 10.0),
]
# Nets inside the core, which a flat extraction of tia_open prefixes (o1 is xcore_o1)
CORE_INNER = ("o1", "o2", "fbl", "fbr")
MACRO_PREFIX = "xcore_"


def read_capacitors(path):
    """Every two-terminal capacitor of a netlist, as (first net, second net, farads)."""
    path = pathlib.Path(path)
    text = read_text(path)
    capacitors = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0][0] not in "cC":
            continue
        if len(fields) != 4:
            raise MeasureError(f"{path}, line {number}: a capacitor needs two nets and a value")
        try:
            farads = spice_number(fields[3])
        except MeasureError:
            raise MeasureError(f"{path}, line {number}: not a capacitance value ({fields[3]})") from None
        if farads < 0:
            raise MeasureError(f"{path}, line {number}: negative capacitance")
        capacitors.append((fields[1], fields[2], farads))
    if not capacitors:
        raise MeasureError(f"{path}: no capacitors, so this is not an extracted netlist")
    return capacitors


def group_total(capacitors, nets):
    """Capacitance from a group of nets to every net outside it, in farads.

    A capacitor with both ends in the group is left out, because the nets are
    one node once joined.
    """
    group = set(nets)
    return sum(farads for first, second, farads in capacitors
               if (first in group) != (second in group))


def coupling(capacitors, first, second):
    """Capacitance between two nets, in farads."""
    return sum(farads for a, b, farads in capacitors if {a, b} == {first, second})


def budget_table(capacitors, budgets=BUDGETS):
    """(item, femtofarads, budget, met) for each budget."""
    present = {net for first, second, _ in capacitors for net in (first, second)}
    rows = []
    for item, nets, other, limit in budgets:
        missing = [net for net in nets + ((other,) if other else ()) if net not in present]
        if missing:
            raise MeasureError(f"{item}: net {', '.join(missing)} has no capacitor in the netlist")
        farads = coupling(capacitors, nets[0], other) if other else group_total(capacitors, nets)
        femtofarads = farads * 1e15
        rows.append((item, femtofarads, limit, femtofarads <= limit))
    return rows


def macro_budgets(budgets=BUDGETS):
    """The core's budgets in the flat names of an extracted tia_open."""
    def rename(net):
        return MACRO_PREFIX + net if net in CORE_INNER else net
    return [(item, tuple(rename(net) for net in nets), rename(other) if other else None, limit)
            for item, nets, other, limit in budgets]


def budgets_for(capacitors):
    """The core's budgets as the netlist names the core's nets, alone or inside the flat macro."""
    present = {net for first, second, _ in capacitors for net in (first, second)}
    if any(net.startswith(MACRO_PREFIX) for net in present):
        return macro_budgets()
    return BUDGETS
