#!/usr/bin/env python3
# ==========================================================================
#  rules.py  The project's own LU.b, wide-metal spacing and via checks
# ==========================================================================

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

# Checked layers, numbered as in kit.py
LAYERS = {name: kit.LAYERS[name] for name in (
    "Activ", "GatPoly", "Cont", "pSD", "NWell",
    "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2",
    "Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")}

# --------------------------------------------------------------------------
#  Rules
# --------------------------------------------------------------------------
LU_B_REACH = 20.0               # um, N+ to tie

# Metal, width, run, space (um)
WIDE_RULES = [
    ("Metal1", 0.30, 1.0, 0.22),
    ("Metal2", 0.39, 1.0, 0.24),
    ("Metal3", 0.39, 1.0, 0.24),
    ("Metal4", 0.39, 1.0, 0.24),
    ("Metal5", 0.39, 1.0, 0.24),
    ("Metal1", 10.0, 10.0, 0.60),
    ("Metal2", 10.0, 10.0, 0.60),
    ("Metal3", 10.0, 10.0, 0.60),
    ("Metal4", 10.0, 10.0, 0.60),
    ("Metal5", 10.0, 10.0, 0.60),
    ("TopMetal2", 5.0, 50.0, 5.0),
]

# Via, a metal it must lie wholly inside, the kit's enclosure rule there.
# The kit's deck, as the sign-off runs it, does not report a via partly
# outside its metal; the amount of enclosure is left to the deck.
VIA_METALS = [
    ("Via1", "Metal1", "V1.c"), ("Via1", "Metal2", None),
    ("Via2", "Metal2", "V2.c"), ("Via2", "Metal3", None),
    ("Via3", "Metal3", "V3.c"), ("Via3", "Metal4", None),
    ("Via4", "Metal4", "V4.c"), ("Via4", "Metal5", None),
    ("TopVia1", "Metal5", "TV1.c"), ("TopVia1", "TopMetal1", "TV1.d"),
    ("TopVia2", "TopMetal1", "TV2.c"), ("TopVia2", "TopMetal2", "TV2.d"),
]


class LayoutError(Exception):
    """Layout that cannot be judged"""


# --------------------------------------------------------------------------
#  Layout
# --------------------------------------------------------------------------
def load(path):
    """Merged region per layer"""
    layout, top = kit.read_top(path, LayoutError)
    regions = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        region = db.Region()
        if index is not None:
            region = db.Region(top.begin_shapes_rec(index))
        regions[name] = region.merged()
    if all(r.is_empty() for r in regions.values()):
        raise LayoutError(f"{path}: no shapes on the checked layers")
    return top.name, layout.dbu, regions


def to_dbu(um, dbu):
    return int(round(um / dbu))


# --------------------------------------------------------------------------
#  Checks
# --------------------------------------------------------------------------
def lu_b(regions, dbu):
    """Untied N+ outside NWell"""
    nwell = regions["NWell"]
    nplus = (regions["Activ"] - regions["pSD"]) - nwell

    # Contacted substrate ties
    ties = ((regions["Activ"] & regions["pSD"]) - nwell) - regions["GatPoly"]
    ties = ties.interacting(regions["Cont"])

    # Grow the ties as octagons, which lie inside the circle and err towards
    # a violation.
    reach = ties.sized(to_dbu(LU_B_REACH, dbu), to_dbu(LU_B_REACH, dbu), 2)
    far = (nplus - reach).merged()
    found = []
    for poly in far.each():
        box = poly.bbox()
        found.append(("LU.b", box.center().x * dbu, box.center().y * dbu,
                      f"N+ area {box.width() * dbu:.3f} x {box.height() * dbu:.3f} um "
                      f"more than {LU_B_REACH:g} um from a substrate tie"))
    return found


def wide_spacing(regions, dbu):
    """Narrow spaces beside wide lines"""
    found = []
    for metal, width, run, space in WIDE_RULES:
        shapes = regions[metal]
        if shapes.is_empty():
            continue

        # Wide part by opening
        half = to_dbu(width / 2.0, dbu)
        wide = shapes.sized(-half).sized(half) & shapes
        if wide.is_empty():
            continue

        # Facing pairs beyond the run
        pairs = shapes.space_check(to_dbu(space, dbu), False, db.Metrics.Projection,
                                   None, to_dbu(run, dbu) + 1, None)
        for pair in pairs.each():
            sides = [pair.first, pair.second]
            if not any(not wide.interacting(db.Region(side.bbox().enlarged(1, 1))).is_empty()
                       for side in sides):
                continue
            box = pair.bbox()
            gap = pair.distance() * dbu
            found.append((f"wide.{metal}", box.center().x * dbu, box.center().y * dbu,
                          f"space {gap:.3f} um < {space:g} um beside a line wider than "
                          f"{width:g} um over a run above {run:g} um"))
    return found


def via_inside(regions, dbu):
    """Vias not wholly inside either of their metals"""
    found = []
    for via, metal, kit_rule in VIA_METALS:
        out = regions[via].not_inside(regions[metal])
        for poly in out.each():
            box = poly.bbox()
            rule = kit_rule or f"{via}.{metal}"
            found.append((rule, box.center().x * dbu, box.center().y * dbu,
                          f"{via} {box.width() * dbu:.3f} x {box.height() * dbu:.3f} um "
                          f"not wholly inside {metal}"))
    return found


def check(path):
    """Rule, x, y, detail tuples"""
    _, dbu, regions = load(path)
    return lu_b(regions, dbu) + wide_spacing(regions, dbu) + via_inside(regions, dbu)


# --------------------------------------------------------------------------
#  Command line
# --------------------------------------------------------------------------
def main(argv):
    if not argv:
        print("rules: give one or more GDS files", file=sys.stderr)
        return 2
    total = 0
    for path in argv:
        try:
            name, _, _ = load(path)
            found = check(path)
        except LayoutError as err:
            print(f"rules: {err}", file=sys.stderr)
            return 2
        for rule, x, y, detail in found:
            print(f"{name}: {rule} at ({x:.3f}, {y:.3f}) um: {detail}")
        print(f"{name}: {len(found)} violation(s) of LU.b, wide-metal spacing "
              f"and vias inside their metals")
        total += len(found)
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
