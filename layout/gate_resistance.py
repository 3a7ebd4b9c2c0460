#!/usr/bin/env python3
# ==========================================================================
#  gate_resistance.py  The RF devices' drawn gate resistance, port to gate
# ==========================================================================

import argparse
import os
import sys

# One thread: the network is small, and the machine is shared in CI.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import numpy as np  # noqa: E402
import klayout.db as db  # noqa: E402
import kit  # noqa: E402
import strap_resistance as straps  # noqa: E402

# --------------------------------------------------------------------------
#  Kit figures
# --------------------------------------------------------------------------
# SG13G2 Process Specification Rev. 1.2, target and maximum: section 2.7
# (RSNRSIL, salicided n+ GatPoly, ohm per square), section 2.13 (RSMET1,
# RSMET2) and section 2.14 (RCM1NPLY, Metal1 to n+ GatPoly, ohm per
# contact; RVIA1, ohm per via). The targets are the kit's typical
# interconnect figures too.
SHEET = {
    "target": {"GatPoly": 7.0, "Metal1": 0.110, "Metal2": 0.088},
    "max":    {"GatPoly": 7.8, "Metal1": 0.135, "Metal2": 0.103},
}
CONT_OHM = {"target": 15.0, "max": 20.0}
VIA1_OHM = {"target": 9.0, "max": 20.0}

METALS = ("Metal1", "Metal2")
CELL_UM = 0.1          # largest metal cell
GROWTH = 20            # net tracing passes
KINDS = ("finger", "neck", "bar", "Cont", "Metal1", "Via1", "Metal2")

# M3, not drawn yet: two PCells of 16 fingers, bar and contacts as M2's
M3_FINGERS, M3_W, M3_L = 32, 5.0, 0.13


class GateError(Exception):
    """Missing or garbled layout, or a gate not reached"""


# --------------------------------------------------------------------------
#  Pieces of one finger, ohm
# --------------------------------------------------------------------------
def finger(rsh, w, l):
    """Poly over active, a line fed from one end"""
    return rsh * w / (3 * l)


def strip(rsh, length, width):
    """Poly between active and bar, or bar to contact"""
    return rsh * length / width


def pieces(rsh, rc, w, l, neck, bar, bar_width, contacts):
    """Series pieces of one finger, by kind"""
    return {"finger": finger(rsh, w, l), "neck": strip(rsh, neck, l),
            "bar": strip(rsh, bar, bar_width), "Cont": rc / contacts}


# --------------------------------------------------------------------------
#  Layout
# --------------------------------------------------------------------------
def region(layout, top, name, datatype=0):
    """Flat region of a kit layer"""
    number, _ = kit.LAYERS[name]
    index = layout.find_layer(number, datatype)
    return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))


def port(layout, top, net):
    """Metal and pin shape under the net's one label"""
    found = []
    for metal in METALS:
        number, _ = kit.LAYERS[metal]
        index = layout.find_layer(number, kit.TEXT_DATATYPE)
        if index is not None:
            found += [(metal, s.text_pos) for s in top.shapes(index).each()
                      if s.is_text() and s.text_string == net]
    if len(found) != 1:
        raise GateError(f"{len(found)} labels {net} on Metal1 or Metal2 in {top.name}, expected one")
    metal, point = found[0]
    hit = [p for p in region(layout, top, metal, kit.PIN_DATATYPE).each() if p.inside(point)]
    if len(hit) != 1:
        raise GateError(f"label {net} has no {metal} pin shape under it")
    return metal, hit[0].bbox()


def trace(layout, top, metal, pin):
    """The net's Metal1, Metal2, gate contacts and gate poly"""
    poly = region(layout, top, "GatPoly").merged()
    cont = region(layout, top, "Cont").merged().inside(poly)
    via1 = region(layout, top, "Via1").merged()
    every = {m: region(layout, top, m).merged() for m in METALS}
    net = {m: db.Region() for m in METALS}
    net[metal] = every[metal].interacting(db.Region(pin))
    for _ in range(GROWTH):
        cuts = via1.interacting(net["Metal1"]) + via1.interacting(net["Metal2"])
        grown = {m: every[m].interacting(cuts) + net[m] for m in METALS}
        grown = {m: r.merged() for m, r in grown.items()}
        if all(grown[m].area() == net[m].area() for m in METALS):
            break
        net = grown
    else:
        raise GateError(f"the net did not close in {GROWTH} passes")
    cont = cont.interacting(net["Metal1"])
    vias = cuts.interacting(net["Metal1"]).interacting(net["Metal2"])
    return net, vias, cont, poly.interacting(cont)


