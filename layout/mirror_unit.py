# ==========================================================================
#  mirror_unit.py  The bias blocks' mirror unit and its PCell checks
# ==========================================================================

import kit

# Unit as the nmos PCell draws w=6u ng=2
PITCH          = 2.6                         # unit pitch, Activ 1.42 wide
W_UNIT, L_UNIT = "6u", "0.18u"
STRIPS         = (0.15, 0.71, 1.27)          # Metal1 source, drain, source
DRAIN          = 0.71
FINGERS        = ((0.34, 0.52), (0.90, 1.08))  # poly, y -0.18 to 3.18
ACTIVE_TOP     = 3.0                         # Activ 1.42 x 3
GATE_PAD       = (-0.80, -0.44)              # poly bar and pad

# Via1 and strip pads
VIA1      = 0.19
STRIP_PAD = 0.29                # strips are 0.16


def via_stack(layout, lower, upper, columns, rows):
    """2 x 2 TopVia1"""
    cell = kit.via_stack(layout, lower, upper, columns, rows, vt1=(2, 2))
    if not kit.boxes(layout, cell, upper):
        raise RuntimeError(f"via_stack {lower} to {upper}: the PCell drew nothing")
    return cell


def check_unit(layout, nmos, rb, rcas):
    """The unit and the rhigh heads as these constants place them"""

    # Unit Activ, strips and fingers
    activ = [b for b in kit.boxes(layout, nmos, "Activ") if b.height() > 1.0]
    kit.expect("nmos Activ", [v for b in activ for v in (b.left, b.bottom, b.right, b.top)],
               [0.0, 0.0, 1.42, ACTIVE_TOP])
    strips = kit.boxes(layout, nmos, "Metal1")
    kit.expect("nmos strips", [b.center().x for b in strips], STRIPS)
    fingers = kit.boxes(layout, nmos, "GatPoly")
    kit.expect("nmos fingers", [v for b in fingers for v in (b.left, b.right)],
               [v for f in FINGERS for v in f])
    if len(kit.boxes(layout, nmos, "Cont")) < 3 * 8:
        raise RuntimeError("nmos: the strips are not contacted")

    # Resistor heads
    for cell, length in ((rb, 11.0), (rcas, 4.0)):
        heads = kit.boxes(layout, cell, "Metal1")
        kit.expect(f"rhigh l={length} heads", [v for b in heads for v in (b.bottom, b.top)],
                   [-0.41, -0.15, length + 0.15, length + 0.41])


def strip_vias(top, layout, x, y1, y2):
    """Via1 pair, widened strip"""
    kit.box(top, layout, "Metal1", x - STRIP_PAD / 2, y1, x + STRIP_PAD / 2, y2)
    ym = (y1 + y2) / 2
    for yc in (ym - 0.21, ym + 0.21):
        kit.box(top, layout, "Via1", x - VIA1 / 2, yc - VIA1 / 2, x + VIA1 / 2, yc + VIA1 / 2)


def draw_gate(top, layout, nmos, x0):
    """The unit placed, its gate bar and contacts"""
    kit.place(top, nmos, x0, 0.0)
    g1, g2 = GATE_PAD
    for a, b in FINGERS:
        kit.box(top, layout, "GatPoly", x0 + a, g2 - 0.01, x0 + b, -0.17)
    kit.box(top, layout, "GatPoly", x0 + 0.20, g1, x0 + 1.22, g2)
    for a, b in FINGERS:
        c = x0 + (a + b) / 2
        kit.box(top, layout, "Cont", c - 0.08, -0.70, c + 0.08, -0.54)
