"""Small-signal model tests"""

import math
import pathlib

import numpy as np
import pytest

from measure.table import MeasureError
from model import bench, netlist, origins, sweep, tia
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


CASES = pathlib.Path(__file__).resolve().parent / "cases" / "model"
BIAS_NODES = {"hierarchical": "x1.xbias.", "flat": "x1.xbias_"}


def bias_resistor(path="x1.xbias.x7", model="sky130_fd_pr__res_high_po"):
    return netlist.Element("res", path, ("x1.xbias.nres", "0", "0"), model, flat=("xbias_nres", "vss", "vss"))


def body_probe(voltage, current):
    items = [bias_resistor()]
    _, node, branch = op.bias_resistor(items)
    prefix = "@r.x1.xbias.x7"
    printed = {node: voltage, branch: current,
               f"{prefix}.rhead[resistance]": 200.0, f"{prefix}.rbody[resistance]": 9800.0}
    return items, printed


def case_items(form, feedback="in", amplifier="in"):
    subcircuits = netlist.read_files(CASES / f"{form}.spice")
    return tia.elements(subcircuits, feedback, amplifier)


# Both forms of tia_open: the schematic over leaves, and the flat macro with renumbered devices
ROLES = {
    "hierarchical": {
        "xbias.x0": "bias x0", "xbias.x1": "bias x1", "xbias.x2": "bias x2", "xbias.x3": "bias x3",
        "xbias.x4": "bias pbias diode", "xbias.x5": "bias filter capacitor", "xbias.x6": "dummy",
        "xbias.x7": "bias x7", "xbias.x8": "bias x8", "xbias.x9": "bias x9", "xbias.c0": "bias wiring",
        "xcore.x0": "input saturated half, inp side", "xcore.x1": "input saturated half, inn side",
        "xcore.x2": "input triode half, inp side", "xcore.x3": "input triode half, inn side",
        "xcore.x4": "stage-3 source", "xcore.x5": "Rf", "xcore.x6": "Cf", "xcore.x7": "Cc1",
        "xcore.x8": "Rc1", "xcore.c0": "core wiring", "xcore.c1": "top wiring",
        "xbuffer.x0": "follower output hold", "xbuffer.x1": "follower x1", "cw_nbias": "top wiring"},
    "flat": {
        "x0": "follower x0", "x1": "input triode half, inn side", "x2": "bias filter capacitor",
        "x3": "input saturated half, inp side", "x4": "bias pbias diode", "x5": "bias x5", "x6": "Rf",
        "x7": "input saturated half, inn side", "x8": "dummy", "x9": "input triode half, inp side",
        "x10": "bias x10", "x11": "Cf", "x12": "follower output hold", "x13": "bias x13", "x14": "Cc1",
        "x15": "stage-3 source", "x16": "Rc1", "x17": "bias x17", "x18": "bias x18", "x19": "bias x19",
        "x20": "bias x20", "c0": "core wiring", "c1": "top wiring", "c2": "bias wiring", "c3": "top wiring",
        "c4": "top wiring", "c5": "top wiring", "c6": "bias wiring"},
}


@pytest.mark.parametrize("form", sorted(ROLES))
def test_roles_from_flat_nets(form):
    print(f"{form} tia_open")
    items = case_items(form)
    assert {item.path.removeprefix("x1."): tia.role(item) for item in items} == ROLES[form]


def test_both_forms_give_the_same_named_roles():
    named = {}
    for form in ROLES:
        roles = {tia.role(item) for item in case_items(form)}
        named[form] = {role for role in roles if not role.split()[-1].startswith("x")}
    assert named["hierarchical"] == named["flat"]
    assert len(named["flat"]) == 16


@pytest.mark.parametrize("form", sorted(ROLES))
def test_flat_names_of_both_forms(form):
    by_path = {item.path: item for item in case_items(form, "fb", "inn")}
    stage3 = next(item for item in by_path.values() if tia.role(item) == "stage-3 source")
    assert stage3.flat == ("vdd", "pbias", "cout", "vdd")
    assert stage3.nodes == ("vdd", "x1.pbias", "x1.cout", "vdd")
    triode = next(item for item in by_path.values() if tia.role(item) == "input triode half, inp side")
    assert triode.flat == ("xcore_fbl", "vref", "xcore_tail", "vss")
    assert triode.nodes == (f"x1.xcore{'.' if form == 'hierarchical' else '_'}fbl", "x1.vref",
                            f"x1.xcore{'.' if form == 'hierarchical' else '_'}tail", "0")
    rf = next(item for item in by_path.values() if tia.role(item) == "Rf")
    assert rf.nodes == ("x1.cout", "fb", "0")


@pytest.mark.parametrize("form, segments", [("hierarchical", ("xbias.x7", "xbias.x8", "xbias.x9")),
                                            ("flat", ("x19", "x20", "x18"))])
