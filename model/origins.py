"""Where each pole and zero comes from"""

import math
import pathlib

import numpy as np
import scipy.linalg

from measure.table import read_text
from model import bench, roots, tia
from model import operating_point as op

STEP = 0.01


def load(folder, temperature):
    """The model rebuilt from a model bench run folder."""
    folder = pathlib.Path(folder)
    subcircuits = bench.read_cells({"cells": folder / "cells.spice", "tops": []})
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


def sensitivity(root, moved):
    """d log|root| / d log(size), from the roots with one part 1 + STEP times its size."""
    return math.log(abs(nearest(root, moved)) / abs(root)) / math.log(1 + STEP)


def node_shares(network):
    """For each pole, the share of its stored energy at each node, largest first."""
    g_matrix, c_matrix = network.matrices()
    values, vectors = scipy.linalg.eig(-g_matrix, c_matrix)
    count = len(network.nodes)
    capacitance = np.abs(np.diag(c_matrix))[:count]

    def shares(root):
        energy = np.abs(vectors[:count, np.argmin(np.abs(values - root))]) ** 2 * capacitance
        order = np.argsort(-energy)
        return [(network.nodes[index], energy[index] / energy.sum()) for index in order]
    return shares


def short_node(name):
    """A node by its flat name in tia_open, without the core's prefix (xcore_o1 is o1)."""
    if name.startswith(tia.PREFIX):
        name = name[len(tia.PREFIX):].replace(".", "_")
    return name.removeprefix("xcore_")


def root_rows(roots_of, network, roles, limit):
    """Rows for the roots below the limit: frequency, damping, nodes, origin, partner.

    roots_of(scale) gives (poles, zeros) with each role's size scaled as the mapping
    says. A role's size scales everything it stamps (a transistor's gm, gds and
    capacitances together, a resistor's conductance, a capacitor's value).
    """
    poles, zeros = roots_of(None)
    moved = [roots_of({name: 1 + STEP}) for name in roles]
    partner = partners(poles, zeros, limit)
    shares = node_shares(network)
    rows = []
    for kind, found, side in (("pole", poles, 0), ("zero", zeros, 1)):
        upper = sorted((root for root in found if root.imag >= 0 and roots.hertz(root) < limit), key=abs)
        for root in upper:
            table = np.array([sensitivity(root, roots_moved[side]) for roots_moved in moved])
            order = np.argsort(-np.abs(table))[:2]
            row = {"kind": kind, "root": root, "hertz": roots.hertz(root), "damping": damping(root),
                   "rhp": root.real > 0, "origin": [(roles[index], table[index]) for index in order]}
            neighbour = partner.get(root)
            if neighbour is not None:
                row["neighbour_hertz"] = roots.hertz(neighbour)
                row["separation"] = abs(roots.hertz(neighbour) / roots.hertz(root) - 1)
            if kind == "pole":
                row["nodes"] = [(short_node(name), share) for name, share in shares(root)[:2]]
            rows.append(row)
    return rows


def closed_loop_rows(model, limit):
    return root_rows(model.closed_loop_roots, model.closed_loop(), model.roles(), limit)


def amplifier_rows(model, limit):
    return root_rows(model.amplifier_roots, model.amplifier(grounded=True), model.roles(), limit)
