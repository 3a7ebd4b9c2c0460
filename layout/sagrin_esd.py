# ==========================================================================
#  sagrin_esd.py  Input ESD of RFIN, hv PMOS and NMOS drain diodes
# ==========================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
import klayout.db as db  # noqa: E402

# --------------------------------------------------------------------------
#  Sizes, um
# --------------------------------------------------------------------------
NG      = 20            # fingers per device
FW      = 5.0           # finger width
LP, LN  = 0.4, 0.45     # thick-oxide minimum gate lengths
PITCH_P = 0.78          # pmosHV pitch, from PCell
PITCH_N = 0.83          # nmosHV pitch, from PCell
STRIPE0 = 0.15          # first stripe centre
BUS_H   = 3.0           # RFIN bus, 1.33 A along it
DW      = 0.30          # drain stripe width
TAP     = 1.0           # tie width, NBL.a on ntap1


# --------------------------------------------------------------------------
#  Helpers
# --------------------------------------------------------------------------
def via_stack(layout, bottom, top_layer, cols, rows):
    """Same count every level"""
    return kit.via_stack(layout, bottom, top_layer, cols, rows, (cols, rows), (cols, rows))


device = kit.device


def esd_device(top, layout, name, x0, y0, length, pitch, l_gate, bar_up):
    """Returns the drain stripe centres"""
    dev = device(layout, name, w=f"{NG * FW:g}u", l=f"{l_gate:g}u", ng=str(NG))
    kit.place(top, dev, x0, y0)
    g_first = x0 + 0.34
    g_last = x0 + 0.34 + (NG - 1) * pitch + l_gate

    # Poly bar and Metal1
    if bar_up:
        py1, py2 = y0 + FW + 0.18, y0 + FW + 0.90
        my1, my2 = y0 + FW + 0.30, y0 + FW + 1.00
        cy = y0 + FW + 0.58
    else:
        py1, py2 = y0 - 0.90, y0 - 0.18
        my1, my2 = y0 - 1.00, y0 - 0.30
        cy = y0 - 0.58
    kit.box(top, layout, "GatPoly", g_first, py1, g_last, py2)
    kit.box(top, layout, "Metal1", g_first - 0.3, my1, g_last + 0.3, my2)
    con = via_stack(layout, "GatPoly", "Metal1", 1, 1)
    for k in range(NG):
        kit.place(top, con, x0 + 0.34 + k * pitch + l_gate / 2, cy)

    # Stripes
    drains = []
    for k in range(NG + 1):
        xc = x0 + STRIPE0 + k * pitch
        if k % 2 == 0:
            # Source to the bar
            if bar_up:
                kit.box(top, layout, "Metal1", xc - 0.08, y0 + FW, xc + 0.08, my1 + 0.01)
            else:
                kit.box(top, layout, "Metal1", xc - 0.08, my2 - 0.01, xc + 0.08, y0)
        else:
            # Drain up to Metal2
            kit.box(top, layout, "Metal1", xc - DW / 2, y0, xc + DW / 2, y0 + FW)
            kit.place(top, via_stack(layout, "Metal1", "Metal2", 1, 11), xc, y0 + FW / 2)
            drains.append(xc)
    return drains


