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
VSS_JOIN_Y  = -3.60          # vss track back on Metal2 above the data lines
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
    rect(cell, "m2", CENTRE - M2_WIDTH / 2, VSS_JOIN_Y - 0.145, CENTRE + M2_WIDTH / 2, top + TAP_GAP)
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

    # Below the mux the ground runs on Metal3, because Metal2 0.21 um beside
    # both data-line tracks costs each line 0.25 fF. Only the pad of the
    # bottom tie row stays on Metal2.
    rect(cell, "m2", CENTRE - 0.1, BOTTOM, CENTRE + 0.1, BOTTOM + 0.72)       # M2.d
    for y in (TIE_Y, VSS_JOIN_Y):
        via(cell, CENTRE, y, level=2, lower=(0.005, M1_END), upper=(0.005, M1_END))
    rect(cell, "m3", CENTRE - 0.1, BOTTOM, CENTRE + 0.1, VSS_JOIN_Y + 0.145)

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

# The block lies under both columns of a slice, with the slice's axis at x = 0
# and its top edge at y = 0. It is mirrored about the axis with the nets of
# each pair exchanged (dl and dlb, sa and sab, n1 and n2, wdata and wdata_n),
# so a wire of any other net couples alike to both halves. The latch PMOS and
# the latch and input NMOS are each a 2 x 2 common-centroid group: the lower
# row is the upper one mirrored, and only the crossings of the pairs break
# the symmetry. Nets shared along a row of slices run edge to edge.

HALF_PITCH = CELL_W          # the block spans -CELL_W to CELL_W
TAP_REACH  = 2.50            # half length of the substrate and well ties

RISER_X  = 0.81              # dl riser at -RISER_X, dlb at +RISER_X, Metal4
LATCH_X  = 1.32              # sa column at -LATCH_X, sab at +LATCH_X, Metal3
WDATA_X  = 1.80              # wdata_n and wdata columns, Metal5
STRAP_X  = 2.45              # supply straps, Metal3, and the supply drop, Metal4
GROUND_X = 2.45              # ground straps, Metal5, clear of the write-data columns

TRACK        = 0.41          # M2.a + M2.b
GATE_TRACK   = 0.35          # Activ to the first gate contact, Cnt.e
INVERTER_GAP = 0.24          # between the two islands of an inverter row, Act.b
END_DIFF     = 0.34          # Cnt.c + Cnt.a + Cnt.f
INNER_DIFF   = 0.38          # Cnt.f + Cnt.a + Cnt.f
SINGLE       = 2 * END_DIFF + 0.13   # one-gate island at minimum length
TAP_H        = 0.30
WELL_GAP     = 0.62          # PMOS Activ to NMOS Activ across the well edge, NW.c + NW.d

SENSE_W, SENSE_L   = 1.0, 0.5     # one finger of the latch and input devices
DUMMY_X            = 0.07         # field dummy to its row's Activ, Gat.d


def island_length(sequence, gate_length):
    fingers = len(sequence) // 2
    return 2 * END_DIFF + (fingers - 1) * INNER_DIFF + fingers * gate_length


def island(cell, kind, x, y, w, l, sequence):
    """One diffusion island, left edge x and lower edge y. sequence alternates
    the nets of the diffusions and of the gates; None is an uncontacted
    diffusion between two series gates."""
    diffs = sequence[0::2]
    if abs(w - (CONT + 2 * CONT_ACTIV)) < 1e-6:
        w = CONT + 2 * CONT_ACTIV
    device = mos(cell, kind, x, y, w, l, fingers=len(sequence) // 2,
                 contacts=[net is not None for net in diffs],
                 gaps={index: INNER_DIFF for index, net in enumerate(diffs) if net is None},
                 well=False)
    terminals = [(net, "gate", gate) for gate, net in zip(device["gates"], sequence[1::2])]
    terminals += [(net, "diff", xc) for xc, net in zip(device["sd"], diffs) if net]
    return {"terminals": terminals, "mid": y + w / 2, "box": device["box"]}


