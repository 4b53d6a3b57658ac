import math
from dataclasses import dataclass

import gdstk

from gimlet_vref.layout import layers

GRID = 0.005

# cuts
LICON = 0.17
LICON_SPACE = 0.17
MCON = 0.17
MCON_SPACE = 0.19
VIA = 0.15

# front end
DIFF_SPACE = 0.3
DIFF_LICON = 0.06
GATE_LICON = 0.06
CUT_MARGIN = 0.1
POLY_ENDCAP = 0.13
HEAD_LICON_DIFF = 0.19
HEAD_LICON_END = 0.08
HEAD_LICON_SIDE = 0.1
NPC_LICON = 0.1
TAP_WIDTH = 0.29
TAP_LICON_END = 0.14

# implants and markers
NSDM_DIFF = 0.125
PSDM_TAP = 0.125
LVTN_GATE = 0.18
HVNTM_DIFF = 0.185
HVI_ENCLOSURE = 0.185
LVID_GATE = 0.1

# metal
LI_WIDTH = 0.17
MET1_STRIPE = 0.23
VIA_MET_SIDE = 0.055
VIA_MET_END = 0.085
PAD_LONG = VIA + 2 * VIA_MET_END
PAD_SHORT = VIA + 2 * VIA_MET_SIDE

# res_xhigh_po heads, slots as Magic cuts them
RES_SLOT = 2.0
RES_SLOT_WIDTH = 0.19
RES_SLOT_END = 0.08
RES_SLOT_SPACE = 0.52
RES_HEAD = RES_SLOT + RES_SLOT_END
RES_LI_INTO_BODY = 0.08

# The kit PCell leaves 0.48 um between segments, but Magic's and KLayout's decks
# hold one resistor to the next only to poly.2 (0.21 um), so we pack them at that.
RES_SPACE = 0.21
PSDM_RES = 0.11
NPC_RES = 0.095
URPM_SIDE = 0.29
URPM_END = 0.2


def snap(value):
    return round(value / GRID) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    if x1 - x0 < GRID / 2 or y1 - y0 < GRID / 2:
        raise ValueError(f"empty rectangle on {layer} at ({x0}, {y0})")
    shape = gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1])
    cell.add(shape)
    return shape


def cut_positions(start, stop, size, space):
    count = max(1, math.floor((stop - start + space) / (size + space) + 1e-9))
    used = count * size + (count - 1) * space
    first = snap(start + (stop - start - used) / 2)
    return [first + index * (size + space) for index in range(count)]


def cut_grid(cell, layer, xs, ys, width, height):
    """Cuts at every pair of the evenly spaced xs and ys, as one repeated shape.

    The GDS writer expands the repetition into single cuts. We use it because a
    wide finger has hundreds of cuts and the sizing builds dozens of cells.
    """
    shape = rect(cell, layer, xs[0], ys[0], xs[0] + width, ys[0] + height)
    if len(xs) > 1 or len(ys) > 1:
        step_x = xs[1] - xs[0] if len(xs) > 1 else 0
        step_y = ys[1] - ys[0] if len(ys) > 1 else 0
        shape.repetition = gdstk.Repetition(len(xs), len(ys), spacing=(snap(step_x), snap(step_y)))


def cuts(cell, layer, x0, y0, x1, y1, size, space):
    """Fill the box, which already allows for the enclosure, with as many square cuts as fit."""
    cut_grid(cell, layer, cut_positions(x0, x1, size, space), cut_positions(y0, y1, size, space), size, size)


