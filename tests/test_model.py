"""Small-signal model tests"""

import math

import numpy as np
import pytest

from measure.table import MeasureError
from model import netlist, sweep, tia
from model import operating_point as op
from model.bench import bandwidth_error_pct
from model.smallsignal import Network, add_transistor

TWO_PI = 2 * math.pi


def hertz(root):
    return abs(root) / TWO_PI


def rc_node(resistance, capacitance):
    network = Network()
    network.conductance("a", "0", 1 / resistance)
    network.capacitance("a", "0", capacitance)
    return network


# One pole

@pytest.mark.parametrize("capacitance", [1e-12, 2e-12])
def test_one_pole_root(capacitance):
    print(f"R 1 kohm, C {capacitance * 1e12:g} pF")
    poles = rc_node(1e3, capacitance).natural_frequencies()
    assert len(poles) == 1
    assert poles[0].real == pytest.approx(-1 / (1e3 * capacitance), rel=1e-9)
    assert poles[0].imag == pytest.approx(0.0, abs=1e-3)


def test_one_pole_halved_bandwidth_is_caught():
    nominal = hertz(rc_node(1e3, 1e-12).natural_frequencies()[0])
    halved = hertz(rc_node(1e3, 2e-12).natural_frequencies()[0])
    assert halved == pytest.approx(nominal / 2, rel=1e-9)
    assert bandwidth_error_pct(halved, nominal) == pytest.approx(50.0, rel=1e-9)


def test_one_pole_response():
    network = rc_node(1e3, 1e-12)
    corner = 1 / (TWO_PI * 1e3 * 1e-12)
    response = network.solve([corner / 100, corner], currents={"a": 1.0})["a"]
    assert abs(response[0]) == pytest.approx(1e3, rel=1e-3)
    assert abs(response[1]) == pytest.approx(1e3 / math.sqrt(2), rel=1e-9)
    assert np.degrees(np.angle(response[1])) == pytest.approx(-45.0, abs=1e-6)


# Two poles and a zero

def two_stage(gm=1e-3):
    """Node a drives an inverting transconductor into node b."""
    network = Network()
    network.conductance("a", "0", 1e-3)
    network.capacitance("a", "0", 1e-12)
    network.transconductance("b", "0", "a", "0", gm)
    network.conductance("b", "0", 1e-4)
    network.capacitance("b", "0", 4e-12)
    return network


def test_two_pole_roots():
    poles = sorted(two_stage().natural_frequencies(), key=abs)
    assert poles[0].real == pytest.approx(-1e-4 / 4e-12, rel=1e-9)
    assert poles[1].real == pytest.approx(-1e-3 / 1e-12, rel=1e-9)


def test_transconductance_sign_and_gain():
    response = two_stage().solve([1.0], currents={"a": 1.0})
    gain = response["b"][0] / response["a"][0]
    assert gain.real == pytest.approx(-1e-3 / 1e-4, rel=1e-6)


def test_series_branch_zero():
    # Z = (1 + s Rz Cz) / (G (1 + s Rz Cz) + s Cz)
    network = Network()
    network.conductance("a", "0", 1e-3)
    network.conductance("a", "m", 1e-2)
    network.capacitance("m", "0", 1e-12)
    zeros = network.transmission_zeros("a", "a")
    poles = network.natural_frequencies()
    assert len(zeros) == 1
    assert zeros[0].real == pytest.approx(-1 / (100 * 1e-12), rel=1e-9)
    assert poles[0].real == pytest.approx(-1e-3 / (1e-12 * (1 + 1e-3 * 100)), rel=1e-9)


def test_state_space_matches_and_folds_static_nodes():
    # Node m has no capacitance, so it is folded away
    network = Network()
    network.conductance("a", "m", 1e-3)
    network.conductance("m", "0", 1e-3)
    network.capacitance("a", "0", 1e-12)
    system = network.state_space("a", "a")
    assert system.nstates == 1
    assert system.poles()[0].real == pytest.approx(-0.5e-3 / 1e-12, rel=1e-9)
    with pytest.raises(MeasureError, match="no capacitance"):
        network.state_space("a", "m")


def test_voltage_source_branch_current():
    # 1 V across 1 kohm draws 1 mA into the positive terminal from the circuit
    network = Network()
    network.conductance("a", "0", 1e-3)
    network.voltage_source("a", "0", "v1")
    solution = network.solve([1.0], voltages={"v1": 1.0})
    assert solution["a"][0].real == pytest.approx(1.0)
    assert solution["i(v1)"][0].real == pytest.approx(-1e-3)


# Transistor stamps

def device(vds):
    values = {name: 0.0 for name in ["cgso", "cgdo", "cgbo", "capbd", "capbs", "gmbs"]}
    values.update({f"c{x}{y}": 0.0 for x in "gdsb" for y in "gdsb"})
    values.update({"vds": vds, "gm": 2e-3, "gds": 1e-4})
    return values


