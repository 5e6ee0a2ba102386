#!/usr/bin/env python3
"""TIA bias layout"""
import pathlib
import sys

import klayout.db as db

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import mos  # noqa: E402
import passives  # noqa: E402
import sizes  # noqa: E402
import tech  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gds" / "tia_bias.gds"
DEVICES = sizes.devices("tia_bias")
# Ready logic, one island a device, in drawing order
LOGIC = {"n": ["xmschn1", "xmschn2", "xmschnf", "xmnandn2", "xmnandn1", "xmreadyn", "xmholdn"],
         "p": ["xmdetreset", "xmschp1", "xmschp2", "xmschpf", "xmnandp1", "xmnandp2", "xmreadyp", "xmholdp"]}

# Channel rows (um)
STRAP_CLEAR = 0.3
ROW_SPACE = 0.4
INSET = 0.1
RING_SPACE = 1.0
COLUMN_TOP = 0.06

# Links and passives (um)
# Space links so that a via3 pad on one stays 0.3 um from its neighbour.
LINK_SPACE = 0.7
PAD = 0.4
BAR = 0.5
RES_SPACE = 1.0
RES_TO_RING = 1.0
PLATE_TO_RES = 0.5
# Links and head stacks carry metal3, which must stay 1.34 um from a MIM bottom plate in Magic.
PLATE_TO_RING = 1.0
PLATE_TO_HEADS = 1.4
HEAD_METAL = 0.6


def rect(cell, layer, box):
    return passives.rect(cell, layer, box)


def unit(device):
    size = DEVICES[device]
    return (mos.fingers(DEVICES, device), size["w"], size["l"])


def dummy_of(device):
    size = DEVICES[device]
    return (mos.dummy(size["kind"]), size["w"], size["l"])


def nets_of(kind, islands, gate_order=(), strap_order=()):
    """Gate nets and source or drain nets of a channel row, in track order"""
    rail = mos.RAIL[kind]
    gates, straps = list(gate_order), list(strap_order)
    for tokens, _, _ in islands:
        columns, fingers = mos.island(tokens)
        for device in fingers:
            if device != "dummy" and DEVICES[device]["g"] not in gates:
                gates.append(DEVICES[device]["g"])
        for net in columns:
            if net not in straps:
                straps.append(net)
    if rail in straps:
        straps.remove(rail)
        straps.insert(0, rail)
    return gates, straps


def reach(kind, islands, gate_order=(), strap_order=()):
    """How far a channel row reaches from its edge on the gate side and on the strap side"""
    gates, straps = nets_of(kind, islands, gate_order, strap_order)
    deepest = max(w for _, w, _ in islands)
    gate_side = mos.GATE_LINE + (len(gates) - 1) * mos.TRACK_PITCH + mos.TRACK / 2 if gates else mos.BAR_TOP
    strap_side = deepest + STRAP_CLEAR + (len(straps) - 1) * mos.TRACK_PITCH + mos.TRACK
    return gate_side, strap_side


def island_width(islands):
    total = 0.0
    for tokens, _, l in islands:
        count = len(tokens) // 2
        total += 2 * mos.END + mos.INNER * (count - 1) + l * count + mos.GAP
    return total - mos.GAP


