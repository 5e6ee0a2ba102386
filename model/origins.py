"""Where each pole and zero comes from"""

import math
import pathlib

import numpy as np
import scipy.linalg

from measure.table import read_text
from model import netlist, roots, tia
from model import operating_point as op

STEP = 0.01


def load(folder, temperature):
    """The model rebuilt from a model bench run folder."""
    folder = pathlib.Path(folder)
    subcircuits = netlist.read_files(folder / "cells.spice", "cells/tia.spice")
    items = tia.elements(subcircuits, tia.INPUT, tia.INPUT)
    printed = op.read_printed(read_text(folder / "operating_point.log"), op.vectors(items))
    values = op.element_values(items, printed)
    return tia.Model(subcircuits, values, tia.Setting(temperature))


def damping(root):
    return -root.real / abs(root) if abs(root) else 1.0


def nearest(root, candidates):
    """The candidate closest to a root in the complex plane."""
    candidates = np.asarray(candidates)
    return candidates[np.argmin(np.abs(candidates - root))]


def partners(poles, zeros, limit):
    """Each pole's and zero's partner of the other kind, paired one to one, closest first."""
    upper_poles = [root for root in poles if root.imag >= 0]
    upper_zeros = [root for root in zeros if root.imag >= 0]
    pairs, _ = roots.pair_up(upper_poles, upper_zeros, limit)
    found = {}
    for pole, zero in pairs:
        found[pole] = zero
        found[zero] = pole
    return found


def sensitivities(roots_of, baseline, roles):
    """d log|root| / d log(role's size) for each root and role.

    A role's size scales everything it stamps (a transistor's gm, gds and
    capacitances together, a resistor's conductance, a capacitor's value).
    """
    table = np.zeros((len(baseline), len(roles)))
    for column, name in enumerate(roles):
        moved = roots_of({name: 1 + STEP})
        for row, root in enumerate(baseline):
            partner = nearest(root, moved)
            table[row, column] = math.log(abs(partner) / abs(root)) / math.log(1 + STEP)
    return table


def node_shares(network, root):
    """Share of a pole's stored energy at each node, largest first."""
    g_matrix, c_matrix = network.matrices()
    values, vectors = scipy.linalg.eig(-g_matrix, c_matrix)
    vector = vectors[:, np.argmin(np.abs(values - root))][:len(network.nodes)]
    energy = np.abs(vector) ** 2 * np.abs(np.diag(c_matrix))[:len(network.nodes)]
    order = np.argsort(-energy)
    return [(network.nodes[index], energy[index] / energy.sum()) for index in order]


def short_node(name):
    return name.replace(tia.PREFIX, "").replace("xcore.", "")


def describe(found, kind, roots_of, network, roles, partner, limit):
    """Rows for the roots below the limit: frequency, damping, nodes, origin, partner."""
    upper = [root for root in found if root.imag >= 0 and roots.hertz(root) < limit]
    upper.sort(key=abs)
    table = sensitivities(roots_of, upper, roles)
    rows = []
    for position, root in enumerate(upper):
        order = np.argsort(-np.abs(table[position]))[:2]
        origin = [(roles[index], table[position, index]) for index in order]
        neighbour = partner.get(root)
        row = {"kind": kind, "root": root, "hertz": roots.hertz(root), "damping": damping(root),
               "rhp": root.real > 0, "origin": origin}
        if neighbour is not None:
            row["neighbour_hertz"] = roots.hertz(neighbour)
            row["separation"] = abs(roots.hertz(neighbour) / roots.hertz(root) - 1)
        if kind == "pole" and network is not None:
            row["nodes"] = [(short_node(name), share) for name, share in node_shares(network, root)[:2]]
        rows.append(row)
    return rows


def closed_loop_rows(model, limit):
    poles, zeros = model.closed_loop_roots()
    roles = model.roles()

    def poles_of(scale):
        return model.closed_loop_roots(scale)[0]

    def zeros_of(scale):
        return model.closed_loop_roots(scale)[1]

    network = model.closed_loop()
    partner = partners(poles, zeros, limit)
    return (describe(poles, "pole", poles_of, network, roles, partner, limit)
            + describe(zeros, "zero", zeros_of, None, roles, partner, limit))


def amplifier_rows(model, limit):
    poles, zeros = model.amplifier_roots()
    roles = model.roles()

    def poles_of(scale):
        return model.amplifier_roots(scale)[0]

    def zeros_of(scale):
        return model.amplifier_roots(scale)[1]

    network = model.amplifier(grounded=True)
    partner = partners(poles, zeros, limit)
    return (describe(poles, "pole", poles_of, network, roles, partner, limit)
            + describe(zeros, "zero", zeros_of, None, roles, partner, limit))
