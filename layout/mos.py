"""MOS rows, tap rings and metal links"""

from dataclasses import dataclass, field

import klayout.db as db

import tech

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
COLUMN_TOP = 0.06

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
STRAP_CLEAR = 0.3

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


def label(cell, net, layer, box):
    """A port label at the middle of a box, on the text layer of its metal"""
    index = cell.layout().layer(*tech.LABEL[layer])
    x = snap((box[0] + box[2]) / 2)
    y = snap((box[1] + box[3]) / 2)
    cell.shapes(index).insert(db.Text(net, db.Trans(tech.to_dbu(x), tech.to_dbu(y))))


def add_junctions(junctions, gates, nets, spans, w, devices):
    """Add each finger's drain and source area and perimeter, shared columns split between fingers.

    gates holds (device, x) for each finger in order, nets and spans the columns between them.
    """
    for index, (device, _) in enumerate(gates):
        if device == "dummy":
            continue
        entry = junctions.setdefault(device, {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0})
        for side_index in (index, index + 1):
            span = spans[side_index]
            share = 1.0 if side_index in (0, len(gates)) else 0.5
            key = "d" if nets[side_index] == devices[device]["d"] else "s"
            entry["a" + key] += share * span * w
            entry["p" + key] += share * 2 * (span + w)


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


def channel_nets(kind, islands, devices, gate_order=(), strap_order=()):
    """Gate nets and source or drain nets of a channel row, in track order, the rail first"""
    rail = RAIL[kind]
    gates, straps = list(gate_order or ()), list(strap_order or ())
    for tokens, *_ in islands:
        columns, gate_devices = island(tokens)
        for device in gate_devices:
            if device != "dummy" and devices[device]["g"] not in gates:
                gates.append(devices[device]["g"])
        for net in columns:
            if net not in straps:
                straps.append(net)
    if rail in straps:
        straps.remove(rail)
        straps.insert(0, rail)
    return gates, straps


def reach(kind, islands, devices, gate_order=(), strap_order=()):
    """How far a channel row reaches from its edge on the gate side and on the strap side"""
    gates, straps = channel_nets(kind, islands, devices, gate_order, strap_order)
    deepest = max(item[1] for item in islands)
    gate_side = GATE_LINE + (len(gates) - 1) * TRACK_PITCH + TRACK / 2 if gates else BAR_TOP
    strap_side = deepest + STRAP_CLEAR + (len(straps) - 1) * TRACK_PITCH + TRACK
    return gate_side, strap_side