def channel_row(cell, kind, x, edge, side, islands, span, gate_order=(), strap_order=()):
    """Draw islands of their own width and length, gates on side, straps in a channel beyond.

    Each island is (tokens, w, l). Every gate net and every source or drain net gets its
    own metal2 track across span, so any x in span can take a link.
    """
    sign = 1 if side == "top" else -1
    rail = mos.RAIL[kind]

    def y(distance):
        return mos.snap(edge + sign * distance)

    def put(layer, x0, d0, x1, d1):
        return mos.rect(cell, layer, x0, y(d0), x1, y(d1))

    gate_nets, strap_nets = nets_of(kind, islands, gate_order, strap_order)
    deepest = max(w for _, w, _ in islands)
    diffusion, columns, runs, junctions = [], [], [], {}
    left = x

    for number, (tokens, w, l) in enumerate(islands):
        nets, fingers = mos.island(tokens)
        width = 2 * mos.END + mos.INNER * (len(fingers) - 1) + l * len(fingers)
        diffusion.append(put(tech.DIFF, left, 0, left + width, -w))

        # Place columns and gates
        position = left
        gates = []
        for index, net in enumerate(nets):
            columns.append(dict(net=net, x=mos.snap(position + mos.END / 2), w=w, island=number))
            position += mos.END
            if index < len(fingers):
                gates.append((fingers[index], position))
                position += l

        # Add junctions, shared columns split between their fingers
        mos.add_junctions(junctions, gates, nets, [mos.END] * len(nets), w, DEVICES)

        # Draw gate poly and collect runs of one gate net
        for device, gate_x in gates:
            put(tech.POLY, gate_x, -w - mos.ENDCAP, gate_x + l, mos.BAR)
            net = rail if device == "dummy" else DEVICES[device]["g"]
            if runs and runs[-1]["net"] == net and runs[-1]["island"] == number:
                runs[-1]["x1"] = gate_x + l
            else:
                runs.append(dict(net=net, x0=gate_x, x1=gate_x + l, island=number, dummy=device == "dummy"))
        left += width + mos.GAP

    # Contact every column
    for column in columns:
        cx, w = column["x"], column["w"]
        licons = mos.cuts(-w + 0.06, -0.06, mos.CUT, mos.LICON_PITCH)
        for cy in licons:
            put(tech.LICON, cx - mos.CUT / 2, cy - mos.CUT / 2, cx + mos.CUT / 2, cy + mos.CUT / 2)
        low, high = licons[0] - mos.CUT / 2 - 0.08, licons[-1] + mos.CUT / 2 + 0.08
        put(tech.LI, cx - mos.CUT / 2, low, cx + mos.CUT / 2, high)
        mcons = mos.cuts(low, high, mos.CUT, mos.MCON_PITCH)
        for cy in mcons:
            put(tech.MCON, cx - mos.CUT / 2, cy - mos.CUT / 2, cx + mos.CUT / 2, cy + mos.CUT / 2)
        column["top"] = mcons[-1] + mos.CUT / 2 + COLUMN_TOP

    # Contact gates, one poly bar for each run
    npc = []
    for index, run in enumerate(runs):
        x0, x1 = run["x0"], run["x1"]
        if x1 - x0 < mos.CUT + 0.16:
            middle = (x0 + x1) / 2
            x0, x1 = mos.snap(middle - mos.CUT / 2 - 0.08), mos.snap(middle + mos.CUT / 2 + 0.08)
        if index and runs[index - 1]["bar"][1] > x0 - 0.21:
            raise ValueError(f"gate bars of {runs[index - 1]['net']} and {run['net']} too close")
        run["bar"] = (x0, x1)
        put(tech.POLY, x0, mos.BAR, x1, mos.BAR_TOP)
        licons = mos.cuts(x0 + 0.08, x1 - 0.08, mos.CUT, mos.LICON_PITCH)
        for cx in licons:
            put(tech.LICON, cx - mos.CUT / 2, mos.GATE_LICON, cx + mos.CUT / 2, mos.GATE_LICON + mos.CUT)
        npc.append((licons[0] - mos.CUT / 2 - mos.NPC_OVER, licons[-1] + mos.CUT / 2 + mos.NPC_OVER))
        put(tech.LI, x0, mos.GATE_LICON, x1, mos.GATE_LICON + mos.CUT)
        for cx in mos.cuts(x0 + 0.06, x1 - 0.06, mos.CUT, mos.MCON_PITCH):
            put(tech.MCON, cx - mos.CUT / 2, mos.GATE_LICON, cx + mos.CUT / 2, mos.GATE_LICON + mos.CUT)

        # Tie a dummy's gate to the rail columns of its island
        strip = [x0, x1]
        if run["dummy"]:
            for column in columns:
                if column["island"] == run["island"] and column["net"] == rail:
                    column["top"] = mos.GATE_MET1[0] + 0.01
                    strip = [min(strip[0], column["x"] - mos.COLUMN_MET1 / 2),
                             max(strip[1], column["x"] + mos.COLUMN_MET1 / 2)]
        run["strip"] = strip
        put(tech.MET1, strip[0], mos.GATE_MET1[0], strip[1], mos.GATE_MET1[1])

    # Run gate tracks on metal2 beyond the bars
    gates = {}
    for run in runs:
        if run["dummy"]:
            continue
        centre = mos.GATE_LINE + gate_nets.index(run["net"]) * mos.TRACK_PITCH
        via_x = mos.snap((run["strip"][0] + run["strip"][1]) / 2)
        if centre > mos.GATE_LINE:
            put(tech.MET1, via_x - mos.COLUMN_MET1 / 2, mos.GATE_MET1[1] - 0.01,
                via_x + mos.COLUMN_MET1 / 2, centre + mos.TRACK / 2)
        put(tech.VIA1, via_x - mos.VIA1 / 2, centre - mos.VIA1 / 2, via_x + mos.VIA1 / 2, centre + mos.VIA1 / 2)
    for net in gate_nets:
        centre = mos.GATE_LINE + gate_nets.index(net) * mos.TRACK_PITCH
        gates[net] = [put(tech.MET2, span[0], centre - mos.TRACK / 2, span[1], centre + mos.TRACK / 2)]

    # Run source and drain tracks on metal2 on the far side of the diffusion
    straps = {}
    for index, net in enumerate(strap_nets):
        near = -(deepest + STRAP_CLEAR + index * mos.TRACK_PITCH)
        straps[net] = [put(tech.MET2, span[0], near - mos.TRACK, span[1], near)]
        centre = near - mos.TRACK / 2
        for column in columns:
            if column["net"] != net:
                continue
            cx = column["x"]
            put(tech.VIA1, cx - mos.VIA1 / 2, centre - mos.VIA1 / 2, cx + mos.VIA1 / 2, centre + mos.VIA1 / 2)
            put(tech.MET1, cx - mos.COLUMN_MET1 / 2, centre - mos.VIA1 / 2 - 0.085,
                cx + mos.COLUMN_MET1 / 2, column["top"])

    gate_side, strap_side = reach(kind, islands, gate_order, strap_order)
    far, near = y(-strap_side), y(gate_side)
    box = (min(x, span[0]), min(far, near), max(left - mos.GAP, span[1]), max(far, near))
    npc_boxes = []
    for x0, x1 in npc:
        low, high = y(mos.GATE_LICON - mos.NPC_OVER), y(mos.GATE_LICON + mos.CUT + mos.NPC_OVER)
        npc_boxes.append((x0, min(low, high), x1, max(low, high)))
    return mos.Row(box=box, diffusion=diffusion, npc=npc_boxes, straps=straps, gates=gates,
                   junctions={d: {k: round(v, 4) for k, v in e.items()} for d, e in junctions.items()})


