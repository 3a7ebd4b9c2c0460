# ==========================================================================
#  sagrin_esd.py  Input ESD of RFIN: hv PMOS and hv NMOS drain diodes
# ==========================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
import klayout.db as db  # noqa: E402

NG = 20                 # fingers of each device (even: drains between gates)
FW = 5.0                # finger width, um (100 um / 20)
LP, LN = 0.4, 0.45      # gate lengths: the thick-oxide minima
PITCH_P = 0.78          # pmosHV gate pitch at l = 0.4 um (from the PCell)
PITCH_N = 0.83          # nmosHV gate pitch at l = 0.45 um (from the PCell)
STRIPE0 = 0.15          # centre of the first source/drain stripe, um
BUS_H = 3.0             # RFIN bus height (M2 + M3): 1.33 A along it
DW = 0.30                # drain stripe width, Metal1 and Metal2
TAP = 1.0               # tie strip width (NBL.a wants 1 um on the ntap1)


def via_stack(layout, bottom, top_layer, cols, rows):
    """The kit's via_stack, the same count at every level."""
    return kit.via_stack(layout, bottom, top_layer, cols, rows, (cols, rows), (cols, rows))


device = kit.device


def esd_device(top, layout, name, x0, y0, length, pitch, l_gate, bar_up):
    """One hv MOS at (x0, y0): its gate fingers joined by a poly bar on the
    rail's side (bar_up: above the active area), with the outer and even
    stripes (sources) tied to the bar's Metal1; the odd stripes (drains)
    widened and lifted to Metal2 stripes that run to the RFIN bus on the
    other side. Returns the x centres of the drain stripes."""
    dev = device(layout, name, w=f"{NG * FW:g}u", l=f"{l_gate:g}u", ng=str(NG))
    kit.place(top, dev, x0, y0)
    g_first = x0 + 0.34
    g_last = x0 + 0.34 + (NG - 1) * pitch + l_gate
    # Poly bar 0.72 um tall, 0.18 um off the active area, over the gate heads.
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
    drains = []
    for k in range(NG + 1):
        xc = x0 + STRIPE0 + k * pitch
        if k % 2 == 0:
            # source stripe: Metal1 on to the bar
            if bar_up:
                kit.box(top, layout, "Metal1", xc - 0.08, y0 + FW, xc + 0.08, my1 + 0.01)
            else:
                kit.box(top, layout, "Metal1", xc - 0.08, my2 - 0.01, xc + 0.08, y0)
        else:
            # drain stripe: 0.3 um of Metal1, a column of 11 Via1
            kit.box(top, layout, "Metal1", xc - DW / 2, y0, xc + DW / 2, y0 + FW)
            kit.place(top, via_stack(layout, "Metal1", "Metal2", 1, 11), xc, y0 + FW / 2)
            drains.append(xc)
    return drains


def main(out):
    layout, top = kit.new_layout("sagrin_esd")
    tgo = layout.layer(44, 0)   # ThickGateOx, not in kit.LAYERS

    # --- MN at the bottom: poly bar and sources down to VSS, drains up.
    yn = 0.0
    dn = esd_device(top, layout, "nmosHV", 0.0, yn, LN, PITCH_N, LN, bar_up=False)
    # (thick-gate oxide grown over the poly bar, so the bar stays inside it)
    top.shapes(tgo).insert(db.DBox(-0.27, yn - 1.1, 17.17, yn + FW + 0.52))

    # --- RFIN bus between the two devices, Metal2 + Metal3 (Via2 rows).
    by1 = yn + FW + 1.0
    by2 = by1 + BUS_H
    bx1, bx2 = -0.5, 17.4
    kit.box(top, layout, "Metal2", bx1, by1, bx2, by2)
    v23 = via_stack(layout, "Metal2", "Metal3", 40, 6)
    kit.place(top, v23, (bx1 + bx2) / 2, (by1 + by2) / 2)
    kit.port(top, layout, "Metal3", "RFIN", bx1, by1, bx2, by2)
    for xc in dn:
        kit.box(top, layout, "Metal2", xc - DW / 2, yn, xc + DW / 2, by1 + 0.1)

    # --- MP above: drains down to the bus, poly bar and sources up to VDD.
    yp = by2 + 1.0
    dp = esd_device(top, layout, "pmosHV", 0.0, yp, LP, PITCH_P, LP, bar_up=True)
    for xc in dp:
        kit.box(top, layout, "Metal2", xc - DW / 2, by2 - 0.1, xc + DW / 2, yp + FW)
    top.shapes(tgo).insert(db.DBox(-0.62, yp - 0.62, 16.52, yp + FW + 1.1))

    # --- VSS: ptap1 strips below MN and at both ends (the N+ drains lie
    # within 7 um of a tie, LU.b), Metal1 joining them to the gate bar, and
    # a Metal2 strap over it on three rows of Via1.
    sy2 = yn - 1.6
    sy1 = sy2 - TAP
    kit.place(top, device(layout, "ptap1", w=f"{21.0:g}u", l=f"{TAP:g}u"), -2.05, sy1)
    # (the end strips abut the bottom one: one tie, no pSD gap)
    for xs in (-2.05, 17.95):
        kit.place(top, device(layout, "ptap1", w=f"{TAP:g}u", l=f"{yn + FW - sy2:g}u"), xs, sy2)
    kit.box(top, layout, "Metal1", -1.97, sy1 + 0.18, 18.87, yn - 0.30)
    for xs in (-1.97, 18.03):
        kit.box(top, layout, "Metal1", xs, sy1 + 0.18, xs + 0.84, yn + FW)
    # (the Metal2 strap stays 0.6 um off the drain stripes: wide-metal space)
    kit.place(top, via_stack(layout, "Metal1", "Metal2", 40, 3), 8.45, (sy1 + 0.18 + yn - 0.6) / 2)
    kit.port(top, layout, "Metal2", "VSS", -1.97, sy1 + 0.18, 18.87, yn - 0.6)

    # --- VDD: ntap1 strips above MP and at both ends in one n-well with
    # it, Metal1 to the gate bar, Metal2 strap on three rows of Via1.
    ty1 = yp + FW + 1.6
    ty2 = ty1 + TAP
    kit.box(top, layout, "NWell", -2.8, yp - 0.62, 18.7, ty2 + 0.5)
    kit.place(top, device(layout, "ntap1", w=f"{20.0:g}u", l=f"{TAP:g}u"), -2.05, ty1)
    # (the end strips abut the top one: one buried-layer shape, NBL.b)
    for xs in (-2.05, 16.95):
        kit.place(top, device(layout, "ntap1", w=f"{TAP:g}u", l=f"{ty1 - yp + 0.3:g}u"), xs, yp - 0.3)
    kit.box(top, layout, "Metal1", -1.97, yp + FW + 0.30, 17.87, ty2 - 0.18)
    for xs in (-1.97, 17.03):
        kit.box(top, layout, "Metal1", xs, yp, xs + 0.84, ty2 - 0.18)
    kit.place(top, via_stack(layout, "Metal1", "Metal2", 40, 3), 7.95, (yp + FW + 0.6 + ty2 - 0.18) / 2)
    kit.port(top, layout, "Metal2", "VDD", -1.97, yp + FW + 0.6, 17.87, ty2 - 0.18)

    kit.write(layout, out)


main(kit.out_path(globals(), "sagrin_esd"))
