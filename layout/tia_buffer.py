#!/usr/bin/env python3
"""Output buffer layout"""
import pathlib
import sys

import klayout.db as db

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import mos  # noqa: E402
import sizes  # noqa: E402
import tech  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gds" / "tia_buffer.gds"
DEVICES = sizes.devices("tia_buffer")

# Spacing (um)
ROW_GAP = 1.0
SWITCH_GAP = 0.8
HEAD_GAP = 0.3
LINE = 0.3
LINE_SPACE = 0.25
VDD = 0.6

# Switch gate contact
PAD = 0.33
RISER = 0.26


def rect(cell, layer, box):
    return mos.rect(cell, layer, *box)


def cut(cell, layer, x, y, size):
    return rect(cell, layer, (x - size / 2, y - size / 2, x + size / 2, y + size / 2))


def switch(cell, device, x, y):
    """Single nfet with a horizontal gate, source column below, drain above, gate contact right.

    x, y is the lower left corner of the diffusion. The gate runs along x so that both
    columns can leave on metal1 without passing the gate contact; a row's vertical gate
    would put its contact between them.
    """
    size = DEVICES[device]
    if size["nf"] != 1:
        raise ValueError(f"{device} must be a single finger")
    w, l = size["w"], size["l"]
    top = mos.snap(y + 2 * mos.END + l)
    diffusion = rect(cell, tech.DIFF, (x, y, x + w, top))

    # Draw the gate and its contact pad right of the diffusion
    gate = (mos.snap(y + mos.END), mos.snap(y + mos.END + l))
    middle = mos.snap((gate[0] + gate[1]) / 2)
    pad_x = mos.snap(x + w + mos.BAR + PAD / 2)
    rect(cell, tech.POLY, (x - mos.ENDCAP, gate[0], pad_x, gate[1]))
    rect(cell, tech.POLY, (pad_x - PAD / 2, middle - PAD / 2, pad_x + PAD / 2, middle + PAD / 2))
    licon = cut(cell, tech.LICON, pad_x, middle, mos.CUT)
    npc = tech.grow(licon, mos.NPC_OVER)
    rect(cell, tech.LI, (pad_x - mos.CUT / 2, middle - 0.205, pad_x + mos.CUT / 2, middle + 0.205))
    cut(cell, tech.MCON, pad_x, middle, mos.CUT)
    gate_pad = rect(cell, tech.MET1, (pad_x - RISER / 2, middle - 0.145, pad_x + RISER / 2, middle + 0.145))

    # Contact the source and drain columns
    centre_x = mos.snap(x + w / 2)
    columns = {}
    for terminal, cy in (("s", mos.snap(y + mos.END / 2)), ("d", mos.snap(top - mos.END / 2))):
        cut(cell, tech.LICON, centre_x, cy, mos.CUT)
        rect(cell, tech.LI, (centre_x - 0.245, cy - mos.CUT / 2, centre_x + 0.245, cy + mos.CUT / 2))
        cut(cell, tech.MCON, centre_x, cy, mos.CUT)
        columns[terminal] = rect(cell, tech.MET1, (centre_x - RISER / 2, cy - 0.145, centre_x + RISER / 2, cy + 0.145))

    area = round(w * mos.END, 4)
    perimeter = round(2 * (w + mos.END), 4)
    junctions = {device: {"ad": area, "as": area, "pd": perimeter, "ps": perimeter}}
    box = (x - mos.ENDCAP, y, pad_x + PAD / 2, top)
    item = mos.Row(box=box, diffusion=[diffusion], npc=[npc], junctions=junctions)
    return item, columns, gate_pad


def via1(cell, x, y):
    return cut(cell, tech.VIA1, x, y, mos.VIA1)


def sink_islands(count):
    size = DEVICES["xmsink"]
    return [(mos.dummy("n"), size["w"]), (mos.fingers(DEVICES, "xmsink", count), size["w"]),
            (mos.dummy("n"), size["w"])]


def follower_islands():
    size = DEVICES["xmfollow"]
    return [(mos.dummy("n"), size["w"]), (mos.fingers(DEVICES, "xmfollow"), size["w"]),
            (mos.dummy("n"), size["w"])]