class Links:
    """Metal3 columns between metal2 tracks, each clear of the other nets' columns"""

    def __init__(self, cell, window):
        self.cell = cell
        self.window = window
        self.taken = []

    def join(self, net, boxes, drops=(), lands=(), near=None):
        """One metal3 column through boxes (via2), met3 lands (no via) and via3 drops at given heights"""
        low = max([b[0] for b in boxes + list(lands)] + [self.window[0]]) + 0.2
        high = min([b[2] for b in boxes + list(lands)] + [self.window[1]]) - 0.2
        heights = [(b[1] + b[3]) / 2 for b in boxes + list(lands)] + list(drops)
        bottom, top = min(heights) - 0.2, max(heights) + 0.2
        start = (low + high) / 2 if near is None else min(max(near, low), high)

        def clear(candidate):
            return all(abs(candidate - x) >= LINK_SPACE or bottom > y1 + 0.3 or top < y0 - 0.3
                       for x, y0, y1, other in self.taken if other != net)

        for step in range(4000):
            found = [c for c in (start + step * 0.05, start - step * 0.05) if low <= c <= high and clear(c)]
            if found:
                x = mos.snap(found[0])
                break
        else:
            raise ValueError(f"no free x for the {net} link")
        self.taken.append((x, bottom, top, net))
        rect(self.cell, tech.MET3, (x - mos.LINK / 2, bottom, x + mos.LINK / 2, top))
        for box in boxes:
            centre = mos.snap((box[1] + box[3]) / 2)
            rect(self.cell, tech.VIA2, (x - mos.VIA2 / 2, centre - mos.VIA2 / 2,
                                        x + mos.VIA2 / 2, centre + mos.VIA2 / 2))
        pads = []
        for height in drops:
            pad = (x - PAD / 2, height - PAD / 2, x + PAD / 2, height + PAD / 2)
            rect(self.cell, tech.MET3, pad)
            rect(self.cell, tech.MET4, pad)
            rect(self.cell, tech.VIA3, (x - 0.1, height - 0.1, x + 0.1, height + 0.1))
            pads.append(pad)
        return pads


