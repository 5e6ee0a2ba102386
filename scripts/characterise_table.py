#!/usr/bin/env python3
"""Supply rejection and overload tables"""
import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from measure import characterise, crossings  # noqa: E402

TOOL = "scripts/characterise_table.py"
COMMAND = "signoff sim benches/characterise.toml supply overload overload_burst"


def main():
    parser = argparse.ArgumentParser(description="Write the datasheet's supply rejection and overload tables.")
    parser.add_argument("run", help="folder of the signoff sim run of make characterise")
    parser.add_argument("--config", default="signoff/tia.toml", help="configuration whose corners are tabulated")
    parser.add_argument("--supply", default="doc/characterise_supply.rst")
    parser.add_argument("--overload", default="doc/characterise_overload.rst")
    args = parser.parse_args()

    corners = list(crossings.corners_of(args.config))
    print(f"characterise: reading {args.run} at {', '.join(corners)}", flush=True)
    try:
        for path, columns in ((args.supply, characterise.SUPPLY_COLUMNS),
                              (args.overload, characterise.OVERLOAD_COLUMNS)):
            text = characterise.table_text(args.run, corners, columns, COMMAND, TOOL)
            pathlib.Path(path).write_text(text)
            print(f"characterise: wrote {path}", flush=True)
    except crossings.MeasureError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