# --------------------------------------------------------------------------
#  Block
# --------------------------------------------------------------------------
def main(out):
    layout, top = kit.new_layout("sagrin_esd")
    tgo = layout.layer(44, 0)   # ThickGateOx, not in kit.LAYERS

    # ------------------------------------------------------------------
    #  MN
    # ------------------------------------------------------------------
    # Sources down, drains up
    yn = 0.0
    dn = esd_device(top, layout, "nmosHV", 0.0, yn, LN, PITCH_N, LN, bar_up=False)

    # ThickGateOx around the bar
    top.shapes(tgo).insert(db.DBox(-0.27, yn - 1.1, 17.17, yn + FW + 0.52))

    # ------------------------------------------------------------------
    #  RFIN bus
    # ------------------------------------------------------------------
    # Metal2 and Metal3
    by1 = yn + FW + 1.0
    by2 = by1 + BUS_H
    bx1, bx2 = -0.5, 17.4
    kit.box(top, layout, "Metal2", bx1, by1, bx2, by2)
    v23 = via_stack(layout, "Metal2", "Metal3", 40, 6)
    kit.place(top, v23, (bx1 + bx2) / 2, (by1 + by2) / 2)
    kit.port(top, layout, "Metal3", "RFIN", bx1, by1, bx2, by2)

    # MN drains to bus
    for xc in dn:
        kit.box(top, layout, "Metal2", xc - DW / 2, yn, xc + DW / 2, by1 + 0.1)

    # ------------------------------------------------------------------
    #  MP
    # ------------------------------------------------------------------
    # Drains down, sources up
    yp = by2 + 1.0
    dp = esd_device(top, layout, "pmosHV", 0.0, yp, LP, PITCH_P, LP, bar_up=True)
    for xc in dp:
        kit.box(top, layout, "Metal2", xc - DW / 2, by2 - 0.1, xc + DW / 2, yp + FW)

    # ThickGateOx over MP
    top.shapes(tgo).insert(db.DBox(-0.62, yp - 0.62, 16.52, yp + FW + 1.1))

    # ------------------------------------------------------------------
    #  VSS
    # ------------------------------------------------------------------
    # ptap1 below MN and at both ends, every N+ drain within 7 um
    sy2 = yn - 1.6
    sy1 = sy2 - TAP
    kit.place(top, device(layout, "ptap1", w=f"{21.0:g}u", l=f"{TAP:g}u"), -2.05, sy1)

    # Abut the end strips on the bottom one, so the tie has no pSD gap.
    for xs in (-2.05, 17.95):
        kit.place(top, device(layout, "ptap1", w=f"{TAP:g}u", l=f"{yn + FW - sy2:g}u"), xs, sy2)

    # Metal1, ties to bar
    kit.box(top, layout, "Metal1", -1.97, sy1 + 0.18, 18.87, yn - 0.30)
    for xs in (-1.97, 18.03):
        kit.box(top, layout, "Metal1", xs, sy1 + 0.18, xs + 0.84, yn + FW)

    # Keep the Metal2 strap 0.6 um off the drain stripes for wide-metal spacing.
    kit.place(top, via_stack(layout, "Metal1", "Metal2", 40, 3), 8.45, (sy1 + 0.18 + yn - 0.6) / 2)
    kit.port(top, layout, "Metal2", "VSS", -1.97, sy1 + 0.18, 18.87, yn - 0.6)

    # ------------------------------------------------------------------
    #  VDD
    # ------------------------------------------------------------------
    # ntap1 above and beside
    ty1 = yp + FW + 1.6
    ty2 = ty1 + TAP
    kit.box(top, layout, "NWell", -2.8, yp - 0.62, 18.7, ty2 + 0.5)
    kit.place(top, device(layout, "ntap1", w=f"{20.0:g}u", l=f"{TAP:g}u"), -2.05, ty1)

    # Abut the end strips on the top one, making one buried-layer shape for NBL.b.
    for xs in (-2.05, 16.95):
        kit.place(top, device(layout, "ntap1", w=f"{TAP:g}u", l=f"{ty1 - yp + 0.3:g}u"), xs, yp - 0.3)

    # Metal1 and Metal2 strap
    kit.box(top, layout, "Metal1", -1.97, yp + FW + 0.30, 17.87, ty2 - 0.18)
    for xs in (-1.97, 17.03):
        kit.box(top, layout, "Metal1", xs, yp, xs + 0.84, ty2 - 0.18)
    kit.place(top, via_stack(layout, "Metal1", "Metal2", 40, 3), 7.95, (yp + FW + 0.6 + ty2 - 0.18) / 2)
    kit.port(top, layout, "Metal2", "VDD", -1.97, yp + FW + 0.6, 17.87, ty2 - 0.18)

    kit.write(layout, out)


main(kit.out_path(globals(), "sagrin_esd"))
