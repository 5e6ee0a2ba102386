#!/usr/bin/env python3
"""TIA macro with its input joined"""
import pathlib
import sys

import klayout.db as db

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import mos  # noqa: E402
import tech  # noqa: E402
from tia_open import Leaf  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCE = ROOT / "build" / "gds" / "tia_open.gds"
OUT = ROOT / "build" / "gds" / "tia.gds"

# Strap below the macro's bottom edge (um)
STRAP = 1.0
OVERLAP = 0.1


def draw(layout, top):
    if not SOURCE.exists():
        raise SystemExit(f"tia: {SOURCE} is missing, draw tia_open first")
    layout.read(str(SOURCE))
    macro = Leaf(top, layout.cell("tia_open"), db.DTrans())

    # Join fb and inn with one strap on the bottom edge
    fb, inn = macro.pin("fb"), macro.pin("inn")
    edge = macro.box.bottom
    low, high = min(fb.left, inn.left), max(fb.right, inn.right)
    strap = mos.rect(top, tech.MET4, low, edge - STRAP, high, edge + OVERLAP)

    # Label the ports on metal of the top cell, over the macro's own pins
    # in is labelled between the two stubs, where only the strap lies, so the abstract's pin is the strap.
    between = (min(fb.right, inn.right), strap[1], max(fb.left, inn.left), edge)
    ports = [("in", tech.MET4, between)]
    for net in ("out", "en", "vdd", "vss"):
        layer, box = macro.layers[net], macro.pin(net)
        ports.append((net, layer, mos.rect(top, layer, box.left, box.bottom, box.right, box.top)))

    # Carry the vss rail down to the strap's edge, so that its pin reaches the boundary
    vss = macro.pin("vss")
    mos.rect(top, macro.layers["vss"], vss.left, edge - STRAP, vss.right, vss.bottom + OVERLAP)
    for net, layer, box in ports:
        mos.label(top, net, layer, box)
    return top.dbbox()


def main():
    layout = db.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell("tia")
    print("tia: joining fb and inn", flush=True)
    box = draw(layout, top)
    print(f"tia: {box.width():.2f} by {box.height():.2f} um", flush=True)
    layout.write(str(OUT))
    print(f"tia: wrote {OUT}", flush=True)


if __name__ == "__main__":
    main()
