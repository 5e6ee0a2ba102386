#!/usr/bin/env python3
"""TIA core layout"""
import pathlib
import sys

import klayout.db as db

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import mos  # noqa: E402
import passives  # noqa: E402
import sizes  # noqa: E402
import tech  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gds" / "tia_core.gds"
DEVICES = sizes.devices("tia_core")

# Passives column, right of the transistors (um)
GAP = 1.8
RC_BOTTOM = 10.5
RPM_SPACE = 0.9
BAR = 0.5
PAD = 0.4
PLATE_CLEAR = 1.4
# Space the cout stack and track by the wide-metal rule, as the cm1 run is over 3 um wide.
METAL_SPACE = 0.4


def rect(cell, layer, box):
    return passives.rect(cell, layer, box)


def input_pair(cell, x, y, taken=None):
    """Saturated and triode halves of the input pair in their own p-tap ring.

    x, y is the lower left corner of the ring.
    """
    taken = [] if taken is None else taken
    sat, lin = DEVICES["xinp_sat"], DEVICES["xinp_lin"]

    sat_islands, lin_islands = pair_islands()

    # Rows face each other across the gate tracks, inn shared between them
    content = max(mos.width(sat["l"], sat_islands), mos.width(lin["l"], lin_islands))
    left = x + mos.TAP + mos.RING_CLEAR
    lin_edge = y + mos.TAP + mos.RING_CLEAR + mos.ENDCAP + lin["w"]
    sat_edge = lin_edge + 2 * (mos.GATE_LINE + mos.TRACK_PITCH)
    lin_row = mos.row(cell, "n", mos.snap(left + (content - mos.width(lin["l"], lin_islands)) / 2), mos.snap(lin_edge),
                  "top", lin["l"], lin_islands, DEVICES, gate_order=["inp", "inn"],
                  strap_order=["fbl", "fbr", "tail"])
    sat_row = mos.row(cell, "n", mos.snap(left + (content - mos.width(sat["l"], sat_islands)) / 2), mos.snap(sat_edge),
                  "bottom", sat["l"], sat_islands, DEVICES, gate_order=["inp", "inn"],
                  strap_order=["fbl", "fbr", "dio", "o1"])
    mos.npc_cover(cell, sat_row.npc + lin_row.npc)
    mos.implant(cell, "n", [sat_row, lin_row])

    # Ring, dummies tied to it
    top = sat_edge + sat["w"] + mos.ENDCAP
    ring = mos.tap_ring(cell, "n", (mos.snap(left - mos.RING_CLEAR), mos.snap(y + mos.TAP), mos.snap(left + content + mos.RING_CLEAR),
                                mos.snap(top + mos.RING_CLEAR)))
    for item in (sat_row, lin_row):
        for strap in item.straps.get("vss", []):
            middle = (item.box[0] + item.box[2]) / 2
            mos.tie(cell, strap, ring, "left" if strap[0] < middle else "right")

    # Split nodes and the inp gate lines
    links = []
    for net in ("fbl", "fbr"):
        first, second = sat_row.strap(net), lin_row.strap(net)
        links.append(mos.link(cell, mos.free_x(first, second, taken), first, second))
    first, second = sat_row.gates["inp"][0], lin_row.gates["inp"][0]
    links.append(mos.link(cell, mos.free_x(first, second, taken), first, second))

    rows = [sat_row, lin_row]
    return mos.Group(box=ring.outer, straps=mos.collect(rows, "straps"), gates=mos.collect(rows, "gates"),
                 junctions=mos.merge_junctions(*rows), links=links, rings=[ring])


