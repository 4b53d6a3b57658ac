import argparse
import math
import sys
from pathlib import Path

import gdstk

from gimlet_vref import design as designs
from gimlet_vref.layout import devices, layers
from gimlet_vref.layout.devices import rect, snap

CELL = "vref_core"
NATIVE_LENGTHS = (0.5, 0.6, 0.8)

# floorplan spacing
ROW_GAP = 1.6
DIFF_TO_STRIP = 0.45
BUS_PITCH = 0.45
TRACK_FIRST = 0.35
TRACK_PITCH = 0.4
TAP_TO_HEAD = 0.4
RES_TO_TAP = 0.9
RING_MARGIN = 0.55
STRIP_INSET = 0.65
ROWS_TO_TRACKS = 1.0
LABEL_LENGTH = 0.5

# resistor head tracks, counted from the outer poly end
TRACK = {"R1": 0, "R2": 1, "RT": 2, "V2": 3}


class LayoutError(Exception):
    pass


def metal_line(cell, layer, x0, y0, x1, y1, width=devices.MET1_STRIPE):
    """Horizontal or vertical wire of the given width between two centre points."""
    half = width / 2
    if x0 == x1:
        rect(cell, layer, x0 - half, min(y0, y1), x0 + half, max(y0, y1))
    else:
        rect(cell, layer, min(x0, x1), y0 - half, max(x0, x1), y0 + half)


def bus(cell, y, x0, x1):
    """Met2 bus that ends flush with the via landings at x0 and x1."""
    half = devices.PAD_LONG / 2
    across = devices.PAD_SHORT / 2
    rect(cell, layers.MET2, min(x0, x1) - half, y - across, max(x0, x1) + half, y + across)


def port(cell, name, layer, box):
    x0, y0, x1, y1 = box
    rect(cell, layers.PIN[layer], x0, y0, x1, y1)
    label = layers.LABEL[layer]
    cell.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=label[0], texttype=label[1]))


# resistor array

def resistor_order(r_units, rt_units):
    """Row order from the top: R1 and R2 alternate, RT sits in the middle, the lower half mirrors the upper."""
    upper = math.ceil(r_units / 2)
    rows = []
    for index in range(upper):
        rows += [("R1", index), ("R2", index)]
    rows += [("RT", index) for index in range(rt_units)]
    for index in range(upper, r_units):
        rows += [("R2", index), ("R1", index)]
    return rows


def chain_sides(rt_units):
    """Side of each chain's first head. R2 starts where RT ends, so V2 is one short link."""
    rt_end = "left" if rt_units % 2 == 0 else "right"
    return {"R1": "left", "RT": "left", "R2": rt_end}


def flip(side):
    return "right" if side == "left" else "left"


def draw_resistors(cell, res, x, top):
    length, r_units, rt_units = res["l"], res["r_units"], res["rt_units"]
    pitch = devices.RES_WIDTH + devices.RES_SPACE
    order = resistor_order(r_units, rt_units)
    sides = chain_sides(rt_units)

    rows = {}
    for row, key in enumerate(order):
        rows[key] = devices.resistor_segment(cell, x, top - row * pitch, length, pitch)

    def track_x(segment, side, track):
        offset = TRACK_FIRST + TRACK_PITCH * track
        return segment.left + offset if side == "left" else segment.right - offset

    def contact(segment, side, track):
        cx = track_x(segment, side, track)
        rect(cell, layers.MCON, cx - devices.MCON / 2, segment.y - devices.MCON / 2,
             cx + devices.MCON / 2, segment.y + devices.MCON / 2)
        return cx

    def strap(upper, lower, side, track):
        cx = contact(upper, side, track)
        contact(lower, side, track)
        half = devices.RES_WIDTH / 2
        metal_line(cell, layers.MET1, cx, lower.y - half, cx, upper.y + half)
        return cx

    # series straps, alternating ends
    counts = {"R1": r_units, "R2": r_units, "RT": rt_units}
    for chain, count in counts.items():
        for index in range(count - 1):
            side = sides[chain] if index % 2 else flip(sides[chain])
            strap(rows[(chain, index)], rows[(chain, index + 1)], side, TRACK[chain])

    def start(chain):
        return rows[(chain, 0)], sides[chain]

    def finish(chain):
        count = counts[chain]
        side = sides[chain] if count % 2 == 0 else flip(sides[chain])
        return rows[(chain, count - 1)], side

    # RT end to R2 start
    rt_end, side = finish("RT")
    v2 = strap(rows[("R2", 0)], rt_end, side, TRACK["V2"])

    ends = {}
    for name, (segment, side), track in (("V1", start("R1"), TRACK["R1"]),
                                         ("S2", start("RT"), TRACK["RT"]),
                                         ("VSS1", finish("R1"), TRACK["R1"]),
                                         ("VSS2", finish("R2"), TRACK["R2"])):
        ends[name] = (contact(segment, side, track), segment.y)
    ends["V2"] = (v2, rows[("R2", 0)].y)

    left = rows[order[0]].left
    tracks = [left + TRACK_FIRST + TRACK_PITCH * track for track in TRACK.values()]
    return ends, tracks


