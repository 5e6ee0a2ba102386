"""MOS rows of the TIA core"""

from dataclasses import dataclass, field

import klayout.db as db

import tech

# Device sizes: terminals, finger width and length in um, finger count
DEVICES = {
    "xinp_sat": dict(kind="n", d="dio", g="inp", s="fbl", w=10.0, l=0.15, nf=6),
    "xinn_sat": dict(kind="n", d="o1", g="inn", s="fbr", w=10.0, l=0.15, nf=6),
    "xinp_lin": dict(kind="n", d="fbl", g="inp", s="tail", w=10.0, l=0.5, nf=4),
    "xinn_lin": dict(kind="n", d="fbr", g="inn", s="tail", w=10.0, l=0.5, nf=4),
    "xtail": dict(kind="n", d="tail", g="nbias", s="vss", w=2.0, l=0.5, nf=40),
    "xsink2": dict(kind="n", d="o2", g="nbias", s="vss", w=2.0, l=0.5, nf=10),
    "xdrive3": dict(kind="n", d="cout", g="o2", s="vss", w=9.0, l=0.15, nf=5),
    "xload_dio": dict(kind="p", d="dio", g="dio", s="vdd", w=10.0, l=0.15, nf=2),
    "xload_out": dict(kind="p", d="o1", g="dio", s="vdd", w=10.0, l=0.15, nf=2),
    "xdrive2": dict(kind="p", d="o2", g="o1", s="vdd", w=5.0, l=0.15, nf=2),
    "xsource3": dict(kind="p", d="cout", g="pbias", s="vdd", w=8.0, l=0.5, nf=50),
}

RAIL = {"n": "vss", "p": "vdd"}

# Diffusion columns and spacing (um)
END = 0.29
INNER = 0.29
GAP = 0.3
ENDCAP = 0.15
CUT = 0.17
LICON_PITCH = 0.34
MCON_PITCH = 0.36
VIA1 = 0.15
VIA1_PITCH = 0.32
VIA2 = 0.2
VIA2_PITCH = 0.4
COLUMN_MET1 = 0.26

# Gate contact stack, as distances out from the gate-side diffusion edge
BAR = 0.25
GATE_LICON = 0.30
BAR_TOP = 0.52
GATE_MET1 = (0.235, 0.535)
GATE_LINE = 0.385
NPC_OVER = 0.1
TRACK = 0.4
TRACK_PITCH = 0.7

# Source and drain straps over the diffusion
STRAP_MAX = 1.0
SIGNAL_STRAP = 0.5
WIDE = {"vss", "vdd", "tail", "cout"}
STRAP_SPACE = 0.3
STRAP_END = 0.3

# Taps, implants and wells
TAP = 0.41
RING_CLEAR = 0.4
IMPLANT = 0.125
WELL = 0.18
LINK = 0.33

