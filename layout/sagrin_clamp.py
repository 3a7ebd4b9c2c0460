# ==========================================================================
#  sagrin_clamp.py  RC-triggered rail clamp and damped supply decap
# ==========================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import klayout.db as db  # noqa: E402
import kit  # noqa: E402

CELL = "sagrin_clamp"

layout, top = kit.new_layout(CELL)
_vias = {}


def rect(name, x1, y1, x2, y2):
    kit.box(top, layout, name, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def via(b, t, x, y, cols=1, rows=1, t1=1, t2=1):
    """A via_stack PCell centred at (x, y); t1 x t1 TopVia1, t2 x t2 TopVia2."""
    key = (b, t, cols, rows, t1, t2)
    if key not in _vias:
        _vias[key] = kit.via_stack(layout, b, t, cols, rows, (t1, t1), (t2, t2))
    kit.place(top, _vias[key], x, y)


def shapes_of(cell, name):
    """The boxes of one layer in a PCell, in its own um."""
    li = kit.layer(layout, name)
    return sorted((s.dbbox() for s in cell.shapes(li).each() if s.is_box() or s.is_polygon()),
                  key=lambda b: (b.left, b.bottom))


def mos(kind, w, l, ng, x, y, bar, drain_to, source_to, both_ends=False):
    """One hv MOS PCell with its active's lower left corner at (x, y).
    The fingers stand vertical; the PCell leaves each gate alone, so a poly
    bar joins them on the side `bar` ('top' or 'bottom') with a contact at
    its left end (and right end). Odd Metal1 strips (drains) run across the
    bar to y = drain_to, even ones (sources) the other way to source_to.
    Returns (active box, [gate contact centres])."""
    cell = kit.pcell(layout, kind, w=w, l=l, ng=ng)
    kit.place(top, cell, x, y)
    act = [b for b in shapes_of(cell, "Activ") if b.height() > 1.0]
    if len(act) != 1:
        raise RuntimeError(f"{kind} {w}/{l}/{ng}: expected one active, found {len(act)}")
    act = act[0].moved(db.DVector(x, y))
    strips = [b.moved(db.DVector(x, y)) for b in shapes_of(cell, "Metal1") if b.height() > 1.0]
    gates = [b.moved(db.DVector(x, y)) for b in shapes_of(cell, "GatPoly") if b.height() > 1.0]
    if len(strips) != int(ng) + 1 or len(gates) != int(ng):
        raise RuntimeError(f"{kind}: {len(strips)} strips and {len(gates)} gates for ng={ng}")
    gl = min(g.left for g in gates)
    gr = max(g.right for g in gates)
    if bar == "top":
        by1, by2 = act.top + 0.18, act.top + 0.60
    else:
        by1, by2 = act.bottom - 0.60, act.bottom - 0.18
    bx1 = gl - 1.45
    bx2 = gr + 1.45 if both_ends else gr
    rect("GatPoly", bx1, by1, bx2, by2)
    yc = (by1 + by2) / 2
    pads = [(gl - 1.2, yc)] + ([(gr + 1.2, yc)] if both_ends else [])
    for px, py in pads:
        via("GatPoly", "Metal1", px, py)
    for k, s in enumerate(strips):
        if k % 2:
            rect("Metal1", s.left, s.top if bar == "top" else s.bottom, s.right, drain_to)
        else:
            rect("Metal1", s.left, s.bottom if bar == "top" else s.top, s.right, source_to)
    return act, pads


def ptap(x, y, w, l=1.6):
    kit.place(top, kit.pcell(layout, "ptap1", w=f"{w:.3f}u", l=f"{l}u"), x, y)
    rect("Metal1", x, y, x + w, y + l)


def ntap(x, y, w, l=1.2):
    kit.place(top, kit.pcell(layout, "ntap1", w=f"{w:.3f}u", l=f"{l}u"), x, y)
    rect("Metal1", x, y, x + w, y + l)


def topvia2(x1, y1, x2, y2):
    """TopVia2 (0.9 um, 1.06 um apart) filling a box with 0.6 um margin."""
    li = layout.layer(133, 0)
    x1, y1, x2, y2 = x1 + 0.6, y1 + 0.6, x2 - 0.6, y2 - 0.6
    nx = int((x2 - x1 + 1.06) // 1.96)
    ny = int((y2 - y1 + 1.06) // 1.96)
    if nx < 1 or ny < 1:
        raise RuntimeError(f"no room for TopVia2 in {x1, y1, x2, y2}")
    ox = x1 + (x2 - x1 - (nx * 1.96 - 1.06)) / 2
    oy = y1 + (y2 - y1 - (ny * 1.96 - 1.06)) / 2
    for i in range(nx):
        for j in range(ny):
            top.shapes(li).insert(db.DBox(ox + i * 1.96, oy + j * 1.96,
                                          ox + i * 1.96 + 0.9, oy + j * 1.96 + 0.9))
    return nx * ny


def mim(w, l, x, y):
    """A cmim PCell with its MIM's lower left at (x, y); returns its TopMetal1 box."""
    cell = kit.pcell(layout, "cmim", w=w, l=l)
    kit.place(top, cell, x, y)
    tm1 = shapes_of(cell, "TopMetal1")
    if len(tm1) != 1:
        raise RuntimeError("cmim: expected one TopMetal1 plate")
    return tm1[0].moved(db.DVector(x, y))


def label(metal, net, x, y):
    """An inner net's name on its metal (text only, no pin shape)."""
    number, _ = kit.LAYERS[metal]
    top.shapes(layout.layer(number, kit.TEXT_DATATYPE)).insert(db.DText(net, db.DTrans(db.DVector(x, y))))


# --------------------------------------------------------------------------
#  Rails (TopMetal2). Every stripe stays under 30 um wide (Slt.c) and 5 um
#  from the other rail's stripes (TopMetal2 wide-line spacing).
# --------------------------------------------------------------------------
X_LEFT, X_RIGHT = -232.0, 920.0
rect("TopMetal2", X_LEFT, -27, X_RIGHT, -7)       # VSS rail
rect("TopMetal2", X_LEFT, 142, X_RIGHT, 162)      # VDD rail
kit.port(top, layout, "TopMetal2", "VDD", 400, 145, 420, 159)
kit.port(top, layout, "TopMetal2", "VSS", 400, -24, 420, -10)

# --------------------------------------------------------------------------
#  Clamp NMOS: 20 units of w=500u ng=50 (10 um fingers), one row. A unit's
#  drains go down to its VDD bus, its sources up to its substrate tie,
#  which is its VSS bus: every N+ lies within 11 um of a tie (LU.b).
# --------------------------------------------------------------------------
PITCH = 46.0
Y_ACT = 6.0            # active 6..16
UNITS = 20
for i in range(UNITS):
    x0 = i * PITCH
    act, pads = mos("nmosHV", "500u", "0.45u", 50, x0, Y_ACT, "bottom",
                    drain_to=2.0, source_to=17.2, both_ends=True)
    rect("Metal1", x0, 0.0, x0 + act.width(), 2.0)          # VDD bus
    ptap(x0, 17.0, act.width())                              # VSS bus and tie
    for px, py in pads:                                      # gate down to G
        rect("Metal1", px - 0.15, 3.4, px + 0.15, py)
        via("Metal1", "Metal3", px, 3.8, 1, 2)
    # VDD stripe over the left 18 um, VSS stripe over the right 18 um
    rect("TopMetal2", x0, -0.5, x0 + 18, 142)
    rect("TopMetal2", x0 + 23, -7, x0 + 41, 19.5)
    for j in range(4):
        via("Metal1", "TopMetal2", x0 + 2.5 + 4 * j, 1.0, 3, 3)
        via("Metal1", "TopMetal2", x0 + 25.5 + 4 * j, 17.8, 3, 3)
# G line: Metal2 and Metal3 on top of each other, along the whole row
G_X1 = -56.0
for m in ("Metal2", "Metal3"):
    rect(m, G_X1, 2.6, UNITS * PITCH - 3.0, 5.0)
label("Metal2", "G", 200.0, 3.8)

# --------------------------------------------------------------------------
#  C_B: eight branches, each 2 x 2 MIM of 55 um (the kit's largest MIM is
#  5625 um2, MIM.g) on one Metal5 bottom plate B_k, 115 um apart; its rppd
#  (8 um x 0.5 um) sits under the block, between B_k and a unit's tie.
# --------------------------------------------------------------------------
BY = 25.0
for k in range(8):
    bx = 115.0 * k
    rect("Metal5", bx, BY, bx + 113.2, BY + 113.2)
    for dx in (0.6, 57.6):
        for dy in (0.6, 57.6):
            tm1 = mim("55u", "55u", bx + dx, BY + dy)
            # VDD stripes that cross this plate get TopVia2 where they overlap
            for i in range(UNITS):
                sx1, sx2 = i * PITCH, i * PITCH + 18
                ox1, ox2 = max(sx1, tm1.left), min(sx2, tm1.right)
                if ox2 - ox1 >= 3.0:
                    topvia2(ox1, tm1.bottom, ox2, tm1.top)
    # damping resistor: bottom head to the tie (VSS), top head to B_k
    rx = bx + 52.6
    kit.place(top, kit.pcell(layout, "rppd", w="8u", l="0.5u"), rx, 21.0)
    rect("Metal1", rx, 18.4, rx + 8, 20.6)
    rect("Metal1", rx, 21.9, rx + 8, 23.6)
    via("Metal1", "Metal5", rx + 4, 23.2, 8, 2)
    rect("Metal5", bx + 50, 22.3, bx + 63, BY)

# --------------------------------------------------------------------------
#  Left side: C_A and C_T share one VSS bottom plate, taken to a VSS
#  stripe at the left edge; C_A's top plate (VDD) under two VDD stripes.
# --------------------------------------------------------------------------
rect("TopMetal2", X_LEFT, -27, X_LEFT + 18, 137)          # VSS stripe, left edge
CA_Y = 50.0
rect("Metal5", -206.0, CA_Y - 0.6, -120.8, CA_Y + 82.6)
for cx, (sx1, sx2) in ((-205.4, (-195.0, -177.0)), (-162.4, (-152.0, -134.0))):
    tm1 = mim("41u", "82u", cx, CA_Y)
    topvia2(max(sx1, tm1.left), tm1.bottom, min(sx2, tm1.right), tm1.top)
rect("TopMetal2", -195.0, 52.0, -177.0, 142)              # VDD stripes
rect("TopMetal2", -152.0, 14.0, -134.0, 142)              # (the second one on to the inverters)
rect("Metal5", -231.0, 100.0, -206.0, 130.0)
for y in (104.0, 110.0, 116.0, 122.0):
    via("Metal5", "TopMetal2", -223.0, y, 1, 1, 2, 1)
# C_T: 58 um x 58 um, top plate RC, bottom plate on C_A's
CT_X, CT_Y = -110.0, 74.0
rect("Metal5", CT_X - 0.6, CT_Y - 0.6, CT_X + 58.6, CT_Y + 58.6)
rect("Metal5", -121.4, 100.0, CT_X, 130.0)
tm1 = mim("58u", "58u", CT_X, CT_Y)
rect("TopMetal2", -91.0, 79.0, -71.0, 127.0)              # RC stripe (Slt.c: under 30 um)
topvia2(-91.0, 79.0, -71.0, 127.0)
rect("TopMetal2", -71.0, 95.0, -27.0, 105.0)
via("Metal1", "TopMetal2", -30.0, 100.0, 3, 3)

# --------------------------------------------------------------------------
#  Trigger resistor: six straight rppd of 0.5 um x 141 um, 2 um apart,
#  joined head to head by Metal1. RT1 (nearest the clamp) takes VDD at its
#  top from the VDD rail; RT6's top is RC.
# --------------------------------------------------------------------------
RT_Y = 0.0
rt = kit.pcell(layout, "rppd", w="0.5u", l="141u")
xs = [-10.0 - 2.0 * j for j in range(6)]      # RT1 .. RT6
for x in xs:
    kit.place(top, rt, x, RT_Y)
for a, b in ((0, 1), (2, 3), (4, 5)):         # bottom joints
    rect("Metal1", xs[b] + 0.02, RT_Y - 0.43, xs[a] + 0.48, RT_Y)
for a, b in ((1, 2), (3, 4)):                 # top joints
    rect("Metal1", xs[b] + 0.02, RT_Y + 141.0, xs[a] + 0.48, RT_Y + 141.43)
rect("Metal1", xs[0] + 0.02, RT_Y + 141.0, xs[0] + 0.48, 145.0)
via("Metal1", "TopMetal2", xs[0] + 0.25, 145.0, 3, 3)
rect("Metal1", -30.5, RT_Y + 141.0, xs[5] + 0.48, RT_Y + 141.43)
rect("Metal1", -30.5, 40.0, -29.5, RT_Y + 141.43)         # RC down the side
label("Metal1", "RC", -30.0, 60.0)

# --------------------------------------------------------------------------
#  Inverters RC -> N1 -> N2 -> G, left to right towards the clamp. Each:
#  tie (VSS) at y -12 under the VSS rail, NMOS, output bus, PMOS in its
#  NWell, ntap (VDD) at y 15.4; the ntaps share a Metal2 VDD line.
# --------------------------------------------------------------------------
Y_N = -9.4
Y_NTAP = 15.4


def inverter(x, pw, png, nw, nng):
    """One inverter at x; returns (output bus box, gate line x, ymin, ymax)."""
    pws = float(pw) / png
    nws = float(nw) / nng
    yp = Y_NTAP - 1.2 - pws
    n_act, n_pads = mos("nmosHV", f"{nw}u", "0.45u", nng, x, Y_N, "top",
                        drain_to=Y_N + nws + 1.0, source_to=-10.5)
    p_act, p_pads = mos("pmosHV", f"{pw}u", "0.4u", png, x, yp, "bottom",
                        drain_to=yp - 1.0, source_to=Y_NTAP + 0.2)
    tw = max(n_act.width(), 3.0)                # tie wide enough for a stack
    ptap(x, -12.0, tw)
    ntap(x, Y_NTAP, max(p_act.width(), 1.2))
    rect("NWell", x - 2.0, yp - 1.0, x + max(p_act.width(), 1.2) + 0.8, Y_NTAP + 2.0)
    out = db.DBox(x, Y_N + nws + 1.0, x + max(n_act.width(), p_act.width()), yp - 1.0)
    rect("Metal1", out.left, out.bottom, out.right, out.top)
    gx = n_pads[0][0]
    rect("Metal1", gx - 0.15, n_pads[0][1], gx + 0.15, p_pads[0][1])
    nv = max(1, int(tw // 4))
    for j in range(nv):                         # tie up to the VSS rail
        via("Metal1", "TopMetal2", x + tw / 2 + (j - (nv - 1) / 2) * 4, -11.2, 3, 3)
    pw_act = max(p_act.width(), 1.2)
    nv = max(1, int(pw_act // 3))
    for j in range(nv):
        via("Metal1", "Metal2", x + pw_act / 2 + (j - (nv - 1) / 2) * 3, Y_NTAP + 0.6, 1, 2)
    return out, gx, n_pads[0][1], p_pads[0][1]


out1, g1, _, _ = inverter(-115.0, 8, 2, 4, 2)
out2, g2, _, _ = inverter(-100.0, 16, 2, 48, 6)
out3, g3, _, _ = inverter(-75.0, 400, 40, 40, 4)
rect("Metal2", -145.0, Y_NTAP, out3.right, Y_NTAP + 1.2)   # VDD line of the inverters
rect("Metal1", -145.0, Y_NTAP, -141.0, Y_NTAP + 1.2)
via("Metal1", "TopMetal2", -143.0, Y_NTAP + 0.6, 3, 3)
# RC to INV1's gate: Metal2 across at y 40, down on Metal1
via("Metal1", "Metal2", -30.0, 40.3, 1, 2)
rect("Metal2", g1 - 0.3, 39.7, -29.7, 40.9)
via("Metal1", "Metal2", g1, 40.3, 1, 2)
rect("Metal1", g1 - 0.15, 9.5, g1 + 0.15, 40.6)
# N1 and N2 across on Metal1 to the next gate line
rect("Metal1", out1.right, 1.7, g2 + 0.15, 2.3)
rect("Metal1", out2.right, 1.7, g3 + 0.15, 2.3)
label("Metal1", "N1", out1.left + 0.5, 0.0)
label("Metal1", "N2", out2.left + 0.5, 2.0)
# G: INV3's output bus up to the G line
for m in ("Metal2", "Metal3"):
    rect(m, G_X1, out3.bottom, out3.right, 5.0)
for j in range(8):
    via("Metal1", "Metal3", G_X1 + 1.0 + 1.5 * j, (out3.bottom + out3.top) / 2, 1, 2)

top_path = kit.out_path(globals(), CELL)
kit.write(layout, top_path)
print(f"{CELL}: wrote {top_path}")
