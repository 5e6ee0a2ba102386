"""Small-signal and noise model of the TIA"""

import dataclasses

import numpy as np

from measure import loop, noise, response
from measure.table import MeasureError
from model import netlist
from model.smallsignal import Network, add_transistor

BOLTZMANN = 1.380649e-23
CELSIUS = 273.15
LOAD = 150e-15
OPEN_TOP = "tia_open"
SUPPLY = "vdd"
INPUT = "in"
OUTPUT = "out"
PREFIX = "x1."
SWEEP = np.logspace(5, 10, 401)
LOOP_SWEEP = np.logspace(1, np.log10(20e9), 401)

# Roles go by nets, named as a flat extraction of tia_open names them (xcore_o1), because the
# macro renumbers every device. A hierarchical tia_open gets the same names.
CORE_ROLES = {
    ("vref", frozenset({"xcore_dio", "xcore_fbl"})): "input saturated half, inp side",
    ("vref", frozenset({"xcore_fbl", "xcore_tail"})): "input triode half, inp side",
    ("inn", frozenset({"xcore_o1", "xcore_fbr"})): "input saturated half, inn side",
    ("inn", frozenset({"xcore_fbr", "xcore_tail"})): "input triode half, inn side",
    ("nbias", frozenset({"xcore_tail", "vss"})): "stage-1 tail",
    ("xcore_dio", frozenset({"xcore_dio", "vdd"})): "mirror diode",
    ("xcore_dio", frozenset({"xcore_o1", "vdd"})): "mirror output",
    ("xcore_o1", frozenset({"xcore_o2", "vdd"})): "stage-2 driver",
    ("nbias", frozenset({"xcore_o2", "vss"})): "stage-2 sink",
    ("xcore_o2", frozenset({"cout", "vss"})): "stage-3 driver",
    ("pbias", frozenset({"cout", "vdd"})): "stage-3 source",
}
CORE_PASSIVES = {
    ("res", frozenset({"xcore_cm2", "xcore_fbr"})): "Rc2",
    ("res", frozenset({"xcore_cm1", "xcore_fbl"})): "Rc1",
    ("res", frozenset({"cout", "fb"})): "Rf",
    ("mim", frozenset({"xcore_o2", "xcore_cm2"})): "Cc2",
    ("mim", frozenset({"cout", "xcore_cm1"})): "Cc1",
    ("mim", frozenset({"fb", "cout"})): "Cf",
}
# Devices of the other leaves whose every net is a net between blocks
TOP_ROLES = {
    ("pbias", frozenset({"pbias", "vdd"})): "bias pbias diode",
    ("pd", frozenset({"nbias", "vss"})): "bias nbias clamp",
    ("en", frozenset({"pd", "vss"})): "bias pd inverter",
    ("en", frozenset({"pd", "vdd"})): "bias pd inverter",
    ("ready", frozenset({"hold", "vss"})): "bias hold inverter",
    ("ready", frozenset({"hold", "vdd"})): "bias hold inverter",
    ("hold", frozenset({"out", "vss"})): "follower output hold",
    ("pd", frozenset({"cout", "vss"})): "follower input hold",
    ("mim", frozenset({"nbias", "vss"})): "bias filter capacitor",
    ("mim", frozenset({"vref", "vss"})): "reference filter capacitor",
}
BLOCK_NAMES = {"xbias": "bias", "xref": "reference", "xbuffer": "follower", "xcore": "core"}
OUTER = "top"
# Nets that tia_open itself names; Magic names a flat macro's other nets by place (net_35_955_87_78)
TOP_NETS = {"fb", "inn", "out", "en", "vdd", "vss", "0", "nbias", "pbias", "ready", "hold", "pd", "vref",
            "cout"}


@dataclasses.dataclass
class Setting:
    """Bench conditions of one model evaluation."""
    temperature: float
    photodiode: float = 200e-15
    load: float = LOAD


def prefix(net):
    """The leaf instance that a flat net name starts with, or None."""
    first = net.split("_", 1)[0]
    return first if first in BLOCK_NAMES and "_" in net else None


def block(nets):
    """The leaf that the nets lie in, by their flat prefix; OUTER for none or several."""
    found = {BLOCK_NAMES[prefix(net)] for net in nets if prefix(net)}
    return found.pop() if len(found) == 1 else OUTER


def name_unnamed_nets(items):
    """Prefix each net that a flat macro names by place with the one leaf whose devices reach it.

    Inside a hierarchical tia_open such a net already carries its leaf's prefix
    (xbias_net_32_78_31_03), so both forms then name it alike. A net is named from the
    devices on it, never from wiring capacitors, and one that devices of two leaves
    reach keeps its place name.
    """
    unnamed = {net for item in items for net in item.flat if not prefix(net) and net not in TOP_NETS}
    devices = {net: [item for item in items if item.kind != "cap" and net in item.flat] for net in unnamed}
    found = {}

    # Spread the prefixes along chains of unnamed nets, such as resistor segments
    for _ in range(len(unnamed)):
        grown = False
        for net in sorted(unnamed - found.keys()):
            leaves = {prefix(other) or found.get(other) for item in devices[net] for other in item.flat} - {None}
            if len(leaves) == 1:
                found[net] = leaves.pop()
                grown = True
        if not grown:
            break
    return [dataclasses.replace(item, flat=tuple(f"{found[net]}_{net}" if net in found else net
                                                 for net in item.flat)) for item in items]


