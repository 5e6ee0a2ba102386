#!/usr/bin/env python3
"""Drawn TIA macro"""
import pathlib
import sys

import klayout.db as db

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import mos  # noqa: E402
import passives  # noqa: E402
import tech  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds"
OUT = GDS / "tia_open.gds"
LEAVES = ["tia_core", "tia_buffer", "tia_ref", "tia_bias"]

# Wires, shields and channel tracks (um)
WIRE = 0.4
SHIELD = 0.3
PITCH = 0.7
PAD = 0.4

# Rails and supply straps
RAIL = 2.0
STRAP = 1.0
SPACE = 0.5

# Placement
CORE_TO_BUFFER = 2.3
CHANNEL_CLEAR = 0.5
GAP_CLEAR = 0.5

# Left channel, from the left edge: vdd strap, vss rail, vss taps, vref, then the gate lines
# The taps sit beside the rail, so the rail stays one plain rectangle for the abstract's pin.
VDD_STRAP_X = STRAP / 2
VSS_RAIL = STRAP + SPACE
VSS_TAP_X = VSS_RAIL + RAIL + SPACE + STRAP / 2
VREF_X = VSS_TAP_X + STRAP / 2 + SPACE + WIRE / 2
FIRST_COLUMN = VREF_X + 0.8
LEFT_COLUMNS = ["nbias_outer", "nbias", "nbias_inner", "pbias_outer", "pbias", "pbias_inner", "ready", "hold"]

# Channel tracks above the core, bottom first; nbias lowest so its drop to the buffer stays on metal3
TRACKS = ["vss_low", "nbias", "vss_high", "vdd_low", "pbias", "vdd_high", "ready", "hold", "pd", "en"]

# Columns left of the bias pins, counted in pitches from the nbias column
BIAS_COLUMNS = {"ready": -8, "hold": -7, "pd": -6, "pbias": -3, "nbias": 0, "en": 2}


def rect(cell, layer, box):
    return passives.rect(cell, layer, box)


def levels(first, second):
    order = passives.STACK
    low, high = sorted((order.index(first), order.index(second)))
    return order[low], order[high]


def stack(cell, x, y, first, second, size=PAD):
    """Vias between two metals at a point, with a pad on each level between"""
    if first == second:
        return
    low, high = levels(first, second)
    half = size / 2
    passives.via_stack(cell, (x - half, y - half, x + half, y + half), low, high)


def wire(cell, points, layers, width=WIRE):
    """Manhattan wire through points, segment i on layers[i], with vias where the layer changes"""
    half = width / 2
    for (x0, y0), (x1, y1), layer in zip(points, points[1:], layers):
        if x0 != x1 and y0 != y1:
            raise ValueError(f"segment {(x0, y0)} to {(x1, y1)} is not straight")
        rect(cell, layer, (min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half))
    for point, before, after in zip(points[1:], layers, layers[1:]):
        stack(cell, *point, before, after, max(PAD, width))


def offset(points, distance):
    """The polyline beside points, distance to the left of its direction of travel"""
    normals = []
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        dx, dy = (x1 > x0) - (x1 < x0), (y1 > y0) - (y1 < y0)
        normals.append((-dy, dx))
    shifted = [(points[0][0] + distance * normals[0][0], points[0][1] + distance * normals[0][1])]
    for index in range(1, len(points) - 1):
        nx = normals[index - 1][0] + normals[index][0]
        ny = normals[index - 1][1] + normals[index][1]
        shifted.append((points[index][0] + distance * nx, points[index][1] + distance * ny))
    shifted.append((points[-1][0] + distance * normals[-1][0], points[-1][1] + distance * normals[-1][1]))
    return [(round(x, 3), round(y, 3)) for x, y in shifted]


def clip(points, start=None, end=None):
    """Move the first or last point along its segment to a new coordinate"""
    points = list(points)
    for index, neighbour, value in ((0, 1, start), (-1, -2, end)):
        if value is None:
            continue
        x, y = points[index]
        if x == points[neighbour][0]:
            points[index] = (x, value)
        else:
            points[index] = (value, y)
    return points


