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
RESISTORS = {"sky130_fd_pr__res_xhigh_po_0p69": 0.69, "sky130_fd_pr__res_xhigh_po_1p41": 1.41}
MAX_COLUMNS = 4

# floorplan spacing
DIFF_TO_TAP = 0.45
BUS_PITCH = 0.45
TRACK_FIRST = 0.35
TRACK_PITCH = 0.4
TAP_TO_HEAD = 0.4
RES_TO_TAP = 0.9
RING_MARGIN = 0.55
STRIP_INSET = 0.65
ROW_TO_CASCODES = 0.5
SPINE_PITCH = devices.PAD_LONG + 0.14
LABEL_LENGTH = 0.5
COLUMN_GAP = devices.RES_SPACE
CHANNEL_FIRST = 0.4
CHANNEL_PITCH = 0.5
LATCH_UP_REACH = 14.0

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


def shares(total, columns):
    return [total // columns + (index < total % columns) for index in range(columns)]


def column_choices(res):
    """Column counts that leave every column at least two R1 and R2 units and one RT unit."""
    most = min(MAX_COLUMNS, res["rt_units"], res["r_units"] // 2)
    return range(1, max(1, most) + 1)


def draw_resistors(cell, res, columns, top):
    """The array in side-by-side columns, each holding its share of R1, R2 and RT in resistor_order.

    Odd columns are upside down, so a chain leaves one column and enters the next at the same end
    of the array, where one met2 line joins them. R1 and RT run from the first column to the last,
    R2 back from the last to the first.
    """
    length, width = res["l"], RESISTORS[res["model"]]
    half = width / 2
    pitch = width + devices.RES_SPACE
    extent = devices.resistor_extent(length)

    def track_x(segment, side, track):
        offset = TRACK_FIRST + TRACK_PITCH * track
        return segment.left + offset if side == "left" else segment.right - offset

    def contact(segment, side, track):
        cx = track_x(segment, side, track)
        rect(cell, layers.MCON, cx - devices.MCON / 2, segment.y - devices.MCON / 2,
             cx + devices.MCON / 2, segment.y + devices.MCON / 2)
        return cx

    def strap(first, second, side, track):
        cx = contact(first, side, track)
        contact(second, side, track)
        metal_line(cell, layers.MET1, cx, min(first.y, second.y) - half, cx, max(first.y, second.y) + half)
        return cx

    # segments and series straps, column by column
    entries, exits = {}, {}
    bottom = top
    r_shares = shares(res["r_units"], columns)
    rt_shares = shares(res["rt_units"], columns)
    for column in range(columns):
        x = column * (extent + COLUMN_GAP)
        order = resistor_order(r_shares[column], rt_shares[column])
        if column % 2:
            order.reverse()
        rows = {key: devices.resistor_segment(cell, x, top - index * pitch, length, width, pitch)
                for index, key in enumerate(order)}
        bottom = min(bottom, top - (len(order) - 1) * pitch)

        sides = chain_sides(rt_shares[column])
        counts = {"R1": r_shares[column], "R2": r_shares[column], "RT": rt_shares[column]}
        for chain, count in counts.items():
            for index in range(count - 1):
                side = sides[chain] if index % 2 else flip(sides[chain])
                strap(rows[(chain, index)], rows[(chain, index + 1)], side, TRACK[chain])
            end = sides[chain] if count % 2 == 0 else flip(sides[chain])
            entries[chain, column] = (rows[(chain, 0)], sides[chain], TRACK[chain])
            exits[chain, column] = (rows[(chain, count - 1)], end, TRACK[chain])

    right = columns * extent + (columns - 1) * COLUMN_GAP
    if columns > 1:
        devices.implants(cell, 0, right, bottom - half, top + half, pitch / 2 - half)

    # RT end to R2 start in the last column
    last = columns - 1
    rt_end, side, _ = exits["RT", last]
    r2_start = entries["R2", last][0]
    v2 = strap(r2_start, rt_end, side, TRACK["V2"])
    toward_rt = 1 if rt_end.y > r2_start.y else -1

    # column-to-column joins on met2 above and below the array
    used = {1: 0, -1: 0}

    def channel(outward):
        edge = top + half if outward > 0 else bottom - half
        y = edge + outward * (CHANNEL_FIRST + used[outward] * CHANNEL_PITCH)
        used[outward] += 1
        return y

    def lead(terminal, y):
        segment, side, track = terminal
        cx = contact(segment, side, track)
        outward = 1 if y > segment.y else -1
        metal_line(cell, layers.MET1, cx, segment.y - outward * half, cx, y)
        devices.via_pad(cell, cx, y, horizontal=False)
        return cx

    for column in range(columns - 1):
        outward = -1 if column % 2 == 0 else 1
        for leaving, entering, way in ((exits["R1", column], entries["R1", column + 1], outward),
                                       (exits["RT", column], entries["RT", column + 1], outward),
                                       (exits["R2", column + 1], entries["R2", column], -outward)):
            y = channel(way)
            bus(cell, y, lead(leaving, y), lead(entering, y))

    # chain ends at VSS: down to the ring, or up to a line that the ring's side picks up
    vss = []
    for terminal, outward in ((exits["R1", last], -1 if last % 2 == 0 else 1), (exits["R2", 0], -1)):
        segment, side, track = terminal
        if outward < 0:
            vss.append((contact(segment, side, track), segment.y + half, None))
        else:
            y = channel(1)
            vss.append((lead(terminal, y), y, "side"))

    segment, side, track = entries["R1", 0]
    v1 = (contact(segment, side, track), segment.y)
    segment, side, track = entries["RT", 0]
    s2 = (contact(segment, side, track), segment.y)
    return {
        "V1": v1,
        "S2": s2,
        "V2": (v2, r2_start.y, toward_rt),
        "vss": vss,
        "tracks": [TRACK_FIRST + TRACK_PITCH * track for track in TRACK.values()],
        "right": right,
        "top": top + half + used[1] * CHANNEL_PITCH,
        "pitch": pitch,
        "half": half,
    }


# transistor row and cascode column

def levels(core, strip_bottom):
    """Heights of the input row, its gate heads and its buses over the substrate strip under it."""
    reach = devices.HEAD_LICON_DIFF + devices.LICON + devices.HEAD_LICON_END + devices.NPC_LICON
    y_input = snap(strip_bottom + devices.TAP_WIDTH + TAP_TO_HEAD + reach)
    head_input = y_input - devices.HEAD_LICON_DIFF - devices.LICON / 2
    strip_top = y_input + core["input"]["w"] + DIFF_TO_TAP
    y_d1 = strip_top + devices.TAP_WIDTH / 2
    y_d2 = y_d1 + BUS_PITCH
    return {
        "y_input": y_input,
        "head_input": head_input,
        "y_s2": head_input - BUS_PITCH,
        "y_v1": head_input - 2 * BUS_PITCH,
        "strip_top": strip_top,
        "y_d1": y_d1,
        "y_d2": y_d2,
        "top": y_d2 + devices.PAD_SHORT / 2,
    }


def tap_gaps(core, count, pitch):
    """Gaps of the input row that take a tap column, counted from its left end, symmetric about M1.

    The strips above and below the row reach the middle of a wide finger only past
    LU.2's 15 um. Such a row gets tap columns, no more than LATCH_UP_REACH from
    any of its diffusion, and the outer ones cover the dummies too.
    """
    below = levels(core, 0.0)["y_input"] - devices.TAP_WIDTH
    if (below + core["input"]["w"] + DIFF_TO_TAP) / 2 <= LATCH_UP_REACH:
        return []
    most = max(1, math.floor((2 * LATCH_UP_REACH - 2 * DIFF_TO_TAP + devices.DIFF_SPACE) / pitch))
    middle = core["n"] // 2 + 1
    gaps = {middle, middle + 1}
    index = middle
    while index > 0:
        index = max(0, index - most)
        gaps |= {index, count - index}
    return sorted(gaps)


def row_plan(core):
    """Contact offset, pitch, finger centres and tap column left edges of the input row, and its width.

    Positions count from the row's left edge, which is the outer tap column or the dummy's implant.
    """
    offset = devices.contact_offset(core["input"]["l"])
    pitch = devices.finger_pitch(offset)
    count = core["n"] + 3
    gaps = tap_gaps(core, count, pitch)
    extra = 2 * DIFF_TO_TAP + devices.TAP_WIDTH - devices.DIFF_SPACE
    diff_half = offset + devices.LICON / 2 + devices.DIFF_LICON
    outer = diff_half + DIFF_TO_TAP + devices.TAP_WIDTH
    first = outer - extra if 0 in gaps else pitch / 2
    centres = [snap(first + index * pitch + extra * sum(gap <= index for gap in gaps)) for index in range(count + 1)]
    taps = [centres[gap] - outer for gap in gaps]
    width = taps[-1] + devices.TAP_WIDTH if count in gaps else centres[count - 1] + pitch / 2
    return offset, pitch, centres[:count], taps, snap(width)


def cascode_plan(core):
    """Contact offset and pitch of the cascode fingers, and the column's width and height once turned."""
    cascode = core["cascode"]
    offset = devices.contact_offset(cascode["l"])
    pitch = devices.finger_pitch(offset)
    diff_half = offset + devices.LICON / 2 + devices.DIFF_LICON
    side = max(pitch / 2, diff_half + devices.HVI_ENCLOSURE)
    head = devices.HEAD_LICON_DIFF + devices.LICON + devices.HEAD_LICON_END + devices.HVI_ENCLOSURE
    width = head + cascode["w"] + devices.POLY_ENDCAP + devices.HVI_ENCLOSURE
    return {"offset": offset, "pitch": pitch, "side": side, "head": head,
            "width": width, "height": core["n"] * pitch + 2 * side}


def group_width(core):
    """Input row, gap and cascode column side by side."""
    return row_plan(core)[-1] + ROW_TO_CASCODES + cascode_plan(core)["width"]


def cascode_top(core, level):
    """Top of the cascode column: flush with the drain buses, or higher if the column is taller than the row."""
    column = cascode_plan(core)
    return max(level["top"], level["y_input"] + column["height"] + devices.PAD_LONG)


def draw_input_row(cell, core, x_row, strip_bottom):
    n = core["n"]
    fet = core["input"]
    level = levels(core, strip_bottom)
    y_input, head_input = level["y_input"], level["head_input"]
    offset, pitch, centres, taps, width = row_plan(core)
    half = n // 2

    # dummy, n/2 M2, M1, n/2 M2, dummy
    roles = ["dummy"] + ["M2"] * half + ["M1"] + ["M2"] * half + ["dummy"]
    fingers = [devices.nfet_finger(cell, x_row + centre, y_input, fet["w"], fet["l"], offset, pitch,
                                   head="bottom", metal=role != "dummy")
               for role, centre in zip(roles, centres)]

    # tap columns, ending on the strip over the row
    for tap in taps:
        devices.tap_strip(cell, x_row + tap, y_input, x_row + tap + devices.TAP_WIDTH, level["strip_top"])

    actives = [(role, finger) for role, finger in zip(roles, fingers) if role != "dummy"]
    m1 = next(finger for role, finger in actives if role == "M1")
    m2 = [finger for role, finger in actives if role == "M2"]

    # sources down to V1 and S2; the drains go up once the cascodes are placed
    for role, finger in actives:
        y = level["y_s2"] if role == "M2" else level["y_v1"]
        metal_line(cell, layers.MET1, finger.left, y, finger.left, finger.top)
        devices.via_pad(cell, finger.left, y)

    # gates: one li bar along the heads, taken up to met2 at the last active finger
    first, last = actives[0][1], actives[-1][1]
    rect(cell, layers.LI1, first.x - fet["l"] / 2, fingers[0].head[0], last.x + fet["l"] / 2, fingers[0].head[1])
    devices.mcon_pad(cell, last.x, head_input, horizontal=False)
    devices.via_pad(cell, last.x, head_input, horizontal=False)

    # dummies: one li plate over each, tied down to the substrate strip later
    li = devices.LI_WIDTH / 2
    dummies = [(finger.left - li, finger.right + li, finger.head[0]) for finger in (fingers[0], fingers[-1])]
    for x0, x1, y0 in dummies:
        rect(cell, layers.LI1, x0, y0, x1, fingers[0].top)

    return {"m1": m1, "m2": m2, "gate": last.x, "dummies": dummies, "right": x_row + width, **level}


def draw_cascodes(cell, core, x, top, row):
    """The cascodes as one column of horizontal fingers beside the input row, gate heads toward it.

    The fingers are drawn upright into a scratch cell and turned a quarter clockwise, so
    finger 0 is on top. C1 is in the middle, between the two halves of C2.
    """
    n = core["n"]
    cascode = core["cascode"]
    column = cascode_plan(core)
    offset, pitch = column["offset"], column["pitch"]
    block = gdstk.Cell("cascodes")
    for index in range(n + 1):
        devices.native_finger(block, index * pitch, 0.0, cascode["w"], cascode["l"], offset, pitch, head="bottom")
    x_diff = snap(x + column["head"])
    y_first = snap(top - column["side"])
    cell.add(gdstk.Reference(block, (x_diff, y_first), rotation=-math.pi / 2))
    cell.flatten()

    gates = [y_first - index * pitch for index in range(n + 1)]
    c1 = n // 2
    c2 = [gate for index, gate in enumerate(gates) if index != c1]
    right = x_diff + cascode["w"]
    x_d1 = x_diff + devices.PAD_LONG / 2
    x_vdd = right - devices.PAD_LONG / 2
    x_d2 = snap((x_d1 + x_vdd) / 2)

    # gate heads: one li bar, down to met1 under the column, then met2 at the input row's gate heads
    x_li = x_diff - devices.HEAD_LICON_DIFF - devices.LICON / 2
    y_tie = gates[-1] - column["side"] - devices.PAD_LONG / 2
    li = devices.LICON / 2
    rect(cell, layers.LI1, x_li - li, y_tie - devices.MCON / 2 - devices.HEAD_LICON_END,
         x_li + li, gates[0] + cascode["l"] / 2)
    devices.mcon_pad(cell, x_li, y_tie, horizontal=False)
    metal_line(cell, layers.MET1, x_li, y_tie, x_li, row["head_input"])
    devices.via_pad(cell, x_li, row["head_input"])
    bus(cell, row["head_input"], row["gate"], x_li)

    # D1 along the lower bus and down onto C1's source, D2 along the upper one into a spine
    # over the C2 sources. A column taller than the row rises past the buses, so the spine
    # reaches up as well as down.
    source = gates[c1] + offset
    y_d1, y_d2 = row["y_d1"], row["y_d2"]
    metal_line(cell, layers.MET1, row["m1"].right, row["m1"].bottom, row["m1"].right, y_d1)
    devices.via_pad(cell, row["m1"].right, y_d1)
    bus(cell, y_d1, row["m1"].right, x_d1)
    metal_line(cell, layers.MET2, x_d1, source, x_d1, y_d1, width=devices.PAD_SHORT)
    devices.via_pad(cell, x_d1, source)

    for finger in row["m2"]:
        metal_line(cell, layers.MET1, finger.right, finger.bottom, finger.right, y_d2)
        devices.via_pad(cell, finger.right, y_d2)
    bus(cell, y_d2, row["m2"][0].right, x_d2)
    spine = [gate + offset for gate in c2] + [y_d2]
    metal_line(cell, layers.MET2, x_d2, min(spine), x_d2, max(spine), width=devices.PAD_SHORT)
    for gate in c2:
        devices.via_pad(cell, x_d2, gate + offset)

    # VDD: a spine over the drains
    metal_line(cell, layers.MET2, x_vdd, gates[-1] - offset, x_vdd, gates[0] - offset, width=devices.PAD_SHORT)
    for gate in gates:
        devices.via_pad(cell, x_vdd, gate - offset)

    return {"vref": (x_li, (y_tie + row["head_input"]) / 2), "vdd": (x_vdd, gates[c1] - offset)}


def rows_height(core):
    """Substrate strip under the input row to the top of the drain buses or the cascode column."""
    return cascode_top(core, levels(core, 0.0))


def validate(core):
    res = core["resistor"]
    if res["model"] not in RESISTORS:
        raise LayoutError(f"resistor model {res['model']} is not drawn, only {', '.join(RESISTORS)}")
    width = RESISTORS[res["model"]]
    if abs(res["w"] - width) > 1e-9:
        raise LayoutError(f"{res['model']} is {width} um wide, design asks w = {res['w']}")
    if not any(abs(core["cascode"]["l"] - length) < 1e-9 for length in NATIVE_LENGTHS):
        raise LayoutError(f"nfet_03v3_nvt is binned at l = {', '.join(map(str, NATIVE_LENGTHS))}, "
                          f"design asks {core['cascode']['l']}")
    column, level = cascode_plan(core), levels(core, 0.0)
    source = cascode_top(core, level) - column["side"] - core["n"] // 2 * column["pitch"] + column["offset"]
    if source > level["y_d1"] - BUS_PITCH:
        raise LayoutError(f"N = {core['n']} cascodes stand too tall beside a {core['input']['w']} um input row")
    if core["cascode"]["w"] < 2 * SPINE_PITCH + devices.PAD_LONG:
        raise LayoutError(f"cascode w = {core['cascode']['w']} leaves no room for its three met2 spines")
    for key in ("r_units", "rt_units"):
        if not isinstance(res[key], int) or res[key] < 1:
            raise LayoutError(f"resistor {key} must be a whole number of at least 1, got {res[key]!r}")


def plan_columns(core):
    """Column count of the resistor array that gives the smallest cell.

    Each candidate array is drawn into a scratch cell, which is cheap next to the
    transistors, and the input row and cascode column are taken at their computed size.
    """
    res = core["resistor"]
    width, height = group_width(core), rows_height(core) + RES_TO_TAP
    best = None
    for columns in column_choices(res):
        cell = gdstk.Cell("scratch")
        array = draw_resistors(cell, res, columns, 0.0)
        (x0, y0), (x1, _) = cell.bounding_box()
        left = max(0.0, (array["right"] - width) / 2)
        area = (max(x1, left + width) - x0) * (array["top"] + height - y0)
        if best is None or area < best[0] - 1e-6:
            best = (area, columns)
    return best[1]


def build_design(design):
    """Draw vref_core for a design as gimlet_vref.design.load gives it; return the library and the cell outline."""
    core = design["core"]
    validate(core)
    res = core["resistor"]

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(CELL)

    # resistor array at the bottom, its top row just under the substrate strip
    array = draw_resistors(cell, res, plan_columns(core), 0.0)
    pitch, half = array["pitch"], array["half"]

    # input row and cascode column side by side, centred over the array
    left = snap(max(0.0, (array["right"] - group_width(core)) / 2))
    strip_bottom = array["top"] + RES_TO_TAP
    row = draw_input_row(cell, core, left, strip_bottom)
    top = strip_bottom + cascode_top(core, levels(core, 0.0))
    cascodes = draw_cascodes(cell, core, row["right"] + ROW_TO_CASCODES, top, row)

    # risers from the array into the source buses
    for name, y in (("V1", row["y_v1"]), ("S2", row["y_s2"])):
        x, y_row = array[name]
        metal_line(cell, layers.MET1, x, y_row - half, x, y)
        devices.via_pad(cell, x, y)
    bus(cell, row["y_v1"], array["V1"][0], row["m1"].left)
    bus(cell, row["y_s2"], array["S2"][0], row["m2"][-1].left)

    # guard ring around everything drawn so far
    (x0, y0), (x1, y1) = cell.bounding_box()
    ring = (snap(x0 - RING_MARGIN), snap(y0 - RING_MARGIN), snap(x1 + RING_MARGIN), snap(y1 + RING_MARGIN))
    devices.guard_ring(cell, *ring)
    width = devices.TAP_WIDTH

    # substrate strips under and over the input row, their li tied into the ring's left side
    for y in (strip_bottom, row["strip_top"]):
        devices.tap_strip(cell, ring[0] + STRIP_INSET, y, row["right"], y + width)
        rect(cell, layers.LI1, ring[0], y, row["right"], y + width)
    for dummy_left, dummy_right, dummy_bottom in row["dummies"]:
        rect(cell, layers.LI1, dummy_left, strip_bottom, dummy_right, dummy_bottom)

    # chain ends at VSS: down into the ring, or along met2 into its right side
    for x, y, route in array["vss"]:
        if route == "side":
            side = ring[2] + width / 2
            metal_line(cell, layers.MET2, x, y, side, y, width=devices.PAD_SHORT)
            devices.via_pad(cell, side, y, horizontal=False)
        else:
            metal_line(cell, layers.MET1, x, ring[1] - width / 2, x, y)

    # ports on the riser above V1, the V2 link, the cascode gate riser, the VDD spine and the ring
    stripe = devices.MET1_STRIPE / 2
    x, y = array["V1"]
    port(cell, "V1", layers.MET1, (x - stripe, y + pitch / 2, x + stripe, y + pitch / 2 + LABEL_LENGTH))
    x, y, toward = array["V2"]
    port(cell, "V2", layers.MET1, (x - stripe, y + toward * pitch / 2,
                                   x + stripe, y + toward * (pitch / 2 + LABEL_LENGTH)))
    x, y = cascodes["vref"]
    port(cell, "VREF", layers.MET1, (x - stripe, y - LABEL_LENGTH / 2, x + stripe, y + LABEL_LENGTH / 2))
    x, y = cascodes["vdd"]
    across = devices.PAD_SHORT / 2
    port(cell, "VDD", layers.MET2, (x - across, y - LABEL_LENGTH / 2, x + across, y + LABEL_LENGTH / 2))
    port(cell, "VSS", layers.MET1, (ring[0] - width, ring[1] - width, ring[0] + 2 * LABEL_LENGTH, ring[1]))

    # The boundary takes the ring's p+ implant too, so it is the box that signoff measures.
    (x0, y0), (x1, y1) = cell.bounding_box()
    outline = (snap(x0), snap(y0), snap(x1), snap(y1))
    rect(cell, layers.PR_BOUNDARY, *outline)
    return library, outline


def area_um2(design):
    x0, y0, x1, y1 = build_design(design)[1]
    return (x1 - x0) * (y1 - y0)


def build(kit):
    return build_design(designs.load(kit))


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
