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
ROW_SPACE = 0.4
INSET = 0.1
RING_SPACE = 1.0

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
    needed = 2 * mos.RING_CLEAR + max(mos.width(None, k_islands), mos.width(None, small_islands),
                                      mos.width(None, logic_islands))
    return (k_islands, k_order), (small_islands, small_order), (logic_islands, logic_order), needed


def nmos_ring(cell, x, y, inner_width):
    """K row with xmref in the middle, the small NMOS devices and the ready logic, in one p-tap ring"""
    (k_islands, k_order), (small_islands, small_order), (logic_islands, logic_order), _ = nmos_islands()

    # Stack the K row, gates up, under the small devices, gates down
    inner = (x + mos.TAP, y + mos.TAP, x + mos.TAP + inner_width)
    span = (inner[0] + INSET, inner[2] - INSET)
    k_gate, k_strap = mos.reach("n", k_islands, DEVICES, **k_order)
    small_gate, small_strap = mos.reach("n", small_islands, DEVICES, **small_order)
    k_edge = mos.snap(inner[1] + mos.RING_CLEAR + k_strap)
    small_edge = mos.snap(k_edge + k_gate + ROW_SPACE + small_gate)
    left = inner[0] + mos.RING_CLEAR
    k_row = mos.row(cell, "n", mos.snap(left), k_edge, "top", None, k_islands, DEVICES, channel=span, **k_order)
    small_row = mos.row(cell, "n", mos.snap(left), small_edge, "bottom", None, small_islands, DEVICES, channel=span,
                        **small_order)

    # Stack the ready logic on top, gates up
    logic_gate, logic_strap = mos.reach("n", logic_islands, DEVICES, **logic_order)
    logic_edge = mos.snap(small_edge + small_strap + ROW_SPACE + logic_strap)
    logic_row = mos.row(cell, "n", mos.snap(left), logic_edge, "top", None, logic_islands, DEVICES, channel=span,
                        **logic_order)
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
    if mos.width(None, logic_islands) > mirror_width:
        raise ValueError("the PMOS ready logic no longer fits over the mirror row")
    stack = [(small_islands, small_order)] + [(islands, {}) for islands in pull_rows]
    narrow = max(mos.width(None, islands) for islands, _ in stack)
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
        gate_side, strap_side = mos.reach("p", islands, DEVICES, **order)
        edge = mos.snap(bottom + strap_side)
        rows.append(mos.row(cell, "p", narrow_left, edge, "top", None, islands, DEVICES, channel=span, **order))
        bottom = edge + gate_side + ROW_SPACE

    # Ready logic over the mirror row, gates up, its tracks ending left of the stack
    gate_side, strap_side = mos.reach("p", logic_islands, DEVICES, **logic_order)
    edge = mos.snap(mirror_row.box[3] + ROW_SPACE + strap_side)
    logic_span = (inner[0] + INSET, mos.snap(mirror_row.box[2]))
    logic_row = mos.row(cell, "p", mos.snap(left), edge, "top", None, logic_islands, DEVICES, channel=logic_span,
                        **logic_order)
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
