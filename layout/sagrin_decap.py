# ==========================================================================
#  sagrin_decap.py  Damped decap, eight branches of hv NMOS gate
# ==========================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

# --------------------------------------------------------------------------
#  Array
# --------------------------------------------------------------------------
# A branch is a pair of rows about one gate bar, each row two PCells either
# side of a channel that holds the branch's rppd; pairs stacked, ties
# between them.
BRANCHES = 8
NG       = 120                  # fingers a PCell
FW       = 10.0                 # finger width
L_GATE   = 1.0
PITCH    = 1.38                 # finger pitch, from the PCell
ROW_W    = NG * PITCH + 0.30    # Activ, 165.9
CHANNEL  = 12.0                 # rppd, Bi band, VSS column
X_RIGHT  = ROW_W + CHANNEL      # right PCells
X_END    = X_RIGHT + ROW_W

# Rows of a pair, from its base
ROW_B   = FW + 1.2              # row A at 0, gate bar between
TIE     = (-1.6, -0.6)          # ptap under row A, 0.6 off
PAIR    = ROW_B + FW + 0.6 - TIE[0]     # 23.4

# Gate bar between the rows, two rows of contacts
BAR      = (FW + 0.18, ROW_B - 0.18)    # poly over the finger ends
CONT_Y   = (FW + 0.34, FW + 0.70)       # contact bottoms
M1_BAR   = (FW + 0.29, FW + 0.91)
M2_BAR   = (FW + 0.30, FW + 0.90)
BAR_VIA  = FW + 0.60                    # via centres

# Bi on Metal2 over each row, from the row's base
SHEET     = (0.5, FW - 0.5)
STRIP_VIA = (1.0, 3.0, 5.0, 7.0, 9.0)
STRIP_PAD = 0.29                # strips are 0.16

# Channel, from the left PCells' edge. The left rows' Bi sheets end at
# the rppd; the right rows' cross the channel only in a band beside its
# body, so that the VSS column climbs to Metal3 at each tie.
RES_W     = 15.0                            # rppd width, along y
RES_X     = ROW_W + 4.0                     # rppd turned by 90 degrees
RES_Y     = FW + 0.6 - RES_W / 2            # centred on the bar
BI_HEAD   = (ROW_W + 1.0, RES_X - 0.63)     # left head, widened
VSS_COL   = (RES_X + 0.13, X_RIGHT - 2.5)   # right head, widened
SHEET_END = RES_X - 0.3                     # left sheets
BAND      = (ROW_W + 0.5, X_RIGHT + 0.3, RES_Y + 0.4, RES_Y + RES_W - 0.4)
CLIMB     = 3.8                             # landing about each tie

# Metal3 lines: VDD over each bar, VSS over each tie
VDD_LINE = (FW + 0.6 - 5.0, FW + 0.6 + 5.0)
VSS_HALF = 4.0

# TopMetal2: straps alternating VSS and VDD, rails below and above. The
# decap's largest current, C dV/dt of 54 mA on a 3 V, 10 ns edge, is under
# 1 mA/um on seven 14 um straps a rail.
STRAPS    = 14
STRAP_W   = 14.0
STRAP_GAP = 10.0
RAIL_H    = 15.0
RAIL_GAP  = 7.0

# Vias (size, space, inset), arrays at the wider space of V1.b1 and Vn.b1
VIA    = (0.19, 0.29, 0.1)
TVIA1  = (0.42, 0.42, 0.45)
TVIA2  = (0.90, 1.06, 0.6)