def fingers(layout, top, poly, cont, net_name):
    """Each finger's W, L, neck, bar, bar width and own contacts"""
    nactive = region(layout, top, "Activ") - region(layout, top, "pSD")
    dbu = layout.dbu
    rows = []
    for comb in poly.each():
        whole = db.Region(comb)
        gates = []
        for gate in (whole & nactive).merged().each():
            b = gate.bbox()
            if not gate.is_box():
                raise GateError(f"the finger at ({b.left * dbu:.2f}, {b.bottom * dbu:.2f}) um is not a box")
            gates.append(b)
        if not gates:
            continue
        centres = np.array([f.center().x for f in gates])
        own = [[] for _ in gates]
        for c in cont.each():
            if whole.interacting(db.Region(c)).count():
                own[int(np.argmin(np.abs(centres - c.bbox().center().x)))].append(c.bbox())
        for f, mine in zip(gates, own):
            rows.append(measure(comb, f, mine, dbu, net_name))
    if not rows:
        raise GateError(f"no gate fingers on {net_name}")
    return rows


def measure(comb, f, mine, dbu, net_name):
    """Neck: active edge to bar; bar: to the nearest contact"""
    where = f"({f.left * dbu:.2f}, {f.bottom * dbu:.2f}) um"
    if f.height() <= f.width():
        raise GateError(f"the finger at {where} is not a vertical gate")
    if not mine:
        raise GateError(f"the finger at {where} has no contact of its own on {net_name}")
    below = all(c.top <= f.bottom for c in mine)
    if not below and not all(c.bottom >= f.top for c in mine):
        raise GateError(f"the finger at {where} has contacts on both ends")

    # Bar: the comb less every part as narrow as the finger
    l = f.width()
    s = l // 2 + 1
    bar = db.Region(comb).sized(-s).sized(s) & db.Region(comb)
    if below:
        near = max(c.top for c in mine)
        column = bar & db.Region(db.Box(f.left, near, f.right, f.bottom))
        root = column.bbox().top if not column.is_empty() else near
        neck, reach = f.bottom - root, root - near
    else:
        near = min(c.bottom for c in mine)
        column = bar & db.Region(db.Box(f.left, f.top, f.right, near))
        root = column.bbox().bottom if not column.is_empty() else near
        neck, reach = root - f.top, near - root
    return {"box": f, "w": f.height() * dbu, "l": l * dbu, "neck": neck * dbu, "bar": reach * dbu,
            "bar_width": max(l, max(c.width() for c in mine)) * dbu, "contacts": mine}


# --------------------------------------------------------------------------
#  Network
# --------------------------------------------------------------------------
def grid(polygons, pin, dbu, step_um):
    """Lines and mask of one metal"""
    try:
        xs, ys, mask = straps.cells(polygons, pin, int(round(step_um / dbu)))
    except straps.StrapError as err:
        raise GateError(str(err).replace("TopMetal2", "metal")) from None
    return xs, ys, mask


def resistance(path, net_name, figures="target", step_um=CELL_UM):
    """Ohms port to gate, shares by kind, the fingers"""
    layout, top = kit.read_top(path, GateError)
    dbu = layout.dbu
    metal, pin = port(layout, top, net_name)
    net, vias, cont, poly = trace(layout, top, metal, pin)
    rows = fingers(layout, top, poly, cont, net_name)
    rsh, rc = SHEET[figures]["GatPoly"], CONT_OHM[figures]

    # Metal cells; the pin's cells one node
    count, pin_node, layers, edges = 1, 0, {}, []
    for m in METALS:
        if net[m].is_empty():
            continue
        xs, ys, mask = grid(list(net[m].each()), pin, dbu, step_um)
        node = np.full(mask.shape, -1, dtype=np.int64)
        if m == metal:
            cx, cy = (xs[:-1] + xs[1:]) / 2, (ys[:-1] + ys[1:]) / 2
            in_pin = mask & ((cx[:, None] > pin.left) & (cx[:, None] < pin.right)
                             & (cy[None, :] > pin.bottom) & (cy[None, :] < pin.top))
            if not in_pin.any():
                raise GateError(f"the {net_name} pin covers no whole {m} cell")
            node[in_pin] = pin_node
            mask = mask & ~in_pin
        node[mask] = np.arange(count, count + int(mask.sum()))
        count += int(mask.sum())
        layers[m] = (xs, ys, node)
        dx, dy = np.diff(xs) * dbu, np.diff(ys) * dbu
        sheet = SHEET[figures][m]
        for a, b, g in ((node[:-1, :], node[1:, :], dy[None, :] / (sheet * (dx[:-1, None] + dx[1:, None]) / 2)),
                        (node[:, :-1], node[:, 1:], dx[:, None] / (sheet * (dy[None, :-1] + dy[None, 1:]) / 2))):
            keep = (a >= 0) & (b >= 0) & (a != b)
            edges += [(p, q, h, m) for p, q, h in zip(a[keep].tolist(), b[keep].tolist(),
                                                         np.broadcast_to(g, a.shape)[keep].tolist())]

    def at(m, point):
        """Cell node under a cut"""
        where = f"({point.x * dbu:.2f}, {point.y * dbu:.2f}) um"
        if m not in layers:
            raise GateError(f"a cut at {where} lies on no {m} of {net_name}")
        xs, ys, node = layers[m]
        i = int(np.searchsorted(xs, point.x, side="right")) - 1
        j = int(np.searchsorted(ys, point.y, side="right")) - 1
        if not (0 <= i < node.shape[0] and 0 <= j < node.shape[1]) or node[i, j] < 0:
            raise GateError(f"a cut at {where} lies on no {m} of {net_name}")
        return int(node[i, j])

    # Via1 between the strap's layers
    for v in vias.each():
        c = v.bbox().center()
        edges.append((at("Metal1", c), at("Metal2", c), 1.0 / VIA1_OHM[figures], "Via1"))

    # Each finger: its pieces in series, then its contacts to Metal1
    units = []
    for row in rows:
        parts = pieces(rsh, rc, row["w"], row["l"], row["neck"], row["bar"], row["bar_width"],
                       len(row["contacts"]))
        here = count
        units.append(here)
        count += 1
        for kind in ("finger", "neck", "bar"):
            if parts[kind] > 0:
                edges.append((here, count, 1.0 / parts[kind], kind))
                here = count
                count += 1
        for c in row["contacts"]:
            edges.append((here, at("Metal1", c.center()), 1.0 / rc, "Cont"))

    try:
        v = straps.solve(edges, pin_node, units, count)
    except straps.StrapError as err:
        raise GateError(f"{net_name}: {err}") from None
    total = -float(np.mean(v[units]))
    shares = {}
    for a, b, g, kind in edges:
        shares[kind] = shares.get(kind, 0.0) + g * (v[a] - v[b]) ** 2
    return total, shares, rows


