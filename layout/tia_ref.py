#!/usr/bin/env python3
"""Replica reference layout"""
import pathlib
import sys

import klayout.db as db

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import mos  # noqa: E402
import passives  # noqa: E402
import sizes  # noqa: E402
import tech  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gds" / "tia_ref.gds"
DEVICES = sizes.devices("tia_ref")

# Spacing (um)
GAP = 1.8
RING_SPACE = 1.0
SEGMENT_SPACE = 0.5
PLATE_CLEAR = 1.5
RAIL = 1.0
STRIP = 1.0
BAR = 0.5
PAD = 0.6
BYPASS_LIFT = 0.6


def rect(cell, layer, box):
    return passives.rect(cell, layer, box)


def ring_width(kind, device):
    """Outer width of a one-row ring: the device's fingers between two dummies"""
    size = DEVICES[device]
    islands = [(mos.dummy(kind), 0), (mos.fingers(DEVICES, device), 0), (mos.dummy(kind), 0)]
    return mos.width(size["l"], islands) + 2 * (mos.RING_CLEAR + mos.TAP)


def ringed_row(cell, kind, device, x, y, strap_order):
    """One row of a device between dummies, gates on top, in its own tap ring.

    x, y is the lower left corner of the ring.
    """
    size = DEVICES[device]
    islands = [(mos.dummy(kind), size["w"]), (mos.fingers(DEVICES, device), size["w"]),
               (mos.dummy(kind), size["w"])]
    edge = y + mos.TAP + mos.RING_CLEAR + mos.ENDCAP + size["w"]
    row = mos.row(cell, kind, mos.snap(x + mos.TAP + mos.RING_CLEAR), mos.snap(edge), "top", size["l"],
                  islands, DEVICES, strap_order=strap_order)
    mos.npc_cover(cell, row.npc)
    mos.implant(cell, kind, [row])

    # Ring, rail straps tied to the nearer side
    ring = mos.tap_ring(cell, kind, (mos.snap(row.box[0] - mos.RING_CLEAR), mos.snap(y + mos.TAP),
                                     mos.snap(row.box[2] + mos.RING_CLEAR),
                                     mos.snap(row.box[3] + mos.RING_CLEAR)))
    middle = (row.box[0] + row.box[2]) / 2
    for strap in row.straps.get(mos.RAIL[kind], []):
        mos.tie(cell, strap, ring, "left" if (strap[0] + strap[2]) / 2 < middle else "right")
    return mos.Group(box=ring.outer, straps=row.straps, gates=row.gates, junctions=row.junctions,
                     links=[], rings=[ring])



def bypass_ring(cell, x, y):
    """The filter bypass and its dummy in a well of their own on vraw, gates on top.

    x, y is the lower left corner of the ring.
    """
    bypass, dummy = DEVICES["xmbypass"], DEVICES["xmdummy"]
    if bypass["w"] != dummy["w"] or bypass["l"] != dummy["l"]:
        raise ValueError("the bypass and its dummy need the same fingers")
    islands = [(mos.fingers(DEVICES, "xmbypass"), bypass["w"]), (mos.fingers(DEVICES, "xmdummy"), dummy["w"])]
    edge = y + mos.TAP + mos.RING_CLEAR + mos.ENDCAP + bypass["w"]
    row = mos.row(cell, "p", mos.snap(x + mos.TAP + mos.RING_CLEAR), mos.snap(edge), "top", bypass["l"], islands,
                  DEVICES, gate_order=["ready", "hold"], strap_order=["vraw", "vref"])
    mos.npc_cover(cell, row.npc)
    mos.implant(cell, "p", [row])
    ring = mos.tap_ring(cell, "p", (mos.snap(row.box[0] - mos.RING_CLEAR), mos.snap(y + mos.TAP),
                                    mos.snap(row.box[2] + mos.RING_CLEAR), mos.snap(row.box[3] + mos.RING_CLEAR)))
    mos.tie(cell, row.strap("vraw"), ring, "left")
    return mos.Group(box=ring.outer, straps=row.straps, gates=row.gates, junctions=row.junctions,
                     links=[], rings=[ring])


def bypass_width():
    """Outer width of the bypass ring"""
    bypass, dummy = DEVICES["xmbypass"], DEVICES["xmdummy"]
    islands = [(mos.fingers(DEVICES, "xmbypass"), 0), (mos.fingers(DEVICES, "xmdummy"), 0)]
    return mos.width(bypass["l"], islands) + 2 * (mos.RING_CLEAR + mos.TAP)