def test_nets_named_by_place_take_their_leaf(form, segments):
    # The flat macro's filter segments join on nets that Magic names by place
    by_path = {item.path: item for item in case_items(form)}
    assert [by_path[f"x1.{path}"].flat for path in segments] == [
        ("xbias_ncore", "xbias_net_1", "vss"), ("xbias_net_1", "xbias_net_2", "vss"), ("xbias_net_2", "nbias", "vss")]


def test_a_net_that_two_leaves_reach_keeps_its_place_name():
    items = [netlist.Element("mos", "x1.x0", ("x1.net_5", "x1.xcore_o1", "0", "0"), "sky130_fd_pr__nfet_01v8",
                             flat=("net_5", "xcore_o1", "vss", "vss")),
             netlist.Element("mos", "x1.x1", ("x1.net_5", "x1.xbias_up", "0", "0"), "sky130_fd_pr__nfet_01v8",
                             flat=("net_5", "xbias_up", "vss", "vss")),
             netlist.Element("res", "x1.x2", ("x1.net_6", "x1.xref_vraw", "0"), "sky130_fd_pr__res_high_po",
                             flat=("net_6", "xref_vraw", "vss")),
             netlist.Element("cap", "x1.c0", ("x1.net_6", "x1.xcore_o1"), flat=("net_6", "xcore_o1"))]
    named = tia.name_unnamed_nets(items)
    assert [item.flat for item in named] == [("net_5", "xcore_o1", "vss", "vss"), ("net_5", "xbias_up", "vss", "vss"),
                                             ("xref_net_6", "xref_vraw", "vss"), ("xref_net_6", "xcore_o1")]
    assert [tia.role(item) for item in named] == ["core x0", "bias x1", "reference x2", "top wiring"]


@pytest.mark.parametrize("form, reference, resistor", [
    ("hierarchical", "x1.xbias.x0", "x1.xbias.x2"), ("flat", "x1.x17", "x1.x10")])
def test_bias_devices_found_by_their_flat_nets(form, reference, resistor):
    # Extracted cells renumber devices, so names say nothing
    items = case_items(form)
    assert op.bias_vector(items) == f"@m.{reference}.msky130_fd_pr__nfet_01v8[id]"
    element, node, branch = op.bias_resistor(items)
    assert element.path == resistor
    assert node == f"v({BIAS_NODES[form]}nres)"
    assert branch == f"@r.{resistor}.rbody[i]"


@pytest.mark.parametrize("form", sorted(ROLES))
def test_bias_devices_none_or_two_fail(form):
    items = case_items(form)
    mirror = [item for item in items if item.kind == "mos" and item.flat[1] == "xbias_ncore"
              and item.flat[0] != "xbias_ncore"]
    with pytest.raises(MeasureError, match="0 devices look like the bias reference"):
        op.bias_vector(mirror)
    resistor, _, _ = op.bias_resistor(items)
    with pytest.raises(MeasureError, match="2 devices look like the bias resistor"):
        op.bias_resistor(items + [resistor])


def test_wrapper_paths_find_no_bias():
    # Elements read through the tia wrapper carry the wrapper's own level in their flat names
    subcircuits = netlist.read_files(CASES / "hierarchical.spice")
    items = netlist.flatten(subcircuits, ["xopen fb inn out vdd vdd vss tia_open"], tia.PREFIX)
    with pytest.raises(MeasureError, match="0 devices look like the bias reference"):
        op.bias_vector(items)


@pytest.mark.parametrize("name, short", [("x1.xcore.o1", "o1"), ("x1.xcore_o1", "o1"), ("x1.cout", "cout"),
                                         ("x1.xbias.ncore", "xbias_ncore"), ("x1.xbias_ncore", "xbias_ncore"),
                                         ("in", "in")])
def test_short_node_names(name, short):
    assert origins.short_node(name) == short


def test_cells_with_the_macro_skip_the_top_file(tmp_path):
    flat = tmp_path / "flat.spice"
    flat.write_text((CASES / "flat.spice").read_text())
    run = {"cells": flat, "tops": []}
    subcircuits = bench.read_cells(run)
    assert run["tops"] == [] and list(subcircuits) == ["tia_open"]

    leaves = tmp_path / "leaves.spice"
    leaves.write_text((CASES / "hierarchical.spice").read_text().split(".subckt tia_open")[0])
    run = {"cells": leaves, "tops": []}
    subcircuits = bench.read_cells(run)
    assert run["tops"] == [bench.TOP]
    assert {"tia_bias", "tia_core", "tia_buffer", "tia_open", "tia"} <= set(subcircuits)


def test_role_needs_the_top_prefix():
    element = netlist.Element("mos", "x2.x0", ("a", "b", "c", "0"), "sky130_fd_pr__nfet_01v8",
                              flat=("a", "b", "c", "vss"))
    with pytest.raises(MeasureError, match="not below x1."):
        tia.role(element)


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
