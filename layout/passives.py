"""Poly resistors, MIMs and via stacks"""

import math

import klayout.db as db

import mos
import tech

# Magic reads a drawn res_high_po body 0.16 um shorter than its marker and wants
# at least 0.35 um of it, so an l under 0.51 fails its DRC (P+ poly.1a).

# MIM plates
CAPM_INSET = 0.14
MET4_INSET = 0.3
VIA3_INSET = 0.5
VIA3_SIZE = 0.2
VIA3_PITCH = 0.8

# Poly resistor heads and implants
HEAD = 2.16
SLOT_WIDTH = 0.19
SLOT_LENGTH = 2.0
SLOT_SPACE = 0.52
SLOT_INSET = 0.08
IMPLANT = 0.2
NPC_OVER = 0.095

# Via cuts between metals: cut layer, size, space, enclosure
CUTS = {
    (tech.LI, tech.MET1): (tech.MCON, 0.17, 0.19, 0.1),
    (tech.MET1, tech.MET2): (tech.VIA1, 0.15, 0.17, 0.1),
    (tech.MET2, tech.MET3): (tech.VIA2, 0.2, 0.2, 0.1),
    (tech.MET3, tech.MET4): (tech.VIA3, 0.2, 0.2, 0.1),
}
STACK = [tech.LI, tech.MET1, tech.MET2, tech.MET3, tech.MET4]

# Block spacing
PLATE_SPACE = 1.5
RES_TO_PLATE = 0.3
STRAP = 1.0


def snap(value):
    return round(math.floor(value / tech.GRID + 1e-6) * tech.GRID, 3)


def rect(cell, layer, box):
    x1, y1, x2, y2 = (round(value, 3) for value in box)
    index = cell.layout().layer(*layer)
    cell.shapes(index).insert(db.Box(tech.to_dbu(x1), tech.to_dbu(y1), tech.to_dbu(x2), tech.to_dbu(y2)))
    return (x1, y1, x2, y2)


def cut_array(cell, layer, box, size, space):
    x1, y1, x2, y2 = box
    count_x = int((x2 - x1 + space) / (size + space) + 1e-6)
    count_y = int((y2 - y1 + space) / (size + space) + 1e-6)
    if count_x < 1 or count_y < 1:
        raise ValueError(f"no room for a {size} um cut in {box}")
    start_x = snap(x1 + (x2 - x1 - count_x * size - (count_x - 1) * space) / 2)
    start_y = snap(y1 + (y2 - y1 - count_y * size - (count_y - 1) * space) / 2)
    for i in range(count_x):
        for j in range(count_y):
            x = start_x + i * (size + space)
            y = start_y + j * (size + space)
            rect(cell, layer, (x, y, x + size, y + size))


def via_stack(cell, box, bottom=tech.LI, top=tech.MET4):
    """Metal on every level from bottom to top over box, with cut arrays between."""
    levels = STACK[STACK.index(bottom):STACK.index(top) + 1]
    for metal in levels:
        box = rect(cell, metal, box)
    for lower, upper in zip(levels, levels[1:]):
        cut, size, space, enclosure = CUTS[(lower, upper)]
        cut_array(cell, cut, tech.grow(box, -enclosure), size, space)
    return box


def mim(cell, x, y, w, l):
    """cap_mim_m3_1 with its met3 bottom plate's lower left corner at (x, y)."""
    bottom = rect(cell, tech.MET3, (x, y, x + w + 2 * CAPM_INSET, y + l + 2 * CAPM_INSET))
    capm = rect(cell, tech.CAPM, tech.grow(bottom, -CAPM_INSET))
    top = rect(cell, tech.MET4, tech.grow(capm, -MET4_INSET))
    cut_array(cell, tech.VIA3, tech.grow(capm, -VIA3_INSET), VIA3_SIZE, VIA3_PITCH - VIA3_SIZE)
    return {"top": (tech.MET4, top), "bottom": (tech.MET3, bottom), "capm": capm}