@pytest.mark.parametrize("vds, output", [(0.5, "d"), (-0.5, "s")])
def test_transistor_current_leaves_effective_drain(vds, output):
    print(f"vds {vds} V, output on instance terminal {output}")
    network = Network()
    add_transistor(network, ("d", "g", "s", "0"), device(vds))
    other = "s" if output == "d" else "d"
    network.conductance(other, "0", 1.0)
    network.conductance(output, "0", 1e-3)
    network.voltage_source("g", "0", "vg")
    solution = network.solve([1.0], voltages={"vg": 1.0})
    gain = solution[output][0].real
    assert gain == pytest.approx(-2e-3 / (1e-3 + 1e-4), rel=1e-2)


def test_transistor_charge_matrix():
    values = device(0.5)
    values.update({"cgg": 2e-15, "cgs": -2e-15, "csg": -2e-15, "css": 2e-15})
    network = Network()
    add_transistor(network, ("d", "g", "s", "0"), values)
    _, c_matrix = network.matrices()
    gate, source = network.index["g"], network.index["s"]
    assert c_matrix[gate, gate] == pytest.approx(2e-15)
    assert c_matrix[gate, source] == pytest.approx(-2e-15)


@pytest.mark.parametrize("vds, expected", [(0.5, 2 / 3 * 2.1e-3), (0.0, 2.1e-3)])
def test_channel_noise_factor(vds, expected):
    values = device(vds)
    values["vdsat"] = 0.2
    assert tia.channel_factor(values) == pytest.approx(expected, rel=1e-9)


# Bandwidth error

@pytest.mark.parametrize("modelled, measured, expected", [(100, 200, 50.0), (200, 100, 100.0),
                                                          (230, 200, 15.0), (170, 200, 15.0)])
def test_bandwidth_error_both_orders(modelled, measured, expected):
    assert bandwidth_error_pct(modelled, measured) == pytest.approx(expected, rel=1e-9)


def test_bandwidth_error_needs_positive_values():
    with pytest.raises(MeasureError):
        bandwidth_error_pct(100, 0)


# Netlist reading

NETLIST = """* cells
.subckt inner a b vss
xm a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
c1 a vss 2f $ wire
.ends inner
.subckt outer p q vss
xi p n vss inner
xr n q vss sky130_fd_pr__res_high_po_1p41
+ l=10
.ends outer
"""


def test_flatten_names_nodes_by_path():
    subcircuits = netlist.read_subcircuits(NETLIST)
    items = netlist.flatten(subcircuits, ["x1 in out 0 outer"])
    kinds = {item.path: (item.kind, item.nodes) for item in items}
    assert kinds["x1.xi.xm"] == ("mos", ("in", "x1.n", "0", "0"))
    assert kinds["x1.xi.c1"] == ("cap", ("in", "0"))
    assert kinds["x1.xr"] == ("res", ("x1.n", "out", "0"))
    assert netlist.ngspice_name(items[0]) == "@m.x1.xi.xm.msky130_fd_pr__nfet_01v8"


@pytest.mark.parametrize("text, message", [
    (".subckt a x\nq1 x y z npn\n.ends a\n", "not modelled"),
    (".subckt a x\nx1 x y unknown_cell\n.ends a\n", "unknown subcircuit"),
    (".subckt a x\n", "no .ends"),
    ("+ l=1\n", "continuation"),
])
def test_garbled_netlists_fail(text, message):
    with pytest.raises(MeasureError, match=message):
        subcircuits = netlist.read_subcircuits(text)
        netlist.flatten(subcircuits, ["x1 n a"])


def test_port_count_mismatch_fails():
    subcircuits = netlist.read_subcircuits(NETLIST)
    with pytest.raises(MeasureError, match="ports"):
        netlist.flatten(subcircuits, ["x1 in out outer"])


# Operating-point reading

def test_read_printed_values_and_missing():
    text = "@m.x1.m1[gm] = 1.5e-03\nv(x1.n) = 0.25\n"
    values = op.read_printed(text, ["@m.x1.m1[gm]", "v(x1.n)"])
    assert values["@m.x1.m1[gm]"] == pytest.approx(1.5e-3)
    assert values["v(x1.n)"] == pytest.approx(0.25)
    with pytest.raises(MeasureError, match="not printed"):
        op.read_printed(text, ["@m.x1.m1[gds]"])
    with pytest.raises(MeasureError, match="not a number"):
        op.read_printed("@m.x1.m1[gm] = 1.5e-0x\n", ["@m.x1.m1[gm]"])


BIAS = op.BIAS_CELL