def nmos_islands():
    """Islands of the K row and of the small NMOS row, with their track orders"""
    kdevice = DEVICES["xmk"]
    half = kdevice["nf"] // 2
    k_half = (mos.fingers(DEVICES, "xmk", half), kdevice["w"], kdevice["l"])
    k_islands = [dummy_of("xmk"), k_half, unit("xmref"), k_half, dummy_of("xmk"), unit("xmsense"), unit("xmdetn")]
    small_islands = [unit("xmstart"), unit("xmhold"), unit("xmclampc"), unit("xmclampn"), unit("xmpdn"),
                     unit("xmactn")]
    logic_islands = [unit(device) for device in LOGIC["n"]]
    k_order = dict(gate_order=["ncore", "nbias"], strap_order=["vss", "nres", "pbias", "ncore", "start", "sense"])
    small_order = dict(gate_order=["start", "pd", "en"],
                       strap_order=["vss", "nbias", "ncore", "start", "pbias", "active", "pd"])
    logic_order = dict(gate_order=["sense", "up", "active", "wait", "ready"],
                       strap_order=["vss", "schn", "up", "nandmid", "wait", "ready", "hold", "vdd"])
    needed = 2 * mos.RING_CLEAR + max(island_width(k_islands), island_width(small_islands),
                                      island_width(logic_islands))
    return (k_islands, k_order), (small_islands, small_order), (logic_islands, logic_order), needed


def nmos_ring(cell, x, y, inner_width):
    """K row with xmref in the middle, the small NMOS devices and the ready logic, in one p-tap ring"""
    (k_islands, k_order), (small_islands, small_order), (logic_islands, logic_order), _ = nmos_islands()

    # Stack the K row, gates up, under the small devices, gates down
    inner = (x + mos.TAP, y + mos.TAP, x + mos.TAP + inner_width)
    span = (inner[0] + INSET, inner[2] - INSET)
    k_gate, k_strap = reach("n", k_islands, **k_order)
    small_gate, small_strap = reach("n", small_islands, **small_order)
    k_edge = mos.snap(inner[1] + mos.RING_CLEAR + k_strap)
    small_edge = mos.snap(k_edge + k_gate + ROW_SPACE + small_gate)
    left = inner[0] + mos.RING_CLEAR
    k_row = channel_row(cell, "n", mos.snap(left), k_edge, "top", k_islands, span, **k_order)
    small_row = channel_row(cell, "n", mos.snap(left), small_edge, "bottom", small_islands, span, **small_order)

    # Stack the ready logic on top, gates up
    logic_gate, logic_strap = reach("n", logic_islands, **logic_order)
    logic_edge = mos.snap(small_edge + small_strap + ROW_SPACE + logic_strap)
    logic_row = channel_row(cell, "n", mos.snap(left), logic_edge, "top", logic_islands, span, **logic_order)
    rows = [k_row, small_row, logic_row]
    mos.npc_cover(cell, [b for r in rows for b in r.npc])
    mos.implant(cell, "n", rows)

    # Close the ring and tie the vss tracks to both sides
    top = logic_edge + logic_gate + mos.RING_CLEAR
    ring = mos.tap_ring(cell, "n", (mos.snap(inner[0]), mos.snap(inner[1]), mos.snap(inner[2]), mos.snap(top)))
    for item in rows:
        for toward in ("left", "right"):
            mos.tie(cell, item.strap("vss"), ring, toward)
    return ring, rows


