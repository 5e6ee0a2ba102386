#!/usr/bin/env python3
"""Wiring capacitance of an extracted leaf"""
import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from measure import parasitics  # noqa: E402
from measure.table import MeasureError  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default="build/extracted/tia_core.spice",
                        help="netlist from signoff extract (default: the core's)")
    parser.add_argument("--nets", help="comma-separated nets to total instead of the core's budgets")
    options = parser.parse_args()
    path = pathlib.Path(options.netlist)
    print(f"parasitics: reading {path}", flush=True)
    try:
        capacitors = parasitics.read_capacitors(path)
        if options.nets:
            present = {net for first, second, _ in capacitors for net in (first, second)}
            for net in options.nets.split(","):
                if net not in present:
                    raise MeasureError(f"net {net} has no capacitor in the netlist")
                print(f"{net:26s} {parasitics.group_total(capacitors, [net]) * 1e15:6.2f} fF")
            return 0
        budgets = parasitics.budgets_for(capacitors)
        if budgets is not parasitics.BUDGETS:
            print("parasitics: the core's nets inside a flat tia_open, wiring between the blocks included",
                  flush=True)
        rows = parasitics.budget_table(capacitors, budgets)
    except MeasureError as error:
        sys.exit(f"parasitics: {error}")
    for item, femtofarads, limit, met in rows:
        print(f"{item:26s} {femtofarads:6.2f} fF  budget {limit:4.1f} fF  {'met' if met else 'missed'}")
    return 0 if all(met for *_, met in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
