# ==========================================================================
#  sagrin_core.py  Degenerated cascode with M1, M2 and Cd
# ==========================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

# --------------------------------------------------------------------------
#  Sizes, um
# --------------------------------------------------------------------------
# M1, two rows of the mirror's 3 um x 0.18 um finger
M1_NG, M1_W, M1_L, M1_PITCH = 25, 3.0, 0.18, 0.56
M1_ROW = 14.30          # row active width, PCell
M1_GAP = 1.0            # between the two rows

# M2, one row
M2_NG, M2_W, M2_L, M2_PITCH = 24, 5.0, 0.13, 0.51
M2_ROW = 12.54

# Rows, ties and caps
STRIPE0 = 0.15          # first stripe centre
TAP     = 1.0           # tie strip width
CD_W    = 33.3          # Cd side, tunes the 2.2 nH Ld
CEX_W   = 11.0          # Cex side, G1 to S1


# --------------------------------------------------------------------------
#  Helpers
# --------------------------------------------------------------------------
def via_stack(layout, bottom, top_layer, cols, rows, cols_t=None, rows_t=None):
    """TopVia counts cols_t x rows_t"""
    top_count = (cols if cols_t is None else cols_t, rows if rows_t is None else rows_t)
    return kit.via_stack(layout, bottom, top_layer, cols, rows, top_count, top_count)


device = kit.device


def gate_bar(top, layout, x0, y0, ng, pitch, l_gate, w, up):
    """Caller draws the Metal1 strap"""
    if up:
        py1, py2, cy = y0 + w + 0.18, y0 + w + 0.90, y0 + w + 0.56
    else:
        py1, py2, cy = y0 - 0.90, y0 - 0.18, y0 - 0.56
    kit.box(top, layout, "GatPoly", x0 + 0.34, py1, x0 + 0.34 + (ng - 1) * pitch + l_gate, py2)
    con = via_stack(layout, "GatPoly", "Metal1", 1, 2)
    for k in range(ng):
        kit.place(top, con, x0 + 0.34 + k * pitch + l_gate / 2, cy)