# --------------------------------------------------------------------------
#  PCells
# --------------------------------------------------------------------------
def check_pcells(layout, nmos, res, tap):
    """Every line is placed on these constants, not read from the cells."""
    activ = [b for b in kit.boxes(layout, nmos, "Activ") if b.height() > 1.0]
    kit.expect("nmosHV Activ", [v for b in activ for v in (b.left, b.bottom, b.right, b.top)],
           [0.0, 0.0, ROW_W, FW])
    strips = kit.boxes(layout, nmos, "Metal1")
    kit.expect("nmosHV strips", [b.center().x for b in strips],
           [0.15 + k * PITCH for k in range(NG + 1)])
    fingers = kit.boxes(layout, nmos, "GatPoly")
    kit.expect("nmosHV fingers", [v for b in fingers for v in (b.left, b.right, b.bottom, b.top)],
           [v for k in range(NG) for v in (0.34 + k * PITCH, 0.34 + k * PITCH + L_GATE,
                                            -0.18, FW + 0.18)])
    if len(kit.boxes(layout, nmos, "Cont")) < (NG + 1) * 20:
        raise RuntimeError("nmosHV: the strips are not contacted")
    heads = kit.boxes(layout, res, "Metal1")
    kit.expect("rppd heads", [v for b in heads for v in (b.left, b.bottom, b.right, b.top)],
           [0.02, -0.43, RES_W - 0.02, -0.13, 0.02, 0.63, RES_W - 0.02, 0.93])
    if not kit.boxes(layout, tap, "Metal1"):
        raise RuntimeError("ptap1: the PCell drew nothing")