def filter_segments():
    """Names of the filter's series segments in order from vraw to vref"""
    segments = {name: size for name, size in DEVICES.items()
                if name.startswith("xrfilter") and size["kind"] == "res"}
    order, net = [], "vraw"
    while net != "vref":
        step = [name for name, size in segments.items() if name not in order and net in size["nets"][:2]]
        if len(step) != 1:
            raise ValueError(f"filter segments do not chain at {net}")
        order.append(step[0])
        first, second = segments[step[0]]["nets"][:2]
        net = second if first == net else first
    if len(order) % 2:
        raise ValueError("an even segment count keeps vraw and vref on the top heads")
    return order


def draw(cell):
    head_size = DEVICES["xrhead"]
    source_width = ring_width("p", "xmsource")
    replica_width = ring_width("n", "xmreplica")

    # Place the head resistor upright at the left, vss at its lower head
    across_head, _ = passives.outline_size(head_size["w"], head_size["l"])
    rhead = passives.res_high_po(cell, 0.0, 0.0, head_size["w"], head_size["l"], along="y")

    # Stack the replica under the source, the replica's vhead strap level with the upper head
    # mos.row puts the first strap track 0.1 um under the gate-side edge of the diffusion.
    column = mos.snap(across_head + GAP)
    upper = rhead["high"][1]
    replica = DEVICES["xmreplica"]
    strap_centre = mos.TAP + mos.RING_CLEAR + mos.ENDCAP + replica["w"] - 0.1 - mos.STRAP_MAX / 2
    replica_y = mos.snap((upper[1] + upper[3]) / 2 - strap_centre)
    replica_x = mos.snap(column + (source_width - replica_width) / 2)
    nmos = ringed_row(cell, "n", "xmreplica", replica_x, replica_y, ["vhead", "vraw"])
    pmos = ringed_row(cell, "p", "xmsource", column, mos.snap(nmos.box[3] + RING_SPACE), ["vdd", "vraw"])

    # Join the replica's drain and gate to the source's drain
    taken = []
    gate, drain = nmos.gates["vraw"][0], pmos.straps["vraw"][0]
    vraw_link = mos.link(cell, mos.free_x(gate, drain, taken), gate, drain)

    # Run vhead from the replica's source strap to the upper head
    strap = nmos.straps["vhead"][0]
    if not (upper[1] <= strap[1] and strap[3] <= upper[3]):
        raise ValueError("the vhead strap is not level with the head resistor's upper head")
    rect(cell, tech.MET2, (upper[0], strap[1], strap[0] + 0.01, strap[3]))
    mos.via1_array(cell, (upper[0], strap[1], upper[2], strap[3]))

    # Place the bypass right of the replica, clear of its vss drop, with the filter array beyond it
    ring = nmos.rings[0]
    bypass = bypass_ring(cell, mos.snap(ring.outer[2] + RING_SPACE), mos.snap(RAIL + BYPASS_LIFT))

    # Place the filter segments side by side under one implant
    names = filter_segments()
    x = mos.snap(max(column + source_width + GAP, bypass.box[2] + RING_SPACE))
    segments = []
    for name in names:
        size = DEVICES[name]
        segments.append(passives.narrow_res_high_po(cell, x, 0.0, size["w"], size["l"]))
        x = mos.snap(x + size["w"] + SEGMENT_SPACE)

    # Cover the array with one RPM and PSDM box
    # A lone 0.35 um segment's outline is narrower than the 1.27 um that rpm.1a asks of RPM.
    array = mos.bbox(segment["outline"] for segment in segments)
    rect(cell, tech.RPM, array)
    rect(cell, tech.PSDM, array)

    # Join neighbouring heads on metal1, alternately at the bottom and the top
    for index, (first, second) in enumerate(zip(segments, segments[1:])):
        end = "low" if index % 2 == 0 else "high"
        a, b = first[end][1], second[end][1]
        rect(cell, tech.MET1, (a[0], a[1], b[2], a[3]))

    # Bring vraw over the source row to the first segment's upper head
    head = segments[0]["high"][1]
    stack = passives.via_stack(cell, (head[2] - PAD, head[1], head[2], head[3]), tech.MET1, tech.MET3)
    y = (stack[1] + stack[3]) / 2
    rect(cell, tech.MET3, (vraw_link[0], vraw_link[1], vraw_link[2], y + BAR / 2))
    rect(cell, tech.MET3, (vraw_link[0], y - BAR / 2, stack[0] + 0.01, y + BAR / 2))

    # Place the MIM right of the array, its top plate on vref
    # The vref stack carries metal3, which must stay 1.34 um from the bottom plate.
    size = DEVICES["xcfilter"]
    mim = passives.mim(cell, mos.snap(array[2] + PLATE_CLEAR), 0.0, size["w"], size["l"])
    head = segments[-1]["high"][1]
    stack = passives.via_stack(cell, (head[0], head[1], head[0] + PAD, head[3]), tech.MET1, tech.MET4)
    plate = mim["top"][1]
    vref = rect(cell, tech.MET4, (stack[0], stack[1], plate[0] + 0.01, stack[3]))

    # Draw the vss rail along the bottom edge on metal2
    bottom = mim["bottom"][1]
    rect(cell, tech.MET2, (0.0, 0.0, bottom[0], RAIL))
    lower = rhead["low"][1]
    mos.via1_array(cell, (lower[0], max(lower[1], 0.0), lower[2], RAIL))

    # Drop the replica ring onto the rail at both corners
    ring = nmos.rings[0]
    for x0 in (ring.outer[0], ring.outer[2] - STRIP):
        rect(cell, tech.MET1, (x0, 0.0, x0 + STRIP, ring.outer[1] + mos.TAP))
        mos.via1_array(cell, (x0, 0.0, x0 + STRIP, RAIL))

    # Reach the bottom plate through a metal3 tab left of it
    tab = rect(cell, tech.MET3, (bottom[0] - 1.0, 0.0, bottom[0] + 0.01, RAIL))
    passives.cut_array(cell, tech.VIA2, tech.grow((tab[0], tab[1], bottom[0] - 0.2, tab[3]), -0.1), 0.2, 0.2)

    # Join vraw: the replica's gate track runs right to a metal3 drop onto the bypass's vraw strap
    gate = nmos.gates["vraw"][0]
    strap = bypass.straps["vraw"][0]
    x = mos.snap(strap[0] + PAD)
    rect(cell, tech.MET2, (gate[2] - 0.01, gate[1], x + PAD / 2, gate[3]))
    mos.link(cell, x, gate, strap)

    # Join vref: a metal4 run from the MIM's top plate across the array's bodies to the bypass
    strap = bypass.straps["vref"][0]
    x = mos.snap(strap[2] - PAD)
    drop = passives.via_stack(cell, (x - PAD / 2, strap[1], x + PAD / 2, strap[3]), tech.MET2, tech.MET4)
    rect(cell, tech.MET4, (drop[0], drop[1], plate[0] + 0.01, drop[3]))

    # Carry ready and hold to the left edge on metal2
    gate_ports = []
    for net in ("ready", "hold"):
        track = bypass.gates[net][0]
        gate_ports.append((net, tech.MET2, rect(cell, tech.MET2, (0.0, track[1], track[0] + 0.01, track[3]))))

    # Put the unused nbias port on a metal2 stub above the source ring
    top = pmos.box[3]
    nbias = rect(cell, tech.MET2, (column, top + 0.5, column + 2.0, top + 0.5 + mos.TRACK))

    # Label every port in the top cell
    ports = [
        ("vref", tech.MET4, vref),
        ("nbias", tech.MET2, nbias),
        ("pbias", tech.MET2, pmos.gates["pbias"][0]),
        ("vdd", tech.MET1, pmos.rings[0].sides["left"]),
        ("vss", tech.MET1, nmos.rings[0].sides["left"]),
    ] + gate_ports
    for net, layer, box in ports:
        mos.label(cell, net, layer, box)
    return mos.merge_junctions(nmos, pmos, bypass)


def main():
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell("tia_ref")
    print("tia_ref: drawing", flush=True)
    junctions = draw(cell)
    box = cell.bbox()
    width, height = box.width() * tech.DBU, box.height() * tech.DBU
    print(f"tia_ref: {width:.2f} by {height:.2f} um, {width * height:.0f} um2", flush=True)
    for device, values in junctions.items():
        text = " ".join(f"{key}={value:g}" for key, value in values.items())
        print(f"tia_ref: {device} {text}", flush=True)
    OUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUT))
    print(f"tia_ref: wrote {OUT}", flush=True)


if __name__ == "__main__":
    main()
