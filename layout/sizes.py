"""Device sizes from a cell's SPICE file"""
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure.table import spice_number  # noqa: E402
from model import netlist  # noqa: E402

KINDS = {"mos": None, "res": "res", "mim": "mim"}


def devices(cell, path=None):
    """Every kit device of a cell by instance name.

    A transistor gives its kind (n or p), terminals d, g, s, b, finger width w,
    length l and finger count nf; a resistor or MIM its nets, w and l.
    """
    path = pathlib.Path(path or ROOT / "cells" / f"{cell}.spice")
    subcircuits = netlist.read_files(path)
    if cell not in subcircuits:
        raise ValueError(f"{path} has no subcircuit {cell}")
    found = {}
    for element in netlist.flatten(subcircuits, subcircuits[cell].lines):
        if element.kind == "mos":
            nf = int(spice_number(element.params.get("nf", "1")))
            d, g, s, b = element.local
            found[element.path] = dict(kind=netlist.MOSFETS[element.model], d=d, g=g, s=s, b=b,
                                       w=round(spice_number(element.params["w"]) / nf, 4),
                                       l=spice_number(element.params["l"]), nf=nf)
        elif element.kind in ("res", "mim"):
            found[element.path] = dict(kind=element.kind, nets=element.local,
                                       w=spice_number(element.params["w"]),
                                       l=spice_number(element.params["l"]))
    return found
