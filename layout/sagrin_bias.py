# ==========================================================================
#  sagrin_bias.py  Bias mirror, R_B, R_CAS and their caps
# ==========================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
from mirror_unit import (DRAIN, GATE_PAD, L_UNIT, PITCH, STRIPS, VIA1,  # noqa: E402
                         W_UNIT, check_unit, draw_gate, strip_vias, via_stack)

# --------------------------------------------------------------------------
#  Mirror array
# --------------------------------------------------------------------------
# 13 units in one orientation, common centroid
ROLES = ["dummy"] + ["M4"] * 5 + ["MB"] + ["M4"] * 5 + ["dummy"]

# Metal2 lines, y ranges
GATE_LINE = (-0.90, -0.34)      # IREF, under the gate pads
VSS_LINE  = (0.15, 1.25)        # sources, lower half
ISNK_LINE = (1.75, 2.85)        # M4 drains, upper half

# Substrate tie rows
TAP_BOTTOM = -2.00
TAP_TOP    = 3.90
TAP_W      = 0.78


# --------------------------------------------------------------------------
#  PCells
# --------------------------------------------------------------------------
def check_pcells(layout, nmos, rb, rcas, cap, tap):
    """Every line is placed on these constants, not read from the cells."""
    check_unit(layout, nmos, rb, rcas)

    # Cap and tap drawn
    for cell, name in ((cap, "cmim"), (tap, "ptap1")):
        if not kit.boxes(layout, cell, "Metal1" if name == "ptap1" else "Metal5"):
            raise RuntimeError(f"{name}: the PCell drew nothing")


# --------------------------------------------------------------------------
#  Unit
# --------------------------------------------------------------------------
def draw_unit(top, layout, nmos, x0, role):
    draw_gate(top, layout, nmos, x0)
    g1, g2 = GATE_PAD
    kit.box(top, layout, "Metal1", x0 + 0.20, g1, x0 + 1.22, g2)

    if role in ("MB", "dummy"):
        # Drain to gate, MB's diode and the dummy's VSS
        kit.box(top, layout, "Metal1", x0 + DRAIN - 0.08, g2 - 0.01, x0 + DRAIN + 0.08, 0.01)

    # Gate pad to IREF
    if role in ("M4", "MB"):
        yc = sum(GATE_PAD) / 2
        kit.box(top, layout, "Via1", x0 + DRAIN - VIA1 / 2, yc - VIA1 / 2,
                x0 + DRAIN + VIA1 / 2, yc + VIA1 / 2)

    # Sources and drains
    for x in (STRIPS[0], STRIPS[2]):
        strip_vias(top, layout, x0 + x, VSS_LINE[0] + 0.05, VSS_LINE[1] - 0.05)
    if role == "M4":
        strip_vias(top, layout, x0 + DRAIN, ISNK_LINE[0] + 0.05, ISNK_LINE[1] - 0.05)
    if role == "dummy":
        strip_vias(top, layout, x0 + DRAIN, VSS_LINE[0] + 0.05, VSS_LINE[1] - 0.05)
        # Outer strips to taps
        for x in (STRIPS[0], STRIPS[2]):
            kit.box(top, layout, "Metal1", x0 + x - 0.08, TAP_BOTTOM + 0.3,
                    x0 + x + 0.08, TAP_TOP + 0.3)