# transistor rows

def draw_transistors(cell, core, x_base, y_input):
    n = core["n"]
    fet, cascode = core["input"], core["cascode"]

    # Both rows take the contact offset of the longer gate, so each input
    # drain runs straight up into its cascode source on one met1 stripe.
    offset = devices.contact_offset(max(fet["l"], cascode["l"]))
    pitch = devices.finger_pitch(offset)
    half = n // 2

    # dummy, n/2 M2, M1, n/2 M2, dummy; cascodes above the active columns
    roles = ["dummy"] + ["M2"] * half + ["M1"] + ["M2"] * half + ["dummy"]
    y_cascode = y_input + fet["w"] + ROW_GAP
    inputs, cascodes = [], []
    for column, role in enumerate(roles):
        x = x_base + column * pitch
        inputs.append(devices.nfet_finger(cell, x, y_input, fet["w"], fet["l"], offset, pitch,
                                          head="bottom", metal=role != "dummy"))
        if role != "dummy":
            cascodes.append(devices.native_finger(cell, x, y_cascode, cascode["w"], cascode["l"], offset, pitch,
                                                  head="top"))
    actives = [(role, finger) for role, finger in zip(roles, inputs) if role != "dummy"]

    head_input = sum(inputs[0].head) / 2
    head_cascode = sum(cascodes[0].head) / 2
    y_s2 = head_input - BUS_PITCH
    y_v1 = y_s2 - BUS_PITCH
    y_d2 = y_input + fet["w"] + ROW_GAP / 2
    y_vdd = head_cascode + BUS_PITCH

    # drains straight up into the cascode sources
    for (role, finger), upper in zip(actives, cascodes):
        metal_line(cell, layers.MET1, finger.right, finger.bottom, finger.right, upper.top)
        if role == "M2":
            devices.via_pad(cell, finger.right, y_d2)
    m2 = [finger for role, finger in actives if role == "M2"]
    bus(cell, y_d2, m2[0].right, m2[-1].right)

    # input sources down to S2 and V1
    for role, finger in actives:
        y = y_s2 if role == "M2" else y_v1
        metal_line(cell, layers.MET1, finger.left, y, finger.left, finger.top)
        devices.via_pad(cell, finger.left, y)

    # cascode drains up to VDD
    for upper in cascodes:
        metal_line(cell, layers.MET1, upper.left, upper.bottom, upper.left, y_vdd)
        devices.via_pad(cell, upper.left, y_vdd)
    bus(cell, y_vdd, cascodes[0].left, cascodes[-1].left)

    # gates: li bars on both rows, joined up a met1 column left of the dummy
    x_vref = x_base - pitch
    first, last = actives[0][1], actives[-1][1]
    li = devices.LI_WIDTH / 2
    rect(cell, layers.LI1, first.x - fet["l"] / 2, inputs[0].head[0], last.x + fet["l"] / 2, inputs[0].head[1])

    # upright landing, so it clears the source stripes beside a short gate
    devices.mcon_pad(cell, first.x, head_input, horizontal=False)
    devices.via_pad(cell, first.x, head_input, horizontal=False)
    devices.via_pad(cell, x_vref, head_input)
    rect(cell, layers.MET2, x_vref - devices.PAD_LONG / 2, head_input - devices.PAD_SHORT / 2,
         first.x + devices.PAD_SHORT / 2, head_input + devices.PAD_SHORT / 2)
    rect(cell, layers.LI1, x_vref - devices.PAD_LONG / 2, cascodes[0].head[0],
         cascodes[-1].x + cascode["l"] / 2, cascodes[0].head[1])
    devices.mcon_pad(cell, x_vref, head_cascode)
    metal_line(cell, layers.MET1, x_vref, head_input, x_vref, head_cascode)

    # dummies: one li plate over each, tied down to the substrate strip later
    dummies = []
    for finger in (inputs[0], inputs[-1]):
        x0 = finger.left - li
        x1 = finger.right + li
        rect(cell, layers.LI1, x0, finger.head[0], x1, finger.top)
        dummies.append((x0, x1, finger.head[0]))

    return {
        "x_vref": x_vref,
        "head_input": head_input,
        "head_cascode": head_cascode,
        "y_s2": y_s2,
        "y_v1": y_v1,
        "y_vdd": y_vdd,
        "m1": [finger for role, finger in actives if role == "M1"][0],
        "m2": m2,
        "cascodes": cascodes,
        "dummies": dummies,
        "strip_middle": inputs[0].top + DIFF_TO_STRIP,
    }


def row_width(core):
    offset = devices.contact_offset(max(core["input"]["l"], core["cascode"]["l"]))
    pitch = devices.finger_pitch(offset)
    return (core["n"] + 3) * pitch + devices.PAD_LONG


