"""Probed nets of a run against its netlists"""

import dataclasses
import pathlib
import re

from measure.table import MeasureError, read_text, spice_lines

DECK = "run.sp"
CELLS = "cells.spice"
# A path into a subcircuit instance (x1.xbias.start), and a source inside one (i(v.x1.xcore.vbreak))
NET = re.compile(r"(?<![\w.@#])(x\w*(?:\.\w+)+)", re.I)
SOURCE = re.compile(r"\bi\(\s*v\.(x\w*(?:\.\w+)+)\s*\)", re.I)
# Node counts of the elements that are not subcircuit instances
NODE_COUNTS = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "b": 2, "f": 2, "h": 2,
               "e": 4, "g": 4, "m": 4, "j": 3, "q": 3}
CONTROLLED = ("value", "vol", "cur", "poly", "table", "laplace")


@dataclasses.dataclass
class Cell:
    """One subcircuit: its instances by name, its nets and its element names."""
    name: str
    source: str
    ports: list
    instances: dict = dataclasses.field(default_factory=dict)
    nets: set = dataclasses.field(default_factory=set)
    elements: set = dataclasses.field(default_factory=set)


@dataclasses.dataclass
class Netlist:
    cells: dict
    top: dict
    probe_lines: list


def element_nodes(fields):
    """The nets of one element line, and the subcircuit it instantiates (or None)."""
    name = fields[0]
    words = [field for field in fields[1:] if "=" not in field]
    if name[0] == "x":
        if not words:
            raise MeasureError(f"instance {name} names no subcircuit")
        return words[:-1], words[-1]
    if name[0] == "a":
        return [word.strip("[]%") for word in words[:-1] if word.strip("[]")], None
    count = NODE_COUNTS.get(name[0], 2)
    if name[0] in "eg" and any(word.startswith(CONTROLLED) for word in words[2:4]):
        count = 2
    return words[:count], None


def read_netlist(texts):
    """Subcircuits and top-level instances of (source, text) pairs; the first definition of a name wins."""
    cells, top, probe_lines = {}, {}, []
    for source, text in texts:
        current, control = None, False
        for line in spice_lines(text, source):
            fields = line.split()
            keyword = fields[0]
            if keyword == ".control":
                control = True
                continue
            if keyword == ".endc":
                control = False
                continue
            if control:
                probe_lines.append(line)
                continue
            if keyword == ".subckt":
                if current is not None:
                    raise MeasureError(f"{source}: .subckt {fields[1]} opens inside {current.name}")
                if len(fields) < 2:
                    raise MeasureError(f"{source}: .subckt with no name")
                ports = [field for field in fields[2:] if "=" not in field and field != "params:"]
                current = Cell(fields[1], source, ports, nets=set(ports))
            elif keyword == ".ends":
                if current is None:
                    raise MeasureError(f"{source}: .ends with no .subckt")
                cells.setdefault(current.name, current)
                current = None
            elif keyword.startswith("."):
                # Initial conditions and saves outside .control probe nets too
                if current is None and keyword not in (".include", ".inc", ".lib"):
                    probe_lines.append(line)
            elif current is not None:
                nodes, model = element_nodes(fields)
                current.nets.update(nodes)
                current.elements.add(keyword)
                if model:
                    current.instances[keyword] = model
            else:
                nodes, model = element_nodes(fields)
                if model:
                    top[keyword] = model
                probe_lines.append(line)
        if current is not None:
            raise MeasureError(f"{source}: .subckt {current.name} has no .ends")
    return Netlist(cells, top, probe_lines)


def probed(netlist):
    """(kind, path) of every net and source that the deck reaches into an instance for."""
    found = []
    for line in netlist.probe_lines:
        for path in SOURCE.findall(line):
            found.append(("source", path))
        for path in NET.findall(SOURCE.sub(" ", line)):
            if path.split(".", 1)[0] in netlist.top:
                found.append(("net", path))
    return list(dict.fromkeys(found))


def absence(netlist, kind, path):
    """Why the path names nothing in the netlists, or None when it does."""
    first, *middle, last = path.split(".")
    model = netlist.top.get(first)
    walked = first
    for name in [None, *middle]:
        if name is not None:
            model = cell.instances.get(name)
            if model is None:
                return f"{cell.name} ({cell.source}) has no instance {name}"
            walked += "." + name
        cell = netlist.cells.get(model)
        if cell is None:
            return f"{walked} is a {model}, whose netlist is not in the run"
    if kind == "source" and last not in cell.elements:
        return f"{cell.name} ({cell.source}) has no element {last}"
    if kind == "net" and last not in cell.nets:
        return f"{cell.name} ({cell.source}) has no net {last}"
    return None


def check(texts):
    """The probed paths of a deck, each shown present in the netlists; a MeasureError names the first absent."""
    netlist = read_netlist(texts)
    if not netlist.cells:
        raise MeasureError("no subcircuit in the run's netlists")
    paths = probed(netlist)
    for kind, path in paths:
        reason = absence(netlist, kind, path)
        if reason:
            shown = f"i(v.{path})" if kind == "source" else path
            raise MeasureError(f"probed {kind} {shown} is absent from the netlist: {reason}")
    return paths


def check_run(folder):
    """Check the probes of a signoff run folder, whose deck includes its cells.spice."""
    folder = pathlib.Path(folder)
    deck = read_text(folder / DECK)
    if not re.search(rf"(?im)^\.include\s+['\"]?{re.escape(CELLS)}['\"]?\s*$", deck):
        raise MeasureError(f"{folder / DECK} does not include {CELLS}")
    # ngspice keeps a subcircuit's first definition, and the deck reads cells.spice first
    return check([(CELLS, read_text(folder / CELLS)), (DECK, deck)])