# --------------------------------------------------------------------------
#  Block
# --------------------------------------------------------------------------
def main(out):
    layout, top = kit.new_layout("sagrin_bias")

    # Unit places
    x_units = [i * PITCH for i in range(len(ROLES))]
    x_last = x_units[-1] + 1.42
    m4_first = x_units[ROLES.index("M4")]
    m4_last = x_units[len(ROLES) - 1 - ROLES[::-1].index("M4")] + 1.42

    # PCells, checked
    nmos = kit.pcell(layout, "nmos", w=W_UNIT, l=L_UNIT, ng="2")
    tap = kit.pcell(layout, "ptap1", w=f"{x_last + 2.0:.2f}u", l=f"{TAP_W}u")
    cap = kit.pcell(layout, "cmim", w="30u", l="30u")
    rb = kit.pcell(layout, "rhigh", w="0.5u", l="11u")
    rcas = kit.pcell(layout, "rhigh", w="0.5u", l="4u")
    check_pcells(layout, nmos, rb, rcas, cap, tap)

    # Mirror row
    for x0, role in zip(x_units, ROLES):
        draw_unit(top, layout, nmos, x0, role)

    # Tap rows, within 4 um of every N+
    kit.place(top, tap, -1.0, TAP_BOTTOM)
    kit.place(top, tap, -1.0, TAP_TOP)

    # --------------------------------------------------------------------
    #  Passives
    # --------------------------------------------------------------------
    # C_B and C_CAS
    cb_x, cb_y = 0.0, 8.0
    ccas_x, ccas_y = 38.0, 8.0
    kit.place(top, cap, cb_x, cb_y)
    kit.place(top, cap, ccas_x, ccas_y)

    # R_B and R_CAS right of the row, under C_CAS. Turned by 270 degrees, a
    # resistor's body runs x 0 to l and y -0.5 to 0, with its heads at
    # x -0.41 to -0.15 and l + 0.15 to l + 0.41.
    rb_x, rb_y = 38.0, -0.38
    rcas_x, rcas_y = 38.0, 3.00
    kit.place(top, rb, rb_x, rb_y, rotation=270)
    kit.place(top, rcas, rcas_x, rcas_y, rotation=270)

    # --------------------------------------------------------------------
    #  Lines
    # --------------------------------------------------------------------
    # IREF gate line to R_B
    rb_left = (rb_x - 0.41, rb_x - 0.15)
    kit.box(top, layout, "Metal2", m4_first + 0.10, GATE_LINE[0], rb_left[1] + 0.05, GATE_LINE[1])
    kit.box(top, layout, "Metal1", rb_left[0] - 0.05, rb_y - 0.50, rb_left[1] + 0.05, rb_y)
    yc = sum(GATE_LINE) / 2
    kit.box(top, layout, "Via1", sum(rb_left) / 2 - VIA1 / 2, yc - VIA1 / 2,
            sum(rb_left) / 2 + VIA1 / 2, yc + VIA1 / 2)

    # ISNK drain line
    kit.box(top, layout, "Metal2", m4_first, ISNK_LINE[0], m4_last, ISNK_LINE[1])

    # VSS to C_B bottom
    kit.box(top, layout, "Metal2", -3.0, VSS_LINE[0], x_last + 0.2, VSS_LINE[1])
    vss_stack = via_stack(layout, "Metal2", "Metal5", 2, 2)
    kit.place(top, vss_stack, -2.0, sum(VSS_LINE) / 2)
    kit.box(top, layout, "Metal5", -2.6, VSS_LINE[0], cb_x, cb_y - 0.3)

    # IREF to C_B top
    riser_x = 34.6
    iref_stack = via_stack(layout, "Metal2", "TopMetal1", 2, 2)
    kit.place(top, iref_stack, riser_x, yc)
    kit.box(top, layout, "TopMetal1", riser_x - 1.0, yc - 1.05, riser_x + 1.0, cb_y + 14.0)
    kit.box(top, layout, "TopMetal1", cb_x + 29.0, cb_y + 12.0, riser_x + 1.0, cb_y + 14.0)

    # VDD to R_CAS, C_CAS
    rc_left = (rcas_x - 0.41, rcas_x - 0.15)
    rc_right = (rcas_x + 4.15, rcas_x + 4.41)
    vdd_x, vdd_y = 37.0, 5.2
    kit.box(top, layout, "Metal1", vdd_x - 0.35, rcas_y - 0.5, rc_left[1] + 0.05, rcas_y)
    kit.box(top, layout, "Metal1", vdd_x - 0.35, rcas_y - 0.5, vdd_x + 0.35, vdd_y)
    vdd_stack = via_stack(layout, "Metal1", "Metal5", 2, 2)
    kit.place(top, vdd_stack, vdd_x, vdd_y)
    kit.box(top, layout, "Metal5", vdd_x - 0.35, vdd_y - 0.31, vdd_x + 1.0, ccas_y - 0.5)

    # G2, R_CAS to C_CAS
    g2_x, g2_y = 44.0, rcas_y - 0.25
    kit.box(top, layout, "Metal1", rc_right[0] - 0.05, rcas_y - 0.5, g2_x, rcas_y)
    g2_stack = via_stack(layout, "Metal1", "TopMetal1", 3, 3)
    kit.place(top, g2_stack, g2_x, g2_y)
    kit.box(top, layout, "TopMetal1", g2_x - 1.05, g2_y - 1.05, g2_x + 1.05, ccas_y + 2.0)

    # --------------------------------------------------------------------
    #  Ports
    # --------------------------------------------------------------------
    rb_right = (rb_x + 11.15, rb_x + 11.41)
    kit.port(top, layout, "Metal2", "IREF", m4_first + 0.10, GATE_LINE[0], m4_first + 2.0, GATE_LINE[1])
    kit.port(top, layout, "Metal2", "ISNK", m4_first, ISNK_LINE[0], m4_first + 2.0, ISNK_LINE[1])
    kit.port(top, layout, "Metal2", "VSS", -3.0, VSS_LINE[0], -1.0, VSS_LINE[1])
    kit.port(top, layout, "Metal1", "G1", rb_right[0] - 0.05, rb_y - 0.5, rb_right[1] + 0.6, rb_y)
    kit.port(top, layout, "Metal1", "G2", g2_x - 0.55, g2_y - 0.5, g2_x + 0.55, g2_y + 0.5)
    kit.port(top, layout, "Metal1", "VDD", vdd_x - 0.35, rcas_y - 0.5, vdd_x + 0.35, rcas_y)

    kit.write(layout, out)


main(kit.out_path(globals(), "sagrin_bias"))