def shielded(cell, points, layers, start=None, end=None, ties=()):
    """A gate line with a supply shield on both sides, clipped at its ends.

    start and end give where both shields stop, as a coordinate along the first
    and last segments; ties lists the ends (0 or -1) that land on a shield track,
    where a via joins the shield to it.
    """
    wire(cell, points, layers)
    for side in (PITCH, -PITCH):
        line = clip(offset(points, side), start, end)
        wire(cell, line, layers, SHIELD)
        for index in ties:
            stack(cell, *line[index], layers[index], tech.MET3)


def labels(cell):
    """Each port label of a leaf and the metal box under it, in the leaf's own um"""
    layout = cell.layout()
    found = {}
    for metal, text_layer in tech.LABEL.items():
        metal_index = layout.find_layer(*metal)
        text_index = layout.find_layer(*text_layer)
        if metal_index is None or text_index is None:
            continue
        for shape in cell.shapes(text_index).each():
            if not shape.is_text():
                continue
            point = db.DPoint(shape.dtext.x, shape.dtext.y)
            under = [s.dbbox() for s in cell.shapes(metal_index).each() if s.dbbox().contains(point)]
            if not under:
                raise ValueError(f"{cell.name}: label {shape.dtext.string} is on no metal")
            found[shape.dtext.string] = (metal, min(under, key=lambda box: box.area()))
    return found


class Leaf:
    """A placed leaf drawing and its pins in macro coordinates"""

    def __init__(self, parent, cell, trans):
        self.cell = cell
        self.trans = trans
        parent.insert(db.DCellInstArray(cell.cell_index(), trans))
        self.box = cell.dbbox().transformed(trans)
        found = labels(cell)
        self.pins = {net: box.transformed(trans) for net, (_, box) in found.items()}
        self.layers = {net: metal for net, (metal, _) in found.items()}

    def pin(self, net):
        return self.pins[net]

    def centre(self, net):
        box = self.pin(net)
        return round(box.center().x, 3), round(box.center().y, 3)


def read_leaves(layout):
    for name in LEAVES:
        path = GDS / f"{name}.gds"
        if not path.exists():
            raise SystemExit(f"tia_open: {path} is missing, draw the leaves first")
        layout.read(str(path))
    return {name: layout.cell(name) for name in LEAVES}


def cout_exit(layout, core):
    """Height range of the metal4 edge that cout shows at the core's right side"""
    metal = db.Region(core.cell.begin_shapes_rec(layout.find_layer(*tech.MET4))).merged()
    point = core.trans.inverted() * db.DPoint(*core.centre("cout"))
    for polygon in metal.each():
        shape = polygon.to_dtype(layout.dbu)
        if shape.inside(point):
            right = shape.bbox().right
            edges = [e for e in shape.each_edge() if e.p1.x == right and e.p2.x == right]
            edge = max(edges, key=lambda e: abs(e.p1.y - e.p2.y))
            low, high = sorted((edge.p1.y, edge.p2.y))
            return core.trans * db.DPoint(right, 0), (core.trans * db.DPoint(0, low)).y, (core.trans * db.DPoint(0, high)).y
    raise ValueError("tia_core: cout has no metal4 shape under its label")


