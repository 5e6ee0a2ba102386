"""Nodal small-signal equations"""

import numpy as np
import scipy.linalg

import control

from measure.table import MeasureError

TERMINALS = "dgsb"
INFINITE_ROOT = 1e15


class Network:
    """Linear network (G + sC) v = i with named nodes; ground is 0.

    Every element adds to the nodal equations exactly as Kirchhoff's current law
    reads at its nodes: a conductance g between a and b adds g (va - vb) to the
    current leaving a, a capacitance the same with sC, and a transconductance
    gm (vc - vd) drawn from a to b adds that current leaving a and entering b.
    Voltage sources add a branch current each.
    """

    def __init__(self, ground=("0",)):
        self.ground = set(ground)
        self.nodes = []
        self.index = {}
        self.conductances = []
        self.capacitances = []
        self.sources = []

    def node(self, name):
        if name in self.ground:
            return None
        if name not in self.index:
            self.index[name] = len(self.nodes)
            self.nodes.append(name)
        return self.index[name]

    def conductance(self, a, b, g):
        self.transconductance(a, b, a, b, g)

    def capacitance(self, a, b, c):
        self.transcapacitance(a, b, a, b, c)

    def transconductance(self, a, b, c, d, gm):
        """Current gm (v(c) - v(d)) leaving node a and entering node b."""
        self.conductances.append((self.node(a), self.node(b), self.node(c), self.node(d), gm))

    def transcapacitance(self, a, b, c, d, value):
        """Current s value (v(c) - v(d)) leaving node a and entering node b."""
        self.capacitances.append((self.node(a), self.node(b), self.node(c), self.node(d), value))

    def charge(self, terminals, matrix):
        """Current into each terminal x of sum over y of s C[x][y] v(y).

        This is how a transistor's charges act, with C[x][y] = dQx/dVy.
        """
        for row, x in enumerate(terminals):
            for column, y in enumerate(terminals):
                if matrix[row][column]:
                    self.transcapacitance(x, "0", y, "0", matrix[row][column])

    def voltage_source(self, positive, negative, name):
        self.node(positive)
        self.node(negative)
        self.sources.append((name, positive, negative))

    def matrices(self):
        """G and C of the nodal equations, with a branch current for each source."""
        size = len(self.nodes) + len(self.sources)
        g_matrix = np.zeros((size, size))
        c_matrix = np.zeros((size, size))
        for entries, matrix in ((self.conductances, g_matrix), (self.capacitances, c_matrix)):
            for a, b, c, d, value in entries:
                for row, row_sign in ((a, 1), (b, -1)):
                    for column, column_sign in ((c, 1), (d, -1)):
                        if row is not None and column is not None:
                            matrix[row, column] += row_sign * column_sign * value

        # Stamp each source as v(positive) - v(negative) = its value
        for offset, (_, positive, negative) in enumerate(self.sources):
            branch = len(self.nodes) + offset
            for name, sign in ((positive, 1), (negative, -1)):
                node = self.index.get(name)
                if node is not None:
                    g_matrix[node, branch] += sign
                    g_matrix[branch, node] += sign
        return g_matrix, c_matrix

    def excitation(self, currents=None, voltages=None):
        """Right-hand side: currents injected into nodes, source voltages by name."""
        vector = np.zeros(len(self.nodes) + len(self.sources), dtype=complex)
        for name, value in (currents or {}).items():
            vector[self.index[name]] += value
        names = [source[0] for source in self.sources]
        for name, value in (voltages or {}).items():
            vector[len(self.nodes) + names.index(name)] += value
        return vector

    def solve(self, frequency, currents=None, voltages=None):
        """Node voltages and branch currents at each frequency, by name."""
        g_matrix, c_matrix = self.matrices()
        excitation = self.excitation(currents, voltages)
        solutions = np.array([np.linalg.solve(g_matrix + 2j * np.pi * f * c_matrix, excitation)
                              for f in np.atleast_1d(frequency)])
        names = self.nodes + [f"i({source[0]})" for source in self.sources]
        return {name: solutions[:, position] for position, name in enumerate(names)}

    def natural_frequencies(self):
        """Poles: the roots s of det(G + sC), in rad/s."""
        g_matrix, c_matrix = self.matrices()
        return finite(scipy.linalg.eigvals(-g_matrix, c_matrix))

    def transmission_zeros(self, input_node, output_node):
        """Zeros of v(output) over a current into the input node, or over a source's value.

        They are the roots of the bordered determinant
        | G + sC  -e_in |
        | e_out^T   0   |.
        """
        g_matrix, c_matrix = self.matrices()
        size = len(g_matrix)
        bordered_g = np.zeros((size + 1, size + 1))
        bordered_c = np.zeros((size + 1, size + 1))
        bordered_g[:size, :size] = g_matrix
        bordered_c[:size, :size] = c_matrix
        names = [source[0] for source in self.sources]
        row = (len(self.nodes) + names.index(input_node) if input_node in names
               else self.index[input_node])
        bordered_g[row, size] = -1
        bordered_g[size, self.index[output_node]] = 1
        return finite(scipy.linalg.eigvals(-bordered_g, bordered_c))

    def state_space(self, input_node, output_node):
        """The transfer v(output) over a current into the input as a control system.

        Nodes without capacitance are folded into their neighbours first.
        """
        if self.sources:
            raise MeasureError("a network with voltage sources has no plain state space")
        g_matrix, c_matrix = self.matrices()
        dynamic = np.flatnonzero(np.any(c_matrix != 0, axis=1) | np.any(c_matrix != 0, axis=0))
        static = np.setdiff1d(np.arange(len(g_matrix)), dynamic)
        for name in (input_node, output_node):
            if self.index[name] in static:
                raise MeasureError(f"node {name} has no capacitance")

        # Fold the static nodes (Kron reduction)
        g_reduced = g_matrix[np.ix_(dynamic, dynamic)]
        if static.size:
            coupling = np.linalg.solve(g_matrix[np.ix_(static, static)],
                                       g_matrix[np.ix_(static, dynamic)])
            g_reduced = g_reduced - g_matrix[np.ix_(dynamic, static)] @ coupling
        c_reduced = c_matrix[np.ix_(dynamic, dynamic)]
        position = {node: place for place, node in enumerate(dynamic)}

        # Write C dv/dt = -G v + e_in i
        inverse = np.linalg.inv(c_reduced)
        column = np.zeros((len(dynamic), 1))
        column[position[self.index[input_node]], 0] = 1
        row = np.zeros((1, len(dynamic)))
        row[0, position[self.index[output_node]]] = 1
        return control.ss(-inverse @ g_reduced, inverse @ column, row, np.zeros((1, 1)))


