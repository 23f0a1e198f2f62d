#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# core.py : drawn core of the Dewsar channel
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import gdstk

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------

NWELL   = (64, 20)
DIFF    = (65, 20)
TAP     = (65, 44)
POLY    = (66, 20)
LICON   = (66, 44)
NPC     = (95, 20)
LI      = (67, 20)
MCON    = (67, 44)
MET1    = (68, 20)
VIA1    = (68, 44)
MET2    = (69, 20)
VIA2    = (69, 44)
MET3    = (70, 20)
VIA3    = (70, 44)
MET4    = (71, 20)
CAPM    = (89, 44)
NSDM    = (93, 44)
PSDM    = (94, 20)
HVTP    = (78, 44)
LVTN    = (125, 44)
RPM     = (86, 20)
POLYRES = (66, 13)

LABEL = {LI: (67, 5),  MET1: (68, 5),  MET2: (69, 5),  MET3: (70, 5),  MET4: (71, 5)}
PIN   = {LI: (67, 16), MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}

GRID = 0.005

# routing layers from the bottom, with minimum width and area
METALS     = [LI, MET1, MET2, MET3, MET4]
MIN_WIDTH  = {LI: 0.17,   MET1: 0.14,  MET2: 0.14,   MET3: 0.30, MET4: 0.30}
MIN_SPACE  = {LI: 0.17,   MET1: 0.14,  MET2: 0.14,   MET3: 0.30, MET4: 0.30}
MIN_AREA   = {LI: 0.0561, MET1: 0.083, MET2: 0.0676, MET3: 0.24, MET4: 0.24}

# cut below each metal: layer, size, spacing, enclosure by the metal below and
# by the metal itself (the larger one-direction value, taken on all sides)
CUTS = {
    LI:   (LICON, 0.17, 0.17, 0.06,  0.08),
    MET1: (MCON,  0.17, 0.19, 0.0,   0.06),
    MET2: (VIA1,  0.15, 0.17, 0.085, 0.085),
    MET3: (VIA2,  0.20, 0.20, 0.085, 0.065),
    MET4: (VIA3,  0.20, 0.20, 0.09,  0.065),
}

# devices
SD_LENGTH   = 0.30    # contacted source or drain strip between gates
ENDCAP      = 0.13    # poly past diffusion
GATE_REACH  = 0.34    # diffusion edge to the centre of the gate contact
IMPLANT     = 0.125   # nsdm or psdm past diffusion
WELL        = 0.18    # nwell past p diffusion or n tap
VT_ENCLOSE  = 0.18    # hvtp or lvtn past the gate's diffusion
NPC_ENCLOSE = 0.10    # npc past a poly contact

# MIM capacitor
CAPM_MET3   = 0.20    # bottom plate past capm
CAPM_VIA3   = 0.20    # capm past via3
CAPM_SPACE  = 1.40    # capm to any other metal3 (capm.11 is 1.34)

# high-sheet poly resistor, as the kit draws res_high_po
RES_HEAD    = 2.10    # contact head of poly past the body
RES_SLOT    = 2.00    # slotted licon along the resistor
RES_SLOT_W  = 0.19
RES_RPM     = 0.20    # rpm past the poly
RES_RPM_WIDTH = 1.27  # rpm.1a

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------


def snap(value):
    return round(value / GRID) * GRID


class Box:
    """Axis-aligned rectangle in um."""

    def __init__(self, x0, y0, x1, y1):
        self.x0, self.x1 = sorted((snap(x0), snap(x1)))
        self.y0, self.y1 = sorted((snap(y0), snap(y1)))

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Box(min(self.x0, other.x0), min(self.y0, other.y0),
                   max(self.x1, other.x1), max(self.y1, other.y1))

    def mirror(self, axis):
        return Box(2 * axis - self.x1, self.y0, 2 * axis - self.x0, self.y1)


def rect(cell, layer, box):
    cell.add(gdstk.rectangle((box.x0, box.y0), (box.x1, box.y1),
                             layer=layer[0], datatype=layer[1]))
    return box


def legal(layer, box):
    """Grow a metal box about its centre to the layer's minimum width and area."""
    width = max(box.width, MIN_WIDTH[layer])
    height = max(box.height, MIN_WIDTH[layer])
    if width * height < MIN_AREA[layer]:
        if width >= height:
            width = MIN_AREA[layer] / height
        else:
            height = MIN_AREA[layer] / width
    width = snap(width / 2 + GRID) * 2
    height = snap(height / 2 + GRID) * 2
    return Box(box.cx - width / 2, box.cy - height / 2,
               box.cx + width / 2, box.cy + height / 2)


def cut_array(cell, metal, box):
    """As many cuts of the layer under metal as fit in box, centred in it."""
    layer, size, space, _, _ = CUTS[metal]
    pitch = size + space
    columns = max(1, int((box.width - size) / pitch + 1e-6) + 1)
    rows = max(1, int((box.height - size) / pitch + 1e-6) + 1)
    x0 = snap(box.cx - ((columns - 1) * pitch + size) / 2)
    y0 = snap(box.cy - ((rows - 1) * pitch + size) / 2)
    for column in range(columns):
        for row in range(rows):
            rect(cell, layer, Box(x0 + column * pitch, y0 + row * pitch,
                                  x0 + column * pitch + size, y0 + row * pitch + size))
    return Box(x0, y0, x0 + (columns - 1) * pitch + size, y0 + (rows - 1) * pitch + size)


