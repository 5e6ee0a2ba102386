"""Linear netlist writer tests, through ngspice .pz"""

import math
import shutil

import numpy as np
import pytest

from measure.table import MeasureError
from model import linear, roots
from model import operating_point as op
from model.smallsignal import Network, TERMINALS, add_transistor


def pole_zero(network, folder, input_node, output_node):
    if shutil.which("ngspice") is None:
        raise MeasureError("ngspice is not on the PATH")
    text = op.run_ngspice(linear.deck_text(network, input_node, output_node), folder, "pz")
    return roots.read_pz(text)


def hertz_sorted(values):
    return sorted(roots.hertz(value) for value in values)


def test_two_node_rc(tmp_path):
    # C1 on a, R from a to b, C2 and R2 on b
    r, r2, c1, c2 = 10e3, 20e3, 100e-15, 50e-15
    network = Network()
    network.capacitance("a", "0", c1)
    network.conductance("a", "b", 1 / r)
    network.capacitance("b", "0", c2)
    network.conductance("b", "0", 1 / r2)
    poles, zeros = pole_zero(network, tmp_path, "a", "b")

    # det(G + sC) = c1 c2 s^2 + (c1 (1/r + 1/r2) + c2 / r) s + 1 / (r r2)
    expected = np.roots([c1 * c2, c1 * (1 / r + 1 / r2) + c2 / r, 1 / (r * r2)])
    assert hertz_sorted(poles) == pytest.approx(hertz_sorted(expected), rel=1e-6)
    assert all(pole.real < 0 for pole in poles)
    assert len(zeros) == 0


def common_source(cdg):
    """A transistor stage with a 10 kohm gate resistor and a 10 kohm load, source and body grounded."""
    values = {key: 0.0 for key in ["cgso", "cgdo", "cgbo", "capbd", "capbs", "gmbs"]}
    values.update({f"c{x}{y}": 0.0 for x in TERMINALS for y in TERMINALS})
    values.update(vds=0.9, gm=1e-3, gds=1e-5, cgg=100e-15, cdd=20e-15, cdg=cdg)
    network = Network()
    add_transistor(network, ("d", "g", "0", "0"), values)
    network.conductance("g", "0", 1 / 10e3)
    network.conductance("d", "0", 1 / 10e3)
    return network


def test_common_source_roots(tmp_path):
    # With cgd = 0 the poles are 1/(Rg cgg) and (gds + 1/RL)/cdd, and v(d) over the gate
    # current carries -(gm + s cdg), a zero at s = -gm/cdg: right half plane for cdg < 0
    network = common_source(cdg=-10e-15)
    poles, zeros = pole_zero(network, tmp_path, "g", "d")
    expected = [1 / (10e3 * 100e-15), (1e-5 + 1e-4) / 20e-15]
    assert hertz_sorted(poles) == pytest.approx([value / (2 * math.pi) for value in sorted(expected)],
                                                rel=1e-6)
    assert len(zeros) == 1
    assert zeros[0].real == pytest.approx(1e-3 / 10e-15, rel=1e-6)
    assert zeros[0].imag == pytest.approx(0.0, abs=1.0)


def test_transcapacitance_sign_moves_the_zero(tmp_path):
    # The same stage with cdg > 0 puts the zero in the left half plane
    _, zeros = pole_zero(common_source(cdg=10e-15), tmp_path, "g", "d")
    assert len(zeros) == 1 and zeros[0].real == pytest.approx(-1e-3 / 10e-15, rel=1e-6)


def test_netlist_matches_the_model_roots(tmp_path):
    network = common_source(cdg=-10e-15)
    poles, _ = pole_zero(network, tmp_path, "g", "d")
    assert hertz_sorted(poles) == pytest.approx(hertz_sorted(network.natural_frequencies()), rel=1e-6)


def test_sources_and_unknown_nodes_are_refused():
    network = Network()
    network.conductance("a", "0", 1e-3)
    with pytest.raises(MeasureError, match="no node b"):
        linear.deck_text(network, "a", "b")
    network.voltage_source("a", "0", "vin")
    with pytest.raises(MeasureError, match="voltage sources"):
        linear.deck_text(network, "a", "a")


def test_unknowns_count_differentiators():
    # Two nodes, one transcapacitance controlled by one node: one differentiator
    network = Network()
    network.capacitance("a", "0", 1e-15)
    network.transcapacitance("b", "0", "a", "0", 2e-15)
    network.conductance("b", "0", 1e-3)
    assert linear.unknowns(network) == 2 + 2
    text = linear.deck_text(network, "a", "b")
    assert "ld1 u1 0" in text and "gd1 0 u1 n1 0 1" in text