def finite(roots):
    roots = np.asarray(roots)
    keep = np.isfinite(roots) & (np.abs(roots) < INFINITE_ROOT)
    return np.sort_complex(roots[keep])


def add_transistor(network, nodes, values):
    """Stamp one BSIM transistor from its operating-point values.

    nodes are the instance's (d, g, s, b). BSIM reports gm, gds, gmbs and the
    intrinsic charge derivatives (cgg ... cbb) for its own drain and source,
    which are the instance's swapped when vds reads negative. Overlap and
    junction capacitances belong to the instance's terminals as drawn.
    """
    drain, gate, source, body = nodes
    effective = dict(zip(TERMINALS, nodes))
    if values["vds"] < 0:
        effective["d"], effective["s"] = source, drain

    # Channel current
    network.transconductance(effective["d"], effective["s"], effective["g"], effective["s"], values["gm"])
    network.transconductance(effective["d"], effective["s"], effective["b"], effective["s"], values["gmbs"])
    network.conductance(effective["d"], effective["s"], values["gds"])

    # Intrinsic charges
    matrix = [[values[f"c{x}{y}"] for y in TERMINALS] for x in TERMINALS]
    network.charge([effective[x] for x in TERMINALS], matrix)

    # Overlaps and junctions
    network.capacitance(gate, source, values["cgso"])
    network.capacitance(gate, drain, values["cgdo"])
    network.capacitance(gate, body, values["cgbo"])
    network.capacitance(body, drain, values["capbd"])
    network.capacitance(body, source, values["capbs"])