def centred(cell, kind, y, w, l, sequence):
    return island(cell, kind, -island_length(sequence, l) / 2, y, w, l, sequence)


def diff_x(device, net):
    return [where for name, kind, where in device["terminals"] if name == net and kind == "diff"][0]


def gate_box(device):
    return [where for name, kind, where in device["terminals"] if kind == "gate"][0]


def reach(cell, device, net, y, via1=True):
    """Take every terminal of net to height y: gates on their own poly with a
    contact, diffusions on a Metal1 strip. Returns the x of each."""
    xs = []
    for name, kind, where in device["terminals"]:
        if name != net:
            continue
        if kind == "gate":
            x0, y0, x1, y1 = where
            xc = (x0 + x1) / 2
            if y > y1:
                rect(cell, "poly", x0, y1 - 0.01, x1, y + 0.15)
            else:
                rect(cell, "poly", x0, y - 0.15, x1, y0 + 0.01)
            contact(cell, xc, y, base="poly", metal=(0.05, 0.05))
            if via1:
                via(cell, xc, y, lower=(0.06, 0.06))
        else:
            xc = where
            rect(cell, "m1", xc - CONT / 2, min(y, device["mid"]), xc + CONT / 2, max(y, device["mid"]))
            if via1:
                via(cell, xc, y, lower=(0.06, 0.06) if abs(y - device["mid"]) < 0.3 else (0.01, M1_END))
        xs.append(xc)
    return xs


def track(cell, y, xs, metal=2):
    """Horizontal line over the vias at xs, long enough for M2.d."""
    x0, x1 = min(xs) - 0.145, max(xs) + 0.145
    if x1 - x0 < 0.8:
        middle = (x0 + x1) / 2
        x0, x1 = middle - 0.4, middle + 0.4
    rect(cell, "m%d" % metal, x0, y - 0.1, x1, y + 0.1)


def line(cell, y, layer="m1"):
    rect(cell, layer, -HALF_PITCH, y - 0.1, HALF_PITCH, y + 0.1)


def rail(cell, y, kind):
    tap(cell, kind, -TAP_REACH, y - TAP_H / 2, TAP_REACH, y + TAP_H / 2)
    rect(cell, "m1", -HALF_PITCH, y - TAP_H / 2, HALF_PITCH, y + TAP_H / 2)


def stack(cell, x, y, top=4, bottom=1, pad=(0.2, 0.72)):
    """Vias from Metal(bottom) up to Metal(top) at (x, y), with a pad of
    M2.d area on every metal that the stack passes."""
    for level in range(bottom, top):
        if level > bottom:
            rect(cell, "m%d" % level, x - pad[0] / 2, y - pad[1] / 2, x + pad[0] / 2, y + pad[1] / 2)
        if level == 1:
            via(cell, x, y, lower=(0.06, 0.06))
        elif level == 2:
            via(cell, x, y, level=2, lower=(M1_END, 0.005), upper=(0.005, M1_END))
        else:
            via(cell, x, y, level=level, lower=(0.005, M1_END), upper=(0.005, M1_END))


def dummies(cell, device, gate_length, y0, y1):
    """Field poly beside both ends of a matched row, from y0 to y1."""
    x0, _, x1, _ = device["box"]
    xs = (x0 - DUMMY_X - gate_length, x1 + DUMMY_X)
    for x in xs:
        rect(cell, "poly", x, y0, x + gate_length, y1)
    return [x + gate_length / 2 for x in xs]


def quad_tracks(cell, device, tracks, columns):
    """Join the quad row's sa, sab and data-line diffusions to their tracks,
    and each track to its latch column or data-line riser."""
    for net, y in tracks.items():
        xs = reach(cell, device, net, y)
        if net in columns:
            xs.append(columns[net])
            stack(cell, columns[net], y, top=3, bottom=2)
        else:
            xs.append(-RISER_X if net == "dl" else RISER_X)
            stack(cell, xs[-1], y, bottom=2)
        track(cell, y, xs)