def current_sources(cell, x, y, taken=None):
    """Tail and sink2 on one gate line, and the stage-3 drive over sink2.

    x, y is the lower left corner of the drawing; no ring is drawn.
    """
    taken = [] if taken is None else taken
    tail, sink = DEVICES["xtail"], DEVICES["xsink2"]
    if tail["w"] != sink["w"] or tail["l"] != sink["l"]:
        raise ValueError("tail and sink2 must share the gate-line unit")

    # Tail mos.fingers then sink2 on one diffusion
    tokens = mos.fingers(DEVICES, "xtail")
    sink_tokens = mos.fingers(DEVICES, "xsink2")
    if tokens[-1] != sink_tokens[0]:
        tokens = mos.fingers(DEVICES, "xtail", start="d")
    islands = [(mos.dummy("n"), tail["w"]), (mos.chain(tokens, sink_tokens), tail["w"]), (mos.dummy("n"), tail["w"])]
    tail_edge = y + mos.ENDCAP + tail["w"]
    tail_row = mos.row(cell, "n", x, mos.snap(tail_edge), "top", tail["l"], islands, DEVICES,
                   strap_order=["vss", "tail", "o2"])

    # Stage-3 drive over sink2, gate line facing it
    drive = DEVICES["xdrive3"]
    drive_islands = [(mos.dummy("n"), drive["w"]), (mos.fingers(DEVICES, "xdrive3"), drive["w"]), (mos.dummy("n"), drive["w"])]
    drive_width = mos.width(drive["l"], drive_islands)
    sink_strap = tail_row.strap("o2")
    drive_x = mos.snap(min((sink_strap[0] + sink_strap[2] - drive_width) / 2, tail_row.box[2] - drive_width))
    drive_edge = tail_edge + 2 * mos.GATE_LINE + mos.TRACK + 0.8
    drive_row = mos.row(cell, "n", drive_x, mos.snap(drive_edge), "bottom", drive["l"], drive_islands, DEVICES,
                    strap_order=["vss", "cout"])
    mos.npc_cover(cell, tail_row.npc + drive_row.npc)
    mos.implant(cell, "n", [tail_row, drive_row])

    # Join sink2 to the stage-3 gate, its track widened to take two links
    gate = drive_row.gates["o2"][0]
    first = mos.rect(cell, tech.MET2, drive_row.box[0], gate[1], drive_row.box[2], gate[3])
    drive_row.gates["o2"] = [first]
    second = sink_strap
    links = [mos.link(cell, mos.free_x(first, second, taken, near=second[2]), first, second)]

    rows = [tail_row, drive_row]
    return mos.Group(box=mos.bbox(r.box for r in rows), straps=mos.collect(rows, "straps"),
                 gates=mos.collect(rows, "gates"), junctions=mos.merge_junctions(*rows), links=links)


def pmos_rows(cell, x, y, mirror_x, drive_x, source_x=None, taken=None):
    """Stage-3 source mos.row over the mirror and stage 2, in one n-well with an n-tap ring.

    x, y is the lower left corner of the ring; mirror_x and drive_x place the
    mirror (with its dummies) and xdrive2, source_x the stage-3 mos.row.
    """
    taken = [] if taken is None else taken
    load, drive, source = DEVICES["xload_dio"], DEVICES["xdrive2"], DEVICES["xsource3"]

    # Mirror A B B A with dummies, stage 2 on its own diffusion
    mirror_islands = [(mos.dummy("p"), load["w"]), (mos.interleave(DEVICES, "xload_dio", "xload_out"), load["w"]),
                      (mos.dummy("p"), load["w"])]
    mirror_edge = y + mos.TAP + mos.RING_CLEAR + mos.ENDCAP + load["w"]
    mirror_row = mos.row(cell, "p", mirror_x, mos.snap(mirror_edge), "top", load["l"], mirror_islands, DEVICES,
                     gate_order=["dio", "o1"], strap_order=["dio", "o1", "vdd"])
    drive_row = mos.row(cell, "p", drive_x, mos.snap(mirror_edge), "top", drive["l"],
                    [(mos.fingers(DEVICES, "xdrive2"), drive["w"])], DEVICES, gate_order=["dio", "o1"],
                    strap_order=["o2", "vdd"])

    # Stage-3 source, gate line facing the mirror
    source_islands = [(mos.dummy("p"), source["w"]), (mos.fingers(DEVICES, "xsource3"), source["w"]),
                      (mos.dummy("p"), source["w"])]
    source_edge = mirror_edge + 2 * (mos.GATE_LINE + mos.TRACK_PITCH)
    left = x + mos.TAP + mos.RING_CLEAR if source_x is None else source_x
    source_row = mos.row(cell, "p", left, mos.snap(source_edge), "bottom", source["l"], source_islands, DEVICES,
                     strap_order=["cout", "vdd"])
    rows = [mirror_row, drive_row, source_row]
    mos.npc_cover(cell, [b for r in rows for b in r.npc])
    mos.implant(cell, "p", rows)

    # Ring and well, rails tied to it
    box = mos.bbox(r.box for r in rows)
    ring = mos.tap_ring(cell, "p", (mos.snap(box[0] - mos.RING_CLEAR), mos.snap(y + mos.TAP), mos.snap(box[2] + mos.RING_CLEAR),
                                mos.snap(box[3] + mos.RING_CLEAR)))
    for item in rows:
        for strap in item.straps.get("vdd", []):
            near_left = strap[0] - ring.inner[0] < ring.inner[2] - strap[2]
            mos.tie(cell, strap, ring, "left" if near_left else "right")

    # Carry o1 from the mirror to the stage-2 gate
    o1_gate = drive_row.gates["o1"][0]
    o1_strap = mirror_row.strap("o1")
    reach = mos.rect(cell, tech.MET2, o1_strap[0], o1_gate[1], o1_gate[2], o1_gate[3])
    links = [mos.link(cell, mos.free_x(reach, o1_strap, taken, net="o1"), reach, o1_strap)]

    gates = mos.collect(rows, "gates")
    gates["o1"] = [reach]
    return mos.Group(box=ring.outer, straps=mos.collect(rows, "straps"), gates=gates,
                 junctions=mos.merge_junctions(*rows), links=links, rings=[ring])


