# ==============================================================================
# column_core.py  -  layout of the drawn column core
# ==============================================================================

import math
import os

import gdstk

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------

LAYER = {
    "activ":  (1, 0),
    "poly":   (5, 0),
    "cont":   (6, 0),
    "m1":     (8, 0),
    "psd":    (14, 0),
    "m2":     (10, 0),
    "via1":   (19, 0),
    "via2":   (29, 0),
    "m3":     (30, 0),
    "via3":   (49, 0),
    "m4":     (50, 0),
    "via4":   (66, 0),
    "m5":     (67, 0),
    "nwell":  (31, 0),
}

GRID        = 0.005
CONT        = 0.16     # Cnt.a
CONT_SPACE  = 0.18     # Cnt.b
CONT_ACTIV  = 0.07     # Cnt.c, Activ around Cont
CONT_POLY   = 0.07     # Cnt.d, GatPoly around Cont
CONT_GATE   = 0.11     # Cnt.f, Cont on Activ to GatPoly
ENDCAP      = 0.18     # Gat.c
POLY_SPACE  = 0.18     # Gat.b
M1_WIDTH    = 0.16     # M1.a
M1_END      = 0.05     # M1.c1, V1.c1
VIA         = 0.19     # V1.a, V2.a
M2_WIDTH    = 0.20     # M2.a
M2_SPACE    = 0.21     # M2.b
POLY_ACTIV  = 0.07     # Gat.d
PSD_ACTIV   = 0.18     # pSD.c
PSD_GATE    = 0.30     # pSD.i
WELL_ACTIV  = 0.31     # NW.c, NW.d


def snap(value):
    return round(round(value / GRID) * GRID, 4)


# ------------------------------------------------------------------------------
# Primitives
# ------------------------------------------------------------------------------

def rect(cell, layer, x0, y0, x1, y1):
    """Draw a rectangle on a named layer, corners in um, snapped to the grid."""
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))), *LAYER[layer]))


def contact(cell, x, y, base="activ", metal=(0.0, M1_END)):
    """Draw one Cont centred at (x, y) with its Activ or GatPoly pad and its
    Metal1 pad; metal gives the Metal1 enclosure (x, y)."""
    half = CONT / 2
    rect(cell, "cont", x - half, y - half, x + half, y + half)
    pad = half + (CONT_ACTIV if base == "activ" else CONT_POLY)
    rect(cell, base, x - pad, y - pad, x + pad, y + pad)
    rect(cell, "m1", x - half - metal[0], y - half - metal[1], x + half + metal[0], y + half + metal[1])


def via(cell, x, y, level=1, lower=(M1_END, 0.01), upper=(M1_END, 0.005)):
    """Draw Via1, Via2 or Via3 (level 1 to 3, joining Metal(level) to
    Metal(level + 1)) centred at (x, y) with both metal pads; lower and upper
    give the enclosures (x, y) of the metal below and above."""
    half = VIA / 2
    below, above = "m%d" % level, "m%d" % (level + 1)
    rect(cell, "via%d" % level, x - half, y - half, x + half, y + half)
    for layer, (ex, ey) in ((below, lower), (above, upper)):
        if level >= 2 and layer != "m1":
            ex, ey = max(ex, 0.005), max(ey, 0.005)
        rect(cell, layer, x - half - ex, y - half - ey, x + half + ex, y + half + ey)