def follower_strap_depth(strap_order):
    """Centre of the follower's source strap below its gate-side edge, from a scratch drawing"""
    scratch = db.Layout()
    scratch.dbu = tech.DBU
    size = DEVICES["xmfollow"]
    row = mos.row(scratch.create_cell("scratch"), "n", 0, 0, "top", size["l"], follower_islands(), DEVICES,
                  strap_order=strap_order)
    strap = row.strap("follower")
    return -(strap[1] + strap[3]) / 2


def connect_islands():
    size = DEVICES["xmconnect"]
    return [(mos.fingers(DEVICES, "xmconnect"), size["w"])]


def draw(cell):
    sink, follow, connect = DEVICES["xmsink"], DEVICES["xmfollow"], DEVICES["xmconnect"]
    if sink["nf"] % 2:
        raise ValueError("the sink needs an even unit count for its two rows")
    half = sink["nf"] // 2

    # Place the sink units in two rows on one nbias gate line, dummies at the row ends
    # Both rows face the line from 2 GATE_LINE apart, so their gate bars and track coincide.
    follower_width = mos.width(follow["l"], follower_islands())
    sink_x = mos.snap(follower_width + ROW_GAP)
    edge_b = 0.0
    edge_a = mos.snap(edge_b + 2 * mos.GATE_LINE)
    lower = mos.row(cell, "n", sink_x, edge_b, "top", sink["l"], sink_islands(half), DEVICES,
                    strap_order=["vss", "follower"])
    upper = mos.row(cell, "n", sink_x, edge_a, "bottom", sink["l"], sink_islands(half), DEVICES,
                    strap_order=["vss", "follower"])

    # Place the follower left of the sink, its source strap level with the lower row's
    order = ["vdd", "follower"]
    lower_follower = lower.strap("follower")
    edge_f = mos.snap((lower_follower[1] + lower_follower[3]) / 2 + follower_strap_depth(order))
    follower = mos.row(cell, "n", 0.0, edge_f, "top", follow["l"], follower_islands(), DEVICES, strap_order=order)
    follower_source = follower.strap("follower")
    if abs(follower_source[1] - lower_follower[1]) > 1e-6 or abs(follower_source[3] - lower_follower[3]) > 1e-6:
        raise ValueError("follower and sink straps are not level")

    # Join the follower's source to the lower sink row on metal2
    # The join passes over the follower's right dummy, whose vss piece must sit on another track.
    if any(box[1] < lower_follower[3] and lower_follower[1] < box[3] for box in follower.straps.get("vss", [])):
        raise ValueError("a follower dummy strap shares the follower track")
    rect(cell, tech.MET2, (follower_source[2] - 0.01, lower_follower[1], lower_follower[0] + 0.01, lower_follower[3]))

    # Place the output switch right of the lower row, its follower strap level with the row's
    if connect["w"] != sink["w"]:
        raise ValueError("the output switch keeps the sink's finger width, so its straps line up")
    connect_x = mos.snap(lower.box[2] + SWITCH_GAP)
    switch_row = mos.row(cell, "n", connect_x, edge_b, "top", connect["l"], connect_islands(), DEVICES,
                         strap_order=["out", "follower"])
    switch_follower = switch_row.strap("follower")
    if abs(switch_follower[1] - lower_follower[1]) > 1e-6 or abs(switch_follower[3] - lower_follower[3]) > 1e-6:
        raise ValueError("output switch and sink straps are not level")
    if any(box[1] < lower_follower[3] and lower_follower[1] < box[3] for box in lower.straps.get("vss", [])
           if box[2] > lower_follower[2] - 0.01):
        raise ValueError("a sink dummy strap shares the follower track")
    rect(cell, tech.MET2, (lower_follower[2] - 0.01, lower_follower[1], switch_follower[0] + 0.01,
                           lower_follower[3]))

    # Place the hold-in switch left of the follower, under the in track
    gate_in = follower.gates["in"][0]
    left_dummy = follower.diffusion[0]
    hold = DEVICES["xmholdin"]
    in_x = mos.snap(left_dummy[0] - HEAD_GAP - PAD - mos.BAR - hold["w"])
    in_y = mos.snap(edge_f - 0.2 - 2 * mos.END - hold["l"])
    holdin, holdin_columns, holdin_gate = switch(cell, "xmholdin", in_x, in_y)

    # Place the hold-out switch right of the output switch, its drain just under the out strap
    switch_out = switch_row.strap("out")
    out_x = mos.snap(switch_row.box[2] + SWITCH_GAP)
    out_y = mos.snap((switch_out[1] + switch_out[3]) / 2 - 1.5 * mos.END - DEVICES["xmholdout"]["l"] - 0.3)
    holdout, holdout_columns, holdout_gate = switch(cell, "xmholdout", out_x, out_y)

    # Run pd to the hold-in switch and hold to the hold-out switch on metal1 along the top
    line_y = mos.snap(max(edge_f + mos.GATE_MET1[1], upper.diffusion[0][3]) + LINE_SPACE)
    pd_line = rect(cell, tech.MET1, (holdin_gate[0], line_y, holdin_gate[2] + 1.0, line_y + LINE))
    hold_line = rect(cell, tech.MET1, (holdout_gate[0] - 1.0, line_y, holdout_gate[2], line_y + LINE))
    for pad in (holdin_gate, holdout_gate):
        rect(cell, tech.MET1, (pad[0], pad[1], pad[2], line_y + 0.01))

    # Ring every device
    rows = [lower, upper, follower, switch_row, holdin, holdout]
    mos.npc_cover(cell, [b for r in rows for b in r.npc])
    mos.implant(cell, "n", rows)
    content = mos.bbox([r.box for r in rows] + [pd_line, hold_line])
    inner = tuple(mos.snap(v) for v in tech.grow(content, mos.RING_CLEAR))
    ring = mos.tap_ring(cell, "n", inner)
    outer = ring.outer

    # Tie the dummies to the ring through their vss columns, the lower rows down and the upper row up
    # The output switch sits on the sink rows' right, so no vss strap may run out sideways.
    bottom, top = ring.sides["bottom"], ring.sides["top"]
    for island in (follower.diffusion[0], follower.diffusion[-1], lower.diffusion[0], lower.diffusion[-1]):
        for cx in (island[0] + mos.END / 2, island[2] - mos.END / 2):
            cx = mos.snap(cx)
            rect(cell, tech.MET1, (cx - mos.COLUMN_MET1 / 2, bottom[1], cx + mos.COLUMN_MET1 / 2,
                                   island[3] - 0.2))
    for island in (upper.diffusion[0], upper.diffusion[-1]):
        for cx in (island[0] + mos.END / 2, island[2] - mos.END / 2):
            cx = mos.snap(cx)
            rect(cell, tech.MET1, (cx - mos.COLUMN_MET1 / 2, island[1] + 0.2, cx + mos.COLUMN_MET1 / 2, top[3]))

    # Wire the hold-in switch to the ring and the in track, and extend in to the edge
    source = holdin_columns["s"]
    rect(cell, tech.MET1, (ring.sides["left"][0], source[1], source[2], source[3]))
    drain = holdin_columns["d"]
    in_wire = rect(cell, tech.MET2, (outer[0], gate_in[1], gate_in[0] + 0.01, gate_in[3]))
    centre = (gate_in[1] + gate_in[3]) / 2
    rect(cell, tech.MET1, (drain[0], drain[1], drain[2], centre + mos.VIA1 / 2 + 0.085))
    via1(cell, (drain[0] + drain[2]) / 2, centre)

    # Wire the hold-out switch down to the ring and up to the out strap, and extend out to the edge
    source = holdout_columns["s"]
    rect(cell, tech.MET1, (source[0], bottom[1], source[2], source[3]))
    out_wire = rect(cell, tech.MET2, (switch_out[2] - 0.01, switch_out[1], outer[2], switch_out[3]))
    drain = holdout_columns["d"]
    centre = (switch_out[1] + switch_out[3]) / 2
    rect(cell, tech.MET1, (drain[0], drain[1], drain[2], centre + mos.VIA1 / 2 + 0.085))
    via1(cell, (drain[0] + drain[2]) / 2, centre)

    # Join the two sink rows' follower straps across the gate line
    upper_follower = upper.strap("follower")
    low, high = max(lower_follower[0], upper_follower[0]), min(lower_follower[2], upper_follower[2])
    for fraction in (0.25, 0.75):
        mos.link(cell, mos.snap(low + fraction * (high - low)), upper_follower, lower_follower)

    # Extend nbias to the right edge on metal3, over the output switch
    gate_line = lower.gates["nbias"][0]
    x = mos.snap(gate_line[2] - 0.4)
    riser = rect(cell, tech.MET3, (x - mos.LINK / 2, gate_line[1], x + mos.LINK / 2, line_y + LINE + 0.6))
    cut(cell, tech.VIA2, x, (gate_line[1] + gate_line[3]) / 2, mos.VIA2)
    nbias_wire = rect(cell, tech.MET3, (x - mos.LINK / 2, riser[3] - 0.5, outer[2], riser[3]))

    # Bring ready from the output switch's gate track to the top edge on metal2
    ready_track = switch_row.gates["ready"][0]
    x = mos.snap((ready_track[0] + ready_track[2]) / 2)
    ready_wire = rect(cell, tech.MET2, (x - 0.2, ready_track[1], x + 0.2, outer[3]))

    # Drop vdd from the follower's drain strap to the bottom edge on metal3
    strap = follower.strap("vdd")
    x = mos.snap((strap[0] + strap[2]) / 2)
    vdd_wire = rect(cell, tech.MET3, (x - VDD / 2, outer[1], x + VDD / 2, strap[3]))
    for cy in mos.cuts(strap[1] + 0.1, strap[3] - 0.1, mos.VIA2, mos.VIA2_PITCH):
        cut(cell, tech.VIA2, x, cy, mos.VIA2)

    # Bring pd and hold to the top edge on metal2
    x = mos.snap(holdin_gate[2] + 0.6)
    pd_wire = rect(cell, tech.MET2, (x - 0.2, line_y, x + 0.2, outer[3]))
    via1(cell, x, line_y + LINE / 2)
    x = mos.snap(holdout_gate[0] - 0.6)
    hold_wire = rect(cell, tech.MET2, (x - 0.2, line_y, x + 0.2, outer[3]))
    via1(cell, x, line_y + LINE / 2)

    # Label every port
    edge = 0.8
    ports = [
        ("in", tech.MET2, (outer[0], in_wire[1], outer[0] + edge, in_wire[3])),
        ("out", tech.MET2, (outer[2] - edge, out_wire[1], outer[2], out_wire[3])),
        ("nbias", tech.MET3, (outer[2] - edge, nbias_wire[1], outer[2], nbias_wire[3])),
        ("ready", tech.MET2, (ready_wire[0], outer[3] - edge, ready_wire[2], outer[3])),
        ("hold", tech.MET2, (hold_wire[0], outer[3] - edge, hold_wire[2], outer[3])),
        ("pd", tech.MET2, (pd_wire[0], outer[3] - edge, pd_wire[2], outer[3])),
        ("vdd", tech.MET3, (vdd_wire[0], outer[1], vdd_wire[2], outer[1] + edge)),
        ("vss", tech.MET1, ring.sides["left"]),
    ]
    for net, layer, box in ports:
        mos.label(cell, net, layer, box)

    junctions = mos.merge_junctions(follower, lower, upper, switch_row)
    junctions.update(holdin.junctions)
    junctions.update(holdout.junctions)
    return outer, junctions


def main():
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell("tia_buffer")
    print("tia_buffer: drawing", flush=True)
    outer, junctions = draw(cell)

    # Move the ring's lower left corner to the origin
    cell.transform(db.Trans(-tech.to_dbu(outer[0]), -tech.to_dbu(outer[1])))
    box = cell.bbox()
    print(f"tia_buffer: {box.width() * tech.DBU:.2f} by {box.height() * tech.DBU:.2f} um", flush=True)
    for device, values in junctions.items():
        text = " ".join(f"{key}={value:g}" for key, value in values.items())
        print(f"tia_buffer: {device} {text}", flush=True)
    OUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUT))
    print(f"tia_buffer: wrote {OUT}", flush=True)


if __name__ == "__main__":
    main()