def pmos_islands():
    """Islands of the mirror row and of the stacked PMOS rows, with their track orders"""
    diode = DEVICES["xmpdiode"]
    # The detector's pbias units follow the mirror pair outside its dummies.
    if DEVICES["xmdetp"]["w"] != diode["w"] or DEVICES["xmdetp"]["l"] != diode["l"]:
        raise ValueError("the detector's PMOS fingers must be pbias units, as the mirror pair's are")
    mirror_islands = [(mos.dummy("p"), diode["w"]),
                      (mos.chain(mos.fingers(DEVICES, "xmpdiode", start="d"), mos.fingers(DEVICES, "xmpmirror")),
                       diode["w"]),
                      (mos.dummy("p"), diode["w"]),
                      (mos.fingers(DEVICES, "xmdetp"), diode["w"])]
    mirror_width = mos.width(diode["l"], mirror_islands)
    pull_rows = [[unit("xmenpull1")], [unit("xmenpull2")], [unit("xmenpull3")], [unit("xmdetpull")]]
    small_islands = [unit("xmpullup"), unit("xmpdp"), unit("xmactp"), unit("xmclampp")]
    small_order = dict(gate_order=["pd", "en", "active"], strap_order=["vdd", "pd", "active", "start", "pbias"])
    logic_islands = [unit(device) for device in LOGIC["p"]]
    logic_order = dict(gate_order=["sense", "up", "active", "wait", "ready"],
                       strap_order=["vdd", "sense", "schp", "up", "vss", "wait", "ready", "hold"])
    if island_width(logic_islands) > mirror_width:
        raise ValueError("the PMOS ready logic no longer fits over the mirror row")
    stack = [(small_islands, small_order)] + [(islands, {}) for islands in pull_rows]
    narrow = max(island_width(islands) for islands, _ in stack)
    needed = 2 * mos.RING_CLEAR + mirror_width + RING_SPACE + narrow
    return mirror_islands, (logic_islands, logic_order), stack, narrow, needed


def pmos_ring(cell, x, y, inner_width):
    """Mirror pair between dummies at the left, the pull-ups and small PMOS devices at the right"""
    diode = DEVICES["xmpdiode"]
    mirror_islands, (logic_islands, logic_order), stack, narrow, _ = pmos_islands()

    # Mirror pair, gates up, against the left side
    inner = (x + mos.TAP, y + mos.TAP, x + mos.TAP + inner_width)
    left = inner[0] + mos.RING_CLEAR
    mirror_edge = mos.snap(inner[1] + mos.RING_CLEAR + mos.ENDCAP + diode["w"])
    mirror_row = mos.row(cell, "p", mos.snap(left), mirror_edge, "top", diode["l"], mirror_islands, DEVICES,
                         strap_order=["vdd", "pbias", "ncore", "sense"])

    # Small devices and the three pull-up rows stacked at the right, gates up
    span = (mos.snap(mirror_row.box[2] + RING_SPACE / 2), inner[2] - INSET)
    narrow_left = mos.snap(inner[2] - mos.RING_CLEAR - narrow)
    rows = []
    bottom = inner[1] + mos.RING_CLEAR
    for islands, order in stack:
        gate_side, strap_side = reach("p", islands, **order)
        edge = mos.snap(bottom + strap_side)
        rows.append(channel_row(cell, "p", narrow_left, edge, "top", islands, span, **order))
        bottom = edge + gate_side + ROW_SPACE

    # Ready logic over the mirror row, gates up, its tracks ending left of the stack
    gate_side, strap_side = reach("p", logic_islands, **logic_order)
    edge = mos.snap(mirror_row.box[3] + ROW_SPACE + strap_side)
    logic_span = (inner[0] + INSET, mos.snap(mirror_row.box[2]))
    logic_row = channel_row(cell, "p", mos.snap(left), edge, "top", logic_islands, logic_span, **logic_order)
    everything = [mirror_row, logic_row] + rows
    mos.npc_cover(cell, [b for r in everything for b in r.npc])
    mos.implant(cell, "p", everything)

    # Close the ring and well, vdd tied to the nearer side
    top = max(logic_row.box[3], bottom - ROW_SPACE) + mos.RING_CLEAR
    ring = mos.tap_ring(cell, "p", (mos.snap(inner[0]), mos.snap(inner[1]), mos.snap(inner[2]), mos.snap(top)))
    mos.tie(cell, mirror_row.strap("vdd"), ring, "left")
    mos.tie(cell, logic_row.strap("vdd"), ring, "left")
    for item in rows:
        if "vdd" in item.straps:
            mos.tie(cell, item.strap("vdd"), ring, "right")
    return ring, mirror_row, logic_row, rows


