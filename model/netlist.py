"""Flat element list of the TIA netlist"""

import dataclasses
import re

from measure.table import MeasureError, read_text, spice_lines, spice_number


MOSFETS = {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__pfet_01v8": "p"}
RESISTOR = re.compile(r"^sky130_fd_pr__res_high_po(?:_(\d+)p(\d+))?$")
MIM = "sky130_fd_pr__cap_mim_m3_1"
GROUNDS = {"0", "gnd"}


@dataclasses.dataclass
class Element:
    """One kit device, capacitor or source of the flattened circuit."""
    kind: str
    path: str
    nodes: tuple
    model: str = ""
    value: float = 0.0
    params: dict = dataclasses.field(default_factory=dict)
    local: tuple = ()
    flat: tuple = ()


@dataclasses.dataclass
class Subcircuit:
    name: str
    ports: list
    lines: list


def read_subcircuits(text, source="netlist"):
    """Every .subckt of a netlist text, by name."""
    subcircuits = {}
    current = None
    for line in spice_lines(text):
        fields = line.split()
        if fields[0] == ".subckt":
            if current is not None:
                raise MeasureError(f"{source}: .subckt {fields[1]} opens inside {current.name}")
            ports = [field for field in fields[2:] if "=" not in field]
            current = Subcircuit(fields[1], ports, [])
        elif fields[0] == ".ends":
            if current is None:
                raise MeasureError(f"{source}: .ends with no .subckt")
            subcircuits[current.name] = current
            current = None
        elif current is not None:
            current.lines.append(line)
    if current is not None:
        raise MeasureError(f"{source}: .subckt {current.name} has no .ends")
    return subcircuits


def read_files(*paths):
    """Subcircuits of several files; a name defined twice is an error."""
    subcircuits = {}
    for path in paths:
        for name, subcircuit in read_subcircuits(read_text(path), str(path)).items():
            if name in subcircuits:
                raise MeasureError(f"{path}: subcircuit {name} is defined twice")
            subcircuits[name] = subcircuit
    return subcircuits


def instance_parameters(fields):
    params = {}
    for field in fields:
        key, _, value = field.partition("=")
        params[key] = value
    return params


def flatten(subcircuits, lines, prefix="", mapping=None, flat_prefix="", flat_mapping=None):
    """Kit devices, capacitors and sources below a list of netlist lines.

    Nodes are named by their hierarchical path (x1.xcore.o1); ground is 0. Each element
    also keeps its nets as a flat extraction of the lines' own level names them
    (xcore_o1), the same whether the level below is hierarchical or already flat.
    """
    mapping = mapping or {}
    flat_mapping = flat_mapping or {}

    def node(name):
        if name in GROUNDS:
            return "0"
        return mapping.get(name, prefix + name)

    def flat(names):
        return tuple("0" if name in GROUNDS else flat_mapping.get(name, flat_prefix + name) for name in names)

    elements = []
    for line in lines:
        fields = line.split()
        name = fields[0]
        path = prefix + name
        letter = name[0]
        if letter == "x":
            words = [field for field in fields[1:] if "=" not in field]
            params = instance_parameters(field for field in fields[1:] if "=" in field)
            if not words:
                raise MeasureError(f"instance {path} names no subcircuit")
            model, local = words[-1], tuple(words[:-1])
            nets = [node(net) for net in local]
            if model in subcircuits:
                child = subcircuits[model]
                if len(nets) != len(child.ports):
                    raise MeasureError(
                        f"instance {path} has {len(nets)} nets, {model} has {len(child.ports)} ports")
                if params:
                    raise MeasureError(f"instance {path} passes parameters to {model}")
                elements += flatten(subcircuits, child.lines, path + ".", dict(zip(child.ports, nets)),
                                    f"{flat_prefix}{name}_", dict(zip(child.ports, flat(local))))
            elif model in MOSFETS:
                if len(nets) != 4:
                    raise MeasureError(f"transistor {path} needs four nets")
                elements.append(Element("mos", path, tuple(nets), model, 0.0, params, local, flat(local)))
            elif RESISTOR.match(model):
                if len(nets) != 3:
                    raise MeasureError(f"resistor {path} needs three nets")
                elements.append(Element("res", path, tuple(nets), model, 0.0, params, local, flat(local)))
            elif model == MIM:
                if len(nets) != 2:
                    raise MeasureError(f"capacitor {path} needs two nets")
                elements.append(Element("mim", path, tuple(nets), model, 0.0, params, local, flat(local)))
            else:
                raise MeasureError(f"instance {path}: unknown subcircuit {model}")
        elif letter == "c":
            if len(fields) != 4:
                raise MeasureError(f"capacitor {path} needs two nets and a value")
            local = tuple(fields[1:3])
            elements.append(Element("cap", path, (node(fields[1]), node(fields[2])), "",
                                    spice_number(fields[3]), {}, local, flat(local)))
        elif letter in "vi":
            local = tuple(fields[1:3])
            elements.append(Element("source", path, (node(fields[1]), node(fields[2])), local=local,
                                    flat=flat(local)))
        else:
            raise MeasureError(f"element {path}: kind '{letter}' is not modelled")
    return elements


def ngspice_name(element):
    """The @-vector prefix of an element's own kit primitive."""
    if element.kind == "mos":
        return f"@m.{element.path}.m{element.model}"
    if element.kind == "mim":
        return f"@c.{element.path}.c1"
    if element.kind == "res":
        # Width-suffixed resistors wrap the generic one as x0
        inner = f"{element.path}.x0" if RESISTOR.match(element.model).group(1) else element.path
        return inner
    raise MeasureError(f"{element.path} has no kit primitive")