def draw(layout, top):
    cells = read_leaves(layout)

    # Place the core on the bottom edge, fb and inn facing the pad
    columns = {net: FIRST_COLUMN + index * PITCH for index, net in enumerate(LEFT_COLUMNS)}
    core_box = cells["tia_core"].dbbox()
    core_x = mos.snap(columns["hold"] + WIRE / 2 + GAP_CLEAR - core_box.left)
    core = Leaf(top, cells["tia_core"], db.DTrans(core_x, -core_box.bottom))

    # Place the buffer right of the core, its input level with the middle of Cc1's plate
    edge, low, high = cout_exit(layout, core)
    cout_y = mos.snap((low + high) / 2)
    buffer_cell = cells["tia_buffer"]
    buffer_x = mos.snap(core.box.right + CORE_TO_BUFFER - buffer_cell.dbbox().left)
    buffer = Leaf(top, buffer_cell, db.DTrans(buffer_x, cout_y - labels(buffer_cell)["in"][1].center().y))

    # Lay out the channel tracks over the core
    channel = core.box.top + CHANNEL_CLEAR
    vss_strap = (channel, channel + STRAP)
    tracks = {net: mos.snap(channel + STRAP + SPACE + index * PITCH) for index, net in enumerate(TRACKS)}
    high_wire = tracks["en"] + PITCH + WIRE / 2
    row = mos.snap(high_wire + WIRE / 2 + GAP_CLEAR + 0.3)

    # Place the reference upside down over the left of the channel, vref facing the core
    ref_box = cells["tia_ref"].dbbox()
    ref = Leaf(top, cells["tia_ref"], db.DTrans(db.DTrans.M0, db.DVector(core.box.left - ref_box.left, row + ref_box.top)))

    # Place the bias right of it, its pins on its left edge facing the gap
    bias_box = cells["tia_bias"].dbbox()
    nbias_column = mos.snap(ref.box.right + GAP_CLEAR + STRAP + SPACE - BIAS_COLUMNS["ready"] * PITCH + WIRE)
    bias_x = mos.snap(nbias_column + (BIAS_COLUMNS["en"] + 1) * PITCH + WIRE / 2 - bias_box.left)
    bias = Leaf(top, cells["tia_bias"], db.DTrans(bias_x, row - bias_box.bottom))
    gap_columns = {net: mos.snap(nbias_column + step * PITCH) for net, step in BIAS_COLUMNS.items()}
    gap_vdd = mos.snap(gap_columns["ready"] - PITCH - STRAP / 2)
    gap_vss = mos.snap(gap_columns["ready"] - WIRE)

    width = mos.snap(max(bias.box.right, buffer.box.right) + SPACE + RAIL)
    height = mos.snap(max(bias.box.top, ref.box.top) + SPACE + RAIL)

    # Draw the rails: vss on the left edge, vdd on the top edge, both on metal4
    vss_rail = rect(top, tech.MET4, (VSS_RAIL, 0, VSS_RAIL + RAIL, height - RAIL - SPACE))
    vdd_rail = rect(top, tech.MET4, (0, height - RAIL, width, height))
    vss_x = VSS_TAP_X

    def vss_tap(y):
        rect(top, tech.MET4, (VSS_RAIL + RAIL - 0.1, y - STRAP / 2, vss_x + STRAP / 2, y + STRAP / 2))
        stack(top, vss_x, y, tech.MET1, tech.MET4, STRAP)

    # Join cout from Cc1's plate to the buffer input: metal4 out, vias down clear of the plate
    # The landing stays 1.34 um from Cc1's CAPM, which keeps unrelated metal3 away.
    drop_x = mos.snap(buffer.box.left - 0.2 - 0.25)
    rect(top, tech.MET4, (edge.x - 0.9, cout_y - 0.5, drop_x + 0.25, cout_y + 0.5))
    stack(top, drop_x, cout_y, tech.MET4, tech.MET2, 0.5)
    wire(top, [(drop_x, cout_y), (buffer.pin("in").left + 0.5, cout_y)], [tech.MET2])

    # Bring fb and inn down to the bottom edge side by side
    fb = core.pin("fb")
    fb_pin = rect(top, tech.MET4, (fb.left, 0, fb.right, fb.bottom + 0.1))
    inn = core.pin("inn")
    inn_x = mos.snap(fb.left - 0.6 - WIRE / 2)
    inn_y = mos.snap(inn.center().y)
    wire(top, [(inn.right - 0.2, inn_y), (inn_x, inn_y), (inn_x, WIRE / 2)], [tech.MET4, tech.MET4])
    inn_pin = rect(top, tech.MET4, (inn_x - WIRE / 2, 0, inn_x + WIRE / 2, WIRE))

    # Run nbias from the core along the channel to the buffer, with vss on both sides
    core_nbias = core.pin("nbias")
    y = mos.snap(core_nbias.center().y)
    buffer_nbias = buffer.pin("nbias")
    drop = mos.snap(buffer_nbias.left + 2.9)
    points = [(core_nbias.left + 0.3, y), (columns["nbias"], y), (columns["nbias"], tracks["nbias"]),
              (drop, tracks["nbias"]), (drop, mos.snap(buffer_nbias.center().y))]
    shielded(top, points, [tech.MET2, tech.MET2, tech.MET3, tech.MET3],
             start=core.box.left - 0.3, end=buffer.box.top + 0.3)

    # Branch nbias up from the channel to the bias and the reference
    bias_nbias = bias.pin("nbias")
    y = mos.snap(bias_nbias.center().y)
    column = gap_columns["nbias"]
    points = [(bias_nbias.left + 0.26, y), (column, y), (column, tracks["nbias"])]
    shielded(top, points, [tech.MET2, tech.MET2], start=bias.box.left - 0.3, end=tracks["vss_high"],
             ties=(-1,))
    stack(top, column, tracks["nbias"], tech.MET2, tech.MET3)
    ref_nbias = ref.pin("nbias")
    x = mos.snap(ref_nbias.center().x)
    points = [(x, tracks["nbias"]), (x, ref_nbias.top - 0.2)]
    shielded(top, points, [tech.MET2], start=tracks["vss_high"], end=ref.box.bottom - 0.3, ties=(0,))
    stack(top, x, tracks["nbias"], tech.MET2, tech.MET3)

    # Run pbias from the core along the channel up to the bias, with vdd on both sides
    core_pbias = core.pin("pbias")
    y = mos.snap(core_pbias.center().y)
    bias_pbias = bias.pin("pbias")
    bias_y = mos.snap(bias_pbias.center().y)
    column = gap_columns["pbias"]
    points = [(core_pbias.left + 0.3, y), (columns["pbias"], y), (columns["pbias"], tracks["pbias"]),
              (column, tracks["pbias"]), (column, bias_y), (bias_pbias.left + 0.26, bias_y)]
    shielded(top, points, [tech.MET2, tech.MET2, tech.MET3, tech.MET2, tech.MET2],
             start=core.box.left - 0.3, end=bias.box.left - 0.3)
    ref_pbias = ref.pin("pbias")
    x = mos.snap(ref_pbias.right - 0.5)
    points = [(x, tracks["pbias"]), (x, ref_pbias.top - 0.2)]
    shielded(top, points, [tech.MET2], start=tracks["vdd_high"], end=ref.box.bottom - 0.3, ties=(0,))
    stack(top, x, tracks["pbias"], tech.MET2, tech.MET3)

    # Run ready and hold from the reference's left edge along the channel to the buffer
    for net in ("ready", "hold"):
        ref_pin, buffer_pin = ref.pin(net), buffer.pin(net)
        y = mos.snap(ref_pin.center().y)
        x = mos.snap(buffer_pin.center().x)
        wire(top, [(ref_pin.left + 0.3, y), (columns[net], y), (columns[net], tracks[net]), (x, tracks[net]),
                   (x, buffer_pin.top - 0.3)], [tech.MET2, tech.MET2, tech.MET3, tech.MET2])

    # Bring pd to the buffer and en to the right edge
    pd_pin = buffer.pin("pd")
    x = mos.snap(pd_pin.center().x)
    wire(top, [(gap_columns["pd"], tracks["pd"]), (x, tracks["pd"]), (x, pd_pin.top - 0.3)], [tech.MET3, tech.MET2])
    wire(top, [(gap_columns["en"], tracks["en"]), (width, tracks["en"])], [tech.MET3])
    en_pin = rect(top, tech.MET3, (width - 1.0, tracks["en"] - WIRE / 2, width, tracks["en"] + WIRE / 2))

    # Drop the bias outputs down the gap to their tracks
    for net in ("ready", "hold", "pd", "en"):
        pin = bias.pin(net)
        y = mos.snap(pin.center().y)
        column = gap_columns[net]
        wire(top, [(pin.left + 0.26, y), (column, y), (column, tracks[net])], [tech.MET2, tech.MET2])
        stack(top, column, tracks[net], tech.MET2, tech.MET3)

    # Carry out to the right edge
    out = buffer.pin("out")
    out_y = mos.snap(out.center().y)
    out_pin = rect(top, tech.MET2, (out.right - 0.3, out.bottom, width, out.top))

    # Run vref on metal4 from the reference's plate down the left channel to inp
    # inp is a short metal3 link under the split-node runs, so the via lands at its lower end.
    vref = ref.pin("vref")
    inp = core.pin("inp")
    inp_y = mos.snap(inp.bottom + 0.21)
    x = mos.snap(vref.left + 0.5)
    wire(top, [(x, vref.center().y), (x, high_wire), (VREF_X, high_wire), (VREF_X, inp_y),
               (mos.snap(inp.center().x), inp_y)], [tech.MET4] * 4)
    x = mos.snap(inp.center().x)
    rect(top, tech.VIA3, (x - 0.1, inp_y - 0.1, x + 0.1, inp_y + 0.1))

    # Tap vss from the rail into the core, the reference, the bias and the buffer
    for y in (core.box.bottom + 8.0, core.box.bottom + 20.0):
        rect(top, tech.MET1, (vss_x, y - STRAP / 2, core.pin("vss").left + 0.3, y + STRAP / 2))
        vss_tap(y)
        for net in ("nbias_outer", "nbias_inner"):
            stack(top, columns[net], y, tech.MET1, tech.MET2, PAD)
    ref_vss = ref.pin("vss")
    y = mos.snap(ref_vss.top - STRAP)
    rect(top, tech.MET1, (vss_x, y - STRAP / 2, ref_vss.left + 0.3, y + STRAP / 2))
    vss_tap(y)
    buffer_tap = mos.snap(buffer.box.left + 20.0)
    rect(top, tech.MET1, (vss_x, vss_strap[0], buffer_tap + STRAP / 2, vss_strap[1]))
    vss_tap((vss_strap[0] + vss_strap[1]) / 2)
    bias_vss = bias.pin("vss")
    y = mos.snap(bias_vss.bottom + 2.5)
    rect(top, tech.MET1, (gap_vss - STRAP / 2, vss_strap[0], gap_vss + STRAP / 2, y + STRAP / 2))
    rect(top, tech.MET1, (gap_vss - STRAP / 2, y - STRAP / 2, bias_vss.left + 0.3, y + STRAP / 2))
    rect(top, tech.MET1, (buffer_tap - STRAP / 2, buffer.box.top - 0.4, buffer_tap + STRAP / 2, vss_strap[1]))

    # Tap vdd from the rail into the core and the reference down the left channel
    core_vdd = core.pin("vdd")
    rect(top, tech.MET4, (VDD_STRAP_X - STRAP / 2, core_vdd.top - 4.0, VDD_STRAP_X + STRAP / 2, height - RAIL + 0.1))
    y = mos.snap(core_vdd.top - 3.5)
    rect(top, tech.MET1, (VDD_STRAP_X - STRAP / 2, y - STRAP / 2, core_vdd.left + 0.3, y + STRAP / 2))
    stack(top, VDD_STRAP_X, y, tech.MET1, tech.MET4, STRAP)
    for net in ("pbias_outer", "pbias_inner"):
        stack(top, columns[net], y, tech.MET1, tech.MET2, PAD)
    ref_vdd = ref.pin("vdd")
    y = mos.snap(ref_vdd.center().y)
    rect(top, tech.MET1, (VDD_STRAP_X - STRAP / 2, y - STRAP / 2, ref_vdd.left + 0.3, y + STRAP / 2))
    stack(top, VDD_STRAP_X, y, tech.MET1, tech.MET4, STRAP)

    # Tap vdd into the bias and, along the top of the channel, into the buffer
    bias_vdd = bias.pin("vdd")
    buffer_vdd = buffer.pin("vdd")
    x = mos.snap(buffer_vdd.center().x)
    wire(top, [(gap_vdd, height - RAIL / 2), (gap_vdd, high_wire), (x, high_wire), (x, buffer_vdd.bottom + 2.0)],
         [tech.MET4] * 3, STRAP)
    stack(top, x, buffer_vdd.bottom + 2.0, tech.MET4, tech.MET3, 0.6)
    y = mos.snap(bias_vdd.top - 5.0)
    rect(top, tech.MET1, (gap_vdd - STRAP / 2, y - STRAP / 2, bias_vdd.left + 0.3, y + STRAP / 2))
    stack(top, gap_vdd, y, tech.MET1, tech.MET4, STRAP)

    # Label every port
    ports = [
        ("fb", tech.MET4, fb_pin),
        ("inn", tech.MET4, inn_pin),
        ("out", tech.MET2, (width - 1.0, out_pin[1], width, out_pin[3])),
        ("en", tech.MET3, en_pin),
        ("vdd", tech.MET4, vdd_rail),
        ("vss", tech.MET4, vss_rail),
    ]
    for net, layer, box in ports:
        mos.label(top, net, layer, box)
    return width, height


def main():
    layout = db.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell("tia_open")
    print("tia_open: placing the leaves", flush=True)
    width, height = draw(layout, top)
    print(f"tia_open: {width:.2f} by {height:.2f} um, {width * height:.0f} um2", flush=True)
    OUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUT))
    print(f"tia_open: wrote {OUT}", flush=True)


if __name__ == "__main__":
    main()