def row(cell, kind, x, edge, side, l, islands, devices, gate_order=None, strap_order=None, channel=None):
    """Draw diffusion islands left to right from x; side is where the gate contacts go.

    Each island is (tokens, w), or (tokens, w, l) with a length of its own, and devices gives
    each finger's terminals. Gates and contacts are drawn, implants and wells are not. Given
    channel (x0, x1), every gate net and every source or drain net gets its own metal2 track
    from x0 to x1, the straps beyond the diffusion, so any x there can take a link.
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

    for tokens, w, *own in islands:
        length = own[0] if own else l
        nets, gate_devices = island(tokens)
        lengths = [END] + [INNER] * (len(gate_devices) - 1) + [END]
        width = sum(lengths) + length * len(gate_devices)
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
                position += length

        # Junction areas, shared columns split between their fingers
        add_junctions(junctions, gates, nets, lengths, w, devices)

        # Gate poly and runs of equal gate nets
        for device, gate_x in gates:
            put(tech.POLY, gate_x, -w - ENDCAP, gate_x + length, BAR)
        for device, gate_x in gates:
            net = rail if device == "dummy" else devices[device]["g"]
            if runs and runs[-1]["net"] == net and runs[-1]["island"] == len(diffusion):
                runs[-1]["x1"] = gate_x + length
            else:
                runs.append(dict(net=net, x0=gate_x, x1=gate_x + length, island=len(diffusion),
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

        # Contact a channel row's columns over their whole length
        if channel:
            mcons = cuts(li_low, li_high, CUT, MCON_PITCH)
            for cy in mcons:
                put(tech.MCON, cx - CUT / 2, cy - CUT / 2, cx + CUT / 2, cy + CUT / 2)
            column["top"] = mcons[-1] + CUT / 2 + COLUMN_TOP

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
        # A channel row ties dummies alone, as its tracks make the diode connections.
        tied = [c for c in columns if c["net"] == run["net"]
                and run["left"] - 0.01 <= c["x"] <= run["right"] + 0.01
                and x0 - END <= c["x"] <= x1 + END and (run["dummy"] or not channel)]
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
    if channel:
        gate_tracks = {net: (*channel, GATE_LINE + track * TRACK_PITCH) for track, net in enumerate(order)}
    gates = {}
    for net, (x0, x1, centre) in gate_tracks.items():
        box = put(tech.MET2, x0, centre - TRACK / 2, x1, centre + TRACK / 2)
        gates[net] = [box]

    if channel:
        straps = channel_straps(put, columns, kind, islands, devices, gate_order, strap_order, channel)
        gate_side, strap_side = reach(kind, islands, devices, gate_order, strap_order)
        box = (min(x, channel[0]), min(y(-strap_side), y(gate_side)),
               max(left - GAP, channel[1]), max(y(-strap_side), y(gate_side)))
        return Row(box=box, diffusion=diffusion, npc=npc_boxes(npc, y), straps=straps, gates=gates,
                   junctions=junctions)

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
    depth = min(item[1] for item in islands)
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
    far = y(-max(item[1] for item in islands) - ENDCAP)
    box = (x, min(far, y(top)), left - GAP, max(far, y(top)))
    return Row(box=box, diffusion=diffusion, npc=npc_boxes(npc, y), straps=straps, gates=gates,
               junctions=junctions)


def channel_straps(put, columns, kind, islands, devices, gate_order, strap_order, channel):
    """One metal2 track a source or drain net across the channel, beyond the deepest diffusion"""
    _, nets = channel_nets(kind, islands, devices, gate_order, strap_order)
    deepest = max(item[1] for item in islands)
    straps = {}
    for index, net in enumerate(nets):
        near = -(deepest + STRAP_CLEAR + index * TRACK_PITCH)
        straps[net] = [put(tech.MET2, channel[0], near - TRACK, channel[1], near)]
        centre = near - TRACK / 2
        for column in columns:
            if column["net"] != net:
                continue
            cx = column["x"]
            top = GATE_MET1[0] + 0.01 if column.get("tied") else column["top"]
            put(tech.VIA1, cx - VIA1 / 2, centre - VIA1 / 2, cx + VIA1 / 2, centre + VIA1 / 2)
            put(tech.MET1, cx - COLUMN_MET1 / 2, centre - VIA1 / 2 - 0.085, cx + COLUMN_MET1 / 2, top)
    return straps


def npc_boxes(npc, y):
    """NPC over each gate contact bar"""
    boxes = []
    for x0, x1 in npc:
        low, high = y(GATE_LICON - NPC_OVER), y(GATE_LICON + CUT + NPC_OVER)
        boxes.append((x0, min(low, high), x1, max(low, high)))
    return boxes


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


def fingers(devices, device, count=None, start="s"):
    """Alternating columns of one device, starting from its source or drain"""
    size = devices[device]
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


def interleave(devices, first, second):
    """Single fingers of two devices with a common source in the order ABBA ABBA ..."""
    order = []
    for index in range(devices[first]["nf"] // 2):
        order += [first, second, second, first]
    tokens = [devices[first]["d"]]
    for device in order:
        size = devices[device]
        tokens += [device, size["s"] if tokens[-1] == size["d"] else size["d"]]
    return tokens


def width(l, islands):
    """Width of a row of islands, each of length l or of its own"""
    total = 0.0
    for tokens, _, *own in islands:
        count = len(tokens) // 2
        total += 2 * END + INNER * (count - 1) + (own[0] if own else l) * count + GAP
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