def validate(core):
    res = core["resistor"]
    if abs(res["w"] - devices.RES_WIDTH) > 1e-9:
        raise LayoutError(f"res_xhigh_po_0p69 is {devices.RES_WIDTH} um wide, design asks w = {res['w']}")
    if not any(abs(core["cascode"]["l"] - length) < 1e-9 for length in NATIVE_LENGTHS):
        raise LayoutError(f"nfet_03v3_nvt is binned at l = {', '.join(map(str, NATIVE_LENGTHS))}, "
                          f"design asks {core['cascode']['l']}")
    for key in ("r_units", "rt_units"):
        if not isinstance(res[key], int) or res[key] < 1:
            raise LayoutError(f"resistor {key} must be a whole number of at least 1, got {res[key]!r}")


def build(kit):
    design = designs.load(kit)
    core = design["core"]
    validate(core)
    res = core["resistor"]

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(CELL)

    # resistor array at the bottom, its top row just under the substrate strip
    ends, tracks = draw_resistors(cell, res, 0.0, 0.0)

    # rows centred over the array, kept clear of the head tracks
    res_extent = devices.resistor_extent(res["l"])
    left = snap(max((res_extent - row_width(core)) / 2, tracks[-1] + ROWS_TO_TRACKS))
    offset = devices.contact_offset(max(core["input"]["l"], core["cascode"]["l"]))
    x_base = snap(left + devices.PAD_LONG / 2 + devices.finger_pitch(offset))
    strip_bottom = devices.RES_WIDTH / 2 + RES_TO_TAP
    strip_top = strip_bottom + devices.TAP_WIDTH
    reach = devices.HEAD_LICON_DIFF + devices.LICON + devices.HEAD_LICON_END + devices.NPC_LICON
    y_input = snap(strip_top + TAP_TO_HEAD + reach)
    rows = draw_transistors(cell, core, x_base, y_input)

    # risers from the array into the source buses
    for name, y in (("V1", rows["y_v1"]), ("S2", rows["y_s2"])):
        x, y_row = ends[name]
        metal_line(cell, layers.MET1, x, y_row - devices.RES_WIDTH / 2, x, y)
        devices.via_pad(cell, x, y)
    bus(cell, rows["y_v1"], ends["V1"][0], rows["m1"].left)
    bus(cell, rows["y_s2"], ends["S2"][0], rows["m2"][-1].left)

    # guard ring around everything drawn so far
    (x0, y0), (x1, y1) = cell.bounding_box()
    ring = (snap(x0 - RING_MARGIN), snap(y0 - RING_MARGIN), snap(x1 + RING_MARGIN), snap(y1 + RING_MARGIN))
    devices.guard_ring(cell, *ring)

    # substrate strips under and over the input row, their li tied into the ring
    for y in (strip_bottom, rows["strip_middle"]):
        devices.tap_strip(cell, ring[0] + STRIP_INSET, y, ring[2] - STRIP_INSET, y + devices.TAP_WIDTH)
        rect(cell, layers.LI1, ring[0], y, ring[2], y + devices.TAP_WIDTH)
    for dummy_left, dummy_right, dummy_bottom in rows["dummies"]:
        rect(cell, layers.LI1, dummy_left, strip_bottom, dummy_right, dummy_bottom)

    # chain ends at VSS drop to the ring
    for name in ("VSS1", "VSS2"):
        x, y_row = ends[name]
        metal_line(cell, layers.MET1, x, ring[1] - devices.TAP_WIDTH / 2, x, y_row + devices.RES_WIDTH / 2)

    # ports on the riser above V1, the V2 link, the gate column, the VDD bus and the ring
    stripe = devices.MET1_STRIPE / 2
    pitch = devices.RES_WIDTH + devices.RES_SPACE
    x, y = ends["V1"]
    port(cell, "V1", layers.MET1, (x - stripe, y + pitch / 2, x + stripe, y + pitch / 2 + LABEL_LENGTH))
    x, y = ends["V2"]
    port(cell, "V2", layers.MET1, (x - stripe, y - pitch / 2 - LABEL_LENGTH, x + stripe, y - pitch / 2))
    x = rows["x_vref"]
    y = (rows["head_input"] + rows["head_cascode"]) / 2
    port(cell, "VREF", layers.MET1, (x - stripe, y - LABEL_LENGTH / 2, x + stripe, y + LABEL_LENGTH / 2))
    x, y = rows["cascodes"][0].left, rows["y_vdd"]
    port(cell, "VDD", layers.MET2, (x - devices.PAD_LONG / 2, y - devices.PAD_SHORT / 2,
                                    x + devices.PAD_LONG / 2, y + devices.PAD_SHORT / 2))
    width = devices.TAP_WIDTH
    port(cell, "VSS", layers.MET1, (ring[0] - width, ring[1] - width, ring[0] + 2 * LABEL_LENGTH, ring[1]))

    outer = (ring[0] - width, ring[1] - width, ring[2] + width, ring[3] + width)
    rect(cell, layers.PR_BOUNDARY, *outer)
    return library, outer


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the vref_core layout from a kit's design file")
    parser.add_argument("kit")
    parser.add_argument("gds")
    args = parser.parse_args(argv)
    try:
        library, (x0, y0, x1, y1) = build(args.kit)
    except (designs.DesignError, LayoutError) as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    out = Path(args.gds)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    print(f"{out}: {CELL} {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
