# ==========================================================================
#  sagrin_bias2.py  Bias mirror of both halves, R_B pair, R_CAS, caps
# ==========================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
from mirror_unit import (ACTIVE_TOP, DRAIN, GATE_PAD, L_UNIT, PITCH, STRIPS, VIA1,  # noqa: E402
                         W_UNIT, check_unit, draw_gate, strip_vias, via_stack)

# --------------------------------------------------------------------------
#  Mirror array
# --------------------------------------------------------------------------
# 23 units in one orientation. The sinks alternate, mirrored about MB, so
# both centroids sit on MB and a linear gradient moves both sinks alike.
ROLES = (["dummy"] + ["P", "N"] * 5 + ["MB"] + ["N", "P"] * 5 + ["dummy"])

# Metal2 lines, y ranges
GATE_LINE  = (-0.90, -0.34)     # IREF, under the gate pads
VSS_LINE   = (0.15, 1.25)       # sources, lower half
ISNKN_LINE = (1.75, 2.85)       # N drains, upper half
ISNKP_LINE = (3.55, 4.65)       # P drains, above the row

# Substrate tie rows
TAP_BOTTOM = -2.00
TAP_TOP    = 5.20               # above the P line
TAP_W      = 0.78


# --------------------------------------------------------------------------
#  PCells
# --------------------------------------------------------------------------
def check_pcells(layout, nmos, rb, rcas, cap, tap):
    """Every line is placed on these constants, not read from the cells."""
    check_unit(layout, nmos, rb, rcas)

    # Cap plates and tap
    plates = kit.boxes(layout, cap, "Metal5") + kit.boxes(layout, cap, "TopMetal1")
    kit.expect("cmim plates", [v for b in plates for v in (b.left, b.right)],
           [-0.6, 30.6, 0.51, 29.49])
    if not kit.boxes(layout, tap, "Metal1"):
        raise RuntimeError("ptap1: the PCell drew nothing")