def flat_name(element):
    """The element's name inside tia_open as a flat extraction would write it."""
    if not element.path.startswith(PREFIX):
        raise MeasureError(f"{element.path} is not below {PREFIX}")
    return element.path[len(PREFIX):].replace(".", "_")


def role(element):
    """A readable name for the element's part in the circuit, from its nets."""
    nets = list(element.flat)
    if not nets:
        raise MeasureError(f"{element.path} has no nets")
    where = block(nets)
    if element.kind == "mos":
        drain, gate, source, _ = nets
        if drain == source:
            return "dummy" if where == OUTER else f"{where} dummy"
        name = CORE_ROLES.get((gate, frozenset({drain, source}))) or TOP_ROLES.get((gate, frozenset({drain, source})))
        if name:
            return name
    elif element.kind in ("res", "mim"):
        name = CORE_PASSIVES.get((element.kind, frozenset(nets[:2]))) or TOP_ROLES.get(
            (element.kind, frozenset(nets[:2])))
        if name:
            return name
    elif element.kind == "cap":
        return f"{where} wiring"

    # Name a device between blocks by its whole flat path, which is unique
    if where == OUTER:
        return f"{OUTER} {flat_name(element)}"
    return f"{where} {element.path.rsplit('.', 1)[-1]}"


def elements(subcircuits, feedback, amplifier):
    """Every element of tia_open, its feedback and amplifier inputs on the given nodes."""
    if OPEN_TOP not in subcircuits:
        raise MeasureError(f"no subcircuit {OPEN_TOP} among the cells")
    top = subcircuits[OPEN_TOP]
    # Tie en to the supply, as every bench of the specification does
    mapping = dict(zip(top.ports, [feedback, amplifier, OUTPUT, SUPPLY, SUPPLY, "0"]))
    return name_unnamed_nets(netlist.flatten(subcircuits, top.lines, PREFIX, mapping))


def stamp(network, items, values, scale=None):
    """Add every element; scale maps an element's role to a factor on all it stamps."""
    for element in items:
        factor = (scale or {}).get(role(element), 1.0)
        if element.kind == "mos":
            device = {key: value * factor for key, value in values[element.path].items()}
            device["vds"] = values[element.path]["vds"]
            add_transistor(network, element.nodes, device)
        elif element.kind == "res":
            device = values[element.path]
            first, second, body = element.nodes
            network.conductance(first, second, factor / device["r"])
            network.capacitance(first, body, device["c0"])
            network.capacitance(second, body, device["c1"])
        elif element.kind == "mim":
            network.capacitance(*element.nodes, factor * values[element.path]["c"])
        elif element.kind == "cap":
            network.capacitance(*element.nodes, factor * element.value)
        else:
            raise MeasureError(f"{element.path}: a {element.kind} is not modelled")