def bias_resistor(path=BIAS + "x7", model="sky130_fd_pr__res_high_po"):
    return netlist.Element("res", path, (BIAS + "nres", "0", "0"), model)


def body_probe(voltage, current):
    items = [bias_resistor()]
    _, node, branch = op.bias_resistor(items)
    prefix = f"@r.{BIAS}x7"
    printed = {node: voltage, branch: current,
               f"{prefix}.rhead[resistance]": 200.0, f"{prefix}.rbody[resistance]": 9800.0}
    return items, printed


def test_bias_devices_found_by_their_nets():
    # Extracted cells renumber devices, so names say nothing
    core = BIAS + "ncore"
    reference = netlist.Element("mos", BIAS + "x3", (core, core, "0", "0"), "sky130_fd_pr__nfet_01v8")
    mirror = netlist.Element("mos", BIAS + "x4", (BIAS + "pbias", core, BIAS + "nres", "0"),
                             "sky130_fd_pr__nfet_01v8")
    filtered = netlist.Element("res", BIAS + "x9", (core, BIAS + "nbias", "0"), "sky130_fd_pr__res_high_po_0p35")
    items = [mirror, reference, filtered, bias_resistor(model="sky130_fd_pr__res_high_po_1p41")]
    assert op.bias_vector(items) == f"@m.{BIAS}x3.msky130_fd_pr__nfet_01v8[id]"
    element, node, branch = op.bias_resistor(items)
    assert element.path == BIAS + "x7"
    assert node == f"v({BIAS}nres)" and branch == f"@r.{BIAS}x7.x0.rbody[i]"

    # None or two of a kind fail
    with pytest.raises(MeasureError, match="0 devices look like the bias reference"):
        op.bias_vector([mirror])
    with pytest.raises(MeasureError, match="2 devices look like the bias resistor"):
        op.bias_resistor(items + [bias_resistor(BIAS + "x8")])


@pytest.mark.parametrize("voltage, factor", [(0.1, 1.0), (0.1049, 1.05)])
def test_body_temperature_factor(voltage, factor):
    # 10 uA through 200 ohm of head and 9.8 kohm of body
    items, printed = body_probe(voltage, 1e-5)
    assert op.body_factor(items, printed) == pytest.approx(factor, rel=1e-9)


def test_body_factor_needs_current_and_a_sane_value():
    with pytest.raises(MeasureError, match="too little"):
        op.body_factor(*body_probe(0.1, 0.0))
    with pytest.raises(MeasureError, match="out of range"):
        op.body_factor(*body_probe(0.3, 1e-5))
    with pytest.raises(MeasureError, match="0 devices look like the bias resistor"):
        op.body_factor([], body_probe(0.1, 1e-5)[1])


def test_ngspice_failures_are_seen():
    assert op.ERRORS.search("doAnalyses: iteration limit reached\nError: op failed\n")
    assert op.ERRORS.search("Warning: singular matrix:  check node x1.n\n")
    assert not op.ERRORS.search("Note: Starting dynamic gmin stepping\nNo. of Data Rows : 1\n")


# Sweep limits

LIMITS = {"zt": ("min", 71), "bw": ("min", 150), "peaking": ("max", 2), "stability": ("min", 45),
          "noise": ("max", 90)}
GOOD = {"zt_dbohm": 73.5, "bw_mhz": 290, "peaking_db": 0.2, "pm_deg": 63, "noise_na": 45}


@pytest.mark.parametrize("change, missed", [({}, []), ({"bw_mhz": 145}, ["bw"]),
                                            ({"peaking_db": 2.1}, ["peaking"]),
                                            ({"zt_dbohm": 70.9, "pm_deg": 44}, ["zt", "stability"])])
def test_sweep_point_misses(change, missed):
    assert sweep.point_misses({**GOOD, **change}, LIMITS) == missed


def test_sweep_point_failure_misses_every_row():
    assert sweep.point_misses({"failure": "no crossover"}, LIMITS) == list(sweep.ROW_FIGURES)


def test_sweep_point_needs_its_figures_and_limits():
    with pytest.raises(MeasureError, match="no noise_na"):
        sweep.point_misses({key: value for key, value in GOOD.items() if key != "noise_na"}, LIMITS)
    with pytest.raises(MeasureError, match="no limit"):
        sweep.point_misses(GOOD, {"zt": ("min", 71)})


def test_state_space_roots_match_the_pencil():
    # Two poles and the series-branch zero, both ways
    network = two_stage()
    network.conductance("b", "m", 1e-2)
    network.capacitance("m", "0", 1e-12)
    system = network.state_space("a", "b")
    assert np.sort_complex(system.poles()) == pytest.approx(network.natural_frequencies(), rel=1e-9)
    assert np.sort_complex(system.zeros()) == pytest.approx(network.transmission_zeros("a", "b"), rel=1e-9)