def cut_box(metal, x, y, columns=1, rows=1):
    _, size, space, _, _ = CUTS[metal]
    width = (columns - 1) * (size + space) + size
    height = (rows - 1) * (size + space) + size
    return Box(x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def stack(cell, x, y, bottom, top, columns=1, rows=1):
    """Contacts and vias centred on (x, y), from bottom (DIFF, TAP, POLY or a
    metal) up to the metal top, with legal landing pads. Diffusion and tap
    must be drawn by the caller; a poly pad and its npc are drawn here.
    Returns the pads by layer."""
    pads = {}
    if bottom in (DIFF, TAP, POLY):
        first = 0
        cuts = cut_array(cell, LI, cut_box(LI, x, y, columns, rows))
        if bottom == POLY:
            rect(cell, POLY, cuts.grow(CUTS[LI][3] + 0.02))
            rect(cell, NPC, cuts.grow(NPC_ENCLOSE))
    else:
        first = METALS.index(bottom)
    levels = METALS[first:METALS.index(top) + 1]
    for index, metal in enumerate(levels):
        need = None
        if metal == LI and bottom in (DIFF, TAP, POLY):
            need = cut_box(LI, x, y, columns, rows).grow(CUTS[LI][4], 0)
        elif index > 0:
            need = cut_box(metal, x, y, columns, rows).grow(CUTS[metal][4])
        if metal != top:
            above = METALS[METALS.index(metal) + 1]
            upper = cut_box(above, x, y, columns, rows).grow(CUTS[above][3])
            need = upper if need is None else need.union(upper)
            cut_array(cell, above, cut_box(above, x, y, columns, rows))
        if need is None:
            need = Box(x, y, x, y)
        pads[metal] = rect(cell, metal, legal(metal, need))
    return pads


def wire(cell, layer, points, width=None):
    """Manhattan wire through points, square ends past each point."""
    width = MIN_WIDTH[layer] if width is None else width
    half = width / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        rect(cell, layer, Box(min(xa, xb) - half, min(ya, yb) - half,
                              max(xa, xb) + half, max(ya, yb) + half))


def label(cell, layer, box, text):
    """Port or probe label: pin shape and text on the metal's label layers."""
    rect(cell, layer, box)
    rect(cell, PIN[layer], box)
    cell.add(gdstk.Label(text, (box.cx, box.cy), layer=LABEL[layer][0],
                         texttype=LABEL[layer][1]))


class Mos:
    """Geometry of one drawn transistor, for routing."""

    def __init__(self, diff, strips, gates, gate_pad):
        self.diff = diff            # diffusion box
        self.strips = strips        # met1 box of each source or drain strip
        self.gates = gates          # poly box of each finger
        self.gate_pad = gate_pad    # met1 box over the gate contacts


def contact_strip(cell, cx, y, w):
    """Licons, li, mcons and met1 down a source or drain strip centred on cx."""
    licon_rows = max(1, int((w - 0.12 - 0.17) / 0.34 + 1e-6) + 1)
    mcon_rows = max(1, int((w - 0.12 - 0.17) / 0.36 + 1e-6) + 1)
    cuts = cut_array(cell, LI, cut_box(LI, cx, y + w / 2, 1, licon_rows))
    rect(cell, LI, cuts.grow(0, 0.085))
    mcons = cut_array(cell, MET1, cut_box(MET1, cx, y + w / 2, 1, mcon_rows))
    return rect(cell, MET1, legal(MET1, mcons.grow(0.03, 0.06)))


def mos(cell, kind, x, y, w, l=0.15, fingers=1, gate="top", vt=None):
    """Transistor with its diffusion's lower-left corner at (x, y). Fingers
    share their strips, which alternate source and drain from the left, and
    each strip is contacted up to met1. All fingers are tied by one poly bar
    with contacts to met1 on the gate side ("top" or "bottom"); with gate
    None the fingers are left bare for the caller to tie."""
    pitch = l + SD_LENGTH
    length = fingers * l + (fingers + 1) * SD_LENGTH
    diff = rect(cell, DIFF, Box(x, y, x + length, y + w))
    rect(cell, NSDM if kind == "n" else PSDM, diff.grow(IMPLANT))
    if vt == "hvt":
        rect(cell, HVTP, diff.grow(VT_ENCLOSE))
    elif vt == "lvt":
        rect(cell, LVTN, diff.grow(VT_ENCLOSE))

    strips = [contact_strip(cell, x + index * pitch + SD_LENGTH / 2, y, w)
              for index in range(fingers + 1)]
    if gate is None:
        gates = [rect(cell, POLY, Box(x + SD_LENGTH + index * pitch, y - ENDCAP,
                                      x + SD_LENGTH + index * pitch + l, y + w + ENDCAP))
                 for index in range(fingers)]
        return Mos(diff, strips, gates, None)

    # gates and the bar that ties them
    sign = 1 if gate == "top" else -1
    edge = y + w if gate == "top" else y
    contact_y = edge + sign * GATE_REACH
    first = x + SD_LENGTH
    last = x + SD_LENGTH + (fingers - 1) * pitch + l
    centre = (first + last) / 2
    gates = []
    for index in range(fingers):
        gx = first + index * pitch
        far = y - ENDCAP if gate == "top" else y + w + ENDCAP
        gates.append(rect(cell, POLY, Box(gx, far, gx + l, contact_y)))
    contacts = max(1, int((last - first - 0.17) / 0.45 + 1e-6) + 1)
    pads = stack(cell, centre, contact_y, POLY, MET1, columns=contacts)
    bar = Box(first, contact_y - 0.165, last, contact_y + 0.165).union(
        Box(pads[MET1].x0, contact_y - 0.165, pads[MET1].x1, contact_y + 0.165))
    rect(cell, POLY, bar)
    return Mos(diff, strips, gates, pads[MET1])


def tap(cell, kind, box):
    """Substrate tap ("p") or well tap ("n") filling box, contacted to met1.
    An n tap needs its nwell from the caller."""
    rect(cell, TAP, box)
    rect(cell, PSDM if kind == "p" else NSDM, box.grow(IMPLANT))
    inner = box.grow(-0.12, -0.06)
    licons = cut_array(cell, LI, inner)
    rect(cell, LI, licons.grow(0.08, 0.0).union(licons.grow(0, 0.08)))
    mcons = cut_array(cell, MET1, Box(licons.x0, licons.y0, licons.x1, licons.y1))
    return rect(cell, MET1, legal(MET1, mcons.grow(0.06)))


def nwell(cell, box):
    return rect(cell, NWELL, box)


def mim(cell, x, y, w, l, side="right"):
    """cap_mim_m3_1 with its capm's lower-left corner at (x, y). The top plate
    (capm, via3, met4) leaves on met4 towards side and drops to met2 beyond
    the reach of capm.11, because no other metal3 may come near capm. The
    bottom plate is met3 with its via2 on the opposite side. Returns the top
    and bottom met2 pads and the capm box."""
    capm = rect(cell, CAPM, Box(x, y, x + w, y + l))
    plate = capm.grow(CAPM_MET3)
    vias = cut_array(cell, MET4, capm.grow(-CAPM_VIA3))
    rect(cell, MET4, vias.grow(CUTS[MET4][4]))
    reach = CAPM_SPACE + 0.35
    if side in ("left", "right"):
        sign = 1 if side == "right" else -1
        top_at = (capm.cx + sign * (capm.width / 2 + reach), capm.cy)
        bottom_at = (capm.cx - sign * (plate.width / 2 + 0.45), capm.cy)
        arm = Box(bottom_at[0], capm.cy - 0.4, capm.cx, capm.cy + 0.4)
    else:
        sign = 1 if side == "top" else -1
        top_at = (capm.cx, capm.cy + sign * (capm.height / 2 + reach))
        bottom_at = (capm.cx, capm.cy - sign * (plate.height / 2 + 0.45))
        arm = Box(capm.cx - 0.4, bottom_at[1], capm.cx + 0.4, capm.cy)
    rect(cell, MET3, plate.union(arm.grow(0.2, 0.2)))
    wire(cell, MET4, [(vias.cx, vias.cy), top_at], 0.6)
    top = stack(cell, top_at[0], top_at[1], MET2, MET4)
    bottom = stack(cell, bottom_at[0], bottom_at[1], MET2, MET3, columns=2, rows=2)
    return top[MET2], bottom[MET2], capm


def poly_resistor(cell, x, y, w, l, top=MET1):
    """res_high_po body w by l along y from (x, y), a slotted contact head at
    each end; returns the two end pads on top (bottom end first)."""
    body = Box(x, y, x + w, y + l)
    poly = rect(cell, POLY, body.grow(0, RES_HEAD))
    rect(cell, POLYRES, body)
    rect(cell, RPM, poly.grow(max(RES_RPM, (RES_RPM_WIDTH - w) / 2), RES_RPM))
    rect(cell, PSDM, poly.grow(0.11))
    rect(cell, NPC, poly.grow(0.095))
    ends = []
    for sign, edge in ((-1, body.y0), (1, body.y1)):
        near = edge + sign * 0.02
        far = near + sign * RES_SLOT
        slot = rect(cell, LICON, Box(x + w / 2 - RES_SLOT_W / 2, near,
                                     x + w / 2 + RES_SLOT_W / 2, far))
        rect(cell, LI, Box(x, slot.y0 - 0.08, x + w, slot.y1 + 0.08))
        mcons = cut_array(cell, MET1, Box(x, slot.y0, x + w, slot.y1).grow(0, -0.05))
        pad = rect(cell, MET1, legal(MET1, mcons.grow(0.03, 0.06)))
        if top != MET1:
            pad = stack(cell, pad.cx, pad.cy, MET1, top)[top]
        ends.append(pad)
    return ends


# ------------------------------------------------------------------------------
# Comparator
# ------------------------------------------------------------------------------

# The P side (INP, intp, regp, OUTP) is drawn left of x = 0 in one cell and
# mirrored for the N side, so both integration and regeneration nodes carry the
# same wiring. Only the crossings that a common-centroid pair and a
# cross-coupled latch need are drawn in the top cell, and each pair of
# crossing nets uses the same layers and lengths there.

PAIR_W     = 2.0      # finger of the input pair, two per unit
ROW2_Y     = 0.0      # lower pair row
ROW1_Y     = 4.6      # upper pair row
TAIL_TRACK = 2.9      # tail strips of both rows joined in the channel
TRACK_INTN = 3.5      # channel crossing of intn
TRACK_INTP = 4.1      # channel crossing of intp
JOIN_Y     = 7.55     # sources of the cross-coupled NMOS, joined on met1
RISER_X    = -1.1     # intp on met3 from the channel up to the latch
LATCH_N_Y  = 7.8      # cross-coupled NMOS
LATCH_P_Y  = 10.1     # cross-coupled PMOS and precharge
LATCH_GATE = 9.64     # shared gate contacts of the latch inverters
CROSS_LOW  = 8.94     # regp crossing on met3
CROSS_HIGH = 10.34    # regn crossing on met3
NTAP_Y     = 11.9
OUT_P_Y    = 12.6
OUT_N_Y    = 14.4
OUT_GATE   = 14.0
PTAP_TOP_Y = 15.8
OUTP_TRACK = 16.7
OUTN_TRACK = 17.4
PTAP_BOT_Y = -3.65
TAIL_Y     = -2.65
INP_TRACK  = -1.4
INN_TRACK  = -0.9
INPUT_X    = -2.2
CAP_X      = -7.3     # capm of the integration capacitor
CAP_Y      = 7.6
EDGE_X     = 8.3


def row(cell, kind, x, y, w, strips, l=0.15):
    """Diffusion from (x, y) with a gate between each pair of strips of the
    given lengths, every strip contacted to met1. Returns the strips' met1
    boxes and the gates' poly boxes; the caller ties and contacts the gates."""
    length = sum(strips) + l * (len(strips) - 1)
    diff = rect(cell, DIFF, Box(x, y, x + length, y + w))
    rect(cell, NSDM if kind == "n" else PSDM, diff.grow(IMPLANT))
    boxes, gates = [], []
    left = x
    for index, strip in enumerate(strips):
        boxes.append(contact_strip(cell, left + strip / 2, y, w))
        left += strip
        if index < len(strips) - 1:
            gates.append(rect(cell, POLY, Box(left, y - ENDCAP, left + l, y + w + ENDCAP)))
            left += l
    return boxes, gates


def gate_contact(cell, gates, y, x=None):
    """Poly from the gates to a contact row at y, one pad at x (default: the
    middle of the gates), met1 on top. Returns the met1 pad."""
    x0 = min(gate.x0 for gate in gates)
    x1 = max(gate.x1 for gate in gates)
    x = (x0 + x1) / 2 if x is None else x
    for gate in gates:
        rect(cell, POLY, Box(gate.x0, min(gate.cy, y), gate.x1, max(gate.cy, y)))
    rect(cell, POLY, Box(min(x0, x - 0.165), y - 0.165, max(x1, x + 0.165), y + 0.165))
    return stack(cell, x, y, POLY, MET1)[MET1]


def via(cell, x, y, bottom, top):
    """Via stack between two metals at (x, y) with minimum-width landings only,
    for joints inside wires that already meet the area rules."""
    pads = {}
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    for lower, upper in zip(levels, levels[1:]):
        cuts = cut_array(cell, upper, cut_box(upper, x, y))
        for metal, enclosure in ((lower, CUTS[upper][3]), (upper, CUTS[upper][4])):
            box = cuts.grow(enclosure)
            pads[metal] = box if metal not in pads else pads[metal].union(box)
    for metal, box in pads.items():
        rect(cell, metal, box)
    return pads


def comparator_half(half):
    """P side of the comparator, left of the axis."""

    # cross-coupled NMOS over the pair, drain regp in the middle strip
    latch_n = mos(half, "n", -1.6, LATCH_N_Y, 1.5, fingers=2, gate="top")
    for strip in (latch_n.strips[0], latch_n.strips[2]):
        wire(half, MET1, [(strip.cx, strip.y0), (strip.cx, JOIN_Y)])
    wire(half, MET1, [(-2.05, JOIN_Y), (-0.55, JOIN_Y)], 0.32)

    # cross-coupled PMOS, sharing its gates with the NMOS below
    latch_p = mos(half, "p", -1.6, LATCH_P_Y, 1.0, fingers=2, gate=None)
    for gate in latch_p.gates:
        rect(half, POLY, Box(gate.x0, LATCH_GATE, gate.x1, gate.y1))
    for strip in (latch_p.strips[0], latch_p.strips[2]):
        wire(half, MET1, [(strip.cx, strip.y1), (strip.cx, NTAP_Y + 0.17)])

    # precharge of regp (outer strip) and intp (inner strip)
    precharge = mos(half, "p", -3.1, LATCH_P_Y, 1.0, fingers=2, gate="bottom")
    wire(half, MET1, [(-2.5, precharge.strips[1].y1), (-2.5, NTAP_Y + 0.17)])
    wire(half, MET1, [(-2.05, JOIN_Y), (-2.05, precharge.strips[2].y0)])

    # regp: both latch drains on met2, out to the precharge and up to the output stage
    via(half, -1.0, 8.2, MET1, MET2)
    via(half, -1.0, 10.9, MET1, MET2)
    via(half, -2.95, 10.9, MET1, MET2)
    wire(half, MET2, [(-1.0, 8.2), (-1.0, 11.6), (-0.6, 11.6), (-0.6, OUT_GATE)])
    via(half, -0.6, OUT_GATE, MET1, MET2)
    wire(half, MET2, [(-2.95, 10.9), (-1.0, 10.9)])

    # integration capacitor, top plate on intp
    top, bottom, capm = mim(half, CAP_X, CAP_Y, 2, 2, side="right")
    wire(half, MET2, [(top.cx, top.cy), (-2.05, top.cy)])
    via(half, -2.05, top.cy, MET1, MET2)
    wire(half, MET2, [(bottom.cx, PTAP_BOT_Y + 0.17), (bottom.cx, PTAP_TOP_Y + 0.17)])
    for y in (PTAP_BOT_Y + 0.17, PTAP_TOP_Y + 0.17):
        via(half, bottom.cx, y, MET1, MET2)

    # input: upper unit's gate out to the vertical, down to the lower track
    wire(half, MET2, [(-0.45, ROW1_Y + PAIR_W + 0.34), (INPUT_X, ROW1_Y + PAIR_W + 0.34),
                      (INPUT_X, INN_TRACK)])
    via(half, -0.45, ROW1_Y + PAIR_W + 0.34, MET1, MET2)

    # output stage: buffer inverter, latch driver and NAND, PMOS below NMOS
    stages = [
        (-1.15, [0.3, 0.3], 0.42),          # regp to bufp
        (-2.2, [0.3, 0.3], 1.0),            # bufp to setb
        (-4.0, [0.3, 0.6, 0.3], 1.0),       # NAND: setb (inner) and OUTN
    ]
    pads = []
    for x, strips, w_n in stages:
        p_strips, p_gates = row(half, "p", x, OUT_P_Y, 1.0, strips[::-1])
        n_strips, n_gates = row(half, "n", x, OUT_N_Y, w_n, strips[::-1])
        for p_gate, n_gate in zip(p_gates, n_gates):
            rect(half, POLY, Box(p_gate.x0, p_gate.y1, p_gate.x1, n_gate.y0))
            pads.append(gate_contact(half, [p_gate], OUT_GATE, p_gate.cx + 0.175))
        inner_p, inner_n = p_strips[-1], n_strips[-1]
        wire(half, MET1, [(inner_p.cx, inner_p.y0), (inner_p.cx, NTAP_Y + 0.17)])
        wire(half, MET1, [(inner_n.cx, inner_n.y1), (inner_n.cx, PTAP_TOP_Y + 0.17)])
        if len(strips) == 2:
            outer_p, outer_n = p_strips[0], n_strips[0]
            wire(half, MET1, [(outer_p.cx, outer_p.y1), (outer_p.cx, outer_n.y0)])
        else:
            wire(half, MET1, [(p_strips[0].cx, p_strips[0].y0), (p_strips[0].cx, NTAP_Y + 0.17)])

    # buffer output to the driver, driver output to the NAND
    wire(half, MET1, [(-1.0, OUT_GATE), (pads[1].cx, OUT_GATE)])
    wire(half, MET1, [(-2.05, OUT_GATE), (pads[3].cx, OUT_GATE)])

    # NAND output: PMOS middle strip to NMOS outer strip on met2
    via(half, -3.25, 13.1, MET1, MET2)
    via(half, -3.85, OUT_N_Y + 0.5, MET1, MET2)
    wire(half, MET2, [(-3.25, 13.1), (-3.85, 13.1), (-3.85, OUTP_TRACK)])


def draw_comparator(cell):
    half = gdstk.Cell("comparator_half")
    comparator_half(half)
    cell.add(gdstk.Reference(half))
    cell.add(gdstk.Reference(half, x_reflection=True, rotation=math.pi))

    # input pair, two rows of [dummy, unit, unit, dummy]
    strips = [0.3] * 7
    lower, lower_gates = row(cell, "n", -1.5, ROW2_Y, PAIR_W, strips)
    upper, upper_gates = row(cell, "n", -1.5, ROW1_Y, PAIR_W, strips)
    # dummies are tied to the tail on both sides of each end gate
    for strips, gates, y in ((lower, lower_gates, ROW2_Y - 0.34),
                             (upper, upper_gates, ROW1_Y + PAIR_W + 0.34)):
        for unit in (gates[1:3], gates[3:5]):
            gate_contact(cell, unit, y)
        for dummy, first, second in ((gates[0], strips[0], strips[1]),
                                     (gates[5], strips[5], strips[6])):
            pad = gate_contact(cell, [dummy], y)
            rect(cell, MET1, Box(first.x0, pad.y0, second.x1, pad.y1))
            for strip in (first, second):
                rect(cell, MET1, Box(strip.x0, min(pad.cy, strip.cy), strip.x1, max(pad.cy, strip.cy)))

    # tail strips joined through the channel
    for index in (0, 1, 3, 5, 6):
        x = lower[index].cx
        wire(cell, MET1, [(x, lower[index].y1), (x, upper[index].y0)])
    wire(cell, MET1, [(lower[0].cx, TAIL_TRACK), (lower[6].cx, TAIL_TRACK)], 0.2)

    # channel crossing: intp and intn take the same layers and lengths, so
    # intp's met1 runs on past its via down to the lower track
    for sign, track in ((-1, TRACK_INTP), (1, TRACK_INTN)):
        x_up, x_down = sign * 0.45, -sign * 0.45
        wire(cell, MET1, [(x_up, upper[3 + sign].y0), (x_up, TRACK_INTN)])
        via(cell, x_up, track, MET1, MET2)
        wire(cell, MET2, [(sign * -RISER_X, track), (x_down, track)])
        via(cell, sign * -RISER_X, track, MET2, MET3)
        via(cell, x_down, track, MET2, MET3)
        wire(cell, MET3, [(x_down, track), (x_down, ROW2_Y + PAIR_W + 0.35)])
        via(cell, x_down, ROW2_Y + PAIR_W + 0.35, MET1, MET3)
        wire(cell, MET1, [(x_down, lower[3 - sign].y1), (x_down, ROW2_Y + PAIR_W + 0.35)])
        wire(cell, MET3, [(sign * -RISER_X, track), (sign * -RISER_X, JOIN_Y)], 0.3)
        via(cell, sign * -RISER_X, JOIN_Y, MET1, MET3)

    # tail device, its drain on the tail strip of the axis
    tail = mos(cell, "n", -0.6, TAIL_Y, 0.75, fingers=2, gate="bottom")
    wire(cell, MET1, [(0, tail.strips[1].y1), (0, lower[3].y0)])
    for strip in (tail.strips[0], tail.strips[2]):
        wire(cell, MET1, [(strip.cx, strip.y0), (strip.cx, PTAP_BOT_Y + 0.17)])

    # lower row inputs: INP to the right unit, INN to the left one
    gate_y = ROW2_Y - 0.34
    for sign, track in ((1, INP_TRACK), (-1, INN_TRACK)):
        wire(cell, MET1, [(sign * 0.45, gate_y), (sign * 0.45, track)])
        via(cell, sign * 0.45, track, MET1, MET2)
        wire(cell, MET2, [(sign * 0.45, track), (sign * INPUT_X, track)])
    wire(cell, MET2, [(INPUT_X, INN_TRACK), (INPUT_X, INP_TRACK)])

    # strobe up the axis on met4, out to both precharge gates
    stack(cell, 0, tail.gate_pad.cy, MET1, MET4)
    wire(cell, MET4, [(0, tail.gate_pad.cy), (0, LATCH_P_Y - 0.34), (2.5, LATCH_P_Y - 0.34)], 0.3)
    wire(cell, MET4, [(0, LATCH_P_Y - 0.34), (-2.5, LATCH_P_Y - 0.34)], 0.3)
    for x in (-2.5, 2.5):
        stack(cell, x, LATCH_P_Y - 0.34, MET1, MET4)

    # latch cross: regp to the N-side gates low, regn to the P-side gates high
    for sign, level in ((-1, CROSS_LOW), (1, CROSS_HIGH)):
        via(cell, sign * 1.0, level, MET2, MET3)
        wire(cell, MET3, [(sign * 1.0, level), (-sign * 0.55, level)])
        via(cell, -sign * 0.55, level, MET2, MET3)
        wire(cell, MET2, [(-sign * 0.55, level), (-sign * 0.55, LATCH_GATE)])
        via(cell, -sign * 0.55, LATCH_GATE, MET1, MET2)
        wire(cell, MET1, [(-sign * 0.55, LATCH_GATE), (-sign * 1.0, LATCH_GATE)])

    # NAND cross: OUTP to the N-side NAND low, OUTN to the P-side NAND high
    for sign, level in ((-1, OUTP_TRACK), (1, OUTN_TRACK)):
        via(cell, sign * 3.85, level, MET2, MET3)
        wire(cell, MET2, [(sign * 3.85, OUTP_TRACK), (sign * 3.85, level)])
        wire(cell, MET3, [(sign * 3.85, level), (-sign * 3.45, level)])
        via(cell, -sign * 3.45, level, MET2, MET3)
        wire(cell, MET2, [(-sign * 3.45, level), (-sign * 3.45, OUT_GATE)])
        via(cell, -sign * 3.45, OUT_GATE, MET1, MET2)

    # implants of the rows whose devices sit closer than the implant spacing
    rect(cell, PSDM, Box(-3.1, LATCH_P_Y, 3.1, LATCH_P_Y + 1.0).grow(IMPLANT))
    rect(cell, PSDM, Box(-4.0, OUT_P_Y, 4.0, OUT_P_Y + 1.0).grow(IMPLANT))
    rect(cell, NSDM, Box(-4.0, OUT_N_Y, 4.0, OUT_N_Y + 1.0).grow(IMPLANT))

    # wells and taps
    nwell(cell, Box(-4.3, LATCH_P_Y - 0.3, 4.3, OUT_P_Y + 1.35))
    rails = []
    for kind, box in (("n", Box(-4.0, NTAP_Y, 4.0, NTAP_Y + 0.34)),
                      ("p", Box(-EDGE_X, PTAP_BOT_Y, EDGE_X, PTAP_BOT_Y + 0.34)),
                      ("p", Box(-EDGE_X, PTAP_TOP_Y, EDGE_X, PTAP_TOP_Y + 0.34))):
        metal = tap(cell, kind, box)
        rails.append(rect(cell, MET1, Box(box.x0, metal.y0, box.x1, metal.y1)))
    vdda, vssa = rails[0], rails[1]

    cell.flatten()

    # ports and probed nodes
    label(cell, MET2, Box(INPUT_X - 0.07, 2.0, INPUT_X + 0.07, 2.5), "INP")
    label(cell, MET2, Box(-INPUT_X - 0.07, 2.0, -INPUT_X + 0.07, 2.5), "INN")
    label(cell, MET4, Box(-0.15, -2.0, 0.15, -1.5), "CMPCLK")
    label(cell, MET2, Box(-3.92, 15.6, -3.78, 16.1), "OUTP")
    label(cell, MET2, Box(3.78, 15.6, 3.92, 16.1), "OUTN")
    label(cell, MET1, vdda, "VDDA")
    label(cell, MET1, vssa, "VSSA")
    label(cell, MET1, Box(-1.6, JOIN_Y - 0.07, -1.3, JOIN_Y + 0.07), "intp")
    label(cell, MET1, Box(1.3, JOIN_Y - 0.07, 1.6, JOIN_Y + 0.07), "intn")
    label(cell, MET2, Box(-1.07, 11.1, -0.93, 11.5), "regp")
    label(cell, MET2, Box(0.93, 11.1, 1.07, 11.5), "regn")


# ------------------------------------------------------------------------------
# Reset switches and VCM dividers
# ------------------------------------------------------------------------------

# Every resistor leg has an even number of straight segments, so both of its
# ends come out on the top edge of the array, next to the switches. The reset
# switches of TOPP and LSBP are drawn once and mirrored about x = 0 for TOPN
# and LSBN, so the top and LSB nodes of both sides see the same wiring.

RESET_W        = 1.0      # every reset NMOS, as in the schematic
RESET_L        = 0.15
RESET_GAP      = 0.85     # diffusion gap between the TOPP and LSBP switches
AXIS_GAP       = 0.925    # LSBP switch's diffusion to x = 0
RES_PITCH      = 1.0
HOLD_SEGMENT   = 44.75    # twelve make the 537 um leg
START_SEGMENT  = 18.35    # two make the 36.7 um leg
LOGIC_PITCH    = 1.6
TRACK_WIDTH    = 0.2


def res_column(index):
    return (index - 13.5) * RES_PITCH


def reset_half(half, row_n, channel, tracks):
    """P-side reset switches left of the axis, VCM strips facing. Returns
    where TOPP and LSBP rise, and the x of the outer VCM strip and gate."""
    length = RESET_L + 2 * SD_LENGTH
    lsb_x = -AXIS_GAP - length
    top_x = lsb_x - RESET_GAP - length
    ports = {}
    for name, x, gate_net in (("TOPP", top_x, "RSTTOP"), ("LSBP", lsb_x, "HOLDLSB")):
        nmos = mos(half, "n", x, row_n - RESET_W, RESET_W, l=RESET_L, gate="bottom", vt="lvt")
        port, vcm = nmos.strips
        if name == "LSBP":
            port, vcm = vcm, port

        # source to VCM in the channel, drain up to the port on met3
        wire(half, MET1, [(vcm.cx, vcm.cy), (vcm.cx, channel)], 0.23)
        stack(half, vcm.cx, channel, MET1, MET2)
        stack(half, port.cx, port.cy, MET1, MET3)
        ports[name] = (port.cx, port.cy)
        if name == "TOPP":
            outer_vcm, outer_gate = vcm.cx, nmos.gate_pad.cx

        # gate down to its track
        pad = nmos.gate_pad
        wire(half, MET1, [(pad.cx, pad.cy), (pad.cx, tracks[gate_net])], 0.23)
        stack(half, pad.cx, tracks[gate_net], MET1, MET2)
    return ports, outer_vcm, outer_gate


def draw_tp_reset(cell):
    # ---- resistor array: RHD1, RSU1, RSU2, RHD2 from the left
    ends = {}
    legs = {"RHD1": list(range(0, 12)), "RSU1": [13, 12],
            "RSU2": [14, 15], "RHD2": list(range(27, 15, -1))}
    for leg, order in legs.items():
        length = HOLD_SEGMENT if leg.startswith("RHD") else START_SEGMENT
        for column in order:
            x = res_column(column) - 0.175
            ends[column] = poly_resistor(cell, x, -length, 0.35, length)
        for index, (first, second) in enumerate(zip(order, order[1:])):
            end = 0 if index % 2 == 0 else 1
            a, b = ends[first][end], ends[second][end]
            wire(cell, MET1, [(a.cx, a.cy), (b.cx, b.cy)], 0.3)
    top = {column: pads[1] for column, pads in ends.items()}
    pad_y = top[0].cy

    # VCM joins the two centre pairs over the string taps
    for left, right in ((11, 12), (15, 16)):
        wire(cell, MET1, [(top[left].cx, pad_y), (top[right].cx, pad_y)], 0.3)
        stack(cell, (top[left].cx + top[right].cx) / 2, pad_y, MET1, MET2)
    wire(cell, MET2, [(-2.0, pad_y), (2.0, pad_y)], TRACK_WIDTH)
    stack(cell, 0.0, pad_y, MET2, MET3)

    # ---- string and hold switches
    row_s = 4.0
    mhp = mos(cell, "p", res_column(0) - 0.15, row_s, 1.0, gate="top")
    msp = mos(cell, "p", -4.0, row_s, 1.5, fingers=4, gate="top")
    msn = mos(cell, "n", 0.9, row_s, 1.0, gate="top")
    mhn = mos(cell, "n", res_column(27) - 0.6, row_s, 0.42, gate="top")
    tap_vrefp = tap(cell, "n", Box(-8.6, row_s, -7.2, row_s + 0.6))
    nwell(cell, Box(-13.83, row_s - 0.18, -1.72, row_s + 1.68))

    collector = 3.3
    wire(cell, MET1, [(mhp.strips[0].cx, mhp.strips[0].cy), (top[0].cx, pad_y)], 0.23)
    wire(cell, MET1, [(mhn.strips[1].cx, mhn.strips[1].cy), (top[27].cx, pad_y)], 0.23)
    for strip in msp.strips[1::2]:
        wire(cell, MET1, [(strip.cx, strip.cy), (strip.cx, collector)], 0.23)
    wire(cell, MET1, [(msp.strips[1].cx, collector), (top[13].cx, collector), (top[13].cx, pad_y)], 0.23)
    drain = msn.strips[0]
    wire(cell, MET1, [(drain.cx, drain.cy), (drain.cx, collector), (top[14].cx, collector),
                      (top[14].cx, pad_y)], 0.23)

    reference_y = 4.3
    vrefp = [mhp.strips[1]] + msp.strips[0::2]
    for strip in vrefp:
        stack(cell, strip.cx, reference_y, MET1, MET2)
    stack(cell, tap_vrefp.cx, reference_y, MET1, MET2)
    wire(cell, MET2, [(vrefp[0].cx, reference_y), (vrefp[-1].cx, reference_y)], TRACK_WIDTH)
    vrefn = [msn.strips[1], mhn.strips[0]]
    for strip in vrefn:
        stack(cell, strip.cx, reference_y, MET1, MET2)
    wire(cell, MET2, [(vrefn[0].cx, reference_y), (vrefn[-1].cx, reference_y)], TRACK_WIDTH)

    # gate tracks of the switches
    tracks = {"ENA": 6.3, "START_N": 6.8, "START": 7.3, "ENA_N": 7.3,
              "HOLDLSB": 8.9, "RSTTOP": 9.4}
    for device, net in ((mhp, "ENA_N"), (msp, "START_N"), (msn, "START"), (mhn, "ENA")):
        pad = device.gate_pad
        wire(cell, MET1, [(pad.cx, pad.cy), (pad.cx, tracks[net])], 0.23)
        stack(cell, pad.cx, tracks[net], MET1, MET2)

    # ---- substrate tap
    vssa = tap(cell, "p", Box(-14.4, 7.8, 14.4, 8.4))

    # ---- reset switches, mirrored
    # A wider switch lifts its row and the logic with it, so that the gate
    # contacts stay clear of the RSTTOP track.
    row_n = max(11.3, tracks["RSTTOP"] + 0.3 + RESET_W)
    row_p = row_n + 0.68
    channel = (row_n + row_p) / 2
    half = gdstk.Cell("half")
    ports, vcm_x, gate_x = reset_half(half, row_n, channel, tracks)
    for polygon in half.polygons:
        cell.add(polygon.copy())
        mirrored = polygon.copy()
        mirrored.mirror((0, 0), (0, 1))
        cell.add(mirrored)
    lvt_x = vcm_x - SD_LENGTH / 2 - RESET_L - SD_LENGTH - VT_ENCLOSE
    rect(cell, LVTN, Box(lvt_x, row_n - RESET_W - VT_ENCLOSE, -lvt_x, row_n + VT_ENCLOSE))
    wire(cell, MET2, [(vcm_x, channel), (-vcm_x, channel)], TRACK_WIDTH)
    stack(cell, 0.0, channel, MET2, MET3)
    wire(cell, MET3, [(0.0, channel), (0.0, pad_y)], 0.4)

    # ---- logic: ENA, NAND and START columns
    column_x = {name: -5.5 - LOGIC_PITCH * index
                for index, name in enumerate(("S", "B", "A", "E"))}
    vdda_y = row_p + 1.32
    top_edge = vdda_y + 0.5
    vdda = tap(cell, "n", Box(column_x["E"] - 1.0, vdda_y - 0.3, 1.0 - column_x["E"], vdda_y + 0.3))
    nwell(cell, Box(column_x["E"] - 1.2, row_n + 0.4, 1.2 - column_x["E"], top_edge))
    logic = {}
    for name, x in column_x.items():
        nmos = mos(cell, "n", x - 0.375, row_n - 0.42, 0.42, gate="top")
        pmos = mos(cell, "p", x - 0.375, row_p, 0.42, gate="bottom", vt="hvt")
        logic[name] = (nmos, pmos)
        source_n, out_n = nmos.strips
        source_p, out_p = pmos.strips
        if name != "B":
            wire(cell, MET1, [(source_n.cx, source_n.cy), (source_n.cx, vssa.cy)], 0.23)
        wire(cell, MET1, [(source_p.cx, source_p.cy), (source_p.cx, vdda.cy)], 0.23)
        stack(cell, out_p.cx, out_p.cy, MET1, MET2)
        if name != "A":
            stack(cell, out_n.cx, out_n.cy, MET1, MET2)
        wire(cell, MET1, [(x, channel), (x - 0.7, channel)], 0.23)
    rect(cell, HVTP, Box(column_x["E"] - 0.555, row_p - 0.18, column_x["S"] + 0.555, row_p + 0.6))

    def output(name, end):
        strip_n, strip_p = logic[name][0].strips[1], logic[name][1].strips[1]
        wire(cell, MET2, [(strip_p.cx, strip_p.cy), (strip_n.cx, strip_n.cy)], TRACK_WIDTH)
        wire(cell, MET2, [(strip_n.cx, strip_n.cy), (strip_n.cx, end)], TRACK_WIDTH)
        return strip_n.cx

    def gate_input(name, end):
        x = column_x[name] - 0.7
        stack(cell, x, channel, MET1, MET3)
        if end is not None:
            wire(cell, MET3, [(x, channel), (x, end)], 0.4)
            stack(cell, x, end, MET2, MET3)
        return x

    # NAND: series NMOS joined below, parallel PMOS drains joined on met2
    a_n, b_n = logic["A"][0], logic["B"][0]
    wire(cell, MET1, [(a_n.strips[1].cx, a_n.strips[1].cy), (a_n.strips[1].cx, row_n - 0.8),
                      (b_n.strips[0].cx, row_n - 0.8), (b_n.strips[0].cx, b_n.strips[0].cy)], 0.23)
    a_p, b_p = logic["A"][1], logic["B"][1]
    wire(cell, MET2, [(a_p.strips[1].cx, a_p.strips[1].cy), (b_p.strips[1].cx, b_p.strips[1].cy)], TRACK_WIDTH)

    start_n = output("B", tracks["START_N"])
    start_in = column_x["S"] - 0.7
    wire(cell, MET2, [(start_n, channel), (start_in, channel)], TRACK_WIDTH)
    stack(cell, start_in, channel, MET1, MET2)
    start = output("S", tracks["START"])
    enable_n = output("E", tracks["ENA_N"])

    enable = gate_input("E", tracks["ENA"])
    gate_input("B", tracks["ENA"])
    vcmstart = gate_input("A", None)

    # ---- tracks
    # The reset tracks, the VDDA tap and its well reach as far right as left,
    # so that the port risers of both sides couple the same.
    reach = -gate_x + 0.9
    for net in ("RSTTOP", "HOLDLSB"):
        wire(cell, MET2, [(-reach, tracks[net]), (reach, tracks[net])], TRACK_WIDTH)
    wire(cell, MET2, [(enable, tracks["ENA"]), (mhn.gate_pad.cx, tracks["ENA"])], TRACK_WIDTH)
    wire(cell, MET2, [(start_n, tracks["START_N"]), (msp.gate_pad.cx, tracks["START_N"])], TRACK_WIDTH)
    wire(cell, MET2, [(start, tracks["START"]), (msn.gate_pad.cx, tracks["START"])], TRACK_WIDTH)
    wire(cell, MET2, [(mhp.gate_pad.cx, tracks["ENA_N"]), (enable_n, tracks["ENA_N"])], TRACK_WIDTH)

    # ---- ports
    for name, (x, y) in ports.items():
        mirror = {"TOPP": "TOPN", "LSBP": "LSBN"}[name]
        for port, px in ((name, x), (mirror, -x)):
            wire(cell, MET3, [(px, y), (px, top_edge)], 0.4)
            label(cell, MET3, Box(px - 0.2, top_edge - 0.4, px + 0.2, top_edge), port)
    wire(cell, MET3, [(vcmstart, channel), (vcmstart, top_edge)], 0.4)
    label(cell, MET3, Box(vcmstart - 0.2, top_edge - 0.4, vcmstart + 0.2, top_edge), "VCMSTART")
    for net in ("RSTTOP", "HOLDLSB"):
        label(cell, MET2, Box(-reach, tracks[net] - 0.1, -reach + 0.4, tracks[net] + 0.1), net)
    label(cell, MET2, Box(enable + 0.3, tracks["ENA"] - 0.1, enable + 0.7, tracks["ENA"] + 0.1), "ENA")
    label(cell, MET2, Box(-0.7, channel - 0.1, -0.3, channel + 0.1), "VCM")
    label(cell, MET2, Box(-12.0, reference_y - 0.1, -11.6, reference_y + 0.1), "VREFP")
    label(cell, MET2, Box(6.0, reference_y - 0.1, 6.4, reference_y + 0.1), "VREFN")
    label(cell, MET1, Box(vdda.x0, vdda.y0, vdda.x0 + 0.4, vdda.y1), "VDDA")
    label(cell, MET1, Box(vssa.x0, vssa.y0, vssa.x0 + 0.4, vssa.y1), "VSSA")


# ------------------------------------------------------------------------------
# Bootstrapped switch
# ------------------------------------------------------------------------------

# Columns from the left, each an NMOS below and a PMOS above the gate channel,
# sharing one poly gate where both are drawn. Source and drain strips run out
# to their own channel (NMOS down, PMOS up) or to the rail, gates to the
# channel between the rows, and met3 risers join a net's tracks across the
# channels. The boosted devices sit at the right, next to the boost capacitor.

BOOT_COLUMNS = [
    # NMOS: name, w, l, fingers, vt, strips | PMOS likewise | gate net
    (("XMNEN", 0.42, 0.15, 1, None, ["VSSA", "ENA_N"]),
     ("XMPEN", 0.42, 0.15, 1, "hvt", ["VDDA", "ENA_N"]), "ENA"),
    (("XMNAS", 0.42, 0.15, 1, None, ["VSSA", "STACK"]),
     ("XMHD", 2.0, 0.15, 1, "hvt", ["VDDA", "VBOOST"]), "ENA_N"),
    (("XMNA1", 0.42, 0.15, 1, None, ["STACK", "ON_N"]),
     ("XMPA1", 0.42, 0.15, 1, "hvt", ["VDDA", "ON_N"]), "ENA"),
    (("XMNA2", 0.42, 0.15, 1, None, ["VSSA", "STACK"]),
     ("XMPA2", 0.42, 0.15, 1, "hvt", ["VDDA", "ON_N"]), "SAMPLE"),
    (("XMNON", 0.84, 0.15, 1, None, ["VSSA", "ON"]),
     ("XMPON", 1.68, 0.15, 1, "hvt", ["VDDA", "ON"]), "ON_N"),
    (("XMNB", 0.42, 0.15, 1, None, ["VSSA", "ONB"]),
     ("XMPB", 0.42, 0.15, 1, "hvt", ["VDDA", "ONB"]), "ON"),
    (("XMNK", 0.84, 0.15, 1, None, ["VSSA", "KICK"]),
     ("XMPK", 0.84, 0.15, 1, "hvt", ["VDDA", "KICK"]), "ONB"),
    (("XMNR", 0.42, 0.15, 1, None, ["VSSA", "RELEASE"]),
     ("XMPR", 0.42, 0.15, 1, "hvt", ["VDDA", "RELEASE"]), "KICK"),
    (("XMPG1", 0.84, 0.15, 1, None, ["BOTTOM", "PGATE"]),
     ("XMPGU", 1.0, 0.15, 1, "hvt", ["VBOOST", "PGATE"]), "ON"),
    (("XMCL", 2.0, 0.15, 1, None, ["VSSA", "BOTTOM"]), None, "RELEASE"),
    (("XMOFC", 2.0, 0.15, 4, "lvt", ["KICK", "GATE", "KICK", "GATE", "KICK"]), None, "VDDA"),
    (("XMPG2", 0.42, 0.5, 1, None, ["BOTTOM", "PGATE"]),
     ("XMPGP", 2.0, 0.15, 1, None, ["VBOOST", "PGATE"]), "GATE"),
    (("XMBIN", 2.0, 0.15, 1, None, ["VIN", "BOTTOM"]),
     ("XMCH", 1.0, 0.15, 1, None, ["VBOOST", "BOOST"]), "GATE"),
    (None, ("XMTOP", 2.0, 0.15, 1, None, ["BOOST", "GATE"]), "PGATE"),
    (("XMSW", 2.5, 0.15, 2, None, ["VIN", "TOP", "VIN"]), None, "GATE"),
]

BOOT_GAP     = 0.7      # diffusion to diffusion between columns
BOOT_PITCH   = 0.5      # track pitch in every channel
BOOT_N_Y     = 7.2      # bottom of the NMOS row
BOOT_P_Y     = 18.0     # top of the PMOS row
BOOT_VDDA_WELL  = range(0, 9)      # columns whose PMOS sit in the VDDA well
BOOT_BOOST_WELL = range(11, 14)    # columns whose PMOS sit in the BOOST well

# tracks from the rail inwards
BOOT_N_TRACKS = ["TOP", "VIN", "BOTTOM", "GATE", "PGATE", "KICK", "RELEASE",
                 "ONB", "ON", "ON_N", "STACK", "ENA_N"]
BOOT_G_TRACKS = ["ENA", "ENA_N", "SAMPLE", "ON_N", "ON", "ONB", "KICK",
                 "RELEASE", "GATE", "PGATE"]
BOOT_P_TRACKS = ["BOOST", "VBOOST", "GATE", "PGATE", "KICK", "RELEASE",
                 "ONB", "ON", "ON_N", "ENA_N"]

# riser of each net between the channels, in the gap after the given column
BOOT_RISERS = {"ENA_N": 0, "ON_N": 3, "ON": 4, "ONB": 5, "KICK": 6,
               "RELEASE": 7, "PGATE": 9, "GATE": 12}


def boot_device(cell, kind, spec, centre, gate):
    """One column's transistor with its gate centred on centre."""
    _, w, l, fingers, vt, _ = spec
    length = fingers * l + (fingers + 1) * SD_LENGTH
    x = centre - length / 2
    y = BOOT_N_Y if kind == "n" else BOOT_P_Y - w
    return mos(cell, kind, x, y, w, l, fingers, gate=gate, vt=vt)


def draw_bootstrap(cell):
    n_track = {net: 1.1 + BOOT_PITCH * index for index, net in enumerate(BOOT_N_TRACKS)}
    g_track = {net: 10.7 + BOOT_PITCH * index for index, net in enumerate(BOOT_G_TRACKS)}
    p_track = {net: 18.6 + BOOT_PITCH * index for index, net in enumerate(BOOT_P_TRACKS)}
    vssa_y, vdda_y = 0.25, p_track["ENA_N"] + 0.75
    reach = {"n": {}, "g": {}, "p": {}}

    def connect(channel, net, x):
        reach[channel].setdefault(net, []).append(x)

    # ---- columns
    edges, drawn = [], {}
    cursor = 0.0
    for n_spec, p_spec, gate_net in BOOT_COLUMNS:
        half = max(spec[3] * spec[2] + (spec[3] + 1) * SD_LENGTH
                   for spec in (n_spec, p_spec) if spec) / 2
        centre = cursor + half
        edges.append((centre - half, centre + half))
        cursor = centre + half + BOOT_GAP
        paired = n_spec is not None and p_spec is not None
        for kind, spec in (("n", n_spec), ("p", p_spec)):
            if spec is None:
                continue
            side = None if paired else ("top" if kind == "n" else "bottom")
            device = boot_device(cell, kind, spec, centre, side)
            drawn[spec[0]] = device
            rail, channel, track = (("VSSA", "n", n_track) if kind == "n"
                                    else ("VDDA", "p", p_track))
            for strip, net in zip(device.strips, spec[5]):
                end = strip.y0 if kind == "n" else strip.y1
                if net == rail:
                    wire(cell, MET1, [(strip.cx, end), (strip.cx, vssa_y if kind == "n" else vdda_y)], 0.23)
                    continue
                wire(cell, MET1, [(strip.cx, end), (strip.cx, track[net])], 0.23)
                stack(cell, strip.cx, track[net], MET1, MET2)
                connect(channel, net, strip.cx)
            if not paired and gate_net != "VDDA":
                pad = device.gate_pad
                wire(cell, MET1, [(pad.cx, pad.cy), (pad.cx, g_track[gate_net])], 0.23)
                stack(cell, pad.cx, g_track[gate_net], MET1, MET2)
                connect("g", gate_net, pad.cx)
        if paired:
            low, high = drawn[n_spec[0]].gates[0], drawn[p_spec[0]].gates[0]
            rect(cell, POLY, Box(centre - 0.075, low.y1 - 0.05, centre + 0.075, high.y0 + 0.05))
            stack(cell, centre, g_track[gate_net], POLY, MET2)
            connect("g", gate_net, centre)

    # XMOFC's gate straight up to the VDDA rail through the gap in the PMOS row
    cascode = drawn["XMOFC"].gate_pad
    wire(cell, MET1, [(cascode.cx, cascode.cy), (cascode.cx, vdda_y)], 0.23)

    # ---- risers between the channels
    for net, column in BOOT_RISERS.items():
        x = snap((edges[column][1] + edges[column + 1][0]) / 2)
        levels = [(channel, tracks[net]) for channel, tracks in
                  (("n", n_track), ("g", g_track), ("p", p_track)) if net in reach[channel]]
        wire(cell, MET3, [(x, levels[0][1]), (x, levels[-1][1])], 0.3)
        for channel, y in levels:
            stack(cell, x, y, MET2, MET3)
            connect(channel, net, x)

    # ---- boost capacitor right of the switch, plates out to their tracks
    capm_x = edges[-1][1] + 3.0
    top, bottom, capm = mim(cell, capm_x, 8.0, 12, 12, side="top")
    connect("p", "BOOST", top.cx)
    wire(cell, MET2, [(top.cx, top.cy), (top.cx, p_track["BOOST"])], 0.3)
    connect("n", "BOTTOM", bottom.cx)
    wire(cell, MET2, [(bottom.cx, bottom.cy), (bottom.cx, n_track["BOTTOM"])], 0.3)

    # ---- tracks
    lines = {}
    for channel, tracks in (("n", n_track), ("g", g_track), ("p", p_track)):
        for net, xs in reach[channel].items():
            lines[channel, net] = Box(min(xs) - 0.1, tracks[net] - 0.1, max(xs) + 0.1, tracks[net] + 0.1)
            rect(cell, MET2, lines[channel, net])

    # ---- implants and threshold layers over the rows
    n_left, n_right = edges[0][0], edges[-1][1]
    rect(cell, NSDM, Box(n_left, BOOT_N_Y, n_right, BOOT_N_Y + 2.5).grow(IMPLANT))
    vdda_right = edges[BOOT_VDDA_WELL[-1]][1]
    boost_left, boost_right = edges[BOOT_BOOST_WELL[0]][0], edges[BOOT_BOOST_WELL[-1]][1]
    rect(cell, PSDM, Box(n_left, BOOT_P_Y - 2.0, boost_right, BOOT_P_Y).grow(IMPLANT))
    rect(cell, HVTP, Box(n_left, BOOT_P_Y - 2.0, vdda_right, BOOT_P_Y).grow(VT_ENCLOSE))

    # ---- rails, wells and the boost well's tap
    vssa = tap(cell, "p", Box(n_left - 0.3, vssa_y - 0.3, capm_x + 12.5, vssa_y + 0.3))
    vssa = rect(cell, MET1, Box(n_left - 0.3, vssa.y0, capm_x + 12.5, vssa.y1))
    well_right = vdda_right + WELL
    vdda = tap(cell, "n", Box(n_left - 0.3, vdda_y - 0.3, well_right - 0.2, vdda_y + 0.3))
    vdda = rect(cell, MET1, Box(n_left - 0.3, vdda.y0, cascode.cx + 0.3, vdda.y1))
    nwell(cell, Box(n_left - 0.5, BOOT_P_Y - 2.0 - WELL, well_right, vdda_y + 0.5))
    boost_right += 1.2
    body = tap(cell, "n", Box(boost_left, vdda_y - 0.3, boost_right, vdda_y + 0.3))
    wire(cell, MET1, [(boost_right - 0.4, body.cy), (boost_right - 0.4, p_track["BOOST"])], 0.23)
    stack(cell, boost_right - 0.4, p_track["BOOST"], MET1, MET2)
    rect(cell, MET2, Box(boost_right - 0.5, p_track["BOOST"] - 0.1, top.cx, p_track["BOOST"] + 0.1))
    nwell(cell, Box(boost_left - WELL, BOOT_P_Y - 2.0 - WELL, boost_right + WELL, vdda_y + 0.5))

    # ---- ports and probed nodes
    for channel, net in (("n", "VIN"), ("n", "TOP"), ("g", "SAMPLE"), ("g", "ENA"),
                         ("p", "BOOST"), ("n", "BOTTOM"), ("g", "GATE"), ("g", "PGATE"),
                         ("g", "KICK"), ("g", "RELEASE"), ("g", "ON"), ("g", "ON_N"),
                         ("g", "ENA_N"), ("n", "STACK"), ("p", "VBOOST"), ("g", "ONB")):
        line = lines[channel, net]
        label(cell, MET2, Box(line.x0, line.y0, line.x0 + 0.4, line.y1), net)
    label(cell, MET1, Box(vdda.x0, vdda.y0, vdda.x0 + 0.4, vdda.y1), "VDDA")
    label(cell, MET1, Box(vssa.x0, vssa.y0, vssa.x0 + 0.4, vssa.y1), "VSSA")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

# Each block is drawn by draw_NAME(cell) into a flat top cell NAME.


def main():
    if len(sys.argv) < 2:
        sys.exit("usage: core.py OUTDIR [CELL ...]")
    outdir = Path(sys.argv[1])
    outdir.mkdir(parents=True, exist_ok=True)
    blocks = {name[len("draw_"):]: function
              for name, function in globals().items() if name.startswith("draw_")}
    for name in sys.argv[2:] or sorted(blocks):
        if name not in blocks:
            sys.exit(f"core.py: no drawing for {name}")
        library = gdstk.Library()
        blocks[name](library.new_cell(name))
        library.write_gds(str(outdir / f"{name}.gds"))


if __name__ == "__main__":
    main()