class Model:
    """The TIA as linear equations from one operating point."""

    def __init__(self, subcircuits, values, setting):
        self.setting = setting
        self.values = values
        self.closed_items = elements(subcircuits, INPUT, INPUT)
        self.open_items = elements(subcircuits, "fb", "inn")
        missing = [item.path for item in self.closed_items
                   if item.kind != "cap" and item.path not in values]
        if missing:
            raise MeasureError(f"no operating point for {len(missing)} elements, first {missing[0]}")

    def closed_loop(self, scale=None):
        """Photodiode current in, buffer output out."""
        network = Network(ground=("0", SUPPLY))
        network.node(INPUT)
        network.node(OUTPUT)
        stamp(network, self.closed_items, self.values, scale)
        network.capacitance(INPUT, "0", self.setting.photodiode)
        network.capacitance(OUTPUT, "0", self.setting.load)
        return network

    def broken_loop(self):
        """The loop broken between fb and inn by a series source, as in the loop bench."""
        network = Network(ground=("0", SUPPLY))
        stamp(network, self.open_items, self.values)
        network.capacitance("inn", "0", self.setting.photodiode)
        network.capacitance(OUTPUT, "0", self.setting.load)
        network.voltage_source("inn", "fb", "vinj")
        return network

    def amplifier(self, scale=None, grounded=False):
        """The amplifier from inn to cout, with fb loaded only by the feedback network.

        inn is driven by a source, or grounded for the natural frequencies.
        """
        network = Network(ground=("0", SUPPLY, "inn") if grounded else ("0", SUPPLY))
        stamp(network, self.open_items, self.values, scale)
        network.capacitance(OUTPUT, "0", self.setting.load)
        if not grounded:
            network.voltage_source("inn", "0", "vin")
        return network

    def transimpedance(self, frequency=SWEEP):
        """Zt(f) in ohm; the photodiode current leaves the input node, as in the ac bench."""
        solution = self.closed_loop().solve(frequency, currents={INPUT: -1.0})
        return solution[OUTPUT]

    def figures(self, frequency=SWEEP):
        zt = self.transimpedance(frequency)
        return response.transimpedance(frequency, zt.real, zt.imag)

    def tian_runs(self, frequency=LOOP_SWEEP):
        """The two injection runs of the loop bench, in its column names."""
        network = self.broken_loop()
        cout = PREFIX + "cout"
        runs = []
        for voltages, currents in (({"vinj": 1.0}, None), (None, {"fb": 1.0})):
            solution = network.solve(frequency, currents=currents, voltages=voltages)
            run = {"frequency": frequency}
            for column, vector in (("vinn", solution["inn"]), ("vfb", solution["fb"]),
                                   ("ivinj", solution["i(vinj)"]), ("vcout", solution[cout])):
                run[f"{column}_re"] = vector.real
                run[f"{column}_im"] = vector.imag
            runs.append(run)
        return runs

    def loop_figures(self):
        """GBW and phase margin as the loop bench reads them.

        A loop not shown stable has no margin; pm_deg is then None and the reason
        is given, while the GBW still stands.
        """
        voltage_run, current_run = self.tian_runs()
        frequency, ratio = loop.return_ratio(voltage_run, current_run)
        figures = {"gbw_hz": loop.open_loop_gbw(voltage_run), "frequency": frequency, "loop": ratio,
                   "pm_deg": None, "no_margin": None}
        try:
            figures["pm_deg"], figures["crossover_hz"] = loop.phase_margin(frequency, ratio)
        except loop.NoMargin as error:
            figures["no_margin"] = str(error)
        return figures

    def closed_loop_roots(self, scale=None):
        """Poles and zeros of Zt, in rad/s, from its state-space form."""
        system = self.closed_loop(scale).state_space(INPUT, OUTPUT)
        return np.sort_complex(system.poles()), np.sort_complex(system.zeros())

    def amplifier_roots(self, scale=None):
        """Poles and zeros of the amplifier gain v(cout) / v(inn), in rad/s."""
        poles = self.amplifier(scale, grounded=True).natural_frequencies()
        zeros = self.amplifier(scale).transmission_zeros("vin", PREFIX + "cout")
        return poles, zeros

    def roles(self):
        return sorted({role(item) for item in self.closed_items})

    def noise_sources(self):
        """White current noise of every device: (role, node a, node b, A^2/Hz)."""
        four_kt = 4 * BOLTZMANN * (self.setting.temperature + CELSIUS)
        sources = []
        for element in self.closed_items:
            if element.kind == "mos":
                device = self.values[element.path]
                drain, _, source, _ = element.nodes
                density = four_kt * channel_factor(device)
                sources.append((role(element), drain, source, density))
            elif element.kind == "res":
                first, second, _ = element.nodes
                sources.append((role(element), first, second, four_kt / self.values[element.path]["r"]))
        return sources

    def output_noise(self, frequency):
        """Output noise density (V^2/Hz) of each role at each frequency."""
        network = self.closed_loop()
        g_matrix, c_matrix = network.matrices()
        output = np.eye(len(g_matrix))[network.index[OUTPUT]]
        sources = self.noise_sources()
        by_role = {name: np.zeros(len(frequency)) for name, *_ in sources}
        for position, f in enumerate(frequency):
            # Solve the adjoint once for every source's transfer to the output
            adjoint = np.linalg.solve((g_matrix + 2j * np.pi * f * c_matrix).T, output)
            for name, a, b, density in sources:
                transfer = node_value(network, adjoint, a) - node_value(network, adjoint, b)
                by_role[name][position] += density * abs(transfer) ** 2
        return by_role

    def input_noise(self, frequency=np.logspace(5, 9, 161)):
        """Integrated input-referred noise (A rms) as the noise bench reads it, and the shares."""
        by_role = self.output_noise(frequency)
        density = sum(by_role.values())
        zt = self.transimpedance(frequency)
        total = noise.input_noise(frequency, np.sqrt(density), frequency, zt.real, zt.imag)
        powers = {name: noise.power_law_integral(frequency, np.maximum(part, 1e-60), *noise.BAND)
                  for name, part in by_role.items()}
        summed = sum(powers.values())
        shares = sorted(((name, power / summed) for name, power in powers.items()),
                        key=lambda item: -item[1])
        return total, shares


def node_value(network, vector, name):
    index = network.index.get(name)
    return 0.0 if index is None else vector[index]


def channel_factor(device):
    """Channel noise over 4kT, in siemens.

    The long-channel form 2/3 gd0 (1 + eta + eta^2) / (1 + eta) with eta = 1 - vds/vdsat,
    and gd0 = gm + gds, runs from gds at vds = 0 to 2/3 gm in saturation.
    """
    conductance = device["gm"] + device["gds"]
    share = abs(device["vds"]) / device["vdsat"] if device["vdsat"] > 0 else 1.0
    eta = max(0.0, 1 - share)
    return 2 / 3 * conductance * (1 + eta + eta ** 2) / (1 + eta)