# --------------------------------------------------------------------------
#  Shapes
# --------------------------------------------------------------------------
def via_fill(top, layout, name, x1, y1, x2, y2, rule):
    """Array filling the box"""
    size, space, inset = rule
    pitch = size + space
    x1, y1, x2, y2 = x1 + inset, y1 + inset, x2 - inset, y2 - inset
    nx = int((x2 - x1 + space) // pitch)
    ny = int((y2 - y1 + space) // pitch)
    if nx < 1 or ny < 1:
        raise RuntimeError(f"no room for {name} in {x1, y1, x2, y2}")
    ox = x1 + (x2 - x1 - (nx * pitch - space)) / 2
    oy = y1 + (y2 - y1 - (ny * pitch - space)) / 2
    for i in range(nx):
        for j in range(ny):
            kit.box(top, layout, name, ox + i * pitch, oy + j * pitch,
                    ox + i * pitch + size, oy + j * pitch + size)


def via_at(top, layout, name, x, y):
    """One Via1 or Via2, centred"""
    h = VIA[0] / 2
    kit.box(top, layout, name, x - h, y - h, x + h, y + h)


def stack(top, layout, x1, y1, x2, y2):
    """Metal3 to TopMetal2 in a box"""
    for name in ("Metal4", "Metal5", "TopMetal1"):
        kit.box(top, layout, name, x1, y1, x2, y2)
    via_fill(top, layout, "Via3", x1, y1, x2, y2, VIA)
    via_fill(top, layout, "Via4", x1, y1, x2, y2, VIA)
    via_fill(top, layout, "TopVia1", x1, y1, x2, y2, TVIA1)
    via_fill(top, layout, "TopVia2", x1, y1, x2, y2, TVIA2)


# --------------------------------------------------------------------------
#  Branch
# --------------------------------------------------------------------------
def draw_half(top, layout, nmos, x0, y0):
    """Two PCells about a gate bar"""
    kit.place(top, nmos, x0, y0)
    kit.place(top, nmos, x0, y0 + ROW_B)

    # Gate bar, contacted over every finger and strip
    g_last = 0.34 + (NG - 1) * PITCH + L_GATE
    kit.box(top, layout, "GatPoly", x0 + 0.34, y0 + BAR[0], x0 + g_last, y0 + BAR[1])
    xs = [0.84 + k * PITCH for k in range(NG)] + [0.15 + k * PITCH for k in range(1, NG)]
    for x in xs:
        for yc in CONT_Y:
            kit.box(top, layout, "Cont", x0 + x - 0.08, y0 + yc, x0 + x + 0.08, y0 + yc + 0.16)

    # VDD on the bar, Metal1 and Metal2, up to Metal3
    kit.box(top, layout, "Metal1", x0 + 0.65, y0 + M1_BAR[0], x0 + g_last - 0.2, y0 + M1_BAR[1])
    kit.box(top, layout, "Metal2", x0 + 0.65, y0 + M2_BAR[0], x0 + g_last - 0.2, y0 + M2_BAR[1])
    for k in range(NG - 1):
        x = x0 + 0.84 + k * PITCH + PITCH / 4
        via_at(top, layout, "Via1", x, y0 + BAR_VIA)
        via_at(top, layout, "Via2", x, y0 + BAR_VIA)

    # Strips widened, up to the Bi sheets
    for row in (0.0, ROW_B):
        for k in range(NG + 1):
            x = x0 + 0.15 + k * PITCH
            kit.box(top, layout, "Metal1", x - STRIP_PAD / 2, y0 + row + SHEET[0],
                    x + STRIP_PAD / 2, y0 + row + SHEET[1])
            for yv in STRIP_VIA:
                via_at(top, layout, "Via1", x, y0 + row + yv)


def draw_branch(top, layout, cells, y0, net):
    nmos, res = cells
    draw_half(top, layout, nmos, 0.0, y0)
    draw_half(top, layout, nmos, X_RIGHT, y0)

    # Bi sheets over both rows, joined by the band across the channel
    for row in (0.0, ROW_B):
        kit.box(top, layout, "Metal2", 0.0, y0 + row + SHEET[0], SHEET_END, y0 + row + SHEET[1])
        kit.box(top, layout, "Metal2", X_RIGHT, y0 + row + SHEET[0], X_END, y0 + row + SHEET[1])
    kit.box(top, layout, "Metal2", BAND[0], y0 + BAND[2], BAND[1], y0 + BAND[3])
    # Bi named as in the schematic, for the drawn-device netlist
    kit.label(top, layout, "Metal2", net, (BAND[0] + BAND[1]) / 2, y0 + (BAND[2] + BAND[3]) / 2)

    # VDD line over the bar
    kit.box(top, layout, "Metal3", -1.0, y0 + VDD_LINE[0], X_END + 1.0, y0 + VDD_LINE[1])

    # rppd in the channel: Bi head up to the sheets, VSS head down the column
    ry = y0 + RES_Y
    kit.place(top, res, RES_X, ry, rotation=90)
    kit.box(top, layout, "Metal1", BI_HEAD[0], ry + 0.02, BI_HEAD[1], ry + RES_W - 0.02)
    via_fill(top, layout, "Via1", BI_HEAD[0], ry + 0.02, BI_HEAD[1], ry + RES_W - 0.02, VIA)
    kit.box(top, layout, "Metal1", VSS_COL[0], y0 + TIE[0], VSS_COL[1], y0 + PAIR + TIE[1])


def draw_climb(top, layout, yc):
    """VSS column up to Metal3 at a tie"""
    x1, x2 = VSS_COL[0] + 0.3, VSS_COL[1]
    kit.box(top, layout, "Metal1", VSS_COL[0], yc - CLIMB - 0.2, x2, yc + CLIMB + 0.2)
    kit.box(top, layout, "Metal2", x1, yc - CLIMB - 0.2, x2, yc + CLIMB + 0.2)
    via_fill(top, layout, "Via1", x1, yc - CLIMB, x2, yc + CLIMB, VIA)
    via_fill(top, layout, "Via2", x1, yc - CLIMB, x2, yc + CLIMB, VIA)


# --------------------------------------------------------------------------
#  Block
# --------------------------------------------------------------------------
def main(out):
    layout, top = kit.new_layout("sagrin_decap")

    # PCells, checked
    nmos = kit.device(layout, "nmosHV", w=f"{NG * FW:g}u", l=f"{L_GATE:g}u", ng=str(NG))
    res = kit.device(layout, "rppd", w=f"{RES_W:g}u", l="0.5u")
    tap = kit.device(layout, "ptap1", w=f"{ROW_W:g}u", l=f"{TIE[1] - TIE[0]:g}u")
    check_pcells(layout, nmos, res, tap)

    # Branches
    for k in range(BRANCHES):
        draw_branch(top, layout, (nmos, res), k * PAIR, f"B{k + 1}")

    # Ties under, between and over the pairs, VSS up to Metal3
    ties = [k * PAIR + (TIE[0] + TIE[1]) / 2 for k in range(BRANCHES + 1)]
    for k, yc in enumerate(ties):
        y1, y2 = k * PAIR + TIE[0], k * PAIR + TIE[1]
        kit.place(top, tap, 0.0, y1)
        kit.place(top, tap, X_RIGHT, y1)
        kit.box(top, layout, "Metal1", 0.0, y1, X_END, y2)
        kit.box(top, layout, "Metal2", 0.0, y1, X_END, y2)
        for i in range(int(X_END - 1.0)):
            x = 0.7 + i
            if VSS_COL[0] - 0.5 < x < VSS_COL[1] + 0.5:
                continue                            # the climb's own array
            via_at(top, layout, "Via1", x, yc)
            via_at(top, layout, "Via2", x, yc)
        kit.box(top, layout, "Metal3", -1.0, yc - VSS_HALF, X_END + 1.0, yc + VSS_HALF)
        draw_climb(top, layout, yc)

    # Thick oxide over each column of PCells and ties
    y_low, y_high = TIE[0] - 0.6, BRANCHES * PAIR + TIE[1] + 0.6
    kit.box(top, layout, "ThickGateOx", -0.6, y_low, ROW_W + 0.6, y_high)
    kit.box(top, layout, "ThickGateOx", X_RIGHT - 0.6, y_low, X_END + 0.6, y_high)

    # --------------------------------------------------------------------
    #  Straps
    # --------------------------------------------------------------------
    # VSS rail below, VDD rail above, straps between on TopMetal2, each
    # stacked down to its own Metal3 lines
    span = STRAPS * (STRAP_W + STRAP_GAP) - STRAP_GAP
    x0 = (X_END - span) / 2
    vss_rail = (ties[0] - VSS_HALF - RAIL_GAP - RAIL_H, ties[0] - VSS_HALF - RAIL_GAP)
    vdd_rail = (ties[-1] + VSS_HALF + RAIL_GAP, ties[-1] + VSS_HALF + RAIL_GAP + RAIL_H)
    kit.box(top, layout, "TopMetal2", x0, vss_rail[0], x0 + span, vss_rail[1])
    kit.box(top, layout, "TopMetal2", x0, vdd_rail[0], x0 + span, vdd_rail[1])
    for i in range(STRAPS):
        sx = x0 + i * (STRAP_W + STRAP_GAP)
        if i % 2 == 0:
            kit.box(top, layout, "TopMetal2", sx, vss_rail[0], sx + STRAP_W, vdd_rail[0] - 5.0)
            for yc in ties:
                stack(top, layout, sx + 1.0, yc - VSS_HALF + 0.5, sx + STRAP_W - 1.0,
                      yc + VSS_HALF - 0.5)
        else:
            kit.box(top, layout, "TopMetal2", sx, vss_rail[1] + 5.0, sx + STRAP_W, vdd_rail[1])
            for k in range(BRANCHES):
                y = k * PAIR
                stack(top, layout, sx + 1.0, y + VDD_LINE[0] + 0.5, sx + STRAP_W - 1.0,
                      y + VDD_LINE[1] - 0.5)

    # --------------------------------------------------------------------
    #  Ports
    # --------------------------------------------------------------------
    xm = X_END / 2
    kit.port(top, layout, "TopMetal2", "VDD", xm - 10.0, vdd_rail[0] + 3.0, xm + 10.0, vdd_rail[1] - 3.0)
    kit.port(top, layout, "TopMetal2", "VSS", xm - 10.0, vss_rail[0] + 3.0, xm + 10.0, vss_rail[1] - 3.0)

    kit.write(layout, out)


main(kit.out_path(globals(), "sagrin_decap"))
