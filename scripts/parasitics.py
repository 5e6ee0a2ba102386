#!/usr/bin/env python3
"""Wiring capacitance of the extracted core against its budgets"""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from measure import parasitics  # noqa: E402
from measure.table import MeasureError  # noqa: E402


def main():
    path = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/extracted/tia_core.spice")
    print(f"parasitics: reading {path}", flush=True)
    try:
        rows = parasitics.budget_table(parasitics.read_capacitors(path))
    except MeasureError as error:
        sys.exit(f"parasitics: {error}")
    for item, femtofarads, limit, met in rows:
        print(f"{item:26s} {femtofarads:6.2f} fF  budget {limit:4.1f} fF  {'met' if met else 'missed'}")
    return 0 if all(met for *_, met in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
