#!/usr/bin/env python3
# ==========================================================================
#  strap_resistance.py  The rail clamp's drawn strap resistance, each side
# ==========================================================================

import argparse
import os
import sys

# One thread: the network is small, and the machine is shared in CI.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import klayout.db as db  # noqa: E402
import kit  # noqa: E402

# --------------------------------------------------------------------------
#  Kit figures
# --------------------------------------------------------------------------
# SG13G2 Process Specification Rev. 1.2: section 2.13 (TopMetal2 sheet
# resistance RSTM2, ohm per square) and section 2.14 (RVIA1 to RVIA4, RTV1,
# RTV2, ohm per via), target and maximum.
SHEET_TM2 = {"target": 0.011, "max": 0.0145}
VIA_OHM = {
    "target": {"Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2, "TopVia2": 1.1},
    "max":    {"Via1": 20.0, "Via2": 20.0, "Via3": 20.0, "Via4": 20.0, "TopVia1": 4.0, "TopVia2": 2.2},
}

# Metals from the bottom, and the via above each
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")

MIN_FINGERS = 20       # a clamp unit; the trigger's NMOS have at most 6
CELL_UM = 2.0          # largest TopMetal2 cell
CG_LIMIT = 100000      # iterations
CG_TOLERANCE = 1e-12   # relative residual


class StrapError(Exception):
    """Missing or garbled layout, or a unit not reached"""


class Sets:
    """Union-find"""

    def __init__(self, n):
        self.parent = list(range(n))

    def root(self, k):
        while self.parent[k] != k:
            self.parent[k] = self.parent[self.parent[k]]
            k = self.parent[k]
        return k

    def join(self, a, b):
        self.parent[self.root(a)] = self.root(b)


class Index:
    """Polygons by bucket, for point look-ups"""

    def __init__(self, polygons, bucket=20000):
        self.polygons = polygons
        self.bucket = bucket
        self.cells = {}
        for k, p in enumerate(polygons):
            b = p.bbox()
            for i in range(b.left // bucket, b.right // bucket + 1):
                for j in range(b.bottom // bucket, b.top // bucket + 1):
                    self.cells.setdefault((i, j), []).append(k)

    def find(self, point):
        for k in self.cells.get((point.x // self.bucket, point.y // self.bucket), ()):
            if self.polygons[k].inside(point):
                return k
        return None


# --------------------------------------------------------------------------
#  Layout
# --------------------------------------------------------------------------
def load(path):
    """Layout and its one top cell"""
    return kit.read_top(path, StrapError)


def region(layout, top, name, datatype=None):
    """Flat region of a kit layer"""
    number, drawn = kit.LAYERS[name]
    index = layout.find_layer(number, drawn if datatype is None else datatype)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def pin_box(layout, top, net):
    """Pin shape under the net's TopMetal2 label"""
    number, _ = kit.LAYERS["TopMetal2"]
    index = layout.find_layer(number, kit.TEXT_DATATYPE)
    points = []
    if index is not None:
        points = [s.text_pos for s in top.shapes(index).each() if s.is_text() and s.text_string == net]
    if len(points) != 1:
        raise StrapError(f"{len(points)} labels {net} on TopMetal2 in {top.name}, expected one")
    hit = [p for p in region(layout, top, "TopMetal2", kit.PIN_DATATYPE).each() if p.inside(points[0])]
    if len(hit) != 1:
        raise StrapError(f"label {net} has no TopMetal2 pin shape under it")
    return hit[0].bbox()


def units(layout, top):
    """N+ actives of the clamp NMOS"""
    nplus = (region(layout, top, "Activ") - region(layout, top, "pSD")
             - region(layout, top, "NWell")).merged()
    poly = region(layout, top, "GatPoly").merged()
    found = [p for p in nplus.each() if (poly & db.Region(p)).count() >= MIN_FINGERS]
    if not found:
        raise StrapError(f"no NMOS of {MIN_FINGERS} or more fingers in {top.name}")
    return sorted(found, key=lambda p: (p.bbox().left, p.bbox().bottom))


# --------------------------------------------------------------------------
#  TopMetal2 in cells
# --------------------------------------------------------------------------
def grid_lines(coords, step):
    """Edges, then split to at most step"""
    coords = sorted(set(coords))
    lines = [coords[0]]
    for a, b in zip(coords, coords[1:]):
        n = max(1, -(-(b - a) // step))
        lines.extend(a + (b - a) * k // n for k in range(1, n + 1))
    return np.array(sorted(set(lines)), dtype=np.int64)


def cells(polygons, pin, step):
    """Lines and the mask of cells in metal"""
    boxes = []
    for p in polygons:
        for t in p.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if not t.is_box():
                raise StrapError("TopMetal2 of the path is not Manhattan")
            boxes.append(t.bbox())
    xs = grid_lines([b.left for b in boxes] + [b.right for b in boxes] + [pin.left, pin.right], step)
    ys = grid_lines([b.bottom for b in boxes] + [b.top for b in boxes] + [pin.bottom, pin.top], step)
    mask = np.zeros((len(xs) - 1, len(ys) - 1), dtype=bool)
    for b in boxes:
        i0, i1 = np.searchsorted(xs, [b.left, b.right])
        j0, j1 = np.searchsorted(ys, [b.bottom, b.top])
        mask[i0:i1, j0:j1] = True
    return xs, ys, mask


# --------------------------------------------------------------------------
#  Network
# --------------------------------------------------------------------------
def network(path, net, figures="target", step_um=CELL_UM):
    """Edges (a, b, siemens, kind), pin node, unit nodes, node count"""
    layout, top = load(path)
    dbu = layout.dbu
    pin = pin_box(layout, top, net)
    parts = units(layout, top)
    sheet, via_ohm = SHEET_TM2[figures], VIA_OHM[figures]

    # Plates of every metal
    plates = {m: list(region(layout, top, m).merged().each()) for m in METALS}
    index = {m: Index(plates[m]) for m in METALS}
    first, total = {}, 0
    for m in METALS:
        first[m] = total
        total += len(plates[m])

    # Vias between plates
    counts, tv2 = {}, []
    for via, below, above in zip(VIAS, METALS, METALS[1:]):
        for cut in region(layout, top, via).merged().each():
            c = cut.bbox().center()
            a, b = index[below].find(c), index[above].find(c)
            if a is None or b is None:
                continue
            if via == "TopVia2":
                tv2.append((first[below] + a, first[above] + b, c))
            else:
                key = (via, first[below] + a, first[above] + b)
                counts[key] = counts.get(key, 0) + 1

    # Net of the pin
    whole = Sets(total)
    for _, a, b in counts:
        whole.join(a, b)
    for a, b, _ in tv2:
        whole.join(a, b)
    pin_plate = index["TopMetal2"].find(pin.center())
    if pin_plate is None:
        raise StrapError(f"the {net} pin's centre lies on no TopMetal2")
    net_root = whole.root(first["TopMetal2"] + pin_plate)

    # Each unit's Metal1 of the net
    terminals = []
    for k, unit in enumerate(parts):
        on = db.Region(unit)
        mine = [first["Metal1"] + m for m, p in enumerate(plates["Metal1"])
                if p.bbox().overlaps(unit.bbox()) and not (db.Region(p) & on).is_empty()
                and whole.root(first["Metal1"] + m) == net_root]
        if not mine:
            box = unit.bbox()
            raise StrapError(f"unit {k + 1} at ({box.left * dbu:.2f}, {box.bottom * dbu:.2f}) um "
                             f"does not reach the {net} pin")
        terminals.append(mine)

    # Plates below TopMetal2 that lead down to a unit, one node each; a
    # unit's own Metal1 plates are one node.
    low = Sets(total)
    for _, a, b in counts:
        low.join(a, b)
    for mine in terminals:
        for m in mine[1:]:
            low.join(m, mine[0])
    kept = {low.root(mine[0]) for mine in terminals}
    short = Sets(total)
    for mine in terminals:
        for m in mine[1:]:
            short.join(m, mine[0])
    node = {}
    for k in range(first["TopMetal2"]):
        if low.root(k) in kept:
            node.setdefault(short.root(k), len(node))
    plate_node = {k: node[short.root(k)] for k in range(first["TopMetal2"]) if low.root(k) in kept}
    count = len(node)

    # TopMetal2 of the net in cells, the pin's cells one node
    tm2 = [p for m, p in enumerate(plates["TopMetal2"]) if whole.root(first["TopMetal2"] + m) == net_root]
    xs, ys, mask = cells(tm2, pin, int(round(step_um / dbu)))
    cx, cy = (xs[:-1] + xs[1:]) / 2, (ys[:-1] + ys[1:]) / 2
    in_pin = mask & ((cx[:, None] > pin.left) & (cx[:, None] < pin.right)
                     & (cy[None, :] > pin.bottom) & (cy[None, :] < pin.top))
    if not in_pin.any():
        raise StrapError(f"the {net} pin covers no whole TopMetal2 cell")
    cell_node = np.full(mask.shape, -1, dtype=np.int64)
    pin_node = count
    cell_node[in_pin] = pin_node
    rest = mask & ~in_pin
    cell_node[rest] = np.arange(count + 1, count + 1 + int(rest.sum()))
    count += 1 + int(rest.sum())

    # Edges: vias below TopMetal2
    edges = []
    for (via, a, b), n in counts.items():
        if a in plate_node and b in plate_node:
            edges.append((plate_node[a], plate_node[b], n / via_ohm[via], via))

    # Edges: TopVia2 into its cell
    tv2_sum = {}
    for a, b, c in tv2:
        if a in plate_node and whole.root(b) == net_root:
            i = int(np.searchsorted(xs, c.x, side="right")) - 1
            j = int(np.searchsorted(ys, c.y, side="right")) - 1
            if cell_node[i, j] < 0:
                raise StrapError(f"a TopVia2 at ({c.x * dbu:.2f}, {c.y * dbu:.2f}) um "
                                 "lies on the edge of its TopMetal2")
            key = (plate_node[a], int(cell_node[i, j]))
            tv2_sum[key] = tv2_sum.get(key, 0) + 1
    for (a, b), n in tv2_sum.items():
        edges.append((a, b, n / via_ohm["TopVia2"], "TopVia2"))

    # Edges: TopMetal2 between neighbouring cells
    dx, dy = np.diff(xs) * dbu, np.diff(ys) * dbu
    pairs = []
    both = mask[:-1, :] & mask[1:, :]
    i, j = np.nonzero(both)
    g = dy[j] / (sheet * (dx[i] + dx[i + 1]) / 2)
    pairs.append((cell_node[i, j], cell_node[i + 1, j], g))
    both = mask[:, :-1] & mask[:, 1:]
    i, j = np.nonzero(both)
    g = dx[i] / (sheet * (dy[j] + dy[j + 1]) / 2)
    pairs.append((cell_node[i, j], cell_node[i, j + 1], g))
    for a, b, g in pairs:
        keep = a != b
        kinds = ["TopMetal2"] * int(keep.sum())
        edges.extend(zip(a[keep].tolist(), b[keep].tolist(), g[keep].tolist(), kinds))

    unit_nodes = [plate_node[mine[0]] for mine in terminals]
    return edges, pin_node, unit_nodes, count


# --------------------------------------------------------------------------
#  Solve
# --------------------------------------------------------------------------
def solve(edges, pin_node, unit_nodes, count):
    """Pin grounded, 1/N A out of each unit"""
    a = np.array([e[0] for e in edges], dtype=np.int64)
    b = np.array([e[1] for e in edges], dtype=np.int64)
    g = np.array([e[2] for e in edges], dtype=float)

    # Every node must reach the pin
    reach = Sets(count)
    for p, q in zip(a.tolist(), b.tolist()):
        reach.join(p, q)
    pin_root = reach.root(pin_node)
    for u in unit_nodes:
        if reach.root(u) != pin_root:
            raise StrapError("a unit's plates do not reach the pin through the network")
    lonely = [k for k in range(count) if reach.root(k) != pin_root]
    free = np.ones(count, dtype=bool)
    free[pin_node] = False
    free[lonely] = False

    diag = np.bincount(a, g, count) + np.bincount(b, g, count)

    def apply(x):
        y = diag * x - np.bincount(a, g * x[b], count) - np.bincount(b, g * x[a], count)
        y[~free] = 0.0
        return y

    rhs = np.zeros(count)
    for u in unit_nodes:
        rhs[u] -= 1.0 / len(unit_nodes)

    # Conjugate gradients, Jacobi preconditioned
    inverse = np.where(free, 1.0 / np.where(diag > 0, diag, 1.0), 0.0)
    x = np.zeros(count)
    r = rhs.copy()
    z = inverse * r
    p = z.copy()
    rz = r @ z
    limit = CG_TOLERANCE * np.linalg.norm(rhs)
    for _ in range(CG_LIMIT):
        if np.linalg.norm(r) <= limit:
            break
        q = apply(p)
        step = rz / (p @ q)
        x += step * p
        r -= step * q
        z = inverse * r
        rz, rz_old = r @ z, rz
        p = z + (rz / rz_old) * p
    else:
        raise StrapError(f"the network did not converge in {CG_LIMIT} iterations")
    return x


def resistance(path, net, figures="target", step_um=CELL_UM):
    """Ohms in all, and by kind of element"""
    edges, pin_node, unit_nodes, count = network(path, net, figures, step_um)
    v = solve(edges, pin_node, unit_nodes, count)
    total = -float(np.mean(v[unit_nodes]))

    # Each kind's share, from the power it takes at 1 A
    shares = {}
    for a, b, g, kind in edges:
        shares[kind] = shares.get(kind, 0.0) + g * (v[a] - v[b]) ** 2
    return total, shares, len(unit_nodes)


# --------------------------------------------------------------------------
#  Output
# --------------------------------------------------------------------------
def params_text(gds):
    """The benches' parameter file"""
    rows = {}
    for net in ("VDD", "VSS"):
        for which in ("target", "max"):
            rows[net, which] = resistance(gds, net, which)
    n = rows["VDD", "target"][2]
    if rows["VSS", "target"][2] != n:
        raise StrapError("VDD and VSS reach a different number of units")

    lines = [
        "* " + "=" * 74,
        "*  clamp_straps.params  The rail clamp's drawn strap resistance",
        "* " + "=" * 74,
        "* Generated by `python3 layout/strap_resistance.py` from " + gds + "; do not edit by hand.",
        f"* {n} clamp NMOS units, each carrying 1/{n} of the current; TopMetal2 in cells of at most",
        f"* {CELL_UM:g} um, each plate below it one node; target sheet and via resistances of the",
        "* SG13G2 Process Specification, sections 2.13 and 2.14.",
    ]
    for net, name in (("VDD", "pin to the drains"), ("VSS", "the sources to the pin")):
        total, shares, _ = rows[net, "target"]
        parts = ", ".join(f"{k} {shares[k]:.4f}" for k in ("TopMetal2", "TopVia2", "TopVia1", "Via4",
                                                          "Via3", "Via2", "Via1") if k in shares)
        lines.append(f"* {net}, {name}: {total:.4f} ohm ({parts})")
    lines.append("* At the specification's maximum figures: VDD {:.4f} ohm, VSS {:.4f} ohm.".format(
        rows["VDD", "max"][0], rows["VSS", "max"][0]))
    lines.append(f".param r_strap_vdd = {rows['VDD', 'target'][0]:.4f}")
    lines.append(f".param r_strap_vss = {rows['VSS', 'target'][0]:.4f}")
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description="The rail clamp's drawn strap resistance, each side.")
    parser.add_argument("gds")
    parser.add_argument("--out", required=True, help="parameter file to write")
    args = parser.parse_args(argv)
    try:
        text = params_text(args.gds)
    except StrapError as err:
        print(f"strap_resistance: {err}", file=sys.stderr)
        return 2
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    with open(args.out, "w") as handle:
        handle.write(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
