"""Linear small-signal netlist of a model network, for ngspice .pz"""

from measure.table import MeasureError

# Scale of the differentiators' inductors, v(u) = L s v. With the core alone drawn,
# 1 pH gave spurious real roots from 1 kHz to 100 MHz, and 1 nH and 1 H gave none.
INDUCTANCE = 1e-9


def node_names(network):
    """SPICE names of the network's nodes: n1, n2 ... and 0 for ground."""
    return {index: f"n{index + 1}" for index in range(len(network.nodes))}


def netlist_lines(network):
    """Element lines that stamp exactly the network's G and C.

    A conductance or capacitance between the two nodes it is measured across
    becomes an R or C. A transconductance becomes a G source. A transcapacitance
    C (v(c) - v(d)) becomes a G source of C / L controlled by a differentiator,
    a node u fed the current v(c) - v(d) into an inductor L, so v(u) = L s (v(c) - v(d)).
    """
    if network.sources:
        raise MeasureError("a network with voltage sources is not written as a linear netlist")
    names = node_names(network)

    def name(index):
        return "0" if index is None else names[index]

    lines = []
    counts = {"r": 0, "c": 0, "g": 0}
    differentiators = {}

    def add(kind, text):
        counts[kind] += 1
        lines.append(f"{kind}{counts[kind]} {text}")

    def differentiator(c, d):
        if (c, d) not in differentiators:
            node = f"u{len(differentiators) + 1}"
            differentiators[(c, d)] = node
            lines.append(f"gd{len(differentiators)} 0 {node} {name(c)} {name(d)} 1")
            lines.append(f"ld{len(differentiators)} {node} 0 {INDUCTANCE:.6g}")
        return differentiators[(c, d)]

    for a, b, c, d, value in network.conductances:
        if not value:
            continue
        if (a, b) == (c, d) and value > 0:
            add("r", f"{name(a)} {name(b)} {1 / value:.12g}")
        else:
            add("g", f"{name(a)} {name(b)} {name(c)} {name(d)} {value:.12g}")
    for a, b, c, d, value in network.capacitances:
        if not value:
            continue
        if (a, b) == (c, d):
            add("c", f"{name(a)} {name(b)} {value:.12g}")
        else:
            node = differentiator(c, d)
            add("g", f"{name(a)} {name(b)} {node} 0 {value / INDUCTANCE:.12g}")
    return lines


def deck_text(network, input_node, output_node, title="Linear small-signal network"):
    """A .pz deck of v(output) over a current into the input node."""
    names = node_names(network)
    for node in (input_node, output_node):
        if node not in network.index:
            raise MeasureError(f"no node {node} in the network")
    source = names[network.index[input_node]]
    sink = names[network.index[output_node]]
    lines = [f"* {title}"]
    lines += [f"* {names[index]} {node}" for index, node in enumerate(network.nodes)]
    lines += netlist_lines(network)
    lines += [".control", "set num_threads=1", f"pz {source} 0 {sink} 0 cur pz", "print all",
              ".endc", ".end", ""]
    return "\n".join(lines)


def unknowns(network):
    """Unknowns that ngspice solves: nodes, differentiator nodes and inductor branches."""
    pairs = {(c, d) for a, b, c, d, value in network.capacitances if value and (a, b) != (c, d)}
    return len(network.nodes) + 2 * len(pairs)