def snap(value):
    return round(round(value / tech.GRID) * tech.GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    index = cell.layout().layer(*layer)
    box = db.Box(tech.to_dbu(min(x0, x1)), tech.to_dbu(min(y0, y1)),
                 tech.to_dbu(max(x0, x1)), tech.to_dbu(max(y0, y1)))
    cell.shapes(index).insert(box)
    return (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def cuts(start, stop, size, pitch):
    """Centres of as many cuts as fit between start and stop"""
    count = max(1, int((stop - start - size) / pitch + 1e-6) + 1)
    first = snap((start + stop) / 2 - (count - 1) * pitch / 2)
    return [snap(first + index * pitch) for index in range(count)]


def bbox(boxes):
    boxes = list(boxes)
    return (min(b[0] for b in boxes), min(b[1] for b in boxes),
            max(b[2] for b in boxes), max(b[3] for b in boxes))


@dataclass
class Row:
    """What a drawn row leaves for the level above"""
    box: tuple
    diffusion: list
    npc: list
    straps: dict = field(default_factory=dict)
    gates: dict = field(default_factory=dict)
    junctions: dict = field(default_factory=dict)

    def strap(self, net):
        return self.straps[net][0]


def island(tokens):
    """Split [net, device, net, ..., net] into columns and fingers"""
    return list(tokens[0::2]), list(tokens[1::2])


def dummy(kind):
    rail = RAIL[kind]
    return [rail, "dummy", rail]


def row(cell, kind, x, edge, side, l, islands, gate_order=None, strap_order=None):
    """Draw diffusion islands left to right from x; side is where the gate contacts go.

    Each island is (tokens, w). Gates and contacts are drawn, implants and wells are not.
    """
    sign = 1 if side == "top" else -1

    def y(distance):
        return snap(edge + sign * distance)

    def put(layer, x0, d0, x1, d1):
        return rect(cell, layer, x0, y(d0), x1, y(d1))

    rail = RAIL[kind]
    diffusion = []
    columns = []
    runs = []
    junctions = {}
    left = x

    for tokens, w in islands:
        nets, gate_devices = island(tokens)
        lengths = [END] + [INNER] * (len(gate_devices) - 1) + [END]
        width = sum(lengths) + l * len(gate_devices)
        diffusion.append(put(tech.DIFF, left, 0, left + width, -w))

        # Columns and gates
        position = left
        gates = []
        for index, net in enumerate(nets):
            span = lengths[index]
            columns.append(dict(net=net, x=snap(position + span / 2), w=w))
            position += span
            if index < len(gate_devices):
                gates.append((gate_devices[index], position))
                position += l

        # Junction areas, shared columns split between their fingers
        for index, (device, _) in enumerate(gates):
            if device == "dummy":
                continue
            entry = junctions.setdefault(device, {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0})
            for side_index in (index, index + 1):
                span = lengths[side_index]
                share = 1.0 if side_index in (0, len(gate_devices)) else 0.5
                perimeter = 2 * (span + w)
                key = "d" if nets[side_index] == DEVICES[device]["d"] else "s"
                entry["a" + key] += share * span * w
                entry["p" + key] += share * perimeter

        # Gate poly and runs of equal gate nets
        for device, gate_x in gates:
            put(tech.POLY, gate_x, -w - ENDCAP, gate_x + l, BAR)
        for device, gate_x in gates:
            net = rail if device == "dummy" else DEVICES[device]["g"]
            if runs and runs[-1]["net"] == net and runs[-1]["island"] == len(diffusion):
                runs[-1]["x1"] = gate_x + l
            else:
                runs.append(dict(net=net, x0=gate_x, x1=gate_x + l, island=len(diffusion),
                                 dummy=device == "dummy", left=columns[-len(nets)]["x"],
                                 right=columns[-1]["x"]))
        left += width + GAP

    # Source and drain contacts
    for column in columns:
        cx, w = column["x"], column["w"]
        licons = cuts(-w + 0.06, -0.06, CUT, LICON_PITCH)
        for cy in licons:
            put(tech.LICON, cx - CUT / 2, cy - CUT / 2, cx + CUT / 2, cy + CUT / 2)
        li_low, li_high = licons[0] - CUT / 2 - 0.08, licons[-1] + CUT / 2 + 0.08
        put(tech.LI, cx - CUT / 2, li_low, cx + CUT / 2, li_high)
        column["li"] = (li_low, li_high)

    # Gate contacts, one poly bar for each run
    npc = []
    for index, run in enumerate(runs):
        x0, x1 = run["x0"], run["x1"]
        if x1 - x0 < CUT + 0.16:
            middle = (x0 + x1) / 2
            x0, x1 = snap(middle - CUT / 2 - 0.08), snap(middle + CUT / 2 + 0.08)
        if index and runs[index - 1]["bar"][1] > x0 - 0.21:
            raise ValueError(f"gate bars of {runs[index - 1]['net']} and {run['net']} too close")
        run["bar"] = (x0, x1)
        put(tech.POLY, x0, BAR, x1, BAR_TOP)
        licons = cuts(x0 + 0.08, x1 - 0.08, CUT, LICON_PITCH)
        for cx in licons:
            put(tech.LICON, cx - CUT / 2, GATE_LICON, cx + CUT / 2, GATE_LICON + CUT)
        npc.append((licons[0] - CUT / 2 - NPC_OVER, licons[-1] + CUT / 2 + NPC_OVER))
        put(tech.LI, x0, GATE_LICON, x1, GATE_LICON + CUT)
        for cx in cuts(x0 + 0.06, x1 - 0.06, CUT, MCON_PITCH):
            put(tech.MCON, cx - CUT / 2, GATE_LICON, cx + CUT / 2, GATE_LICON + CUT)

        # Tie columns of the gate's own net (dummies, diode connection) to the strip
        tied = [c for c in columns if c["net"] == run["net"]
                and run["left"] - 0.01 <= c["x"] <= run["right"] + 0.01
                and x0 - END <= c["x"] <= x1 + END]
        strip = [x0, x1]
        for column in tied:
            column["tied"] = True
            strip = [min(strip[0], column["x"] - COLUMN_MET1 / 2),
                     max(strip[1], column["x"] + COLUMN_MET1 / 2)]
        run["strip"] = strip
        put(tech.MET1, strip[0], GATE_MET1[0], strip[1], GATE_MET1[1])

    # Gate tracks on metal2, the first over the gate line
    order = list(gate_order or [])
    for run in runs:
        if not run["dummy"] and run["net"] not in order:
            order.append(run["net"])
    gate_tracks = {}
    for run in runs:
        if run["dummy"]:
            continue
        track = order.index(run["net"])
        centre = GATE_LINE + track * TRACK_PITCH
        via_x = snap((run["strip"][0] + run["strip"][1]) / 2)
        if track:
            put(tech.MET1, via_x - COLUMN_MET1 / 2, GATE_MET1[1] - 0.01, via_x + COLUMN_MET1 / 2,
                centre + TRACK / 2)
        put(tech.VIA1, via_x - VIA1 / 2, centre - VIA1 / 2, via_x + VIA1 / 2, centre + VIA1 / 2)
        span = gate_tracks.setdefault(run["net"], [run["strip"][0], run["strip"][1], centre])
        span[0], span[1] = min(span[0], run["strip"][0]), max(span[1], run["strip"][1])
    gates = {}
    for net, (x0, x1, centre) in gate_tracks.items():
        box = put(tech.MET2, x0, centre - TRACK / 2, x1, centre + TRACK / 2)
        gates[net] = [box]

    # Source and drain straps, tracks shared where pieces do not overlap
    pieces = []
    dummies = [r for r in runs if r["dummy"]]
    for net in dict.fromkeys(c["net"] for c in columns):
        own = [c for c in columns if c["net"] == net]
        only_dummies = all(any(r["left"] <= c["x"] <= r["right"] for r in dummies) for c in own)

        # A rail used by dummies alone gets a piece over each dummy
        if net == rail and only_dummies and len(dummies) < len(runs):
            for run in runs:
                if run["dummy"]:
                    members = [c for c in own if run["left"] <= c["x"] <= run["right"]]
                    pieces.append(dict(net=net, members=members))
        else:
            pieces.append(dict(net=net, members=own))
    ranking = list(strap_order or []) + [p["net"] for p in pieces]
    pieces.sort(key=lambda p: ranking.index(p["net"]))
    tracks = []
    for piece in pieces:
        piece["x0"] = min(c["x"] for c in piece["members"]) - STRAP_END
        piece["x1"] = max(c["x"] for c in piece["members"]) + STRAP_END
        for index, track in enumerate(tracks):
            if all(piece["x0"] > p["x1"] + STRAP_SPACE or piece["x1"] < p["x0"] - STRAP_SPACE
                   for p in track):
                track.append(piece)
                piece["track"] = index
                break
        else:
            tracks.append([piece])
            piece["track"] = len(tracks) - 1
    depth = min(w for _, w in islands)
    count = len(tracks)
    strap = snap(min(STRAP_MAX, (depth - 0.2 - (count - 1) * STRAP_SPACE) / count))
    if strap < 0.32:
        raise ValueError("no room for the source and drain straps")
    pitch = (depth - 0.2 - strap) / max(1, count - 1)
    straps = {}
    for piece in pieces:
        low = snap(-0.1 - strap - piece["track"] * pitch) if count > 1 else snap(-(depth + strap) / 2)
        if piece["net"] not in WIDE and strap > SIGNAL_STRAP:
            low, strap_width = snap(low + (strap - SIGNAL_STRAP) / 2), SIGNAL_STRAP
        else:
            strap_width = strap
        box = put(tech.MET2, piece["x0"], low, piece["x1"], low + strap_width)
        straps.setdefault(piece["net"], []).append(box)
        for column in piece["members"]:
            cx = column["x"]
            for cy in cuts(low + 0.085, low + strap_width - 0.085, VIA1, VIA1_PITCH):
                put(tech.VIA1, cx - VIA1 / 2, cy - VIA1 / 2, cx + VIA1 / 2, cy + VIA1 / 2)

            # Metal1 only at the strap, to keep the columns' coupling low
            bottom, top = low - 0.05, low + strap_width + 0.05
            span = (max(bottom + 0.06, column["li"][0]), min(top - 0.06, column["li"][1]))
            for cy in cuts(span[0], span[1], CUT, MCON_PITCH):
                put(tech.MCON, cx - CUT / 2, cy - CUT / 2, cx + CUT / 2, cy + CUT / 2)
            if column.get("tied"):
                top = GATE_MET1[0] + 0.01
            put(tech.MET1, cx - COLUMN_MET1 / 2, bottom, cx + COLUMN_MET1 / 2, top)

    top = GATE_LINE + (len(order) - 1) * TRACK_PITCH + TRACK / 2 if order else GATE_MET1[1]
    far = y(-max(w for _, w in islands) - ENDCAP)
    box = (x, min(far, y(top)), left - GAP, max(far, y(top)))
    npc_boxes = []
    for x0, x1 in npc:
        low, high = y(GATE_LICON - NPC_OVER), y(GATE_LICON + CUT + NPC_OVER)
        npc_boxes.append((x0, min(low, high), x1, max(low, high)))
    return Row(box=box, diffusion=diffusion, npc=npc_boxes, straps=straps, gates=gates,
               junctions=junctions)


def npc_cover(cell, boxes):
    """Draw NPC, merging boxes closer than the NPC spacing"""
    merged = []
    for box in sorted(boxes):
        for index, other in enumerate(merged):
            if (box[0] < other[2] + 0.27 and other[0] < box[2] + 0.27
                    and box[1] < other[3] + 0.27 and other[1] < box[3] + 0.27):
                merged[index] = bbox([box, other])
                break
        else:
            merged.append(box)
    for box in merged:
        rect(cell, tech.NPC, *box)


def implant(cell, kind, rows):
    """One select box over every diffusion of the rows"""
    layer = tech.NSDM if kind == "n" else tech.PSDM
    box = tech.grow(bbox(b for r in rows for b in r.diffusion), IMPLANT)
    return rect(cell, layer, *box)


@dataclass
class Ring:
    outer: tuple
    inner: tuple
    sides: dict


def tap_ring(cell, kind, inner):
    """Tap ring outside the clear box inner: p-tap to vss or n-tap to vdd"""
    x0, y0, x1, y1 = inner
    outer = tech.grow(inner, TAP)
    sides = dict(left=(outer[0], outer[1], x0, outer[3]), right=(x1, outer[1], outer[2], outer[3]),
                 bottom=(outer[0], outer[1], outer[2], y0), top=(outer[0], y1, outer[2], outer[3]))
    for name, side in sides.items():
        for layer in (tech.TAP, tech.LI, tech.MET1):
            rect(cell, layer, *side)
        along = "x" if name in ("bottom", "top") else "y"
        low, high = (side[0], side[2]) if along == "x" else (side[1], side[3])
        middle = (side[1] + side[3]) / 2 if along == "x" else (side[0] + side[2]) / 2
        for pitch, layer in ((LICON_PITCH, tech.LICON), (MCON_PITCH, tech.MCON)):
            for centre in cuts(low + TAP + 0.1, high - TAP - 0.1, CUT, pitch):
                cx, cy = (centre, middle) if along == "x" else (middle, centre)
                rect(cell, layer, cx - CUT / 2, cy - CUT / 2, cx + CUT / 2, cy + CUT / 2)
    select = tech.PSDM if kind == "n" else tech.NSDM
    for side in sides.values():
        rect(cell, select, *tech.grow(side, IMPLANT))
    if kind == "p":
        rect(cell, tech.NWELL, *tech.grow(outer, WELL))
    return Ring(outer=outer, inner=inner, sides=sides)


def via1_array(cell, box):
    x0, y0, x1, y1 = box
    for cx in cuts(x0 + 0.085, x1 - 0.085, VIA1, VIA1_PITCH):
        for cy in cuts(y0 + 0.085, y1 - 0.085, VIA1, VIA1_PITCH):
            rect(cell, tech.VIA1, cx - VIA1 / 2, cy - VIA1 / 2, cx + VIA1 / 2, cy + VIA1 / 2)


def tie(cell, strap, ring, toward):
    """Extend a metal2 strap sideways onto a ring side and drop vias to its metal1"""
    side = ring.sides[toward]
    x0, y0, x1, y1 = strap
    if toward == "left":
        box = (side[0], y0, x0 + 0.01, y1)
    else:
        box = (x1 - 0.01, y0, side[2], y1)
    rect(cell, tech.MET2, *box)
    via1_array(cell, (side[0], y0, side[2], y1))
    return box


def link(cell, x, first, second):
    """Join two metal2 straps with a metal3 stripe at x"""
    low = min(first[1], second[1])
    high = max(first[3], second[3])
    rect(cell, tech.MET3, x - LINK / 2, low, x + LINK / 2, high)
    for strap in (first, second):
        centre = (strap[1] + strap[3]) / 2
        rect(cell, tech.VIA2, x - VIA2 / 2, centre - VIA2 / 2, x + VIA2 / 2, centre + VIA2 / 2)
    return (x - LINK / 2, low, x + LINK / 2, high)


def free_x(first, second, taken, near=None, net=None):
    """An x inside both straps, clear of other nets' metal3 links already taken"""
    low = max(first[0], second[0]) + 0.2
    high = min(first[2], second[2]) - 0.2
    bottom, top = min(first[1], second[1]), max(first[3], second[3])
    start = (low + high) / 2 if near is None else min(max(near, low), high)

    def clear(candidate):
        return all(abs(candidate - x) >= 0.65 or bottom > y1 + 0.3 or top < y0 - 0.3
                   or (net is not None and net == other) for x, y0, y1, other in taken)

    for step in range(2000):
        for candidate in (start + step * 0.05, start - step * 0.05):
            if low <= candidate <= high and clear(candidate):
                taken.append((snap(candidate), bottom, top, net))
                return snap(candidate)
    raise ValueError("no free x for a link")


def join(cell, pairs, taken):
    """Link each pair of straps, the narrowest overlap first"""
    def room(item):
        first, second = item[1]
        return min(first[2], second[2]) - max(first[0], second[0])
    links = {}
    for net, (first, second) in sorted(pairs.items(), key=room):
        links[net] = link(cell, free_x(first, second, taken, net=net), first, second)
    return links


def fingers(device, count=None, start="s"):
    """Alternating columns of one device, starting from its source or drain"""
    size = DEVICES[device]
    nets = [size[start], size["d" if start == "s" else "s"]]
    tokens = [nets[0]]
    for index in range(size["nf"] if count is None else count):
        tokens += [device, nets[(index + 1) % 2]]
    return tokens


def chain(*parts):
    """Abut token lists that end and begin on the same net"""
    tokens = list(parts[0])
    for part in parts[1:]:
        if tokens[-1] != part[0]:
            raise ValueError(f"cannot abut {tokens[-1]} and {part[0]}")
        tokens += part[1:]
    return tokens


def interleave(first, second):
    """Single fingers of two devices with a common source in the order ABBA ABBA ..."""
    order = []
    for index in range(DEVICES[first]["nf"] // 2):
        order += [first, second, second, first]
    tokens = [DEVICES[first]["d"]]
    for device in order:
        size = DEVICES[device]
        tokens += [device, size["s"] if tokens[-1] == size["d"] else size["d"]]
    return tokens


def width(l, islands):
    total = 0.0
    for tokens, _ in islands:
        count = len(tokens) // 2
        total += 2 * END + INNER * (count - 1) + l * count + GAP
    return total - GAP


def collect(items, attribute):
    found = {}
    for item in items:
        for net, boxes in getattr(item, attribute).items():
            found.setdefault(net, []).extend(boxes)
    return found


def merge_junctions(*rows):
    total = {}
    for item in rows:
        for device, values in item.junctions.items():
            entry = total.setdefault(device, dict.fromkeys(values, 0.0))
            for key, value in values.items():
                entry[key] += value
    return {d: {k: round(v, 4) for k, v in e.items()} for d, e in total.items()}


@dataclass
class Group:
    """A placed group: outline, metal2 straps and gate tracks per net, metal3 links (um)"""
    box: tuple
    straps: dict
    gates: dict
    junctions: dict
    links: list
    rings: list = field(default_factory=list)


def input_pair(cell, x, y, taken=None):
    """Saturated and triode halves of the input pair in their own p-tap ring.

    x, y is the lower left corner of the ring.
    """
    taken = [] if taken is None else taken
    sat, lin = DEVICES["xinp_sat"], DEVICES["xinp_lin"]

    sat_islands, lin_islands = pair_islands()

    # Rows face each other across the gate tracks, inn shared between them
    content = max(width(sat["l"], sat_islands), width(lin["l"], lin_islands))
    left = x + TAP + RING_CLEAR
    lin_edge = y + TAP + RING_CLEAR + ENDCAP + lin["w"]
    sat_edge = lin_edge + 2 * (GATE_LINE + TRACK_PITCH)
    lin_row = row(cell, "n", snap(left + (content - width(lin["l"], lin_islands)) / 2), snap(lin_edge),
                  "top", lin["l"], lin_islands, gate_order=["inp", "inn"],
                  strap_order=["fbl", "fbr", "tail"])
    sat_row = row(cell, "n", snap(left + (content - width(sat["l"], sat_islands)) / 2), snap(sat_edge),
                  "bottom", sat["l"], sat_islands, gate_order=["inp", "inn"],
                  strap_order=["fbl", "fbr", "dio", "o1"])
    npc_cover(cell, sat_row.npc + lin_row.npc)
    implant(cell, "n", [sat_row, lin_row])

    # Ring, dummies tied to it
    top = sat_edge + sat["w"] + ENDCAP
    ring = tap_ring(cell, "n", (snap(left - RING_CLEAR), snap(y + TAP), snap(left + content + RING_CLEAR),
                                snap(top + RING_CLEAR)))
    for item in (sat_row, lin_row):
        for strap in item.straps.get("vss", []):
            middle = (item.box[0] + item.box[2]) / 2
            tie(cell, strap, ring, "left" if strap[0] < middle else "right")

    # Split nodes and the inp gate lines
    links = []
    for net in ("fbl", "fbr"):
        first, second = sat_row.strap(net), lin_row.strap(net)
        links.append(link(cell, free_x(first, second, taken), first, second))
    first, second = sat_row.gates["inp"][0], lin_row.gates["inp"][0]
    links.append(link(cell, free_x(first, second, taken), first, second))

    rows = [sat_row, lin_row]
    return Group(box=ring.outer, straps=collect(rows, "straps"), gates=collect(rows, "gates"),
                 junctions=merge_junctions(*rows), links=links, rings=[ring])


def current_sources(cell, x, y, taken=None):
    """Tail and sink2 on one gate line, and the stage-3 drive over sink2.

    x, y is the lower left corner of the drawing; no ring is drawn.
    """
    taken = [] if taken is None else taken
    tail, sink = DEVICES["xtail"], DEVICES["xsink2"]
    if tail["w"] != sink["w"] or tail["l"] != sink["l"]:
        raise ValueError("tail and sink2 must share the gate-line unit")

    # Tail fingers then sink2 on one diffusion
    tokens = fingers("xtail")
    sink_tokens = fingers("xsink2")
    if tokens[-1] != sink_tokens[0]:
        tokens = fingers("xtail", start="d")
    islands = [(dummy("n"), tail["w"]), (chain(tokens, sink_tokens), tail["w"]), (dummy("n"), tail["w"])]
    tail_edge = y + ENDCAP + tail["w"]
    tail_row = row(cell, "n", x, snap(tail_edge), "top", tail["l"], islands,
                   strap_order=["vss", "tail", "o2"])

    # Stage-3 drive over sink2, gate line facing it
    drive = DEVICES["xdrive3"]
    drive_islands = [(dummy("n"), drive["w"]), (fingers("xdrive3"), drive["w"]), (dummy("n"), drive["w"])]
    drive_width = width(drive["l"], drive_islands)
    sink_strap = tail_row.strap("o2")
    drive_x = snap(min((sink_strap[0] + sink_strap[2] - drive_width) / 2, tail_row.box[2] - drive_width))
    drive_edge = tail_edge + 2 * GATE_LINE + TRACK + 0.8
    drive_row = row(cell, "n", drive_x, snap(drive_edge), "bottom", drive["l"], drive_islands,
                    strap_order=["vss", "cout"])
    npc_cover(cell, tail_row.npc + drive_row.npc)
    implant(cell, "n", [tail_row, drive_row])

    # Join sink2 to the stage-3 gate, its track widened to take two links
    gate = drive_row.gates["o2"][0]
    first = rect(cell, tech.MET2, drive_row.box[0], gate[1], drive_row.box[2], gate[3])
    drive_row.gates["o2"] = [first]
    second = sink_strap
    links = [link(cell, free_x(first, second, taken, near=second[2]), first, second)]

    rows = [tail_row, drive_row]
    return Group(box=bbox(r.box for r in rows), straps=collect(rows, "straps"),
                 gates=collect(rows, "gates"), junctions=merge_junctions(*rows), links=links)


def pmos_rows(cell, x, y, mirror_x, drive_x, source_x=None, taken=None):
    """Stage-3 source row over the mirror and stage 2, in one n-well with an n-tap ring.

    x, y is the lower left corner of the ring; mirror_x and drive_x place the
    mirror (with its dummies) and xdrive2, source_x the stage-3 row.
    """
    taken = [] if taken is None else taken
    load, drive, source = DEVICES["xload_dio"], DEVICES["xdrive2"], DEVICES["xsource3"]

    # Mirror A B B A with dummies, stage 2 on its own diffusion
    mirror_islands = [(dummy("p"), load["w"]), (interleave("xload_dio", "xload_out"), load["w"]),
                      (dummy("p"), load["w"])]
    mirror_edge = y + TAP + RING_CLEAR + ENDCAP + load["w"]
    mirror_row = row(cell, "p", mirror_x, snap(mirror_edge), "top", load["l"], mirror_islands,
                     gate_order=["dio", "o1"], strap_order=["dio", "o1", "vdd"])
    drive_row = row(cell, "p", drive_x, snap(mirror_edge), "top", drive["l"],
                    [(fingers("xdrive2"), drive["w"])], gate_order=["dio", "o1"],
                    strap_order=["o2", "vdd"])

    # Stage-3 source, gate line facing the mirror
    source_islands = [(dummy("p"), source["w"]), (fingers("xsource3"), source["w"]),
                      (dummy("p"), source["w"])]
    source_edge = mirror_edge + 2 * (GATE_LINE + TRACK_PITCH)
    left = x + TAP + RING_CLEAR if source_x is None else source_x
    source_row = row(cell, "p", left, snap(source_edge), "bottom", source["l"], source_islands,
                     strap_order=["cout", "vdd"])
    rows = [mirror_row, drive_row, source_row]
    npc_cover(cell, [b for r in rows for b in r.npc])
    implant(cell, "p", rows)

    # Ring and well, rails tied to it
    box = bbox(r.box for r in rows)
    ring = tap_ring(cell, "p", (snap(box[0] - RING_CLEAR), snap(y + TAP), snap(box[2] + RING_CLEAR),
                                snap(box[3] + RING_CLEAR)))
    for item in rows:
        for strap in item.straps.get("vdd", []):
            near_left = strap[0] - ring.inner[0] < ring.inner[2] - strap[2]
            tie(cell, strap, ring, "left" if near_left else "right")

    # Carry o1 from the mirror to the stage-2 gate
    o1_gate = drive_row.gates["o1"][0]
    o1_strap = mirror_row.strap("o1")
    reach = rect(cell, tech.MET2, o1_strap[0], o1_gate[1], o1_gate[2], o1_gate[3])
    links = [link(cell, free_x(reach, o1_strap, taken, net="o1"), reach, o1_strap)]

    gates = collect(rows, "gates")
    gates["o1"] = [reach]
    return Group(box=ring.outer, straps=collect(rows, "straps"), gates=gates,
                 junctions=merge_junctions(*rows), links=links, rings=[ring])


def pair_islands():
    """Diffusion islands of the saturated and the triode row"""
    sat, lin = DEVICES["xinp_sat"], DEVICES["xinp_lin"]
    if sat["nf"] % 2 or lin["nf"] % 4:
        raise ValueError("the pair needs an even saturated and a 4n triode finger count")

    # Saturated halves: islands A B B A, dummies at both ends
    half = sat["nf"] // 2
    sat_islands = [(dummy("n"), sat["w"])]
    for device in ("xinp_sat", "xinn_sat", "xinn_sat", "xinp_sat"):
        sat_islands.append((fingers(device, half), sat["w"]))
    sat_islands.append((dummy("n"), sat["w"]))

    # Triode halves: units of two fingers around a shared tail, A B B A repeated
    units = []
    for index in range(lin["nf"] // 4):
        units += ["xinp_lin", "xinn_lin", "xinn_lin", "xinp_lin"]
    lin_tokens = chain(*[fingers(device, 2) for device in units])
    lin_islands = [(dummy("n"), lin["w"]), (lin_tokens, lin["w"]), (dummy("n"), lin["w"])]
    return sat_islands, lin_islands


def pair_width():
    sat_islands, lin_islands = pair_islands()
    content = max(width(DEVICES["xinp_sat"]["l"], sat_islands),
                  width(DEVICES["xinp_lin"]["l"], lin_islands))
    return content + 2 * (RING_CLEAR + TAP)


def nmos_block(cell, x, y, taken=None):
    """Current sources with the input pair over the tail fingers, in one p-tap ring.

    x, y is the lower left corner of the ring.
    """
    taken = [] if taken is None else taken
    sources = current_sources(cell, x + TAP + RING_CLEAR, y + TAP + RING_CLEAR, taken)

    # Input pair right of the tail fingers' middle, next to the stage-3 drive
    tail = DEVICES["xtail"]
    pair_y = y + TAP + RING_CLEAR + ENDCAP + tail["w"] + GATE_LINE + TRACK / 2 + RING_CLEAR
    drive_left = sources.gates["o2"][0][0]
    pair_x = drive_left - 0.5 - pair_width()
    pair = input_pair(cell, snap(pair_x), snap(pair_y), taken)

    # Outer ring, rails tied to it and the pair's ring bridged to it
    inner = tech.grow(bbox([sources.box, pair.box]), RING_CLEAR)
    ring = tap_ring(cell, "n", (snap(x + TAP), snap(y + TAP), snap(inner[2]), snap(inner[3])))
    for strap in sources.straps["vss"]:
        near_left = strap[0] - ring.inner[0] < ring.inner[2] - strap[2]
        tie(cell, strap, ring, "left" if near_left else "right")
    top = pair.rings[0].sides["top"]
    for cx in cuts(top[0] + 1.0, top[2] - 1.0, 0.5, 3.0):
        rect(cell, tech.MET1, cx - 0.25, top[1], cx + 0.25, ring.sides["top"][3])
    rect(cell, tech.PSDM, top[0] - IMPLANT, top[1], top[2] + IMPLANT, ring.sides["top"][3])

    # Tail node
    first, second = pair.straps["tail"][0], sources.straps["tail"][0]
    links = sources.links + pair.links + [link(cell, free_x(first, second, taken), first, second)]

    groups = [sources, pair]
    return Group(box=ring.outer, straps=collect(groups, "straps"), gates=collect(groups, "gates"),
                 junctions=dict(sources.junctions, **pair.junctions), links=links, rings=[ring])


def core_transistors(cell, x, y):
    """Every transistor of tia_core: the NMOS block with the n-well rows over it.

    x, y is the lower left corner of the p-tap ring. Returns the nets of both
    blocks; dio, o1, o2 and cout are joined here.
    """
    taken = []
    nmos = nmos_block(cell, x, y, taken)

    # Mirror over the saturated halves, stage 2 over the stage-3 drive
    load, drive, source = DEVICES["xload_dio"], DEVICES["xdrive2"], DEVICES["xsource3"]
    mirror_islands = [(dummy("p"), 0), (interleave("xload_dio", "xload_out"), 0), (dummy("p"), 0)]
    mirror_width = width(load["l"], mirror_islands)
    sat_dio = nmos.straps["dio"][0]
    mirror_x = snap((sat_dio[0] + sat_dio[2] - mirror_width) / 2)
    drive_gate = nmos.gates["o2"][0]
    drive_x = snap(drive_gate[0])
    drive_x = max(drive_x, mirror_x + mirror_width + GAP + 0.3)
    source_islands = [(dummy("p"), 0), (fingers("xsource3"), 0), (dummy("p"), 0)]
    source_x = snap((nmos.box[0] + nmos.box[2] - width(source["l"], source_islands)) / 2)
    pmos = pmos_rows(cell, x, snap(nmos.box[3] + 1.0), mirror_x, drive_x, source_x, taken)

    # Nets between the blocks
    links = nmos.links + pmos.links
    pairs = {
        "dio": (sat_dio, pmos.straps["dio"][0]),
        "o1": (nmos.straps["o1"][0], pmos.straps["o1"][0]),
        "cout": (nmos.straps["cout"][0], pmos.straps["cout"][0]),
        "o2": (drive_gate, pmos.straps["o2"][0]),
    }
    links += list(join(cell, pairs, taken).values())

    groups = [nmos, pmos]
    return Group(box=bbox([nmos.box, pmos.box]), straps=collect(groups, "straps"),
                 gates=collect(groups, "gates"), junctions=dict(nmos.junctions, **pmos.junctions),
                 links=links, rings=nmos.rings + pmos.rings)