def pair_islands():
    """Diffusion islands of the saturated and the triode mos.row"""
    sat, lin = DEVICES["xinp_sat"], DEVICES["xinp_lin"]
    if sat["nf"] % 2 or lin["nf"] % 4:
        raise ValueError("the pair needs an even saturated and a 4n triode finger count")

    # Saturated halves: islands A B B A, dummies at both ends
    half = sat["nf"] // 2
    sat_islands = [(mos.dummy("n"), sat["w"])]
    for device in ("xinp_sat", "xinn_sat", "xinn_sat", "xinp_sat"):
        sat_islands.append((mos.fingers(DEVICES, device, half), sat["w"]))
    sat_islands.append((mos.dummy("n"), sat["w"]))

    # Triode halves: units of two mos.fingers around a shared tail, A B B A repeated
    units = []
    for index in range(lin["nf"] // 4):
        units += ["xinp_lin", "xinn_lin", "xinn_lin", "xinp_lin"]
    lin_tokens = mos.chain(*[mos.fingers(DEVICES, device, 2) for device in units])
    lin_islands = [(mos.dummy("n"), lin["w"]), (lin_tokens, lin["w"]), (mos.dummy("n"), lin["w"])]
    return sat_islands, lin_islands


def pair_width():
    sat_islands, lin_islands = pair_islands()
    content = max(mos.width(DEVICES["xinp_sat"]["l"], sat_islands),
                  mos.width(DEVICES["xinp_lin"]["l"], lin_islands))
    return content + 2 * (mos.RING_CLEAR + mos.TAP)


def nmos_block(cell, x, y, taken=None):
    """Current sources with the input pair over the tail mos.fingers, in one p-tap ring.

    x, y is the lower left corner of the ring.
    """
    taken = [] if taken is None else taken
    sources = current_sources(cell, x + mos.TAP + mos.RING_CLEAR, y + mos.TAP + mos.RING_CLEAR, taken)

    # Input pair right of the tail mos.fingers' middle, next to the stage-3 drive
    tail = DEVICES["xtail"]
    pair_y = y + mos.TAP + mos.RING_CLEAR + mos.ENDCAP + tail["w"] + mos.GATE_LINE + mos.TRACK / 2 + mos.RING_CLEAR
    drive_left = sources.gates["o2"][0][0]
    pair_x = drive_left - 0.5 - pair_width()
    pair = input_pair(cell, mos.snap(pair_x), mos.snap(pair_y), taken)

    # Outer ring, rails tied to it and the pair's ring bridged to it
    inner = tech.grow(mos.bbox([sources.box, pair.box]), mos.RING_CLEAR)
    ring = mos.tap_ring(cell, "n", (mos.snap(x + mos.TAP), mos.snap(y + mos.TAP), mos.snap(inner[2]), mos.snap(inner[3])))
    for strap in sources.straps["vss"]:
        near_left = strap[0] - ring.inner[0] < ring.inner[2] - strap[2]
        mos.tie(cell, strap, ring, "left" if near_left else "right")
    top = pair.rings[0].sides["top"]
    for cx in mos.cuts(top[0] + 1.0, top[2] - 1.0, 0.5, 3.0):
        mos.rect(cell, tech.MET1, cx - 0.25, top[1], cx + 0.25, ring.sides["top"][3])
    mos.rect(cell, tech.PSDM, top[0] - mos.IMPLANT, top[1], top[2] + mos.IMPLANT, ring.sides["top"][3])

    # Tail node
    first, second = pair.straps["tail"][0], sources.straps["tail"][0]
    links = sources.links + pair.links + [mos.link(cell, mos.free_x(first, second, taken), first, second)]

    groups = [sources, pair]
    return mos.Group(box=ring.outer, straps=mos.collect(groups, "straps"), gates=mos.collect(groups, "gates"),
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
    mirror_islands = [(mos.dummy("p"), 0), (mos.interleave(DEVICES, "xload_dio", "xload_out"), 0), (mos.dummy("p"), 0)]
    mirror_width = mos.width(load["l"], mirror_islands)
    sat_dio = nmos.straps["dio"][0]
    mirror_x = mos.snap((sat_dio[0] + sat_dio[2] - mirror_width) / 2)
    drive_gate = nmos.gates["o2"][0]
    drive_x = mos.snap(drive_gate[0])
    drive_x = max(drive_x, mirror_x + mirror_width + mos.GAP + 0.3)
    source_islands = [(mos.dummy("p"), 0), (mos.fingers(DEVICES, "xsource3"), 0), (mos.dummy("p"), 0)]
    source_x = mos.snap((nmos.box[0] + nmos.box[2] - mos.width(source["l"], source_islands)) / 2)
    pmos = pmos_rows(cell, x, mos.snap(nmos.box[3] + 1.0), mirror_x, drive_x, source_x, taken)

    # Nets between the blocks
    links = nmos.links + pmos.links
    pairs = {
        "dio": (sat_dio, pmos.straps["dio"][0]),
        "o1": (nmos.straps["o1"][0], pmos.straps["o1"][0]),
        "cout": (nmos.straps["cout"][0], pmos.straps["cout"][0]),
        "o2": (drive_gate, pmos.straps["o2"][0]),
    }
    links += list(mos.join(cell, pairs, taken).values())

    groups = [nmos, pmos]
    return mos.Group(box=mos.bbox([nmos.box, pmos.box]), straps=mos.collect(groups, "straps"),
                 gates=mos.collect(groups, "gates"), junctions=dict(nmos.junctions, **pmos.junctions),
                 links=links, rings=nmos.rings + pmos.rings)


def passive(name):
    """w and l of a resistor or MIM of the core"""
    return DEVICES[name]["w"], DEVICES[name]["l"]


def drop(cell, link_box, y):
    """Via3 on a vertical metal3 link at height y, with pads on metal3 and metal4"""
    x = (link_box[0] + link_box[2]) / 2
    pad = (x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
    rect(cell, tech.MET3, pad)
    rect(cell, tech.MET4, pad)
    rect(cell, tech.VIA3, (x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    return pad


def find_link(group, net):
    """The longest metal3 link of the transistors whose two ends land on boxes of net"""
    boxes = group.straps.get(net, []) + group.gates.get(net, [])

    def lands(link, y):
        return any(box[0] <= link[0] and link[2] <= box[2] and box[1] <= y <= box[3] for box in boxes)

    found = [link for link in group.links
             if lands(link, link[1] + 0.01) and lands(link, link[3] - 0.01)]
    if not found:
        raise ValueError(f"no metal3 link of {net}")
    return max(found, key=lambda link: link[3] - link[1])


def run_height(link, head_middle):
    """Height of a split-node run: the head's middle, kept on its link"""
    return mos.snap(max(link[1] + PAD / 2 + 0.05, min(link[3] - PAD / 2 - 0.05, head_middle)))


def resistor_bottom(transistors, across):
    """Lowest edge of Rc1 nearest RC_BOTTOM at which each split-node run lands on its own head.

    Rc2 sits above Rc1, so a run that missed its head would need a metal4 bar past
    the other head.
    """
    links = {net: find_link(transistors, net) for net in ("fbl", "fbr")}
    width = DEVICES["xrc1"]["w"]
    for step in range(200):
        for bottom in (RC_BOTTOM - step * 0.05, RC_BOTTOM + step * 0.05):
            heads = {"fbl": bottom + passives.IMPLANT,
                     "fbr": bottom + across + RPM_SPACE + passives.IMPLANT}
            if bottom < 1.0 or any(
                    not heads[net] <= run_height(links[net], heads[net] + width / 2) - BAR / 2
                    or run_height(links[net], heads[net] + width / 2) + BAR / 2 > heads[net] + width
                    for net in links):
                continue
            return mos.snap(bottom)
    raise ValueError("no height at which both split-node runs reach their resistors")


def draw(cell):
    transistors = core_transistors(cell, 0, 0)

    # Place the compensation resistors beside the split nodes
    x0 = mos.snap(transistors.box[2] + GAP)
    across_rc, along_rc = passives.outline_size(*passive("xrc1"))
    along_rc = max(along_rc, passives.outline_size(*passive("xrc2"))[1])
    bottom = resistor_bottom(transistors, across_rc)
    rc1 = passives.res_high_po(cell, x0, bottom, *passive("xrc1"), along="x")
    rc2 = passives.res_high_po(cell, x0, mos.snap(bottom + across_rc + RPM_SPACE), *passive("xrc2"), along="x")

    # Place Rf upright with fb at the bottom edge, and the MIMs beside it
    across_rf, along_rf = passives.outline_size(*passive("xrf"))
    x_rf = mos.snap(x0 + along_rc + RPM_SPACE)
    rf = passives.res_high_po(cell, x_rf, 0.0, *passive("xrf"), along="y")
    # Rf's cout head carries metal3, which must stay 1.34 um from Cc2's bottom plate.
    x_cap = mos.snap(x_rf + across_rf + PLATE_CLEAR)
    cf = passives.mim(cell, x_cap, 0.0, *passive("xcf"))
    y_cc1 = mos.snap(cf["bottom"][1][3] + passives.PLATE_SPACE)
    cc1 = passives.mim(cell, x_cap, y_cc1, *passive("xcc1"))
    y_cc2 = mos.snap(cc1["bottom"][1][3] + passives.PLATE_SPACE)
    cc2 = passives.mim(cell, x_cap, y_cc2, *passive("xcc2"))

    # Join fb from Rf's lower head to Cf's top plate
    # fb takes the top plate, so the bottom plate's substrate capacitance lands on cout.
    head = rf["low"][1]
    fb = passives.via_stack(cell, head, tech.MET1, tech.MET4)
    top_cf = cf["top"][1]
    rect(cell, tech.MET4, (fb[0], top_cf[1], top_cf[0] + 0.01, top_cf[1] + 2 * BAR))

    # Join cm1 and cm2 from the resistors' far heads to their plates
    # cm2 rises clear of Cc1's bottom plate, which must stay 1.2 um from other met3.
    head = passives.via_stack(cell, rc1["high"][1], tech.MET1, tech.MET3)
    cm1 = rect(cell, tech.MET3, (head[0], head[1], x_cap + 0.01, head[3]))
    head = passives.via_stack(cell, rc2["high"][1], tech.MET1, tech.MET3)
    low = cc2["bottom"][1][1]
    rect(cell, tech.MET3, (head[0], head[1], head[2], low + 1.0))
    cm2 = rect(cell, tech.MET3, (head[0], low, x_cap + 0.01, low + 1.0))

    # Lift Rf's upper via stack above any cm run it would touch
    # The cm1 and cm2 runs cross Rf's column on metal3. Where one would meet the stack,
    # the stack moves up onto a metal1 extension of the head, beyond the end of the poly.
    high = rf["high"][1]
    stack = high
    for run in sorted((cm1, cm2), key=lambda box: box[1]):
        if stack[1] < run[3] + METAL_SPACE and run[1] - METAL_SPACE < stack[3]:
            lift = run[3] + METAL_SPACE - stack[1]
            stack = (stack[0], stack[1] + lift, stack[2], stack[3] + lift)
    if stack != high:
        rect(cell, tech.MET1, (high[0], high[1], high[2], stack[3]))

    # Keep the cout track above the split-node heads
    # The track runs at the stack's height, but its lower edge stays METAL_SPACE above
    # Rc2's head, so a short Rf cannot pull it into the fbl and fbr wiring.
    floor = mos.snap(rc2["low"][1][3] + METAL_SPACE + BAR)
    head = passives.via_stack(cell, stack, tech.MET1, tech.MET4)
    y = max((head[1] + head[3]) / 2, floor)

    # Join cout: Rf's upper head, Cc1's top plate and Cf's bottom plate
    # Cf's bottom plate is reached by a metal3 tab right of its CAPM, where via3 may sit.
    top_cc1, bottom_cf = cc1["top"][1], cf["bottom"][1]
    rect(cell, tech.MET4, (head[0], min(top_cc1[3] - 1.0, head[1]), head[2], max(head[3], y + BAR)))
    rect(cell, tech.MET4, (head[0], top_cc1[3] - 1.0, top_cc1[0] + 1.0, top_cc1[3]))
    middle = (bottom_cf[1] + bottom_cf[3]) / 2
    tab = rect(cell, tech.MET3, (bottom_cf[2] - 0.01, middle - BAR, bottom_cf[2] + 1.0, middle + BAR))
    pad = drop(cell, tab, middle)
    rect(cell, tech.MET4, (pad[0], middle - BAR, pad[2], top_cc1[1] + 0.5))

    # Run cout to the transistors' cout link
    link = find_link(transistors, "cout")
    pad = drop(cell, link, y)
    cout = rect(cell, tech.MET4, (pad[0], y - BAR, head[0] + 0.01, y + BAR))

    # Run o2 from Cc2's top plate to the stage-2 link
    link = find_link(transistors, "o2")
    top_cc2 = cc2["top"][1]
    y = mos.snap(min(top_cc2[3] - BAR, link[3] - PAD / 2 - 0.05))
    if y - BAR < top_cc2[1]:
        raise ValueError("the o2 link ends below Cc2's top plate")
    pad = drop(cell, link, y)
    rect(cell, tech.MET4, (pad[0], y - BAR, top_cc2[0] + 0.01, y + BAR))

    # Run the split nodes to their resistors on metal4
    for net, resistor in (("fbl", rc1), ("fbr", rc2)):
        link = find_link(transistors, net)
        head = passives.via_stack(cell, resistor["low"][1], tech.MET1, tech.MET4)
        y = run_height(link, (head[1] + head[3]) / 2)
        pad = drop(cell, link, y)
        rect(cell, tech.MET4, (pad[0], y - BAR / 2, head[0] + 0.01, y + BAR / 2))
        if not (head[1] <= y - BAR / 2 and y + BAR / 2 <= head[3]):
            rect(cell, tech.MET4, (head[0], min(y - BAR / 2, head[1]), head[2], max(y + BAR / 2, head[3])))

    # Bring inn down to the bottom edge beside fb
    # The gate track is stretched left until the drop clears every metal3 link below it.
    gate = transistors.gates["inn"][0]
    x = gate[0] - 0.25
    while any(link[1] < gate[3] + METAL_SPACE and link[0] - METAL_SPACE < x + 0.2
              and x - 0.2 < link[2] + METAL_SPACE for link in transistors.links):
        x = mos.snap(x - 0.05)
    rect(cell, tech.MET2, (x - 0.2, gate[1], gate[0] + 0.01, gate[3]))
    rect(cell, tech.VIA2, (x - 0.1, gate[1] + 0.1, x + 0.1, gate[3] - 0.1))
    rect(cell, tech.MET3, (x - 0.2, 0.3, x + 0.2, gate[3]))
    pad = drop(cell, (x - 0.2, 0.3, x + 0.2, gate[3]), 0.5)
    inn = rect(cell, tech.MET4, (pad[0], 0.3, x0 - 0.5, 0.3 + PAD))

    # Label every port in the top cell
    vss_ring, vdd_ring = transistors.rings[0], transistors.rings[1]
    ports = [
        ("inn", tech.MET4, (inn[2] - 1.0, inn[1], inn[2], inn[3])),
        ("fb", tech.MET4, (fb[0], fb[1], fb[2], fb[3])),
        ("inp", tech.MET3, find_link(transistors, "inp")),
        ("cout", tech.MET4, cout),
        ("nbias", tech.MET2, transistors.gates["nbias"][0]),
        ("pbias", tech.MET2, transistors.gates["pbias"][0]),
        ("vss", tech.MET1, vss_ring.sides["left"]),
        ("vdd", tech.MET1, vdd_ring.sides["left"]),
    ]
    for net, layer, box in ports:
        mos.label(cell, net, layer, box)
    return transistors


def main():
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell("tia_core")
    print("tia_core: drawing", flush=True)
    transistors = draw(cell)
    box = cell.bbox()
    print(f"tia_core: {box.width() * tech.DBU:.2f} by {box.height() * tech.DBU:.2f} um", flush=True)
    for device, values in transistors.junctions.items():
        text = " ".join(f"{key}={value:g}" for key, value in values.items())
        print(f"tia_core: {device} {text}", flush=True)
    OUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUT))
    print(f"tia_core: wrote {OUT}", flush=True)


if __name__ == "__main__":
    main()