def draw_sense_write(library):
    cell = library.new_cell("sense_write")
    columns = {"sa": -LATCH_X, "sab": LATCH_X}
    ports = {}

    # ground and data lines from the column above
    vss_y = -0.40
    rail(cell, vss_y, "p")
    for x in (-CENTRE, CENTRE):
        rect(cell, "m2", x - 0.1, vss_y - 0.15, x + 0.1, 0.0)
        via(cell, x, vss_y, upper=TRACK_VIA)
    dl_y, dlb_y = -0.90, -1.35
    for x in (-DL_X, DL_X):
        rect(cell, "m2", x - 0.1, dl_y, x + 0.1, 0.0)
    for x in (-DLB_X, DLB_X):
        rect(cell, "m2", x - 0.1, dlb_y, x + 0.1, 0.0)

    # write driver
    sequence = ["dl", "wdata_n", None, "wr_en", "vss", "wr_en", None, "wdata", "dlb"]
    top = dlb_y - 0.40
    driver = centred(cell, "n", top - 1.0, 1.0, 0.13, sequence)
    track(cell, dl_y, reach(cell, driver, "dl", dl_y) + [-DL_X, DL_X])
    track(cell, dlb_y, reach(cell, driver, "dlb", dlb_y) + [-DLB_X, DLB_X])
    reach(cell, driver, "vss", vss_y, via1=False)
    stack(cell, -RISER_X, dl_y, bottom=2)
    stack(cell, RISER_X, dlb_y, bottom=2)
    data_y = top - 1.0 - GATE_TRACK
    for net, side in (("wdata_n", -1), ("wdata", 1)):
        track(cell, data_y, reach(cell, driver, net, data_y) + [side * WDATA_X])
        stack(cell, side * WDATA_X, data_y, top=5, bottom=2)
    enable_y = data_y - 0.45
    reach(cell, driver, "wr_en", enable_y, via1=False)
    line(cell, enable_y)
    ports["wr_en"] = (-HALF_PITCH + 0.1, enable_y, 1)
    well_top = top - 1.0 - 0.34

    # data-line precharge
    top = enable_y - 0.33
    left = -RISER_X + CONT / 2 + CONT_ACTIV - SINGLE
    precharge = [island(cell, "p", left, top - 0.5, 0.5, 0.13, ["vdd", "pre_n", "dl"]),
                 island(cell, "p", -left - SINGLE, top - 0.5, 0.5, 0.13, ["dlb", "pre_n", "vdd"])]
    pre_y = top - 0.5 - GATE_TRACK
    supply_y = top - 0.25
    for device, side in zip(precharge, (-1, 1)):
        reach(cell, device, "pre_n", pre_y, via1=False)
        x = reach(cell, device, "vdd", supply_y)[0]
        track(cell, supply_y, [x, side * STRAP_X])
        stack(cell, side * STRAP_X, supply_y, top=3, bottom=2)
        net = "dl" if side < 0 else "dlb"
        stack(cell, reach(cell, device, net, supply_y, via1=False)[0], supply_y)
    line(cell, pre_y)
    ports["pre_n"] = (-HALF_PITCH + 0.1, pre_y, 1)
    supply_top = supply_y

    # decoupling pair and equalizer, clear of the precharge gate pads
    top = pre_y - 0.52
    rect(cell, "psd", left - PSD_ACTIV, top, -left + PSD_ACTIV, pre_y + GATE_TRACK)
    decouple = [island(cell, "p", left, top - 1.0, 1.0, 0.13, ["sa", "iso", "dl"]),
                island(cell, "p", -left - SINGLE, top - 1.0, 1.0, 0.13, ["dlb", "iso", "sab"])]
    equalizer = centred(cell, "p", top - 0.3, 0.3, 0.13, ["dl", "pre_n", "dlb"])
    reach(cell, equalizer, "pre_n", pre_y, via1=False)
    stack(cell, 0.0, pre_y)
    rect(cell, "m4", -0.1, pre_y - 0.145, 0.1, 0.0)
    iso_y = top - 1.0 - GATE_TRACK
    middle = top - 0.5
    for device, (line_net, latch_net), side in zip(decouple, (("dl", "sa"), ("dlb", "sab")), (-1, 1)):
        reach(cell, device, "iso", iso_y, via1=False)
        stack(cell, side * RISER_X, equalizer["mid"])
        x = reach(cell, device, latch_net, middle, via1=False)[0]
        stack(cell, x, middle, top=3)
        inner = reach(cell, equalizer, line_net, equalizer["mid"], via1=False)[0]
        rect(cell, "m1", min(inner, side * RISER_X) - CONT / 2, equalizer["mid"] - 0.08,
             max(inner, side * RISER_X) + CONT / 2, equalizer["mid"] + 0.08)
    line(cell, iso_y)
    ports["iso"] = (-HALF_PITCH + 0.1, iso_y, 1)
    column_top = middle

    # Latch PMOS, rows ABBA over BAAB. Each channel holds sa and sab, the
    # first with sa outermost, the second with sab outermost, so both nets
    # carry the same length of track and poly. A supply track shields the
    # first from iso, which rises with se, as the second is bounded by the
    # supply track of the inverters.
    shield_y = iso_y - 0.30
    rect(cell, "m2", -STRAP_X - 0.1, shield_y - 0.1, STRAP_X + 0.1, shield_y + 0.1)
    for side in (-1, 1):
        via(cell, side * STRAP_X, shield_y, level=2, lower=(M1_END, 0.005), upper=(0.005, M1_END))
    latch = ["sa", "sab", "vdd", "sa", "sab"]
    sa_y, sab_y = shield_y - 0.50, shield_y - 0.50 - TRACK
    top = sab_y - GATE_TRACK
    upper = centred(cell, "p", top - SENSE_W, SENSE_W, SENSE_L, latch)
    for net, y in (("sa", sa_y), ("sab", sab_y)):
        track(cell, y, reach(cell, upper, net, y) + [columns[net]])
        stack(cell, columns[net], y, top=3, bottom=2)
    ntap_y = top - SENSE_W - 0.65
    reach(cell, upper, "vdd", ntap_y, via1=False)
    contact_y = top - SENSE_W - 0.25
    for x in dummies(cell, upper, SENSE_L, contact_y - 0.15, top + ENDCAP):
        contact(cell, x, contact_y, base="poly", metal=(0.05, 0.05))
        rect(cell, "m1", x - 0.13, ntap_y, x + 0.13, contact_y)
    reach_x = x + SENSE_L / 2 + PSD_ACTIV
    rect(cell, "psd", -reach_x, top - SENSE_W - PSD_GATE, reach_x, top + PSD_GATE)

    # well tie between the rows
    tap(cell, "n", -TAP_REACH + 0.1, ntap_y - TAP_H / 2, TAP_REACH - 0.1, ntap_y + TAP_H / 2)
    rect(cell, "m1", -HALF_PITCH, ntap_y - TAP_H / 2, HALF_PITCH, ntap_y + TAP_H / 2)
    for side in (-1, 1):
        stack(cell, side * STRAP_X, ntap_y, top=3)
    ports["vdd"] = (-HALF_PITCH + 0.1, ntap_y, 1)

    top = ntap_y - TAP_H / 2 - 0.50
    lower = centred(cell, "p", top - SENSE_W, SENSE_W, SENSE_L, latch[::-1])
    reach(cell, lower, "vdd", ntap_y, via1=False)
    contact_y = top + 0.25
    for x in dummies(cell, lower, SENSE_L, top - SENSE_W - ENDCAP, contact_y + 0.15):
        contact(cell, x, contact_y, base="poly", metal=(0.05, 0.05))
        rect(cell, "m1", x - 0.13, contact_y, x + 0.13, ntap_y)
    rect(cell, "psd", -reach_x, top - SENSE_W - PSD_GATE, reach_x, top + PSD_GATE)
    sa_y = top - SENSE_W - GATE_TRACK
    sab_y = sa_y - TRACK
    for net, y in (("sa", sa_y), ("sab", sab_y)):
        track(cell, y, reach(cell, lower, net, y) + [columns[net]])
        stack(cell, columns[net], y, top=3, bottom=2)

    # Enable inverters, se to se_b to se_d. Their gates run straight from
    # the PMOS row to the NMOS row, and their supplies leave away from the
    # gap between the rows.
    supply_low = sab_y - 0.50
    top = supply_low - 0.30
    left, right = -INVERTER_GAP / 2 - SINGLE, INVERTER_GAP / 2
    pmos = [island(cell, "p", left, top - 0.5, 0.5, 0.13, ["vdd", "se", "se_b"]),
            island(cell, "p", right, top - 1.0, 1.0, 0.13, ["vdd", "se_b", "se_d"])]
    xs = []
    for device in pmos:
        xs += reach(cell, device, "vdd", supply_low)
    track(cell, supply_low, xs + [-STRAP_X, STRAP_X])
    for side in (-1, 1):
        stack(cell, side * STRAP_X, supply_low, top=3, bottom=2)
        rect(cell, "m3", side * STRAP_X - 0.1, supply_low - 0.145, side * STRAP_X + 0.1, supply_top + 0.145)
    via(cell, STRAP_X, supply_top, level=3, lower=(0.005, M1_END), upper=(0.005, M1_END))
    rect(cell, "m4", STRAP_X - 0.1, supply_top - 0.145, STRAP_X + 0.1, 0.0)
    well_bottom = top - 1.0 - 0.31
    rect(cell, "nwell", -HALF_PITCH, well_bottom, HALF_PITCH, well_top)

    jumper_y = top - 1.0 - 0.30
    top = min(jumper_y - 0.34, top - 1.0 - WELL_GAP)
    nmos = [island(cell, "n", left, top - 0.3, 0.3, 0.13, ["vss", "se", "se_b"]),
            island(cell, "n", right, top - 0.5, 0.5, 0.13, ["vss", "se_b", "se_d"])]
    for upper_device, lower_device in zip(pmos, nmos):
        upper_gate, lower_gate = gate_box(upper_device), gate_box(lower_device)
        rect(cell, "poly", upper_gate[0], lower_gate[3] - 0.01, upper_gate[2], upper_gate[1] + 0.01)
    for net, upper_device, lower_device in (("se_b", pmos[0], nmos[0]), ("se_d", pmos[1], nmos[1])):
        x = diff_x(upper_device, net)
        rect(cell, "m1", x - CONT / 2, lower_device["mid"], x + CONT / 2, upper_device["mid"])

    # se_b onto the second gate, se onto its line
    x = diff_x(pmos[1], "vdd")
    contact(cell, x, jumper_y, base="poly", metal=(0.05, 0.05))
    rect(cell, "poly", x - 0.15, jumper_y - 0.15, gate_box(pmos[1])[2], jumper_y + 0.15)
    rect(cell, "m1", diff_x(pmos[0], "se_b") - CONT / 2, jumper_y - 0.08, x, jumper_y + 0.08)
    x = diff_x(pmos[0], "vdd") - 0.02
    contact(cell, x, jumper_y, base="poly", metal=(0.05, 0.05))
    via(cell, x, jumper_y, lower=(0.06, 0.06))
    rect(cell, "poly", x - 0.15, jumper_y - 0.15, gate_box(pmos[0])[2], jumper_y + 0.15)
    line(cell, jumper_y, "m2")
    ports["se"] = (-HALF_PITCH + 0.1, jumper_y, 2)

    # substrate tie under the inverters
    vss_low = top - 1.00
    rail(cell, vss_low, "p")
    for device in nmos:
        reach(cell, device, "vss", vss_low, via1=False)

    # Metal5 straps join this tie to the ground stubs at the top, since
    # Metal2 to Metal4 have no free track beside the supply straps there.
    strap_y = -0.35
    for side in (-1, 1):
        stack(cell, side * GROUND_X, vss_low, top=5)
        via(cell, side * CENTRE, strap_y, level=2, lower=(0.005, M1_END), upper=(0.005, M1_END))
        rect(cell, "m3", side * CENTRE - 0.105, strap_y - 0.35, side * CENTRE + 0.105, strap_y + 0.35)
        stack(cell, side * CENTRE, strap_y, top=5, bottom=3, pad=(0.21, 0.70))
        rect(cell, "m5", side * GROUND_X - 0.1, vss_low - 0.145, side * GROUND_X + 0.1, strap_y + 0.1)
        rect(cell, "m5", min(side * CENTRE, side * GROUND_X) - 0.145, strap_y - 0.1,
             max(side * CENTRE, side * GROUND_X) + 0.145, strap_y + 0.1)

    # tail, with both gates joined over the drain
    gate_y = vss_low - TAP_H / 2 - 0.335
    top = gate_y - 0.32
    tail = centred(cell, "n", top - 2.0, 2.0, 0.13, ["vss", "se_d", "tail", "se_d", "vss"])
    gates = [t[2] for t in tail["terminals"] if t[1] == "gate"]
    for gate in gates:
        rect(cell, "poly", gate[0], gate[3] - 0.01, gate[2], gate_y)
    rect(cell, "poly", gates[0][0], gate_y - 0.15, gates[1][2], gate_y + 0.15)
    contact(cell, 0.0, gate_y, base="poly", metal=(0.05, 0.05))
    via(cell, 0.0, gate_y, lower=(0.06, 0.06))
    x = diff_x(nmos[1], "se_d")
    via(cell, x, nmos[1]["mid"], lower=(0.01, M1_END))
    rect(cell, "m2", -0.1, nmos[1]["mid"] - 0.1, x + 0.145, nmos[1]["mid"] + 0.1)
    rect(cell, "m2", -0.1, gate_y - 0.1, 0.1, nmos[1]["mid"] + 0.1)
    reach(cell, tail, "vss", vss_low, via1=False)
    dummy_y = vss_low - TAP_H / 2 - 0.25

    # Latch and input NMOS, two rows whose tail diffusions meet on the axis.
    # n1 and n2 cross between the rows, n2 through a Metal3 jog on the axis.
    quad = ["sa", "sab", "n1", "dlb", "tail", "dl", "n2", "sa", "sab"]
    tracks = {"dlb": top - 2.0 - 0.55}
    for net in ("sab", "sa", "dl"):
        tracks[net] = min(tracks.values()) - TRACK
    top = tracks["dl"] - GATE_TRACK
    upper = centred(cell, "n", top - SENSE_W, SENSE_W, SENSE_L, quad)
    quad_tracks(cell, upper, tracks, columns)
    cross = [top - SENSE_W - 0.25 - index * 0.50 for index in range(3)]
    top = cross[2] - 0.25
    lower = centred(cell, "n", top - SENSE_W, SENSE_W, SENSE_L, quad[::-1])
    for device, net, y in ((upper, "n2", cross[0]), (upper, "n1", cross[1]),
                           (lower, "n1", cross[1]), (lower, "n2", cross[2])):
        reach(cell, device, net, y)
    track(cell, cross[0], [0.0, -diff_x(upper, "n1")])
    track(cell, cross[1], [-diff_x(upper, "n1"), diff_x(upper, "n1")])
    track(cell, cross[2], [0.0, diff_x(upper, "n1")])
    for y in (cross[0], cross[2]):
        via(cell, 0.0, y, level=2, lower=(M1_END, 0.005), upper=(0.005, M1_END))
    rect(cell, "m3", -0.1, cross[2] - 0.145, 0.1, cross[0] + 0.145)
    rect(cell, "m1", -CONT / 2, lower["mid"], CONT / 2, tail["mid"])

    tracks = {"dlb": top - SENSE_W - GATE_TRACK}
    for net in ("sab", "sa", "dl"):
        tracks[net] = min(tracks.values()) - TRACK
    quad_tracks(cell, lower, tracks, columns)
    for x in dummies(cell, upper, SENSE_L, top - SENSE_W - ENDCAP, dummy_y + 0.15):
        contact(cell, x, dummy_y, base="poly", metal=(0.05, 0.05))
        rect(cell, "m1", x - 0.13, dummy_y, x + 0.13, vss_low)
    bottom = tracks["dl"] - 0.45

    # data-line risers, latch-node and write-data columns to the lower edge
    for x in (-RISER_X, RISER_X):
        rect(cell, "m4", x - 0.1, tracks["dl"] - 0.145, x + 0.1, dl_y + 0.145)
    for net, x in columns.items():
        rect(cell, "m3", x - 0.1, bottom, x + 0.1, column_top + 0.145)
        ports[net] = (x, bottom + 0.1, 3)
    for net, x in (("wdata_n", -WDATA_X), ("wdata", WDATA_X)):
        rect(cell, "m5", x - 0.1, bottom + 0.31, x + 0.1, data_y + 0.145)
        rect(cell, "m3", x - 0.1, bottom, x + 0.1, bottom + 0.81)
        stack(cell, x, bottom + 0.45, top=5, bottom=3)
        ports[net] = (x, bottom + 0.1, 3)
    ports["vss"] = (-HALF_PITCH + 0.1, vss_y, 1)

    for net, (x, y, metal) in ports.items():
        label(cell, net, x, y, metal)
    return cell