def mos(cell, kind, x, y, w, l, fingers=1, contacts=None, gaps=None, gate_ext=(ENDCAP, ENDCAP), well=True):
    """Draw a MOS transistor with vertical gates and current along x.

    (x, y) is the lower-left corner of its Activ, w the width of one finger
    and l its length. contacts says, for each of the fingers + 1 diffusions,
    whether it gets a column of contacts with a Metal1 strip; an uncontacted
    diffusion is gaps[i] long (default 0.18 inside, 0.23 at an end). gaps[i]
    also sets the length of a contacted diffusion, whose contacts then sit
    centred inside and at the outer Cnt.c at an end. A "p"
    device gets pSD and, with well set, its NWell. Returns a dict with the
    Activ box, the gate boxes and the centre x of every diffusion."""
    if contacts is None:
        contacts = [True] * (fingers + 1)
    gaps = gaps or {}
    contacted_w = max(w, CONT + 2 * CONT_ACTIV)
    rows = max(1, int((w - 2 * CONT_ACTIV + CONT_SPACE + 1e-6) // (CONT + CONT_SPACE)))
    span = rows * CONT + (rows - 1) * CONT_SPACE
    ymid = y + w / 2

    # a narrow device widens its Activ at each contact, so the contact keeps
    # Gat.d clear of the gate
    gate_gap = CONT_GATE if contacted_w == w else CONT_ACTIV + POLY_ACTIV

    cursor, centres, gates = x, [], []
    for index in range(fingers + 1):
        end = index in (0, fingers)
        if contacts[index]:
            length = gaps.get(index, CONT + gate_gap + (CONT_ACTIV if end else gate_gap))
            if index == 0:
                centre = cursor + CONT_ACTIV + CONT / 2
            elif index == fingers:
                centre = cursor + length - CONT_ACTIV - CONT / 2
            else:
                centre = cursor + length / 2
            for row in range(rows):
                cy = ymid - span / 2 + CONT / 2 + row * (CONT + CONT_SPACE)
                rect(cell, "cont", centre - CONT / 2, cy - CONT / 2, centre + CONT / 2, cy + CONT / 2)
            rect(cell, "m1", centre - CONT / 2, ymid - span / 2 - M1_END, centre + CONT / 2, ymid + span / 2 + M1_END)
            if contacted_w > w:
                rect(cell, "activ", centre - CONT / 2 - CONT_ACTIV, ymid - contacted_w / 2,
                     centre + CONT / 2 + CONT_ACTIV, ymid + contacted_w / 2)
        else:
            length = gaps.get(index, 0.23 if end else POLY_SPACE)
            centre = cursor + length / 2
        centres.append(snap(centre))
        cursor += length
        if index < fingers:
            gates.append((snap(cursor), snap(y - gate_ext[0]), snap(cursor + l), snap(y + w + gate_ext[1])))
            rect(cell, "poly", *gates[-1])
            cursor += l

    box = (snap(x), snap(y), snap(cursor), snap(y + w))
    rect(cell, "activ", *box)
    if kind == "p":
        ylow, yhigh = min(y, ymid - contacted_w / 2), max(y + w, ymid + contacted_w / 2)
        rect(cell, "psd", x - PSD_ACTIV, ylow - PSD_GATE, cursor + PSD_ACTIV, yhigh + PSD_GATE)
        if well:
            rect(cell, "nwell", x - WELL_ACTIV, ylow - WELL_ACTIV, cursor + WELL_ACTIV, yhigh + WELL_ACTIV)
    return {"box": box, "gates": gates, "sd": centres}


def tap(cell, kind, x0, y0, x1, y1):
    """Draw a substrate tie ("p", pSD Activ) or a well tie ("n", Activ that the
    caller places in NWell) over the box, with a row of contacts along its
    longer side and a Metal1 strip over them."""
    rect(cell, "activ", x0, y0, x1, y1)
    if kind == "p":
        rect(cell, "psd", x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
    horizontal = (x1 - x0) >= (y1 - y0)
    length = (x1 - x0) if horizontal else (y1 - y0)
    count = max(1, int((length - 2 * CONT_ACTIV + CONT_SPACE + 1e-6) // (CONT + CONT_SPACE)))
    span = count * CONT + (count - 1) * CONT_SPACE
    xc, yc = (x0 + x1) / 2, (y0 + y1) / 2
    for index in range(count):
        offset = -span / 2 + CONT / 2 + index * (CONT + CONT_SPACE)
        cx, cy = (xc + offset, yc) if horizontal else (xc, yc + offset)
        rect(cell, "cont", cx - CONT / 2, cy - CONT / 2, cx + CONT / 2, cy + CONT / 2)
    if horizontal:
        rect(cell, "m1", xc - span / 2 - M1_END, yc - CONT / 2, xc + span / 2 + M1_END, yc + CONT / 2)
    else:
        rect(cell, "m1", xc - CONT / 2, yc - span / 2 - M1_END, xc + CONT / 2, yc + span / 2 + M1_END)


def label(cell, text, x, y, metal=1):
    """Put a port label on Metal1, Metal2 or Metal3 (text layer 25) at (x, y);
    the metal under it must be drawn by the caller."""
    layer = {1: 8, 2: 10, 3: 30}[metal]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer, texttype=25))


# ------------------------------------------------------------------------------
# Bitcell
# ------------------------------------------------------------------------------

# Cells are mirrored in pairs about the vdd rail and its well tie. The word
# line runs on Metal1 along the lower edge of each cell, so neighbouring pairs
# meet with two word lines side by side.
#
# Each column edge carries a vdd shield on Metal2, centred on the edge, so
# that no bit line faces the bit line of the mirrored neighbour. The shields
# also carry the cells' supply, each pair's rail dropping a Via1 onto both,
# so no other vdd track runs over the cells and the bit lines see only the
# shields and the vss track. The bit lines sit as far inside as the
# bitcell's drain pad allows. Every Via1 on these tracks has only 0.005 um
# of Metal2 at its sides.

CELL_W    = 2.72
CELL_H    = 2.54
N_Y       = 0.64             # centre of the NMOS strip
TRACK_A   = N_Y + 0.40       # q to the gate of inverter 2
TRACK_B   = N_Y + 0.80       # qb to the gate of inverter 1
P_Y       = N_Y + 1.02       # bottom of the PMOS strip
WL_Y      = N_Y - 0.40
CENTRE    = CELL_W / 2
BL_X      = CENTRE - 0.935
BLB_X     = CENTRE + 0.935
VDD_X     = (CENTRE - 0.41, CENTRE + 0.41)   # data lines and the precharge supply drop
SHIELD_X  = (0.0, CELL_W)
TRACK_VIA = (0.005, M1_END)  # Metal2 around a Via1 on a 0.2 um track

PD_W, PD_L = 0.35, 0.13      # bitcell.sp XPD1, XPD2
PU_W, PU_L = 0.40, 0.50      # XPU1, XPU2
AX_W, AX_L = 0.20, 0.13      # XAX1, XAX2


def bitcell(lib):
    cell = lib.new_cell("bitcell")
    xa = CENTRE - 1.25
    vss_gap = CONT + CONT_ACTIV + 0.13

    # access and pull-down devices
    ax1 = mos(cell, "n", xa, N_Y - AX_W / 2, AX_W, AX_L, gate_ext=(0.45, ENDCAP))
    q_x = ax1["sd"][1]
    pd1 = mos(cell, "n", q_x - CONT / 2 - CONT_ACTIV, N_Y - PD_W / 2, PD_W, PD_L, gaps={1: vss_gap})
    pd2 = mos(cell, "n", CELL_W - pd1["box"][2], N_Y - PD_W / 2, PD_W, PD_L, gaps={0: vss_gap})
    qb_x = pd2["sd"][1]
    ax2 = mos(cell, "n", qb_x - CONT / 2 - CONT_ACTIV, N_Y - AX_W / 2, AX_W, AX_L, gate_ext=(0.45, ENDCAP))

    # pull-ups
    pu = mos(cell, "p", CENTRE - 1.03, P_Y, PU_W, PU_L, fingers=2, gate_ext=(P_Y - TRACK_B, ENDCAP))
    rect(cell, "psd", 0.0, P_Y - PSD_GATE, CELL_W, P_Y + PU_W + PSD_GATE)     # pSD.b to the mirrored cell
    qp_x, qbp_x = pu["sd"][0], pu["sd"][2]
    p_y = P_Y + PU_W / 2

    # gates run up to the pull-ups
    g1, g2 = pd1["gates"][0], pd2["gates"][0]
    rect(cell, "poly", g1[0], g1[3], g1[2], P_Y)
    rect(cell, "poly", g2[0], g2[3], g2[2], P_Y)

    # cross-coupling
    pad1_x, pad2_x = q_x + 0.20, qb_x - 0.39
    contact(cell, pad1_x, TRACK_B, base="poly", metal=(M1_END, 0.0))
    contact(cell, pad2_x, TRACK_A, base="poly", metal=(M1_END, 0.0))
    rect(cell, "poly", pad1_x, TRACK_B - 0.15, g1[2], TRACK_B + 0.15)
    rect(cell, "poly", g2[0], TRACK_A - 0.15, pad2_x, TRACK_A + 0.15)
    half = M1_WIDTH / 2
    rect(cell, "m1", qp_x - half, TRACK_A - half, pad2_x + 0.13, TRACK_A + half)
    rect(cell, "m1", q_x - half, N_Y, q_x + half, TRACK_A)
    rect(cell, "m1", qp_x - half, TRACK_A, qp_x + half, p_y)
    rect(cell, "m1", pad1_x - 0.13, TRACK_B - half, qbp_x + half, TRACK_B + half)
    rect(cell, "m1", qb_x - half, N_Y, qb_x + half, TRACK_B)
    rect(cell, "m1", qbp_x - half, TRACK_B, qbp_x + half, p_y)

    # word line
    for gate in (ax1["gates"][0], ax2["gates"][0]):
        contact(cell, (gate[0] + gate[2]) / 2, WL_Y, base="poly", metal=(M1_END, 0.0))
    rect(cell, "m1", 0.0, WL_Y - half, CELL_W, WL_Y + half)

    # The bit-line pads stop 0.09 um short of the cell edge, so that the pads
    # of a mirrored neighbour keep M1.b, and reach inward over the access
    # gate to the via, 0.18 um from q.
    pad_end = BL_X + VIA / 2 + M1_END
    for x0, x1, x in ((0.09, pad_end, BL_X), (CELL_W - pad_end, CELL_W - 0.09, BLB_X)):
        via(cell, x, N_Y, upper=TRACK_VIA)
        rect(cell, "m1", x0, N_Y - 0.13, x1, N_Y + 0.13)
    via(cell, CENTRE, N_Y, upper=TRACK_VIA)
    rect(cell, "m1", CENTRE - 0.20, N_Y - 0.13, CENTRE + 0.20, N_Y + 0.13)

    # supply
    rect(cell, "m1", CENTRE - half, p_y, CENTRE + half, CELL_H)
    rect(cell, "nwell", 0.0, P_Y - WELL_ACTIV, CELL_W, CELL_H)
    return cell


def bitcell_pair(lib, cell):
    pair = lib.new_cell("bitcell_pair")
    pair.add(gdstk.Reference(cell))
    pair.add(gdstk.Reference(cell, (0, 2 * CELL_H), x_reflection=True))

    # supply rail and well tie shared by the pair
    rect(pair, "m1", 0.0, CELL_H - 0.25, CELL_W, CELL_H + 0.25)
    tap(pair, "n", CENTRE - 1.0, CELL_H - 0.15, CENTRE + 1.0, CELL_H + 0.15)
    for x in SHIELD_X:
        via(pair, x, CELL_H, upper=TRACK_VIA)
    for x in (BL_X, BLB_X, CENTRE):
        rect(pair, "m2", x - M2_WIDTH / 2, 0.0, x + M2_WIDTH / 2, 2 * CELL_H)
    return pair


# ------------------------------------------------------------------------------
# Column: sixteen cells, bit-line precharge and mux pair
# ------------------------------------------------------------------------------

PAIR_H   = 2 * CELL_H
TAP_GAP  = 0.60              # substrate tie row between pairs
PAIRS    = 8
MIDDLE   = 4                 # a tie row below this pair keeps LU.b short

PRE_W, PRE_L = 0.50, 0.13    # precharge.sp XMP1, XMP2
EQ_W,  EQ_L  = 0.30, 0.13    # XMP3
MUXN_W = 0.50                # column_mux.sp XMN1, XMN2
MUXP_W = 1.00                # XMP1, XMP2
MUX_L  = 0.13

DL_X, DLB_X = VDD_X
HALF = M1_WIDTH / 2

# rows below the array (lower edges of Activ, centres of lines and ties)
NTAP_Y      = -1.09
PRE_Y       = -2.07
PRE_N_Y     = -2.29
EQ_Y        = -2.84
SEL_N_Y     = -3.08
MUXP_Y      = -4.32
MUXN_Y      = -5.44
SEL_Y       = -5.66
TIE_Y       = -6.05
WELL_Y      = (-4.63, -0.70)
BOTTOM      = -6.40
VDD_STUB    = 0.80

# The contacts of the precharge and mux devices do not lie under the
# tracks, so each joins its via on Metal1. Magic merges Via1 cuts that lie
# 0.22 um apart or less in both x and y into one contact, which would short
# a bit line to its data line, so the bit-line and data-line vias of one mux
# row are staggered and the precharge reaches vdd on Metal1 at the well-tie
# rail. The equalizer sits 0.26 um right of centre to keep M1.b to the
# sel_n riser.
DEVICE_X    = ((CENTRE - 1.05, CENTRE - 0.48), (CENTRE + 1.05, CENTRE + 0.48))   # outer, inner contact
MUXP_VIA_Y  = (MUXP_Y + 0.70, MUXP_Y + 0.26)     # bit line, data line
MUXN_VIA_Y  = (MUXN_Y + 0.68, MUXN_Y + 0.25)
SHIELD_LOW  = MUXN_VIA_Y[0] - VIA / 2 - 0.005     # lower end of the bit lines
EQ_X        = CENTRE - 0.26

# Select lines end half an M1.b short of each edge, because the mirrored
# neighbour carries the other select. Each rises to Metal3 where the Metal2
# tracks leave room, sel under the end of blb and sel_n in the gap of the dl
# track between the mux and the well-tie rail, one on each side so that bl
# and blb see alike. The Metal3 pads reach out to the strap's stubs at 0.72
# and 2.46 um. The sel_n via sits 0.02 um above its line, so that its pad
# keeps M1.b to the mux contacts below and to the equalizer strap above.
SELECT_END    = 0.09
SELECT_STACKS = (
    # via x, via y,  strap x,  Metal2 pad (x0, y0, x1, y1),      Metal3 pad (x0, y0, x1, y1)
    (BLB_X,  SEL_Y,  2.46,     (2.195, -6.245, 2.395, -5.515),   (2.195, -5.81, 2.56, -5.09)),
    (0.90,   -3.06,  0.72,     (0.80, -3.43, 1.00, -2.70),       (0.62, -3.63, 1.00, -2.91)),
)


def pair_y(index):
    return index * PAIR_H + (TAP_GAP if index >= MIDDLE else 0.0)


def substrate_row(cell, y):
    """Substrate tie across the column, joined to the vss track."""
    tap(cell, "p", 0.30, y - 0.15, CELL_W - 0.30, y + 0.15)
    rect(cell, "m1", 0.0, y - HALF, CELL_W, y + HALF)
    via(cell, CENTRE, y, upper=TRACK_VIA)


def bit_line_pad(cell, contact_x, x, contact_y, y):
    """Via1 on a bit-line track at (x, y), joined on Metal1 to the device
    contact at (contact_x, contact_y)."""
    via(cell, x, y, lower=(0.01, M1_END), upper=TRACK_VIA)
    rect(cell, "m1", min(contact_x - CONT / 2, x - VIA / 2 - 0.01), min(contact_y, y) - 0.155,
         max(contact_x + CONT / 2, x + VIA / 2 + 0.01), max(contact_y, y) + 0.155)


def track_pad(cell, contact_x, x, y):
    """Via1 on a data-line track beside a contact. The Metal1 pad is
    narrow for M1.b to the bit-line pad and tall for M1.d."""
    via(cell, x, y, lower=(0.01, M1_END), upper=TRACK_VIA)
    rect(cell, "m1", min(contact_x - CONT / 2, x - 0.115), y - 0.20, max(contact_x + CONT / 2, x + 0.115), y + 0.20)


def pass_pair(cell, kind, y, w, l, vias):
    """Two mirrored single devices from the outer contacts, which join the
    bit lines, to the inner ones. vias gives the heights of the bit-line and
    data-line vias; without a data-line height the inner contacts are left
    for the caller. Returns the two gate boxes."""
    contact_y = y + w / 2
    bit_y, track_y = vias
    gates = []
    for (outer, inner), bit_line, track in zip(DEVICE_X, (BL_X, BLB_X), (DL_X, DLB_X)):
        gap = CONT_ACTIV + CONT + (abs(outer - inner) - CONT - l) / 2
        x0 = min(outer, inner) - CONT / 2 - CONT_ACTIV
        device = mos(cell, kind, x0, y, w, l, gaps={0: gap, 1: gap}, well=False)
        gates.append(device["gates"][0])
        bit_line_pad(cell, outer, bit_line, contact_y, bit_y)
        if track_y is not None:
            track_pad(cell, inner, track, track_y)
    if kind == "p":
        # one pSD over both devices, because the gap between them is under pSD.b
        low, high = DEVICE_X[0][0] - CONT / 2 - CONT_ACTIV, DEVICE_X[1][0] + CONT / 2 + CONT_ACTIV
        rect(cell, "psd", low - PSD_ACTIV, y - PSD_GATE, high + PSD_ACTIV, y + w + PSD_GATE)
    return gates


def column(lib, name="column_cells"):
    cell = lib.new_cell(name)
    pair = bitcell_pair(lib, bitcell(lib))
    for index in range(PAIRS):
        cell.add(gdstk.Reference(pair, (0, pair_y(index))))
    top = pair_y(PAIRS)
    for y in (-TAP_GAP / 2, pair_y(MIDDLE) - TAP_GAP / 2, top + TAP_GAP / 2):
        substrate_row(cell, y)

    # Metal2 tracks and shields
    for x in (BL_X, BLB_X):
        rect(cell, "m2", x - M2_WIDTH / 2, MUXN_VIA_Y[0], x + M2_WIDTH / 2, top + TAP_GAP)
    rect(cell, "m2", CENTRE - M2_WIDTH / 2, BOTTOM, CENTRE + M2_WIDTH / 2, top + TAP_GAP)
    for x in SHIELD_X:
        rect(cell, "m2", x - M2_WIDTH / 2, SHIELD_LOW, x + M2_WIDTH / 2, top + TAP_GAP)

    # well tie and supply rail of the precharge and mux well
    rect(cell, "nwell", CENTRE - 1.56, WELL_Y[0], CENTRE + 1.56, WELL_Y[1])
    tap(cell, "n", 0.30, NTAP_Y - 0.15, CELL_W - 0.30, NTAP_Y + 0.15)
    rect(cell, "m1", 0.0, NTAP_Y - 0.15, CELL_W, NTAP_Y + 0.15)
    for x in SHIELD_X:
        via(cell, x, NTAP_Y, upper=TRACK_VIA)

    # The core's supply drops from Metal3 onto the rail at VDD_X, so each
    # side keeps a Metal2 stub there of M2.d area, mirrored for bl and blb.
    for x in VDD_X:
        via(cell, x, NTAP_Y, upper=TRACK_VIA)
        rect(cell, "m2", x - M2_WIDTH / 2, NTAP_Y - VDD_STUB / 2, x + M2_WIDTH / 2, NTAP_Y + VDD_STUB / 2)

    # precharge
    y = PRE_Y + PRE_W / 2
    pre = pass_pair(cell, "p", PRE_Y, PRE_W, PRE_L, (y, None))
    for _, inner in DEVICE_X:
        rect(cell, "m1", inner - CONT / 2, y, inner + CONT / 2, NTAP_Y)
    eq = mos(cell, "p", EQ_X, EQ_Y, EQ_W, EQ_L, well=False)
    rect(cell, "poly", pre[0][0], PRE_N_Y - 0.15, pre[1][2], PRE_N_Y + 0.15)
    rect(cell, "poly", eq["gates"][0][0], PRE_N_Y - 0.15, eq["gates"][0][2], eq["gates"][0][3])
    for x in ((pre[0][0] + pre[0][2]) / 2, CENTRE, (pre[1][0] + pre[1][2]) / 2):
        contact(cell, x, PRE_N_Y, base="poly", metal=(M1_END, 0.0))
    rect(cell, "m1", 0.0, PRE_N_Y - HALF, CELL_W, PRE_N_Y + HALF)
    left, right = eq["sd"]
    y = EQ_Y + EQ_W / 2
    rect(cell, "m1", BL_X, y - HALF, left, y + HALF)
    rect(cell, "m1", right, y - HALF, BLB_X, y + HALF)
    via(cell, BL_X, y, upper=TRACK_VIA)
    via(cell, BLB_X, y, upper=TRACK_VIA)

    # mux pair
    for kind, y, w, line, vias in (("p", MUXP_Y, MUXP_W, SEL_N_Y, MUXP_VIA_Y), ("n", MUXN_Y, MUXN_W, SEL_Y, MUXN_VIA_Y)):
        gates = pass_pair(cell, kind, y, w, MUX_L, vias)
        for gate in gates:
            xg = (gate[0] + gate[2]) / 2
            contact(cell, xg, line, base="poly", metal=(M1_END, 0.0))
            rect(cell, "poly", gate[0], min(gate[1], line), gate[2], max(gate[3], line))
        rect(cell, "m1", SELECT_END, line - HALF, CELL_W - SELECT_END, line + HALF)
    for x in (DL_X, DLB_X):
        rect(cell, "m2", x - M2_WIDTH / 2, BOTTOM, x + M2_WIDTH / 2, MUXP_VIA_Y[1])
    substrate_row(cell, TIE_Y)

    # select risers
    for x, y, _, pad, span in SELECT_STACKS:
        select_stack(cell, x, y, pad, span)
    return cell


def select_stack(cell, x, y, pad, span):
    """Via1 and Via2 from a select line up to a Metal3 pad, where the
    slice's select strap joins it."""
    via(cell, x, y, upper=TRACK_VIA)
    via(cell, x, y, level=2, lower=(0.005, 0.005), upper=(0.005, M1_END))
    rect(cell, "m2", *pad)                                      # M2.d
    rect(cell, "m3", *span)                                     # M3.d


def label_column(cell):
    top = pair_y(PAIRS)
    label(cell, "bl", BL_X, top, 2)
    label(cell, "blb", BLB_X, top, 2)
    label(cell, "vss", CENTRE, top, 2)
    label(cell, "vdd", SHIELD_X[0], top - 0.5, 2)
    for index in range(PAIRS):
        y = pair_y(index)
        label(cell, "wl%d" % (2 * index), CENTRE, y + WL_Y, 1)
        label(cell, "wl%d" % (2 * index + 1), CENTRE, y + PAIR_H - WL_Y, 1)
    label(cell, "pre_n", CENTRE, PRE_N_Y, 1)
    label(cell, "sel_n", CENTRE, SEL_N_Y, 1)
    label(cell, "sel", CENTRE, SEL_Y, 1)
    label(cell, "dl", DL_X, BOTTOM + 0.1, 2)
    label(cell, "dlb", DLB_X, BOTTOM + 0.1, 2)


# ------------------------------------------------------------------------------
# Sense and write block
# ------------------------------------------------------------------------------

# Each row is a list of diffusion islands, drawn left to right, centred on the
# cell's axis and aligned at their lower edge. An island alternates source or
# drain nets with gate nets; None is a diffusion shared by two series gates.
# Gates are tied on Metal2 tracks above their row, sources and drains on
# tracks below it (each list top down), and nets pass between rows on
# columns. An empty track (None) keeps a switching track off its neighbours.
# The two nets of a pair (sa and sab, n1 and n2) lie one empty track
# apart between supply tracks, so the strips and gates of both cross the same
# tracks, both see the same coupling, and little couples one to the other.
#
# The data lines carry the read signal, so their wiring is kept short. A tuple
# puts dl and dlb on one track, each on its own side of the axis, where their
# vias allow it. Each data-line track has an empty track on both sides and
# reaches only from its vias to its riser. Under the input quad dl lies
# farther from its row in one channel and dlb in the other, so both gates
# carry the same length of poly.

SENSE_ROWS = [
    # decoupling and data-line precharge
    dict(kind="p", l=0.13,
         islands=[(1.0, ["sa", "se", "dl"]),
                  (0.5, ["dl", "pre_n", "vdd", "pre_n", "dlb"]),
                  (1.0, ["dlb", "se", "sab"])],
         gates=["pre_n", None, "se"],
         diffs=["vdd", None, ("dl", "dlb"), None, "vdd", None, "sa", None, "sab", None, "vdd"]),
    # latch PMOS in ABBA, dummies at the ends
    dict(kind="p", l=0.50,
         islands=[(0.5, ["vdd", "vdd", "vdd", "sab", "sa", "sab", "vdd", "sa", "sab", "sa", "vdd",
                         "sa", "sab", "sa", "vdd", "sab", "sa", "sab", "vdd", "vdd", "vdd"])],
         gates=["vdd", None, "sa", None, "sab", None, "vdd"],
         diffs=["vdd", None, "sa", None, "sab", None, "vdd"]),
    # enable inverter and equalizer
    dict(kind="p", l=0.13,
         islands=[(0.5, ["se_b", "se", "vdd"]),
                  (1.0, ["vdd", "se_b", "se_d"]),
                  (0.3, ["dl", "pre_n", "dlb"])],
         left=[-4.10, -2.80, -0.405],
         gates=[None, "pre_n", None, "se", None, "se_b"],
         diffs=["se_d", "vdd", None, ("dl", "dlb"), None, "vdd", "se_b"]),
    # substrate tie under the well, for LU.b
    dict(tap="p"),
    # tail and enable inverter
    dict(kind="n", l=0.13,
         islands=[(0.3, ["se_b", "se", "vss"]),
                  (0.5, ["vss", "se_b", "se_d"]),
                  (1.0, ["vss", "se_d", "tail", "se_d", "vss", "se_d", "tail", "se_d", "vss"])],
         left=[-4.21, -2.90, -1.17],
         gates=["se_d", "se_b", "se"],
         diffs=["se_b", "se_d", None, "tail", None, "vss"]),
    # Latch NMOS over the input pair, a common-centroid quad over two rows.
    # The rows have their gates aligned, so the drains of the upper one share
    # a channel with the gates of the lower one.
    dict(kind="n", l=0.50, dummy="vss", share=True,
         islands=[(0.5, ["tail", "dlb", "n1", "sab", "sa", "sab", "n1", "dlb", "tail",
                         "dl", "n2", "sa", "sab", "sa", "n2", "dl", "tail"])],
         gates=["vss", None, "dl", None, "dlb", None, "vss", None, "sa", None, "sab", None, "vss"],
         diffs=["tail", None, "vss", "n1", None, "n2", "vss", None, "sa", None, "sab", None, "vss", None, "dlb", None,
                "dl", None, "vss"]),
    dict(kind="n", l=0.50, dummy="vss",
         islands=[(0.5, ["tail", "dl", "n2", "sa", "sab", "sa", "n2", "dl", "tail",
                         "dlb", "n1", "sab", "sa", "sab", "n1", "dlb", "tail"])],
         diffs=["tail", None, "vss", "n1", None, "n2", "vss", None, "sa", None, "sab", None, "vss"]),
    # write driver stacks
    dict(kind="n", l=0.13,
         islands=[(1.0, ["dl", "wdata_n", None, "we_en", None, "done", "vss",
                         "done", None, "we_en", None, "wdata", "dlb"])],
         gates=["wdata_n", None, "we_en", None, "done", None, "wdata"],
         diffs=["vss", None, ("dl", "dlb"), None, "vss"]),
]

# nets whose tracks reach alike both sides of the axis
MIRROR = {"sa": "sab", "sab": "sa", "n1": "n2", "n2": "n1",
          "se": "se", "pre_n": "pre_n", "se_d": "se_d"}

# Columns, in pitches from the axis, on Metal3 unless COLUMN_METAL names
# another metal. Every column that crosses the matched rows is on the axis or
# in a mirrored pair, because 0.1 fF more from se to one latch node alone
# moves the offset by about 4 mV. A switching column has empty slots beside
# it, or a metal of its own, wherever it runs. Magic still couples two wires
# 1.6 um apart on one metal by about 0.03 fF/um, so se stays off the metal of
# the data-line risers, and tail, n1 and n2 sit out beyond the risers.
COLUMNS = [("se", 0), ("n1", -6), ("n2", 6), ("sa", -2), ("sab", 2), ("tail", -8), ("tail", 8),
           ("dl", -4), ("dlb", 4), ("vdd", -11), ("vss", 11), ("pre_n", -6), ("pre_n", 6),
           ("se_d", -6), ("se_d", 6), ("se_b", -8), ("wdata_n", -7), ("wdata", 7), ("we_en", -9), ("done", 9)]
COLUMN_METAL = {"se": 4, "tail": 4, "dl": 5, "dlb": 5}
COLUMN_PITCH = 0.41
DATA_LINES   = ("dl", "dlb")
DATA_PORT_Y  = -0.50    # via stack under the data-line port stubs
TOP_PORTS    = ["dl", "dlb", "pre_n"]
BOTTOM_PORTS = ["se", "wdata", "wdata_n", "we_en", "done"]

TRACK_PITCH = 0.41     # M2.a + M2.b
GATE_TRACK  = 0.35     # Activ to the first gate contact, Cnt.e and M1.b to the strips
DIFF_TRACK  = 0.30     # Activ to the first drain track
SHARED_TRACK = 0.55    # the same, clear of the next row's poly pads, Gat.b
CHANNEL_GAP = 0.50     # gate pads of one row to the strips of the next, M1.b
ISLAND_GAP  = 0.50
END_DIFF    = 0.34     # Cnt.c + Cnt.a + Cnt.f
INNER_DIFF  = 0.38     # Cnt.f + Cnt.a + Cnt.f
WELL_TAP    = 0.24     # NW.e
TAP_H       = 0.30
EDGE        = 0.20


def island_length(sequence, gate_length):
    fingers = len(sequence) // 2
    return 2 * END_DIFF + (fingers - 1) * INNER_DIFF + fingers * gate_length


def slots(nets, y):
    """Tracks (net, y) of a channel from its top track at y down; a tuple
    puts its nets on one track, each on its own side of the axis."""
    tracks = []
    for index, entry in enumerate(nets):
        for net in entry if isinstance(entry, tuple) else (entry,):
            tracks.append((net, y - index * TRACK_PITCH))
    return tracks


def nearest(tracks, net, y):
    return min((yt for n, yt in tracks if n == net), key=lambda yt: abs(yt - y))



def stack(cell, x, y, metal):
    """Vias from a Metal3 pad at (x, y) up to a column on the given metal,
    with a pad of M3.d and M4.d area on each metal passed."""
    for level in range(3, metal):
        rect(cell, "m%d" % level, x - 0.1, y - 0.36, x + 0.1, y + 0.36)
        via(cell, x, y, level=level, lower=(0.005, M1_END), upper=(0.005, M1_END))


def data_line(cell, x, ys, metal):
    """Riser of a data line on the given metal, from the port stub at the top
    down to the lowest of its tracks."""
    rect(cell, "m3", x - 0.1, -0.72, x + 0.1, 0.0)
    stack(cell, x, DATA_PORT_Y, metal)
    rect(cell, "m%d" % metal, x - 0.1, min(ys) - 0.145, x + 0.1, DATA_PORT_Y + 0.145)


def draw_sense_write(library):
    cell = library.new_cell("sense_write")
    half_m2 = M2_WIDTH / 2
    column_x = {}
    for net, slot in COLUMNS:
        column_x.setdefault(net, []).append(snap(slot * COLUMN_PITCH))
    half_column = max(abs(slot) for _, slot in COLUMNS) * COLUMN_PITCH
    tracks = []                 # (net, y, (x0, x1)) of every Metal2 track
    channels, reach = [], {}    # tracks of each channel, via x on each track y
    shared = None
    pmos_boxes = []

    # well tie on top
    ntap_y = -EDGE - WELL_TAP - TAP_H / 2
    y = ntap_y - TAP_H / 2 - CHANNEL_GAP

    # rows top down
    ptaps = []
    for row in SENSE_ROWS:
        if "tap" in row:
            ptaps.append(y - TAP_H / 2)
            y -= TAP_H + CHANNEL_GAP
            continue
        kind, gate_length, islands = row["kind"], row["l"], row["islands"]
        if shared:
            gate_tracks = shared
        else:
            gate_tracks = slots(row["gates"], y)
            channels.append(gate_tracks)
        width = max(w for w, _ in islands)
        act_bottom = gate_tracks[-1][1] - GATE_TRACK - width
        first = SHARED_TRACK if row.get("share") else DIFF_TRACK
        diff_tracks = slots(row["diffs"], act_bottom - first)
        channels.append(diff_tracks)
        shared = diff_tracks if row.get("share") else None

        lengths = [island_length(s, gate_length) for _, s in islands]
        x = -(sum(lengths) + ISLAND_GAP * (len(islands) - 1)) / 2
        lefts = row.get("left") or [x + sum(lengths[:i]) + ISLAND_GAP * i for i in range(len(islands))]

        # The quad rows end on tail, where a dummy on diffusion with its gate
        # at vss would be a real device to LVS, so their dummies stand on
        # field oxide at Gat.d from the Activ.
        if "dummy" in row:
            yt = nearest(gate_tracks, row["dummy"], act_bottom)
            for xg in (x - POLY_ACTIV - gate_length, -x + POLY_ACTIV):
                rect(cell, "poly", xg, act_bottom - ENDCAP, xg + gate_length, yt + 0.15)
                contact(cell, xg + gate_length / 2, yt, base="poly", metal=(0.05, 0.05))
                via(cell, xg + gate_length / 2, yt, lower=(0.06, 0.06))
                reach.setdefault((row["dummy"], yt), []).append(xg + gate_length / 2)

        for (w, sequence), x in zip(islands, lefts):
            contacts = [n is not None for n in sequence[0::2]]
            gaps = {i: INNER_DIFF for i, n in enumerate(sequence[0::2]) if n is None}
            device = mos(cell, kind, x, act_bottom, w, gate_length, fingers=len(sequence) // 2,
                         contacts=contacts, gaps=gaps, well=False)

            # gates up to their tracks
            for gate, net in zip(device["gates"], sequence[1::2]):
                xc, yt = (gate[0] + gate[2]) / 2, nearest(gate_tracks, net, act_bottom)
                rect(cell, "poly", gate[0], gate[3] - 0.01, gate[2], yt + 0.15)
                contact(cell, xc, yt, base="poly", metal=(0.05, 0.05))
                via(cell, xc, yt, lower=(0.06, 0.06))
                reach.setdefault((net, yt), []).append(xc)

            # sources and drains down to theirs
            for xc, net in zip(device["sd"], sequence[0::2]):
                if net is None:
                    continue
                yt = nearest(diff_tracks, net, act_bottom)
                rect(cell, "m1", xc - CONT / 2, yt, xc + CONT / 2, act_bottom + w / 2)
                via(cell, xc, yt, lower=(0.01, M1_END))
                reach.setdefault((net, yt), []).append(xc)

        row_x0, row_x1 = min(lefts), max(left + length for left, length in zip(lefts, lengths))
        if kind == "p":
            rect(cell, "psd", row_x0 - PSD_GATE, act_bottom - PSD_GATE,
                 row_x1 + PSD_GATE, act_bottom + width + PSD_GATE)
            pmos_boxes.append((row_x0, act_bottom, row_x1, act_bottom + width))

        y = diff_tracks[-1][1] - CHANNEL_GAP

    # Paired tracks reach symmetrically as far as their own or their
    # partner's farthest via, shields as far as the widest track of the
    # channel, and the others, data lines included, from via to via.
    for group in channels:
        ends, net_ends = {}, {}
        group = [(net, yt) for net, yt in group if net]
        for net, yt in group:
            xs = reach.get((net, yt), []) + column_x.get(net, [])
            ends[net, yt] = net_ends[net] = (min(xs), max(xs))
        widest = max(max(-a, b) for a, b in ends.values())
        for net, yt in group:
            if net in ("vdd", "vss"):
                extent = (-widest, widest)
            elif net in MIRROR:
                far = max(-ends[net, yt][0], ends[net, yt][1], -net_ends[MIRROR[net]][0], net_ends[MIRROR[net]][1])
                extent = (-far, far)
            else:
                extent = ends[net, yt]
            middle, half = (extent[0] + extent[1]) / 2, max((extent[1] - extent[0]) / 2 + 0.145, 0.4)
            tracks.append((net, yt, (middle - half, middle + half)))   # M2.d

    # substrate tie at the bottom
    ptaps.append(y - TAP_H / 2)
    bottom = ptaps[-1] - TAP_H / 2 - EDGE

    # outline
    half_width = max(max(b[2] for b in pmos_boxes) + WELL_ACTIV, half_column + 0.3) + EDGE
    left, right = -half_width, half_width

    # well and ties
    well_bottom = min(b[1] for b in pmos_boxes) - WELL_ACTIV
    rect(cell, "nwell", left + EDGE, well_bottom, right - EDGE, -EDGE)
    tap_x0, tap_x1 = left + EDGE + WELL_TAP, right - EDGE - WELL_TAP
    tap(cell, "n", tap_x0, ntap_y - TAP_H / 2, tap_x1, ntap_y + TAP_H / 2)
    for ptap_y in ptaps:
        tap(cell, "p", tap_x0, ptap_y - TAP_H / 2, tap_x1, ptap_y + TAP_H / 2)
    for net, yt in [("vdd", ntap_y)] + [("vss", ptap_y) for ptap_y in ptaps]:
        count = int((tap_x1 - tap_x0 - 0.4) // 1.0) + 1
        for index in range(count):
            via(cell, tap_x0 + 0.2 + index * (tap_x1 - tap_x0 - 0.4) / max(count - 1, 1), yt, lower=(0.05, 0.025))
        tracks.append((net, yt, (left + EDGE, right - EDGE)))

    # Metal2 tracks
    for net, yt, (x0, x1) in tracks:
        rect(cell, "m2", x0, yt - half_m2, x1, yt + half_m2)

    # columns
    for net, xs in column_x.items():
        metal = COLUMN_METAL.get(net, 3)
        for xc in xs:
            ys = [yt for n, yt, _ in tracks if n == net]
            for yt in ys:
                via(cell, xc, yt, level=2, lower=(M1_END, 0.005), upper=(0.005, M1_END))
                stack(cell, xc, yt, metal)
            if net in DATA_LINES:
                data_line(cell, xc, ys, metal)
                label(cell, net, xc, -0.1, metal=3)
                continue
            span = ys + [yt for n, yt, _ in tracks if n == MIRROR.get(net)]
            y0, y1 = min(span) - 0.145, max(span) + 0.145
            if net in TOP_PORTS or net in ("vdd", "vss"):
                y1 = 0.0
            if net in BOTTOM_PORTS or net in ("vdd", "vss"):
                y0 = bottom
            rect(cell, "m%d" % metal, xc - 0.1, y0, xc + 0.1, y1)
            if net in BOTTOM_PORTS and metal > 3:
                stack(cell, xc, bottom + 0.36, metal)
            if net in TOP_PORTS and (net != "pre_n" or xc < 0):
                label(cell, net, xc, -0.1, metal=3)
            elif net in ("sa", "sab"):
                label(cell, net, xc, y0 + 0.1, metal=3)
            elif net in BOTTOM_PORTS or net in ("vdd", "vss"):
                label(cell, net, xc, bottom + 0.1, metal=3)

    # origin at the lower left corner
    dx, dy = snap(-left), snap(-bottom)
    for polygon in cell.polygons:
        polygon.translate(dx, dy)
    for text in cell.labels:
        text.origin = (snap(text.origin[0] + dx), snap(text.origin[1] + dy))
    return cell


# ------------------------------------------------------------------------------
# Core: column over the sense and write block
# ------------------------------------------------------------------------------

SENSE_TOP  = -7.40           # top edge of the sense and write block
DATA_JOG   = -6.60           # Metal2 jogs of the data lines to the block's columns
GROUND_JOG = -6.15
SENSE_PORTS = ("se", "sa", "sab", "wdata", "wdata_n", "we_en", "done")


def entry(sense, origin, ports, net):
    """Top of the block's Metal3 column under the label of net, in the core's
    frame. A line dropped onto it from above must pass no other Metal3 of the
    block, so any such shape stops the build."""
    x, y = ports[net]
    shapes = [polygon.translate(*origin) for polygon in sense.get_polygons(layer=30, datatype=0)]
    own = [polygon for polygon in shapes if polygon.contain((x, y))]
    top = max(polygon.bounding_box()[1][1] for polygon in own)
    reach = 0.1 + M2_SPACE
    for polygon in shapes:
        (px0, py0), (px1, py1) = polygon.bounding_box()
        if polygon not in own and py1 > top + 0.001 and px0 < x + reach and px1 > x - reach:
            raise ValueError("sense_write: Metal3 above the %s column at (%.2f, %.2f)" % (net, px0, py1))
    return top


def column_core(lib, sense):
    top = lib.new_cell("column_core")
    top.add(gdstk.Reference(column(lib)))

    # the block's Metal3 columns, placed with its axis on the column's
    (x0, y0), (x1, y1) = sense.bounding_box()
    origin = (snap(CENTRE - (x0 + x1) / 2), snap(SENSE_TOP - y1))
    top.add(gdstk.Reference(sense, origin))
    ports = {}
    for text in sense.labels:
        ports[text.text] = (snap(text.origin[0] + origin[0]), snap(text.origin[1] + origin[1]))

    # data lines
    for x, y, net in ((DL_X, DATA_JOG, "dl"), (DLB_X, DATA_JOG, "dlb")):
        xs = ports[net][0]
        rect(top, "m2", x - M2_WIDTH / 2, y, x + M2_WIDTH / 2, BOTTOM)
        rect(top, "m2", min(x, xs) - M2_WIDTH / 2, y - M2_WIDTH / 2, max(x, xs) + M2_WIDTH / 2, y + M2_WIDTH / 2)
        via(top, xs, y, level=2, lower=(M1_END, 0.005), upper=(0.005, M1_END))
        rect(top, "m3", xs - 0.1, entry(sense, origin, ports, net) - 0.3, xs + 0.1, y)

    # Ground crosses over the data-line jogs on Metal4, so that no ground
    # wire runs beside dlb alone.
    xs = ports["vss"][0]
    via(top, CENTRE, GROUND_JOG, level=2, lower=(0.005, M1_END), upper=(0.005, M1_END))
    via(top, CENTRE, GROUND_JOG, level=3, lower=(0.005, M1_END), upper=(M1_END, 0.005))
    rect(top, "m3", CENTRE - 0.1, GROUND_JOG - 0.36, CENTRE + 0.1, GROUND_JOG + 0.36)      # M3.d
    rect(top, "m4", CENTRE - 0.145, GROUND_JOG - 0.1, xs + 0.145, GROUND_JOG + 0.1)
    via(top, xs, GROUND_JOG, level=3, lower=(0.005, M1_END), upper=(M1_END, 0.005))
    rect(top, "m3", xs - 0.1, entry(sense, origin, ports, "vss") - 0.3, xs + 0.1, GROUND_JOG + 0.145)

    # supply from the precharge rail
    xs = ports["vdd"][0]
    low, high = sorted((VDD_X[0], xs))
    via(top, VDD_X[0], NTAP_Y, level=2)
    rect(top, "m3", low - 0.145, NTAP_Y - 0.105, high + 0.145, NTAP_Y + 0.105)
    rect(top, "m3", xs - 0.1, entry(sense, origin, ports, "vdd") - 0.3, xs + 0.1, NTAP_Y)

    # Precharge enable drops into both of the block's columns, so that it
    # passes dl and dlb alike.
    axis = (ports["dl"][0] + ports["dlb"][0]) / 2
    xs, ys = ports["pre_n"]
    for x in (xs, snap(2 * axis - xs)):
        rect(top, "m1", min(x - 0.145, CELL_W), PRE_N_Y - HALF, max(x + 0.145, 0.0), PRE_N_Y + HALF)
        via(top, x, PRE_N_Y)
        via(top, x, PRE_N_Y, level=2, upper=(0.005, M1_END))
        rect(top, "m2", x - 0.2, PRE_N_Y - 0.2, x + 0.2, PRE_N_Y + 0.2)      # M2.d
        rect(top, "m3", x - 0.1, entry(sense, origin, {"pre_n": (x, ys)}, "pre_n") - 0.3, x + 0.1, PRE_N_Y)

    # ports
    label_column(top)
    for net in SENSE_PORTS:
        label(top, net, *ports[net], metal=3)
    return top


# ------------------------------------------------------------------------------
# Row of slices
# ------------------------------------------------------------------------------

# A slice is the core beside its partner column, which is the same column
# cell mirrored about the slice axis (x = 0) and takes the other select.
# Slices repeat at two column pitches, so neighbouring slices also meet
# mirrored. col and col_n run above every join of the sense block into the
# column, col over the bottom tie row and col_n over the first cell, where
# their coupling is half that of neighbouring tracks.

SLICE_PITCH = 2 * CELL_W
SLICES      = 2
COL_Y       = -0.55
COL_N_Y     = 0.45
SLICE_NETS  = ("sa", "sab", "wdata", "wdata_n")
INNER_NETS  = ("bl", "blb", "dl", "dlb", "sel", "sel_n")


def select_strap(lib):
    """col and col_n across one slice, with the stubs that give the core's
    risers sel = col, sel_n = col_n and the partner's the reverse."""
    cell = lib.new_cell("select_strap")
    for y in (COL_Y, COL_N_Y):
        rect(cell, "m3", -CELL_W, y - 0.1, CELL_W, y + 0.1)

    # stubs to col on Metal3, to col_n on Metal4 over col
    (_, sel_y, *_), (_, sel_n_y, *_) = SELECT_STACKS
    targets = {("core", sel_y): COL_Y, ("core", sel_n_y): COL_N_Y,
               ("partner", sel_y): COL_N_Y, ("partner", sel_n_y): COL_Y}
    for side, sign in (("core", 1), ("partner", -1)):
        for _, y, x, _, (_, _, _, high) in SELECT_STACKS:
            x, line = sign * x, targets[side, y]
            if line == COL_Y:
                rect(cell, "m3", x - 0.1, high, x + 0.1, line + 0.1)
                continue
            via(cell, x, y, level=3, lower=(0.005, M1_END), upper=(0.005, M1_END))
            via(cell, x, line, level=3, lower=(M1_END, 0.005), upper=(0.005, M1_END))
            rect(cell, "m4", x - 0.1, y - 0.145, x + 0.1, line + 0.145)
    return cell


def slice_name(net, index):
    """Per-slice port name: sa becomes sa0, wdata_n becomes wdata0_n."""
    if net.endswith("_n"):
        return "%s%d_n" % (net[:-2], index)
    return "%s%d" % (net, index)


def slice_pair(lib, core, columns, name="slice_pair"):
    top = lib.new_cell(name)
    strap = select_strap(lib)
    for index in range(SLICES):
        axis = index * SLICE_PITCH
        top.add(gdstk.Reference(core, (axis, 0)))
        top.add(gdstk.Reference(columns, (axis, 0), rotation=math.pi, x_reflection=True))
        top.add(gdstk.Reference(strap, (axis, 0)))

    # ports, row nets once and slice nets with the slice number
    for text in core.labels:
        if text.text in INNER_NETS:
            continue
        nets = [(0, text.text)]
        if text.text in SLICE_NETS:
            nets = [(index, slice_name(text.text, index)) for index in range(SLICES)]
        for index, net in nets:
            x, y = text.origin
            top.add(gdstk.Label(net, (snap(x + index * SLICE_PITCH), y), layer=text.layer, texttype=text.texttype))
    label(top, "col", CENTRE, COL_Y, 3)
    label(top, "col_n", CENTRE, COL_N_Y, 3)
    return top


# ------------------------------------------------------------------------------
# Picture
# ------------------------------------------------------------------------------

COLOURS = {
    (31, 0): "#9fd39f",   # NWell
    (1, 0):  "#2e8b2e",   # Activ
    (14, 0): "#d9a441",   # pSD
    (5, 0):  "#d02020",   # GatPoly
    (8, 0):  "#2050d0",   # Metal1
    (10, 0): "#8a8a8a",   # Metal2
    (30, 0): "#b030b0",   # Metal3
}


def picture(cell, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    flat = cell.copy("picture").flatten()
    (x0, y0), (x1, y1) = flat.bounding_box()
    figure, axes = plt.subplots(figsize=(4.0, 4.0 * (y1 - y0) / (x1 - x0)), dpi=90)
    for polygon in flat.polygons:
        colour = COLOURS.get((polygon.layer, polygon.datatype))
        if colour:
            axes.add_patch(plt.Polygon(polygon.points, facecolor=colour, edgecolor="none", alpha=0.45))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.axis("off")
    figure.savefig(path, bbox_inches="tight", facecolor="white")
    plt.close(figure)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

if __name__ == "__main__":
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    library = gdstk.Library("column_core")
    core = column_core(library, draw_sense_write(library))
    os.makedirs(os.path.join(root, "build", "layout"), exist_ok=True)
    library.write_gds(os.path.join(root, "build", "layout", "column_core.gds"))
    picture(core, os.path.join(root, "doc", "column_core.png"))

    columns = next(reference.cell for reference in core.references if reference.cell.name == "column_cells")
    row = slice_pair(library, core, columns)
    row_library = gdstk.Library("slice_pair")
    row_library.add(row, *row.dependencies(True))
    row_library.write_gds(os.path.join(root, "build", "layout", "slice_pair.gds"))