def planned(rows, shares, figures="target"):
    """M3 from M2's neck, bar, contacts and strap"""
    rsh, rc = SHEET[figures]["GatPoly"], CONT_OHM[figures]
    mean = {k: float(np.mean([r[k] for r in rows])) for k in ("neck", "bar", "bar_width")}
    contacts = min(len(r["contacts"]) for r in rows)
    parts = pieces(rsh, rc, M3_W, M3_L, mean["neck"], mean["bar"], mean["bar_width"], contacts)
    out = {k: p / M3_FINGERS for k, p in parts.items()}
    out.update({k: shares[k] for k in ("Metal1", "Via1", "Metal2") if k in shares})
    return sum(out.values()), out


# --------------------------------------------------------------------------
#  Output
# --------------------------------------------------------------------------
def described(shares):
    return ", ".join(f"{k} {shares[k]:.3f}" for k in KINDS if k in shares)


def geometry(rows):
    r = rows[0]
    return (f"{len(rows)} fingers of {r['w']:g} um x {r['l']:g} um, neck {r['neck']:g} um, "
            f"bar {r['bar']:g} um to {len(r['contacts'])} contacts")


def params_text(gds):
    """The top cell's parameter file"""
    rows = {}
    for net in ("G1", "G2"):
        for which in ("target", "max"):
            rows[net, which] = resistance(gds, net, which)
    m3 = {w: planned(rows["G2", w][2], rows["G2", w][1], w) for w in ("target", "max")}

    lines = [
        "* " + "=" * 74,
        "*  gate_resistance.params  Gate resistance of the RF devices",
        "* " + "=" * 74,
        "* Generated by `python3 layout/gate_resistance.py` from " + gds + "; do not edit by hand.",
        "* Port label to gate: each finger a line fed from one end (Rsh W/3L), the poly",
        "* to the bar, the bar to its contacts, the contacts, then Metal1, Via1 and Metal2",
        f"* in cells of at most {CELL_UM:g} um; fingers in parallel. Target figures of the",
        "* SG13G2 Process Specification, sections 2.7, 2.13 and 2.14.",
    ]
    for net, name in (("G1", "M1"), ("G2", "M2")):
        total, shares, found = rows[net, "target"]
        lines.append(f"* {name} ({net}), {geometry(found)}:")
        lines.append(f"*   {total:.3f} ohm ({described(shares)})")
    total, shares = m3["target"]
    lines.append(f"* M3, an estimate until the buffer is drawn: {M3_FINGERS} fingers of {M3_W:g} um x "
                 f"{M3_L:g} um with M2's")
    lines.append(f"*   bar, contacts and strap, {total:.3f} ohm ({described(shares)})")
    lines.append("* At the specification's maximum figures: M1 {:.3f}, M2 {:.3f}, M3 {:.3f} ohm.".format(
        rows["G1", "max"][0], rows["G2", "max"][0], m3["max"][0]))
    lines.append(f".param r_gate_m1 = {rows['G1', 'target'][0]:.3f}")
    lines.append(f".param r_gate_m2 = {rows['G2', 'target'][0]:.3f}")
    lines.append(f".param r_gate_m3 = {m3['target'][0]:.3f}")
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description="The RF devices' drawn gate resistance, port to gate.")
    parser.add_argument("gds")
    parser.add_argument("--out", required=True, help="parameter file to write")
    args = parser.parse_args(argv)
    try:
        text = params_text(args.gds)
    except GateError as err:
        print(f"gate_resistance: {err}", file=sys.stderr)
        return 2
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    with open(args.out, "w") as handle:
        handle.write(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