def via_pad(cell, x, y, horizontal=True):
    """One via1 at (x, y) with its met1 and met2 landing."""
    dx, dy = (PAD_LONG / 2, PAD_SHORT / 2) if horizontal else (PAD_SHORT / 2, PAD_LONG / 2)
    rect(cell, layers.MET1, x - dx, y - dy, x + dx, y + dy)
    rect(cell, layers.MET2, x - dx, y - dy, x + dx, y + dy)
    rect(cell, layers.VIA, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def mcon_pad(cell, x, y, horizontal=True):
    """One mcon on li with its met1 landing, sized to take a via1 on top too."""
    dx, dy = (PAD_LONG / 2, PAD_SHORT / 2) if horizontal else (PAD_SHORT / 2, PAD_LONG / 2)
    rect(cell, layers.MCON, x - MCON / 2, y - MCON / 2, x + MCON / 2, y + MCON / 2)
    rect(cell, layers.MET1, x - dx, y - dy, x + dx, y + dy)


# transistor fingers

def contact_offset(length):
    """Gate centre to S/D contact centre for a gate of this length."""
    return snap(length / 2 + GATE_LICON + LICON / 2)


def finger_pitch(offset):
    return snap(2 * (offset + LICON / 2 + DIFF_LICON) + DIFF_SPACE)


@dataclass
class Finger:
    x: float
    bottom: float
    top: float
    left: float
    right: float
    head: tuple
    poly: tuple


def nfet_finger(cell, x, y, w, l, offset, pitch, head="bottom", metal=True):
    """One thin-oxide LVT nfet finger, gate vertical, diff from y to y + w, centred on x.

    Implants span the whole pitch so that neighbouring fingers merge without gaps.
    """
    finger = _finger(cell, x, y, w, l, offset, head, metal)
    half = max(pitch / 2, offset + LICON / 2 + DIFF_LICON + NSDM_DIFF)
    rect(cell, layers.NSDM, x - half, y - NSDM_DIFF, x + half, y + w + NSDM_DIFF)
    half = max(pitch / 2, l / 2 + LVTN_GATE)
    rect(cell, layers.LVTN, x - half, y - LVTN_GATE, x + half, y + w + LVTN_GATE)
    return finger


def native_finger(cell, x, y, w, l, offset, pitch, head="top", metal=True):
    """One native thick-oxide nfet finger (nfet_03v3_nvt), markers as Magic draws them."""
    finger = _finger(cell, x, y, w, l, offset, head, metal)
    diff_half = offset + LICON / 2 + DIFF_LICON
    half = max(pitch / 2, diff_half + NSDM_DIFF)
    rect(cell, layers.NSDM, x - half, y - NSDM_DIFF, x + half, y + w + NSDM_DIFF)
    half = max(pitch / 2, l / 2 + LVTN_GATE)
    rect(cell, layers.LVTN, x - half, y - LVTN_GATE, x + half, y + w + LVTN_GATE)
    half = max(pitch / 2, diff_half + HVNTM_DIFF)
    rect(cell, layers.HVNTM, x - half, y - HVNTM_DIFF, x + half, y + w + HVNTM_DIFF)
    rect(cell, layers.LVID, x - l / 2 - LVID_GATE, y - LVID_GATE, x + l / 2 + LVID_GATE, y + w + LVID_GATE)

    # thick oxide over the gate head too
    half = max(pitch / 2, diff_half + HVI_ENCLOSURE)
    poly_bottom, poly_top = finger.poly
    rect(cell, layers.HVI, x - half, min(y - HVI_ENCLOSURE, poly_bottom - HVI_ENCLOSURE),
         x + half, max(y + w + HVI_ENCLOSURE, poly_top + HVI_ENCLOSURE))
    return finger


def _finger(cell, x, y, w, l, offset, head, metal):
    diff_half = offset + LICON / 2 + DIFF_LICON
    rect(cell, layers.DIFF, x - diff_half, y, x + diff_half, y + w)

    # gate and its contact head
    reach = HEAD_LICON_DIFF + LICON + HEAD_LICON_END
    if head == "bottom":
        poly = (y - reach, y + w + POLY_ENDCAP)
        licon = (y - HEAD_LICON_DIFF - LICON, y - HEAD_LICON_DIFF)
    else:
        poly = (y - POLY_ENDCAP, y + w + reach)
        licon = (y + w + HEAD_LICON_DIFF, y + w + HEAD_LICON_DIFF + LICON)
    rect(cell, layers.POLY, x - l / 2, poly[0], x + l / 2, poly[1])
    for cx in cut_positions(x - l / 2 + HEAD_LICON_SIDE, x + l / 2 - HEAD_LICON_SIDE, LICON, LICON_SPACE):
        rect(cell, layers.LICON, cx, licon[0], cx + LICON, licon[1])
    rect(cell, layers.LI1, x - l / 2, licon[0], x + l / 2, licon[1])
    rect(cell, layers.NPC, x - l / 2, licon[0] - NPC_LICON, x + l / 2, licon[1] + NPC_LICON)

    # source and drain stripes
    for side in (x - offset, x + offset):
        rows = cut_positions(y + CUT_MARGIN, y + w - CUT_MARGIN, LICON, LICON_SPACE)
        cut_grid(cell, layers.LICON, [side - LICON / 2], rows, LICON, LICON)
        rect(cell, layers.LI1, side - LI_WIDTH / 2, y, side + LI_WIDTH / 2, y + w)
        if metal:
            rows = cut_positions(y + CUT_MARGIN, y + w - CUT_MARGIN, MCON, MCON_SPACE)
            cut_grid(cell, layers.MCON, [side - MCON / 2], rows, MCON, MCON)
            rect(cell, layers.MET1, side - MET1_STRIPE / 2, y, side + MET1_STRIPE / 2, y + w)

    return Finger(x=x, bottom=y, top=y + w, left=x - offset, right=x + offset, head=licon, poly=poly)


# res_xhigh_po segment

@dataclass
class Segment:
    y: float
    left: float
    right: float


def resistor_segment(cell, x, y, length, width, pitch):
    """One horizontal res_xhigh_po unit with a contact head at each end, left poly end at x, centred on y.

    Implants span the whole pitch so that stacked segments merge without gaps.
    """
    half = width / 2
    end = x + 2 * RES_HEAD + length
    rect(cell, layers.POLY, x, y - half, end, y + half)
    rect(cell, layers.POLYRES, x + RES_HEAD, y - half, end - RES_HEAD, y + half)

    # A 1.41 um head takes two slots side by side, 0.52 um apart.
    slots = cut_positions(y - half + RES_SLOT_END, y + half - RES_SLOT_END, RES_SLOT_WIDTH, RES_SLOT_SPACE)
    cut_grid(cell, layers.LICON, [x + RES_SLOT_END, end - RES_HEAD], slots, RES_SLOT, RES_SLOT_WIDTH)
    rect(cell, layers.LI1, x, y - half, x + RES_HEAD + RES_LI_INTO_BODY, y + half)
    rect(cell, layers.LI1, end - RES_HEAD - RES_LI_INTO_BODY, y - half, end, y + half)

    implants(cell, x, end, y - half, y + half, pitch / 2 - half)
    return Segment(y=y, left=x, right=end)


def implants(cell, x0, x1, y0, y1, reach):
    """PSDM, NPC and URPM over the resistor poly in the box, at least reach beyond its top and bottom."""
    for layer, end, side in ((layers.PSDM, PSDM_RES, PSDM_RES),
                             (layers.NPC, NPC_RES, NPC_RES),
                             (layers.URPM, URPM_END, URPM_SIDE)):
        across = max(reach, side)
        rect(cell, layer, x0 - end, y0 - across, x1 + end, y1 + across)


def resistor_extent(length):
    """Poly length of one segment, heads included."""
    return 2 * RES_HEAD + length


# substrate taps

def tap_strip(cell, x0, y0, x1, y1, metal=False):
    """A contacted p+ tap bar with its licons along the longer side."""
    rect(cell, layers.TAP, x0, y0, x1, y1)
    rect(cell, layers.PSDM, x0 - PSDM_TAP, y0 - PSDM_TAP, x1 + PSDM_TAP, y1 + PSDM_TAP)
    rect(cell, layers.LI1, x0, y0, x1, y1)
    horizontal = x1 - x0 >= y1 - y0
    if horizontal:
        box = (x0 + TAP_LICON_END, y0, x1 - TAP_LICON_END, y1)
    else:
        box = (x0, y0 + TAP_LICON_END, x1, y1 - TAP_LICON_END)
    cuts(cell, layers.LICON, *box, LICON, LICON_SPACE)
    if metal:
        cuts(cell, layers.MCON, *box, MCON, MCON_SPACE)
        rect(cell, layers.MET1, x0, y0, x1, y1)


def guard_ring(cell, x0, y0, x1, y1, width=TAP_WIDTH, metal=True):
    """Closed p+ ring around the hole (x0, y0, x1, y1), full-length bars at the bottom and top, sides between."""
    tap_strip(cell, x0 - width, y0 - width, x1 + width, y0, metal)
    tap_strip(cell, x0 - width, y1, x1 + width, y1 + width, metal)
    tap_strip(cell, x0 - width, y0, x0, y1, metal)
    tap_strip(cell, x1, y0, x1 + width, y1, metal)
