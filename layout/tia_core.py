#!/usr/bin/env python3
"""TIA core layout"""
import pathlib
import sys

import klayout.db as db

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import mos  # noqa: E402
import passives  # noqa: E402
import tech  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gds" / "tia_core.gds"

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


def label(cell, net, layer, box):
    index = cell.layout().layer(*tech.LABEL[layer])
    x = (box[0] + box[2]) / 2
    y = (box[1] + box[3]) / 2
    cell.shapes(index).insert(db.Text(net, db.Trans(tech.to_dbu(mos.snap(x)), tech.to_dbu(mos.snap(y)))))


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


def draw(cell):
    transistors = mos.core_transistors(cell, 0, 0)
    sizes = passives.SIZES

    # Place the compensation resistors beside the split nodes
    x0 = mos.snap(transistors.box[2] + GAP)
    across_rc, along_rc = passives.outline_size(*sizes["xrc1"])
    rc1 = passives.res_high_po(cell, x0, RC_BOTTOM, *sizes["xrc1"], along="x")
    rc2 = passives.res_high_po(cell, x0, mos.snap(RC_BOTTOM + across_rc + RPM_SPACE), *sizes["xrc2"], along="x")

    # Place Rf upright with fb at the bottom edge, and the MIMs beside it
    across_rf, along_rf = passives.outline_size(*sizes["xrf"])
    x_rf = mos.snap(x0 + along_rc + RPM_SPACE)
    rf = passives.res_high_po(cell, x_rf, 0.0, *sizes["xrf"], along="y")
    # Rf's cout head carries metal3, which must stay 1.34 um from Cc2's bottom plate.
    x_cap = mos.snap(x_rf + across_rf + PLATE_CLEAR)
    cf = passives.mim(cell, x_cap, 0.0, *sizes["xcf"])
    y_cc1 = mos.snap(cf["bottom"][1][3] + passives.PLATE_SPACE)
    cc1 = passives.mim(cell, x_cap, y_cc1, *sizes["xcc1"])
    y_cc2 = mos.snap(cc1["bottom"][1][3] + passives.PLATE_SPACE)
    cc2 = passives.mim(cell, x_cap, y_cc2, *sizes["xcc2"])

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
    y = top_cc2[3] - BAR
    pad = drop(cell, link, y)
    rect(cell, tech.MET4, (pad[0], y - BAR, top_cc2[0] + 0.01, y + BAR))

    # Run the split nodes to their resistors on metal4
    for net, resistor in (("fbl", rc1), ("fbr", rc2)):
        link = find_link(transistors, net)
        head = passives.via_stack(cell, resistor["low"][1], tech.MET1, tech.MET4)
        y = mos.snap(max(link[1] + PAD / 2 + 0.05, min(link[3] - PAD / 2 - 0.05, (head[1] + head[3]) / 2)))
        pad = drop(cell, link, y)
        rect(cell, tech.MET4, (pad[0], y - BAR / 2, head[0] + 0.01, y + BAR / 2))
        if not (head[1] <= y - BAR / 2 and y + BAR / 2 <= head[3]):
            rect(cell, tech.MET4, (head[0], min(y - BAR / 2, head[1]), head[2], max(y + BAR / 2, head[3])))

    # Bring inn down to the bottom edge beside fb
    # The gate track is stretched left so the drop clears the inp link.
    gate = transistors.gates["inn"][0]
    x = gate[0] - 0.25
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
        label(cell, net, layer, box)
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