# ------------------------------------------------------------------------------
# Core: column over the sense and write block
# ------------------------------------------------------------------------------

PRE_N_X     = 0.90               # Metal2 gap between bl and the vss track
PRE_N_PAD   = (-2.485, -1.765)   # M2.b to the sel_n pad below and the vdd stub above
VDD_TAP     = (DLB_X, -1.30)     # supply drop onto the vdd stub of the well-tie rail
SENSE_PORTS = ("se", "iso", "wr_en", "sa", "sab", "wdata", "wdata_n")


def column_core(lib, sense):
    top = lib.new_cell("column_core")
    top.add(gdstk.Reference(column(lib)))
    top.add(gdstk.Reference(sense, (0.0, BOTTOM)))

    # Precharge enable, up the axis on Metal4 and across on Metal3 to the
    # gap between bl and vss. Metal4 stays on the axis, because the strap's
    # col_n stub runs on Metal4 at 0.72 um.
    rect(top, "m4", -0.1, BOTTOM, 0.1, PRE_N_Y)
    via(top, 0.0, PRE_N_Y, level=3, lower=(M1_END, 0.005), upper=(0.005, M1_END))
    rect(top, "m3", -0.145, PRE_N_Y - 0.1, PRE_N_X + 0.145, PRE_N_Y + 0.1)
    via(top, PRE_N_X, PRE_N_Y, level=2, lower=(0.005, M1_END), upper=(M1_END, 0.005))
    via(top, PRE_N_X, PRE_N_Y)
    rect(top, "m2", PRE_N_X - 0.1, PRE_N_PAD[0], PRE_N_X + 0.1, PRE_N_PAD[1])   # M2.d

    # The partner column's vss track starts with a 0.17 um piece here, so
    # the block's ground stub under it keeps M2.d in the core alone.
    rect(top, "m2", -CENTRE - 0.1, BOTTOM, -CENTRE + 0.1, BOTTOM + 0.17)

    # supply, onto the vdd stub of the well-tie rail
    x, y = VDD_TAP
    rect(top, "m4", STRAP_X - 0.1, BOTTOM, STRAP_X + 0.1, y + 0.1)
    rect(top, "m4", x - 0.1, y - 0.1, STRAP_X + 0.1, y + 0.1)
    rect(top, "m3", x - 0.1, y - 0.36, x + 0.1, y + 0.36)                 # M3.d
    via(top, x, y, level=2, lower=(0.005, M1_END), upper=(0.005, M1_END))
    via(top, x, y, level=3, lower=(0.005, M1_END), upper=(0.005, M1_END))

    # ports
    label_column(top)
    for text in sense.labels:
        if text.text in SENSE_PORTS:
            metal = {8: 1, 10: 2, 30: 3}[text.layer]
            label(top, text.text, text.origin[0], text.origin[1] + BOTTOM, metal)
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
