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


# --------------------------------------------------------------------------
#  Helpers
# --------------------------------------------------------------------------
def rect(name, x1, y1, x2, y2):
    """Box from any two corners"""
    kit.box(top, layout, name, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def via(b, t, x, y, cols=1, rows=1, t1=1, t2=1):
    """Cached per size, centred"""
    key = (b, t, cols, rows, t1, t2)
    if key not in _vias:
        _vias[key] = kit.via_stack(layout, b, t, cols, rows, (t1, t1), (t2, t2))
    kit.place(top, _vias[key], x, y)


def shapes_of(cell, name):
    """PCell boxes in um"""
    li = kit.layer(layout, name)
    return sorted((s.dbbox() for s in cell.shapes(li).each() if s.is_box() or s.is_polygon()),
                  key=lambda b: (b.left, b.bottom))


def mos(kind, w, l, ng, x, y, bar, drain_to, source_to, both_ends=False):
    """Returns (active, pads). The PCell leaves the gate fingers unconnected,
    so a poly bar on the `bar` side joins them."""
    cell = kit.pcell(layout, kind, w=w, l=l, ng=ng)
    kit.place(top, cell, x, y)

    # Active, strips and gates
    act = [b for b in shapes_of(cell, "Activ") if b.height() > 1.0]
    if len(act) != 1:
        raise RuntimeError(f"{kind} {w}/{l}/{ng}: expected one active, found {len(act)}")
    act = act[0].moved(db.DVector(x, y))
    strips = [b.moved(db.DVector(x, y)) for b in shapes_of(cell, "Metal1") if b.height() > 1.0]
    gates = [b.moved(db.DVector(x, y)) for b in shapes_of(cell, "GatPoly") if b.height() > 1.0]
    if len(strips) != int(ng) + 1 or len(gates) != int(ng):
        raise RuntimeError(f"{kind}: {len(strips)} strips and {len(gates)} gates for ng={ng}")

    # Poly bar and gate pads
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

    # Drains and sources
    for k, s in enumerate(strips):
        if k % 2:
            rect("Metal1", s.left, s.top if bar == "top" else s.bottom, s.right, drain_to)
        else:
            rect("Metal1", s.left, s.bottom if bar == "top" else s.top, s.right, source_to)
    return act, pads


def ptap(x, y, w, l=1.6):
    """Substrate tie under Metal1"""
    kit.place(top, kit.pcell(layout, "ptap1", w=f"{w:.3f}u", l=f"{l}u"), x, y)
    rect("Metal1", x, y, x + w, y + l)


def ntap(x, y, w, l=1.2):
    """N-well tie under Metal1"""
    kit.place(top, kit.pcell(layout, "ntap1", w=f"{w:.3f}u", l=f"{l}u"), x, y)
    rect("Metal1", x, y, x + w, y + l)


def topvia2(x1, y1, x2, y2):
    """Array filling the box"""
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


def via_fill(name, x1, y1, x2, y2, size, space, inset):
    """Array filling the box"""
    li = kit.layer(layout, name)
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
            top.shapes(li).insert(db.DBox(ox + i * pitch, oy + j * pitch,
                                          ox + i * pitch + size, oy + j * pitch + size))
    return nx * ny


def landing(x1, y1, x2, y2, sx1, sx2):
    """Metal1 to TopMetal2, arrays at every level"""
    for name in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"):
        rect(name, x1, y1, x2, y2)
    # Via1 to Via4 at the wider array space of V1.b1 and Vn.b1
    for name in ("Via1", "Via2", "Via3", "Via4"):
        via_fill(name, x1, y1, x2, y2, 0.19, 0.29, 0.1)
    via_fill("TopVia1", x1, y1, x2, y2, 0.42, 0.42, 0.45)
    # TopVia2 under the stripe only
    via_fill("TopVia2", sx1, y1, sx2, y2, 0.9, 1.06, 0.6)


def mim(w, l, x, y):
    """Returns the TopMetal1 plate"""
    cell = kit.pcell(layout, "cmim", w=w, l=l)
    kit.place(top, cell, x, y)
    tm1 = shapes_of(cell, "TopMetal1")
    if len(tm1) != 1:
        raise RuntimeError("cmim: expected one TopMetal1 plate")
    return tm1[0].moved(db.DVector(x, y))


def label(metal, net, x, y):
    """Text without a pin"""
    number, _ = kit.LAYERS[metal]
    top.shapes(layout.layer(number, kit.TEXT_DATATYPE)).insert(db.DText(net, db.DTrans(db.DVector(x, y))))


# --------------------------------------------------------------------------
#  Rails
# --------------------------------------------------------------------------
# Keep every TopMetal2 line under 30 um wide for Slt.c, and 5 um from the
# other rail's lines where they run side by side for the wide-line spacing.
X_LEFT, X_RIGHT = -232.0, 920.0
Y_VSS = (-38.0, -10.0)   # VSS rail, 28 um
Y_VDD = (151.0, 179.0)   # VDD rail, 28 um
rect("TopMetal2", X_LEFT, Y_VSS[0], X_RIGHT, Y_VSS[1])
rect("TopMetal2", X_LEFT, Y_VDD[0], X_RIGHT, Y_VDD[1])

# Ports at the middle of the clamp row
kit.port(top, layout, "TopMetal2", "VDD", 448, 158, 468, 172)
kit.port(top, layout, "TopMetal2", "VSS", 448, -31, 468, -17)

# --------------------------------------------------------------------------
#  Clamp NMOS
# --------------------------------------------------------------------------
# Each unit's substrate tie doubles as its VSS bus. With the sources taken up
# to it, every N+ lies within 11 um of a tie for LU.b.
PITCH = 46.0
Y_ACT = 6.0            # active 6 to 16
UNITS = 20             # w=500u ng=50, 10 um fingers
STRIPE = 18.0          # stripe width
VDD_LAND = (-6.0, 2.0)   # landing under the drains
VSS_LAND = (17.0, 25.0)  # landing over the tie
for i in range(UNITS):
    x0 = i * PITCH
    act, pads = mos("nmosHV", "500u", "0.45u", 50, x0, Y_ACT, "bottom",
                    drain_to=2.0, source_to=17.2, both_ends=True)
    ptap(x0, 17.0, act.width())                              # VSS bus and tie
    for px, py in pads:                                      # gate down to G
        rect("Metal1", px - 0.15, 3.4, px + 0.15, py)
        via("Metal1", "Metal3", px, 3.8, 1, 2)

    # VDD and VSS landings
    landing(act.left, VDD_LAND[0], act.right, VDD_LAND[1], x0, x0 + STRIPE)
    landing(act.left, VSS_LAND[0], act.right, VSS_LAND[1], x0 + 23, x0 + 23 + STRIPE)

    # VDD and VSS stripes
    rect("TopMetal2", x0, VDD_LAND[0], x0 + STRIPE, Y_VDD[0])
    rect("TopMetal2", x0 + 23, Y_VSS[1], x0 + 23 + STRIPE, VSS_LAND[1])

# G line, Metal2 over Metal3
G_X1 = -56.0
for m in ("Metal2", "Metal3"):
    rect(m, G_X1, 2.6, UNITS * PITCH - 3.0, 5.0)
label("Metal2", "G", 200.0, 3.8)

# --------------------------------------------------------------------------
#  C_B
# --------------------------------------------------------------------------
# Eight branches of 2 x 2 MIMs on a Metal5 plate B_k, since a single MIM
# stops at 5625 um2 (MIM.g).
BY = 34.0
for k in range(8):
    bx = 115.0 * k
    rect("Metal5", bx, BY, bx + 113.2, BY + 113.2)
    for dx in (0.6, 57.6):
        for dy in (0.6, 57.6):
            tm1 = mim("55u", "55u", bx + dx, BY + dy)
            # TopVia2 under crossing VDD stripes
            for i in range(UNITS):
                sx1, sx2 = i * PITCH, i * PITCH + STRIPE
                ox1, ox2 = max(sx1, tm1.left), min(sx2, tm1.right)
                if ox2 - ox1 >= 3.0:
                    topvia2(ox1, tm1.bottom, ox2, tm1.top)

    # Damping rppd, tie to B_k
    rx = bx + 52.6
    kit.place(top, kit.pcell(layout, "rppd", w="8u", l="0.5u"), rx, BY - 4.0)
    rect("Metal1", rx, 18.4, rx + 8, BY - 4.4)
    rect("Metal1", rx, BY - 3.1, rx + 8, BY - 1.4)
    via("Metal1", "Metal5", rx + 4, BY - 1.8, 8, 2)
    rect("Metal5", bx + 50, BY - 2.7, bx + 63, BY)

# --------------------------------------------------------------------------
#  C_A and C_T
# --------------------------------------------------------------------------
rect("TopMetal2", X_LEFT, Y_VSS[0], X_LEFT + 18, 137)     # VSS stripe, left edge

# C_A under two VDD stripes
CA_Y = 50.0
rect("Metal5", -206.0, CA_Y - 0.6, -120.8, CA_Y + 82.6)
for cx, (sx1, sx2) in ((-205.4, (-195.0, -177.0)), (-162.4, (-152.0, -134.0))):
    tm1 = mim("41u", "82u", cx, CA_Y)
    topvia2(max(sx1, tm1.left), tm1.bottom, min(sx2, tm1.right), tm1.top)
rect("TopMetal2", -195.0, 52.0, -177.0, Y_VDD[0])         # VDD stripes
rect("TopMetal2", -152.0, 14.0, -134.0, Y_VDD[0])         # on to the inverters

# VSS plate to left stripe
rect("Metal5", -231.0, 100.0, -206.0, 130.0)
for y in (104.0, 110.0, 116.0, 122.0):
    via("Metal5", "TopMetal2", -223.0, y, 1, 1, 2, 1)

# C_T, top plate RC
CT_X, CT_Y = -110.0, 74.0
rect("Metal5", CT_X - 0.6, CT_Y - 0.6, CT_X + 58.6, CT_Y + 58.6)
rect("Metal5", -121.4, 100.0, CT_X, 130.0)
tm1 = mim("58u", "58u", CT_X, CT_Y)
rect("TopMetal2", -91.0, 79.0, -71.0, 127.0)              # RC stripe, under 30 um
topvia2(-91.0, 79.0, -71.0, 127.0)
rect("TopMetal2", -71.0, 95.0, -27.0, 105.0)
via("Metal1", "TopMetal2", -30.0, 100.0, 3, 3)

# --------------------------------------------------------------------------
#  Trigger resistor
# --------------------------------------------------------------------------
# Six rppd, head to head
RT_Y = 0.0
rt = kit.pcell(layout, "rppd", w="0.5u", l="141u")
xs = [-10.0 - 2.0 * j for j in range(6)]      # RT1 .. RT6
for x in xs:
    kit.place(top, rt, x, RT_Y)
for a, b in ((0, 1), (2, 3), (4, 5)):         # bottom joints
    rect("Metal1", xs[b] + 0.02, RT_Y - 0.43, xs[a] + 0.48, RT_Y)
for a, b in ((1, 2), (3, 4)):                 # top joints
    rect("Metal1", xs[b] + 0.02, RT_Y + 141.0, xs[a] + 0.48, RT_Y + 141.43)

# RT1 to VDD rail
rect("Metal1", xs[0] + 0.02, RT_Y + 141.0, xs[0] + 0.48, Y_VDD[0] + 3.0)
via("Metal1", "TopMetal2", xs[0] + 0.25, Y_VDD[0] + 3.0, 3, 3)

# RT6's top is RC
rect("Metal1", -30.5, RT_Y + 141.0, xs[5] + 0.48, RT_Y + 141.43)
rect("Metal1", -30.5, 40.0, -29.5, RT_Y + 141.43)         # RC down the side
label("Metal1", "RC", -30.0, 60.0)

# --------------------------------------------------------------------------
#  Inverters
# --------------------------------------------------------------------------
# RC to N1 to N2 to G, towards the clamp
Y_N    = -9.4          # NMOS active
Y_NTAP = 15.4          # ntap row, VDD


def inverter(x, pw, png, nw, nng):
    """Returns (output bus, gate x, NMOS pad y, PMOS pad y)"""
    # NMOS and PMOS
    pws = float(pw) / png
    nws = float(nw) / nng
    yp = Y_NTAP - 1.2 - pws
    n_act, n_pads = mos("nmosHV", f"{nw}u", "0.45u", nng, x, Y_N, "top",
                        drain_to=Y_N + nws + 1.0, source_to=-10.5)
    p_act, p_pads = mos("pmosHV", f"{pw}u", "0.4u", png, x, yp, "bottom",
                        drain_to=yp - 1.0, source_to=Y_NTAP + 0.2)

    # Ties and NWell
    tw = max(n_act.width(), 3.0)                # room for a stack
    ptap(x, -12.0, tw)
    ntap(x, Y_NTAP, max(p_act.width(), 1.2))
    rect("NWell", x - 2.0, yp - 1.0, x + max(p_act.width(), 1.2) + 0.8, Y_NTAP + 2.0)

    # Output bus and gate line
    out = db.DBox(x, Y_N + nws + 1.0, x + max(n_act.width(), p_act.width()), yp - 1.0)
    rect("Metal1", out.left, out.bottom, out.right, out.top)
    gx = n_pads[0][0]
    rect("Metal1", gx - 0.15, n_pads[0][1], gx + 0.15, p_pads[0][1])

    # Ties to VSS and VDD
    nv = max(1, int(tw // 4))
    for j in range(nv):
        via("Metal1", "TopMetal2", x + tw / 2 + (j - (nv - 1) / 2) * 4, -11.2, 3, 3)
    pw_act = max(p_act.width(), 1.2)
    nv = max(1, int(pw_act // 3))
    for j in range(nv):
        via("Metal1", "Metal2", x + pw_act / 2 + (j - (nv - 1) / 2) * 3, Y_NTAP + 0.6, 1, 2)
    return out, gx, n_pads[0][1], p_pads[0][1]


out1, g1, _, _ = inverter(-115.0, 8, 2, 4, 2)
out2, g2, _, _ = inverter(-100.0, 16, 2, 48, 6)
out3, g3, _, _ = inverter(-75.0, 400, 40, 40, 4)

# VDD line of the inverters
rect("Metal2", -145.0, Y_NTAP, out3.right, Y_NTAP + 1.2)
rect("Metal1", -145.0, Y_NTAP, -141.0, Y_NTAP + 1.2)
via("Metal1", "TopMetal2", -143.0, Y_NTAP + 0.6, 3, 3)

# RC to INV1's gate
via("Metal1", "Metal2", -30.0, 40.3, 1, 2)
rect("Metal2", g1 - 0.3, 39.7, -29.7, 40.9)
via("Metal1", "Metal2", g1, 40.3, 1, 2)
rect("Metal1", g1 - 0.15, 9.5, g1 + 0.15, 40.6)

# N1 and N2 onward
rect("Metal1", out1.right, 1.7, g2 + 0.15, 2.3)
rect("Metal1", out2.right, 1.7, g3 + 0.15, 2.3)
label("Metal1", "N1", out1.left + 0.5, 0.0)
label("Metal1", "N2", out2.left + 0.5, 2.0)

# INV3 to G line
for m in ("Metal2", "Metal3"):
    rect(m, G_X1, out3.bottom, out3.right, 5.0)
for j in range(8):
    via("Metal1", "Metal3", G_X1 + 1.0 + 1.5 * j, (out3.bottom + out3.top) / 2, 1, 2)

# --------------------------------------------------------------------------
#  Output
# --------------------------------------------------------------------------
top_path = kit.out_path(globals(), CELL)
kit.write(layout, top_path)
print(f"{CELL}: wrote {top_path}")