# --------------------------------------------------------------------------
#  Block
# --------------------------------------------------------------------------
def main(out):
    layout, top = kit.new_layout("sagrin_core")

    # ------------------------------------------------------------------
    #  M1
    # ------------------------------------------------------------------
    # Two rows, gates down
    m1 = device(layout, "nmos", w=f"{M1_NG * M1_W:g}u", l=f"{M1_L:g}u", ng=str(M1_NG))
    rows = (0.0, M1_ROW + M1_GAP)
    x_end = rows[1] + M1_ROW                      # M1 rows' right edge
    s1_y1, s1_y2 = M1_W + 0.30, M1_W + 2.30       # S1 bus, Metal1
    x_y1, x_y2 = s1_y2 + 0.30, s1_y2 + 1.50       # X bus, Metal2
    xdrain = via_stack(layout, "Metal1", "Metal2", 1, 7)
    for x0 in rows:
        kit.place(top, m1, x0, 0.0)
        gate_bar(top, layout, x0, 0.0, M1_NG, M1_PITCH, M1_L, M1_W, up=False)
        for k in range(M1_NG + 1):
            xc = x0 + STRIPE0 + k * M1_PITCH
            if k % 2 == 0:      # source up into S1
                kit.box(top, layout, "Metal1", xc - 0.08, M1_W - 0.01, xc + 0.08, s1_y1 + 0.01)
            else:               # drain to X
                kit.place(top, xdrain, xc, M1_W / 2)
                kit.box(top, layout, "Metal2", xc - 0.105, 0.2, xc + 0.105, x_y1 + 0.1)

    # G1 strap, Metal1 under Metal2, fed at its middle to halve the run
    g_y1, g_y2 = -1.30, -0.30
    kit.box(top, layout, "Metal1", 0.04, g_y1, x_end - 0.04, g_y2)
    kit.box(top, layout, "Metal2", 0.04, g_y1, x_end - 0.04, g_y2)
    gv = via_stack(layout, "Metal1", "Metal2", 32, 2)
    for x0 in rows:
        kit.place(top, gv, x0 + M1_ROW / 2, (g_y1 + g_y2) / 2)

    # G1 feed and port
    xm = x_end / 2
    feed_y1 = g_y1 - 3.0
    kit.box(top, layout, "Metal2", xm - 1.0, feed_y1, xm + 1.0, g_y1 + 0.01)
    kit.port(top, layout, "Metal2", "G1", xm - 1.0, feed_y1, xm + 1.0, feed_y1 + 2.0)

    # S1 bus and port
    kit.port(top, layout, "Metal1", "S1", 0.04, s1_y1, x_end - 0.04, s1_y2)

    # X bus with a Metal1 strip. M2's sources reach it on Metal1 only, since
    # X metal beside M2's drains adds D2 to X capacitance.
    kit.box(top, layout, "Metal2", 0.04, x_y1, x_end - 0.04, x_y2)
    kit.box(top, layout, "Metal1", 0.04, x_y2 - 0.9, x_end - 0.04, x_y2)
    kit.place(top, via_stack(layout, "Metal1", "Metal2", 64, 2), x_end / 2, x_y2 - 0.45)

    # ------------------------------------------------------------------
    #  Cex
    # ------------------------------------------------------------------
    # Right of M1
    cex = device(layout, "cmim", w=f"{CEX_W:g}u", l=f"{CEX_W:g}u")
    ex, ey = x_end + 5.6, -3.0                    # MIM's lower left corner
    kit.place(top, cex, ex, ey)

    # G1 to top plate
    gx = x_end + 3.2                              # left of the bottom plate
    kit.box(top, layout, "Metal2", x_end - 0.5, g_y1, gx + 0.5, g_y2)
    kit.place(top, via_stack(layout, "Metal2", "TopMetal1", 2, 2, 1, 1), gx, (g_y1 + g_y2) / 2)
    kit.box(top, layout, "TopMetal1", gx - 1.0, g_y1 - 0.6, ex + 2.0, g_y2 + 0.6)

    # S1 to bottom plate
    sx = x_end + 0.35                             # right of the last drain
    kit.box(top, layout, "Metal1", x_end - 0.5, s1_y1, sx + 0.3, s1_y2)
    kit.place(top, via_stack(layout, "Metal1", "Metal3", 1, 3), sx, (s1_y1 + s1_y2) / 2)
    kit.box(top, layout, "Metal3", sx - 0.3, s1_y1, ex + 3.0, s1_y2)
    kit.place(top, via_stack(layout, "Metal3", "Metal5", 3, 3), ex + 2.0, (s1_y1 + s1_y2) / 2)

    # ------------------------------------------------------------------
    #  M2
    # ------------------------------------------------------------------
    # One row, gates up
    m2 = device(layout, "nmos", w=f"{M2_NG * M2_W:g}u", l=f"{M2_L:g}u", ng=str(M2_NG))
    x2 = (x_end - M2_ROW) / 2
    y2 = x_y2 + 1.0
    kit.place(top, m2, x2, y2)
    gate_bar(top, layout, x2, y2, M2_NG, M2_PITCH, M2_L, M2_W, up=True)
    d_y1 = y2 + M2_W + 1.9                        # D2 bus, Metal3
    d_y2 = d_y1 + 2.5
    xdrn = via_stack(layout, "Metal1", "Metal3", 1, 12)
    for k in range(M2_NG + 1):
        xc = x2 + STRIPE0 + k * M2_PITCH
        if k % 2 == 0:          # source to X
            kit.box(top, layout, "Metal1", xc - 0.08, x_y2 - 0.01, xc + 0.08, y2 + 0.01)
        else:                   # drain to D2
            kit.place(top, xdrn, xc, y2 + M2_W / 2)
            kit.box(top, layout, "Metal3", xc - 0.105, y2 + M2_W / 2, xc + 0.105, d_y1 + 0.1)

    # G2 strap and port
    gs_y1, gs_y2 = y2 + M2_W + 0.30, y2 + M2_W + 1.30
    kit.box(top, layout, "Metal1", x2 + 0.04, gs_y1, x2 + M2_ROW - 0.04, gs_y2)
    kit.port(top, layout, "Metal1", "G2", 0.04, gs_y1, x2 + 0.05, gs_y2)

    # D2 bus and lifts
    kit.port(top, layout, "Metal3", "D2", 0.04, d_y1, x_end - 0.04, d_y2)
    lift = via_stack(layout, "Metal3", "TopMetal1", 8, 4, 4, 2)
    lifts_x = (x_end / 2 - 6.0, x_end / 2 + 6.0)
    ly_c = (d_y1 + d_y2) / 2
    for lx in lifts_x:
        kit.place(top, lift, lx, ly_c)

    # ------------------------------------------------------------------
    #  Cd
    # ------------------------------------------------------------------
    # Above, centred on the core
    cd = device(layout, "cmim", w=f"{CD_W:g}u", l=f"{CD_W:g}u")
    cx = x_end / 2 - CD_W / 2
    cy = d_y2 + 3.5
    kit.place(top, cd, cx, cy)

    # Plates to D2 and VDD
    kit.box(top, layout, "TopMetal1", lifts_x[0] - 1.89, ly_c - 1.05, lifts_x[1] + 1.89, cy + 2.0)
    kit.port(top, layout, "Metal5", "VDD", cx - 4.0, cy + 10.0, cx - 0.5, cy + 31.0)

    # ------------------------------------------------------------------
    #  Substrate ties
    # ------------------------------------------------------------------
    # Bottom strip
    ty2 = feed_y1 + 1.0
    ty1 = ty2 - TAP
    xl, xr = -2.05, x_end + 1.05
    kit.place(top, device(layout, "ptap1", w=f"{xr + TAP - xl:g}u", l=f"{TAP:g}u"), xl, ty1)

    # Side strips up to M2's top, every N+ within 15 um
    top_y = y2 + M2_W
    for xs in (xl, xr):
        kit.place(top, device(layout, "ptap1", w=f"{TAP:g}u", l=f"{top_y - ty2:g}u"), xs, ty2)
        kit.box(top, layout, "Metal1", xs + 0.08, ty1 + 0.18, xs + 0.92, top_y - 0.18)
    kit.port(top, layout, "Metal1", "VSS", xl + 0.08, ty1 + 0.18, xr + 0.92, ty2 - 0.18)

    kit.write(layout, out)


main(kit.out_path(globals(), "sagrin_core"))