def check_centroids(x_units):
    """Both sinks centred on MB"""
    mb = x_units[ROLES.index("MB")]
    for role in ("P", "N"):
        xs = [x for x, r in zip(x_units, ROLES) if r == role]
        if len(xs) != 10 or abs(sum(xs) / len(xs) - mb) > 1e-6:
            raise RuntimeError(f"sink {role}: {len(xs)} units centred at "
                               f"{sum(xs) / max(len(xs), 1):.3f} um, MB at {mb:.3f} um")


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
    if role in ("P", "N", "MB"):
        yc = sum(GATE_PAD) / 2
        kit.box(top, layout, "Via1", x0 + DRAIN - VIA1 / 2, yc - VIA1 / 2,
                x0 + DRAIN + VIA1 / 2, yc + VIA1 / 2)

    # Sources and drains
    for x in (STRIPS[0], STRIPS[2]):
        strip_vias(top, layout, x0 + x, VSS_LINE[0] + 0.05, VSS_LINE[1] - 0.05)
    if role == "N":
        strip_vias(top, layout, x0 + DRAIN, ISNKN_LINE[0] + 0.05, ISNKN_LINE[1] - 0.05)
    if role == "P":
        # Drain strip up past the N line
        kit.box(top, layout, "Metal1", x0 + DRAIN - 0.08, ACTIVE_TOP - 0.10,
                x0 + DRAIN + 0.08, ISNKP_LINE[0] + 0.05)
        strip_vias(top, layout, x0 + DRAIN, ISNKP_LINE[0] + 0.05, ISNKP_LINE[1] - 0.05)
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
    layout, top = kit.new_layout("sagrin_bias2")

    # Unit places
    x_units = [i * PITCH for i in range(len(ROLES))]
    check_centroids(x_units)
    x_last = x_units[-1] + 1.42
    sinks = [x for x, r in zip(x_units, ROLES) if r in ("P", "N")]
    sink_first, sink_last = sinks[0], sinks[-1] + 1.42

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

    # Tap rows, within 2.2 um of every N+
    kit.place(top, tap, -1.0, TAP_BOTTOM)
    kit.place(top, tap, -1.0, TAP_TOP)

    # --------------------------------------------------------------------
    #  Passives
    # --------------------------------------------------------------------
    # C_B over the row's left half, C_CAS right of it
    cb_x, cb_y = 0.0, 8.0
    ccas_x, ccas_y = 40.0, 8.0
    kit.place(top, cap, cb_x, cb_y)
    kit.place(top, cap, ccas_x, ccas_y)

    # R_B pair and R_CAS right of the row, under C_CAS. Turned by 270
    # degrees, a resistor's body runs x 0 to l and y -0.5 to 0, with its
    # heads at x -0.41 to -0.15 and l + 0.15 to l + 0.41.
    res_x = x_last + 3.38
    rbp_y, rbn_y = -0.38, -2.38
    rcas_y = 3.00
    kit.place(top, rb, res_x, rbp_y, rotation=270)
    kit.place(top, rb, res_x, rbn_y, rotation=270)
    kit.place(top, rcas, res_x, rcas_y, rotation=270)

    # --------------------------------------------------------------------
    #  Lines
    # --------------------------------------------------------------------
    # IREF gate line, riser at the left to R_B pair at the right
    riser_x = -5.0
    rb_left = (res_x - 0.41, res_x - 0.15)
    yc = sum(GATE_LINE) / 2
    kit.box(top, layout, "Metal2", riser_x - 0.35, GATE_LINE[0], rb_left[1] + 0.05, GATE_LINE[1])
    for rb_y in (rbp_y, rbn_y):
        kit.box(top, layout, "Metal1", rb_left[0] - 0.05, rb_y - 0.50, rb_left[1] + 0.05, rb_y)
        kit.box(top, layout, "Via1", sum(rb_left) / 2 - VIA1 / 2, rb_y - 0.25 - VIA1 / 2,
                sum(rb_left) / 2 + VIA1 / 2, rb_y - 0.25 + VIA1 / 2)
    # Down to R_B of the N half
    kit.box(top, layout, "Metal2", rb_left[0] - 0.05, rbn_y - 0.50, rb_left[1] + 0.05, GATE_LINE[1])

    # Sink drain lines
    kit.box(top, layout, "Metal2", sink_first, ISNKN_LINE[0], sink_last, ISNKN_LINE[1])
    kit.box(top, layout, "Metal2", sink_first, ISNKP_LINE[0], sink_last, ISNKP_LINE[1])

    # VSS to C_B bottom
    kit.box(top, layout, "Metal2", -3.0, VSS_LINE[0], x_last + 0.2, VSS_LINE[1])
    vss_stack = via_stack(layout, "Metal2", "Metal5", 2, 2)
    kit.place(top, vss_stack, -2.0, sum(VSS_LINE) / 2)
    kit.box(top, layout, "Metal5", -2.6, VSS_LINE[0], cb_x, cb_y - 0.3)

    # IREF to C_B top
    iref_stack = via_stack(layout, "Metal2", "TopMetal1", 2, 2)
    kit.place(top, iref_stack, riser_x, yc)
    kit.box(top, layout, "TopMetal1", riser_x - 1.0, yc - 1.05, riser_x + 1.0, cb_y + 14.0)
    kit.box(top, layout, "TopMetal1", riser_x - 1.0, cb_y + 12.0, cb_x + 2.0, cb_y + 14.0)

    # VDD to R_CAS, C_CAS
    rc_left = (res_x - 0.41, res_x - 0.15)
    rc_right = (res_x + 4.15, res_x + 4.41)
    vdd_x, vdd_y = res_x - 1.0, 5.2
    kit.box(top, layout, "Metal1", vdd_x - 0.35, rcas_y - 0.5, rc_left[1] + 0.05, rcas_y)
    kit.box(top, layout, "Metal1", vdd_x - 0.35, rcas_y - 0.5, vdd_x + 0.35, vdd_y)
    vdd_stack = via_stack(layout, "Metal1", "Metal5", 2, 2)
    kit.place(top, vdd_stack, vdd_x, vdd_y)
    kit.box(top, layout, "Metal5", vdd_x - 0.35, vdd_y - 0.31, vdd_x + 1.0, ccas_y - 0.5)

    # G2, R_CAS to C_CAS
    g2_x, g2_y = res_x + 6.0, rcas_y - 0.25
    kit.box(top, layout, "Metal1", rc_right[0] - 0.05, rcas_y - 0.5, g2_x, rcas_y)
    g2_stack = via_stack(layout, "Metal1", "TopMetal1", 3, 3)
    kit.place(top, g2_stack, g2_x, g2_y)
    kit.box(top, layout, "TopMetal1", g2_x - 1.05, g2_y - 1.05, g2_x + 1.05, ccas_y + 2.0)

    # --------------------------------------------------------------------
    #  Ports
    # --------------------------------------------------------------------
    rb_right = (res_x + 11.15, res_x + 11.41)
    kit.port(top, layout, "Metal2", "IREF", sink_first + 0.10, GATE_LINE[0], sink_first + 2.0, GATE_LINE[1])
    kit.port(top, layout, "Metal2", "ISNKP", sink_first, ISNKP_LINE[0], sink_first + 2.0, ISNKP_LINE[1])
    kit.port(top, layout, "Metal2", "ISNKN", sink_first, ISNKN_LINE[0], sink_first + 2.0, ISNKN_LINE[1])
    kit.port(top, layout, "Metal2", "VSS", -3.0, VSS_LINE[0], -1.0, VSS_LINE[1])
    kit.port(top, layout, "Metal1", "G1P", rb_right[0] - 0.05, rbp_y - 0.5, rb_right[1] + 0.6, rbp_y)
    kit.port(top, layout, "Metal1", "G1N", rb_right[0] - 0.05, rbn_y - 0.5, rb_right[1] + 0.6, rbn_y)
    kit.port(top, layout, "Metal1", "G2", g2_x - 0.55, g2_y - 0.5, g2_x + 0.55, g2_y + 0.5)
    kit.port(top, layout, "Metal1", "VDD", vdd_x - 0.35, rcas_y - 0.5, vdd_x + 0.35, rcas_y)

    kit.write(layout, out)


main(kit.out_path(globals(), "sagrin_bias2"))