def draw(cell):
    # Size both rings to the wider content
    inner_width = mos.snap(max(nmos_islands()[3], pmos_islands()[4]))
    xr_w, xr_l = DEVICES["xr"]["w"], DEVICES["xr"]["l"]

    # Draw xr under the rings, nres head at the left
    xr = passives.res_high_po(cell, 0.0, 0.0, xr_w, xr_l, along="x")
    nmos_y = mos.snap(xr["outline"][3] + RES_TO_RING)
    n_ring, (k_row, small_row, n_logic) = nmos_ring(cell, 0.0, nmos_y, inner_width)
    p_ring, mirror_row, p_logic, (p_small, pull1, pull2, pull3, detpull) = pmos_ring(
        cell, 0.0, mos.snap(n_ring.outer[3] + 1.0), inner_width)

    # Place the MIM right of the rings over the vss head of xr
    cfn_w, cfn_l = DEVICES["xcfn"]["w"], DEVICES["xcfn"]["l"]
    plate_x = mos.snap(n_ring.outer[2] + PLATE_TO_RING)
    plate_y = mos.snap(xr["outline"][3] + PLATE_TO_RES)
    cfn = passives.mim(cell, plate_x, plate_y, cfn_w, cfn_l)

    # Stack the nbias filter segments over the MIM, heads joined at alternate ends
    segments = segment_sizes()
    fn_x = plate_x
    fn_y = mos.snap(cfn["bottom"][1][3] + PLATE_TO_HEADS)
    heads = []
    outlines = []
    for index, (w, l) in enumerate(segments):
        across, _ = passives.outline_size(w, l)
        head = passives.narrow_res_high_po(cell, fn_x, mos.snap(fn_y + index * (across + RES_SPACE)), w, l,
                                           along="x", metal=HEAD_METAL)
        heads.append(head)
        outlines.append(head["outline"])
    # Cover the segments with one RPM, as each one's own is under the 1.27 um minimum width.
    cover = mos.bbox(outlines)
    rect(cell, tech.RPM, cover)
    rect(cell, tech.PSDM, cover)
    for index in range(len(heads) - 1):
        end = "high" if index % 2 == 0 else "low"
        rect(cell, tech.MET1, mos.bbox([heads[index][end][1], heads[index + 1][end][1]]))
    nbias_head, ncore_head = heads[0]["low"][1], heads[-1]["low"][1]

    # Join vss: xr's far head to the ring by metal1 and to the MIM bottom plate by metal3
    vss_head = xr["high"][1]
    corner = n_ring.sides["right"]
    rect(cell, tech.MET1, (corner[0], vss_head[1], vss_head[2], vss_head[3]))
    rect(cell, tech.MET1, (corner[0], vss_head[1], corner[2], corner[3]))
    stack = passives.via_stack(cell, vss_head, tech.MET1, tech.MET3)
    rect(cell, tech.MET3, (stack[0], stack[1], stack[2], cfn["bottom"][1][1] + 0.01))

    # Join nbias: filter head, MIM top plate and the clamp's track
    links = Links(cell, (n_ring.inner[0] + 0.2, n_ring.inner[2] - 0.2))
    nbias_stack = passives.via_stack(cell, nbias_head, tech.MET1, tech.MET4)
    top_plate = cfn["top"][1]
    rect(cell, tech.MET4, (nbias_stack[0], top_plate[3] - 1.0, nbias_stack[2], nbias_stack[3]))
    nbias_y = mos.snap((nbias_stack[1] + nbias_stack[3]) / 2)
    pads = links.join("nbias", small_row.straps["nbias"] + k_row.gates["nbias"], drops=[nbias_y],
                      near=n_ring.inner[2])
    rect(cell, tech.MET4, (pads[0][0], nbias_y - BAR / 2, nbias_stack[0] + 0.01, nbias_y + BAR / 2))

    # Join ncore: filter head, the K row's drain and gates, the clamp and the mirror's drain
    ncore_stack = passives.via_stack(cell, ncore_head, tech.MET1, tech.MET4)
    ncore_y = mos.snap((ncore_stack[1] + ncore_stack[3]) / 2)
    pads = links.join("ncore", k_row.straps["ncore"] + k_row.gates["ncore"] + small_row.straps["ncore"]
                      + mirror_row.straps["ncore"], drops=[ncore_y])
    rect(cell, tech.MET4, (pads[0][0], ncore_y - BAR / 2, ncore_stack[0] + 0.01, ncore_y + BAR / 2))

    # Join nres from the K row down to xr's near head
    nres_stack = passives.via_stack(cell, xr["low"][1], tech.MET1, tech.MET3)
    links.join("nres", k_row.straps["nres"], lands=[nres_stack])

    # Join the gate lines and the control nets between the rows
    # pbias takes two columns, as the mirror's gate track ends left of the small PMOS row.
    links.join("pbias", k_row.straps["pbias"] + small_row.straps["pbias"] + mirror_row.gates["pbias"])
    links.join("pbias", small_row.straps["pbias"] + p_small.straps["pbias"])
    links.join("start", k_row.straps["start"] + small_row.straps["start"] + small_row.gates["start"]
               + p_small.straps["start"])
    links.join("pd", small_row.straps["pd"] + small_row.gates["pd"] + p_small.straps["pd"] + p_small.gates["pd"])
    links.join("active", small_row.straps["active"] + p_small.straps["active"] + p_small.gates["active"]
               + n_logic.gates["active"])
    links.join("en", small_row.gates["en"] + p_small.gates["en"] + pull1.straps["en"])
    links.join("enpull1", pull1.straps["enpull1"] + pull2.straps["enpull1"])
    links.join("enpull2", pull2.straps["enpull2"] + pull3.straps["enpull2"])
    links.join("vss", small_row.straps["vss"] + pull1.gates["vss"] + pull2.gates["vss"] + pull3.gates["vss"]
               + detpull.gates["vss"])

    # Join the ready detector and logic between the rows
    # The PMOS logic's tracks end over the mirror row, so sense, active and vss take a column
    # there as well as one under the stacked rows.
    links.join("sense", k_row.straps["sense"] + mirror_row.straps["sense"] + n_logic.gates["sense"]
               + p_logic.gates["sense"] + p_logic.straps["sense"])
    links.join("sense", n_logic.gates["sense"] + detpull.straps["sense"])
    for net in ("up", "wait", "ready"):
        links.join(net, n_logic.straps[net] + n_logic.gates[net] + p_logic.straps[net] + p_logic.gates[net])
    links.join("hold", n_logic.straps["hold"] + p_logic.straps["hold"])
    links.join("vdd", n_logic.straps["vdd"] + p_logic.straps["vdd"])
    links.join("active", n_logic.gates["active"] + p_logic.gates["active"])
    links.join("vss", n_logic.straps["vss"] + p_logic.straps["vss"])

    # Carry the ports to the left edge and label every port in the top cell
    ports = []
    for net, box in (("en", small_row.gates["en"][0]), ("pd", small_row.straps["pd"][0]),
                     ("pbias", small_row.straps["pbias"][0]), ("nbias", small_row.straps["nbias"][0]),
                     ("ready", n_logic.straps["ready"][0]), ("hold", n_logic.straps["hold"][0])):
        ports.append((net, tech.MET2, rect(cell, tech.MET2, (n_ring.outer[0], box[1], box[0] + 0.01, box[3]))))
    ports.append(("vss", tech.MET1, n_ring.sides["left"]))
    ports.append(("vdd", tech.MET1, p_ring.sides["left"]))
    for net, layer, box in ports:
        mos.label(cell, net, layer, box)

    rows = [k_row, small_row, n_logic, mirror_row, p_small, p_logic, pull1, pull2, pull3, detpull]
    return mos.merge_junctions(*rows)



def segment_sizes():
    """Width and length of each series segment of xrfn, from the schematic, nbias end first"""
    found = sorted(((name, size) for name, size in DEVICES.items() if name.startswith("xrfn")), reverse=True)
    return [(size["w"], size["l"]) for _, size in found]


def main():
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell("tia_bias")
    print("tia_bias: drawing", flush=True)
    junctions = draw(cell)
    box = cell.bbox()
    width, height = box.width() * tech.DBU, box.height() * tech.DBU
    print(f"tia_bias: {width:.2f} by {height:.2f} um, {width * height:.0f} um2", flush=True)
    for device, values in sorted(junctions.items()):
        text = " ".join(f"{key}={value:g}" for key, value in values.items())
        print(f"tia_bias: {device} {text}", flush=True)
    OUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUT))
    print(f"tia_bias: wrote {OUT}", flush=True)


if __name__ == "__main__":
    main()
