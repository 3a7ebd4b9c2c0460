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
ROW = 12.5               # clamp finger, um, two rows a unit
RISE = 28.0              # units' height over the 10 um finger row
Y_VSS = (-38.0, -10.0)   # VSS rail, 28 um
Y_VDD = (151.0 + RISE, 179.0 + RISE)   # VDD rail, 28 um
rect("TopMetal2", X_LEFT, Y_VSS[0], X_RIGHT, Y_VSS[1])
rect("TopMetal2", X_LEFT, Y_VDD[0], X_RIGHT, Y_VDD[1])

# Ports at the middle of the clamp row
kit.port(top, layout, "TopMetal2", "VDD", 448, Y_VDD[0] + 7, 468, Y_VDD[1] - 7)
kit.port(top, layout, "TopMetal2", "VSS", 448, -31, 468, -17)

# --------------------------------------------------------------------------
#  Clamp NMOS
# --------------------------------------------------------------------------
# Each unit is two rows of 50 fingers about a VDD landing, their gate bars
# on its G lines, their sources on a VSS landing over a substrate tie on
# either side, so that every N+ lies within 14 um of a tie for LU.b.
PITCH = 46.0
UNITS = 20             # two rows of w=625u ng=50
STRIPE = 18.0          # stripe width
Y_LOW = 3.0                            # lower row, 3 to 15.5
Y_UP = Y_LOW + ROW + 16.0              # upper row, 31.5 to 44
VSS_LOW = (-6.0, 2.0)                  # landing over the lower tie
VDD_LAND = (Y_LOW + ROW + 4.0, Y_UP - 4.0)
Y_TIE = Y_UP + ROW + 1.0               # upper tie
VSS_LAND = (Y_TIE, Y_TIE + 8.0)        # landing over the upper tie
G_LOW = (Y_LOW + ROW + 1.0, Y_LOW + ROW + 3.4)
G_UP = (Y_UP - 3.4, Y_UP - 1.0)
for i in range(UNITS):
    x0 = i * PITCH
    w = f"{50 * ROW:g}u"
    act, pads = mos("nmosHV", w, "0.45u", 50, x0, Y_LOW, "top",
                    drain_to=VDD_LAND[0], source_to=VSS_LOW[1] - 0.2, both_ends=True)
    for px, py in pads:                                      # gate up to G
        rect("Metal1", px - 0.15, py, px + 0.15, G_LOW[0] + 1.6)
        via("Metal1", "Metal3", px, G_LOW[0] + 1.2, 1, 2)
    act2, pads = mos("nmosHV", w, "0.45u", 50, x0, Y_UP, "bottom",
                     drain_to=VDD_LAND[1], source_to=Y_TIE + 0.2, both_ends=True)
    for px, py in pads:                                      # gate down to G
        rect("Metal1", px - 0.15, G_UP[1] - 1.6, px + 0.15, py)
        via("Metal1", "Metal3", px, G_UP[1] - 1.2, 1, 2)
    ptap(x0, VSS_LOW[1] - 1.6, act.width())                  # ties
    ptap(x0, Y_TIE, act.width())

    # VDD landing between the rows, VSS landings outside
    landing(act.left, VDD_LAND[0], act.right, VDD_LAND[1], x0, x0 + STRIPE)
    landing(act.left, VSS_LOW[0], act.right, VSS_LOW[1], x0 + 23, x0 + 23 + STRIPE)
    landing(act.left, VSS_LAND[0], act.right, VSS_LAND[1], x0 + 23, x0 + 23 + STRIPE)

    # VDD and VSS stripes
    rect("TopMetal2", x0, VDD_LAND[0], x0 + STRIPE, Y_VDD[0])
    rect("TopMetal2", x0 + 23, Y_VSS[1], x0 + 23 + STRIPE, VSS_LAND[1])

# G lines, Metal2 over Metal3, joined at the left; the stub meets INV3
G_X1 = -56.0
for m in ("Metal2", "Metal3"):
    rect(m, G_X1, 2.6, -2.4, 5.0)
    rect(m, -4.0, G_LOW[0], UNITS * PITCH - 3.0, G_LOW[1])
    rect(m, -4.0, G_UP[0], UNITS * PITCH - 3.0, G_UP[1])
rect("Metal3", -4.0, 2.6, -2.4, G_UP[1])
label("Metal2", "G", 200.0, (G_LOW[0] + G_LOW[1]) / 2)

# --------------------------------------------------------------------------
#  C_B
# --------------------------------------------------------------------------
# Eight branches of 2 x 2 MIMs on a Metal5 plate B_k, since a single MIM
# stops at 5625 um2 (MIM.g).
BY = 34.0 + RISE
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
    rect("Metal1", rx, Y_TIE + 1.4, rx + 8, BY - 4.4)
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
ca_plates = []
for cx, (sx1, sx2) in ((-205.4, (-195.0, -177.0)), (-162.4, (-152.0, -134.0))):
    tm1 = mim("41u", "82u", cx, CA_Y)
    topvia2(max(sx1, tm1.left), tm1.bottom, min(sx2, tm1.right), tm1.top)
    ca_plates.append(tm1)
# VDD stripes: the left one from the plate's lower edge, over its whole
# TopVia2 array
rect("TopMetal2", -195.0, ca_plates[0].bottom, -177.0, Y_VDD[0])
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
#  C_G and R_G
# --------------------------------------------------------------------------
# C_G: twelve MIMs in two rows, the lower across the VDD rail, top plates
# on it; the upper row's top plates reach the rail through a 28 um
# TopMetal2 stripe each (under 30 um for Slt.c). Bottom plates one Metal5
# sheet on G. G climbs to it on Metal4 beside INV3.
CG_Y = Y_VDD[0] + 0.6
CG_Y2 = CG_Y + 37.5
CG_X = [2.0 + 150.0 * k for k in range(6)]
for cx in CG_X:
    tm1 = mim("148.5u", "36u", cx, CG_Y)
    topvia2(tm1.left, tm1.bottom, tm1.right, Y_VDD[1])
    tm2 = mim("148.5u", "36u", cx, CG_Y2)
    sx = cx + 60.0
    rect("TopMetal2", sx, Y_VDD[1] - 1.0, sx + 28.0, tm2.top)
    topvia2(sx, tm2.bottom, sx + 28.0, tm2.top)
rect("Metal5", -4.0, CG_Y - 0.6, CG_X[-1] + 149.1, CG_Y2 + 36.6)
GX = -40.0
via("Metal3", "Metal4", GX, 3.3)
rect("Metal4", GX - 1.0, 2.5, GX + 1.0, CG_Y + 31.0)
rect("Metal4", GX - 1.0, CG_Y + 29.0, -1.0, CG_Y + 31.0)
via("Metal4", "Metal5", -2.5, CG_Y + 30.0)

# R_G under the lower VSS landings: G end to the stub, VSS end up
RG_X, RG_Y = -3.0, -8.5
kit.place(top, kit.pcell(layout, "rppd", w="0.5u", l="76u"), RG_X, RG_Y, rotation=-90)
rect("Metal1", RG_X - 0.45, RG_Y - 0.5, RG_X - 0.11, 4.1)           # G end
via("Metal1", "Metal2", RG_X - 0.28, 3.8)
rect("Metal1", RG_X + 76.11, RG_Y - 0.5, RG_X + 76.45, VSS_LOW[0] + 1.0)

# --------------------------------------------------------------------------
#  Output
# --------------------------------------------------------------------------
top_path = kit.out_path(globals(), CELL)
kit.write(layout, top_path)
print(f"{CELL}: wrote {top_path}")
