#!/usr/bin/env python3
# ==========================================================================
#  plot.py  The drawn blocks side by side, as a PNG for the docs
# ==========================================================================
"""Places each built GDS (build/gds/CELL.gds) in one row, labels it with its
name, and renders the row with the kit's layer colours.

    python3 layout/plot.py --out doc/layout.png build/gds/sagrin_esd.gds ...

Writes the PNG from the build; exits 2 if a layout is missing or unreadable.
"""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

GAP_UM = 20.0
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                   "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def assemble(paths):
    """One layout holding each GDS's top cell, left to right."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("sagrin_blocks")
    x = 0.0
    for path in paths:
        if not os.path.isfile(path):
            raise FileNotFoundError(f"{path}: no such layout (run make gds)")
        part = db.Layout()
        part.read(path)
        tops = part.top_cells()
        if len(tops) != 1:
            raise ValueError(f"{path}: {len(tops)} top cells, expected one")
        cell = layout.create_cell(tops[0].name)
        cell.copy_tree(tops[0])
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        text = db.DText(tops[0].name, db.DTrans(x, box.height() + 10.0))
        text.size = 12.0
        top.shapes(layout.layer(63, 0)).insert(text)
        x += box.width() + GAP_UM
    return layout, top


def render(layout, top, out, width=1600, height=700):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "1")
    index = view.show_layout(layout, False)
    view.active_cellview_index = index
    view.select_cell(top.cell_index(), index)
    if os.path.isfile(LYP):
        view.load_layer_props(LYP)
    view.add_missing_layers()
    view.max_hier()
    view.zoom_fit()
    view.save_image(out, width, height)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", required=True)
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    try:
        layout, top = assemble(args.gds)
    except (OSError, ValueError, RuntimeError) as err:
        print(f"plot: {err}", file=sys.stderr)
        return 2
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    render(layout, top, args.out)
    print(f"plot: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
