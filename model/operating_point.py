"""Operating-point runs that feed the model"""

import pathlib
import re
import subprocess
import sys

from measure.table import MeasureError
from model import netlist

MOS_VALUES = ["vds", "vdsat", "id", "gm", "gds", "gmbs", "cgso", "cgdo", "cgbo", "capbd", "capbs"] + [
    f"c{x}{y}" for x in "gdsb" for y in "gdsb"]
PRINTED = re.compile(r"^(@\S+\[\w+\]|v\(\S+\))\s*=\s*(\S+)\s*$", re.M)
# The bias cell's devices are found by their flat nets, since an extracted cell renumbers them
BIAS_CORE = "xbias_ncore"
BIAS_NODE = "xbias_nres"
ERRORS = re.compile(r"^(error|.*\berror:|.*singular matrix|.*simulation\(s\) aborted|"
                    r".*timestep too small)", re.I | re.M)
TIMEOUT = 600
LEVELS = ["v(in)", "v(out)"]


def progress(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def only(found, what):
    if len(found) != 1:
        raise MeasureError(f"{len(found)} devices look like the {what}, one expected")
    return found[0]


def bias_vector(elements):
    """The drain current of the bias core's reference diode (gate and drain on ncore)."""
    found = [element for element in elements if element.kind == "mos"
             and element.flat[:3] == (BIAS_CORE, BIAS_CORE, "vss")]
    return f"{netlist.ngspice_name(only(found, 'bias reference device'))}[id]"


def bias_resistor(elements):
    """The bias resistor (nres to vss), its node voltage and its body current.

    It carries a dc current, which gives the body's temperature factor.
    """
    found = [element for element in elements if element.kind == "res"
             and set(element.flat[:2]) == {BIAS_NODE, "vss"}]
    element = only(found, "bias resistor")
    node = element.nodes[element.flat.index(BIAS_NODE)]
    return element, f"v({node})", f"@r.{netlist.ngspice_name(element)}.rbody[i]"


def vectors(elements):
    """The @-vectors that give each element's small-signal values."""
    _, voltage, current = bias_resistor(elements)
    names = [bias_vector(elements), voltage, current] + LEVELS
    for element in elements:
        prefix = netlist.ngspice_name(element) if element.kind != "cap" else None
        if element.kind == "mos":
            names += [f"{prefix}[{value}]" for value in MOS_VALUES]
        elif element.kind == "mim":
            names.append(f"{prefix}[capacitance]")
        elif element.kind == "res":
            names += [f"@r.{prefix}.rhead[resistance]", f"@r.{prefix}.rbody[resistance]",
                      f"@c.{prefix}.xc0.c0[capacitance]", f"@c.{prefix}.xc1.c0[capacitance]"]
    return names


def run_ngspice(deck, folder, name):
    """Run a deck in the folder; its log, or a MeasureError on any failure."""
    folder = pathlib.Path(folder)
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(deck)
    progress(f"running ngspice on {path}")
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                                text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{path}: ngspice ran past {TIMEOUT} s") from None
    except OSError as error:
        raise MeasureError(f"cannot start ngspice ({error})") from None
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise MeasureError(f"{path}: ngspice exited with {result.returncode}, see {log}")
    failure = ERRORS.search(text)
    if failure:
        raise MeasureError(f"{path}: {failure.group(0).strip()} (see {log})")
    return text


def read_printed(text, names):
    """Values of printed @-vectors; every name asked for must be there."""
    values = {}
    for name, value in PRINTED.findall(text):
        try:
            values[name.lower()] = float(value)
        except ValueError:
            raise MeasureError(f"printed value of {name} is not a number ({value})") from None
    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise MeasureError(f"{len(missing)} values were not printed, first {missing[0]}")
    return {name: values[name.lower()] for name in names}


def body_factor(elements, printed):
    """Temperature factor of the res_high_po body, from the bias resistor's dc drop.

    ngspice reports a resistor's value at the model's own temperature, so the
    body's tc1 and tc2 are read back from R(T) = V / I of a resistor that carries
    current. The heads have no temperature coefficient.
    """
    element, voltage, current = bias_resistor(elements)
    prefix = f"@r.{netlist.ngspice_name(element)}"
    if abs(printed[current]) < 1e-9:
        raise MeasureError(f"bias resistor carries {printed[current]:g} A, too little to measure")
    head = printed[f"{prefix}.rhead[resistance]"]
    body = printed[f"{prefix}.rbody[resistance]"]
    factor = (abs(printed[voltage] / printed[current]) - head) / body
    if not 0.5 < factor < 1.5:
        raise MeasureError(f"resistor temperature factor {factor:.3f} is out of range")
    return factor


def element_values(elements, printed):
    """Small-signal values of each element, from the printed vectors."""
    factor = body_factor(elements, printed)
    result = {}
    for element in elements:
        if element.kind == "cap":
            continue
        prefix = netlist.ngspice_name(element)
        if element.kind == "mos":
            result[element.path] = {value: printed[f"{prefix}[{value}]"] for value in MOS_VALUES}
        elif element.kind == "mim":
            result[element.path] = {"c": printed[f"{prefix}[capacitance]"]}
        elif element.kind == "res":
            result[element.path] = {
                "r": printed[f"@r.{prefix}.rhead[resistance]"]
                + factor * printed[f"@r.{prefix}.rbody[resistance]"],
                "c0": printed[f"@c.{prefix}.xc0.c0[capacitance]"],
                "c1": printed[f"@c.{prefix}.xc1.c0[capacitance]"]}
    return result


def deck_text(title, header, netlists, bench, control):
    """A deck from the kit header, the cells and top levels, and a bench."""
    lines = [f"* {title}"] + [f".include {pathlib.Path(path).resolve()}" for path in [header, *netlists]]
    lines += bench
    lines += [".control", "set num_threads=1"] + control + [".endc", ".end", ""]
    return "\n".join(lines)