def resistor_body(cell, x, y, w, l, along):
    """Poly, marker and implants of a straight res_high_po.

    Returns a function that places a box given across and along the current from (x, y),
    and the implant outline.
    """
    def place(across1, along1, across2, along2):
        if along == "y":
            return (x + across1, y + along1, x + across2, y + along2)
        return (x + along1, y + across1, x + along2, y + across2)

    length = 2 * HEAD + l
    poly = rect(cell, tech.POLY, place(IMPLANT, IMPLANT, IMPLANT + w, IMPLANT + length))
    rect(cell, tech.POLY_RES, place(IMPLANT, IMPLANT + HEAD, IMPLANT + w, IMPLANT + HEAD + l))
    outline = rect(cell, tech.RPM, tech.grow(poly, IMPLANT))
    rect(cell, tech.PSDM, outline)
    rect(cell, tech.NPC, tech.grow(poly, NPC_OVER))
    return place, outline


def res_high_po(cell, x, y, w, l, along="y"):
    """Straight res_high_po with its implant outline's lower left corner at (x, y).

    Head "low" sits at the smaller coordinate along the current, head "high" at the larger.
    """
    place, outline = resistor_body(cell, x, y, w, l, along)

    # Cut slotted contacts and cover each head with li and met1
    count = int((w - 2 * SLOT_INSET + SLOT_SPACE) / (SLOT_WIDTH + SLOT_SPACE) + 1e-6)
    span = count * SLOT_WIDTH + (count - 1) * SLOT_SPACE
    first = snap(IMPLANT + (w - span) / 2)
    heads = {}
    for name, start in (("low", IMPLANT), ("high", IMPLANT + HEAD + l)):
        for i in range(count):
            across = first + i * (SLOT_WIDTH + SLOT_SPACE)
            rect(cell, tech.LICON, place(across, start + SLOT_INSET,
                                         across + SLOT_WIDTH, start + SLOT_INSET + SLOT_LENGTH))
        head = via_stack(cell, place(IMPLANT, start, IMPLANT + w, start + HEAD), tech.LI, tech.MET1)
        heads[name] = (tech.MET1, head)
    heads["outline"] = outline
    return heads


def narrow_res_high_po(cell, x, y, w, l, along="y", metal=0.0):
    """Straight res_high_po too narrow for res_high_po's head stacks (under 0.37 um wide).

    Each head carries one slotted licon and one line of mcons along it, on li of the poly's
    width. Its metal1 is the poly's width or metal, whichever is wider, so that a via stack
    can land on it. Heads are named as in res_high_po.
    """
    place, outline = resistor_body(cell, x, y, w, l, along)

    # Cut one slot in each head and cover it with li and metal1
    middle = IMPLANT + w / 2
    cover = max(w, metal)
    heads = {"outline": outline}
    for name, start in (("low", IMPLANT), ("high", IMPLANT + HEAD + l)):
        rect(cell, tech.LICON, place(middle - SLOT_WIDTH / 2, start + SLOT_INSET,
                                     middle + SLOT_WIDTH / 2, start + SLOT_INSET + SLOT_LENGTH))
        rect(cell, tech.LI, place(IMPLANT, start, IMPLANT + w, start + HEAD))
        for centre in mos.cuts(start + 0.06, start + HEAD - 0.06, mos.CUT, mos.MCON_PITCH):
            rect(cell, tech.MCON, place(middle - mos.CUT / 2, centre - mos.CUT / 2,
                                        middle + mos.CUT / 2, centre + mos.CUT / 2))
        heads[name] = (tech.MET1, rect(cell, tech.MET1, place(middle - cover / 2, start,
                                                              middle + cover / 2, start + HEAD)))
    return heads


def outline_size(w, l):
    """Implant outline of a straight res_high_po: across and along the current."""
    return w + 2 * IMPLANT, l + 2 * HEAD + 2 * IMPLANT
