#!/usr/bin/env python3
# ==========================================================================
#  plot.py  The drawn blocks side by side, as a PNG
# ==========================================================================

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# Kit layer colours
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                   "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

ROW_H = 100.0            # upper row height, picture units


# --------------------------------------------------------------------------
#  Assembly
# --------------------------------------------------------------------------
def _read(layout, path):
    if not os.path.isfile(path):
        raise FileNotFoundError(f"{path}: no such layout (run make gds)")
    part = db.Layout()
    part.read(path)
    tops = part.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path}: {len(tops)} top cells, expected one")
    cell = layout.create_cell(tops[0].name)
    cell.copy_tree(tops[0])
    if cell.dbbox().empty():
        raise ValueError(f"{path}: the top cell is empty")
    return cell


def _place(layout, top, cell, x, y, mag):
    """Scaled block, drawn size label"""
    box = cell.dbbox()
    trans = db.DCplxTrans(mag, 0, False, x - box.left * mag, y - box.bottom * mag)
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    text = db.DText(f"{cell.name} {box.width():.0f}x{box.height():.0f} um",
                    db.DTrans(x, y + box.height() * mag + 4.0))
    text.size = 3.5
    top.shapes(layout.layer(63, 0)).insert(text)


def assemble(paths):
    """Every block in one layout"""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("sagrin_blocks")
    cells = [_read(layout, p) for p in paths]
    upper, lower = (cells[:-1], cells[-1]) if len(cells) > 1 else (cells, None)
    gap = 0.2 * ROW_H

    # Upper row at one height
    x = 0.0
    for cell in upper:
        mag = ROW_H / cell.dbbox().height()
        _place(layout, top, cell, x, 0.0, mag)
        x += cell.dbbox().width() * mag + gap

    # Set the flat clamp below at the row's width, or it shrinks to a line.
    if lower is not None:
        width = max(x - gap, ROW_H)
        mag = width / lower.dbbox().width()
        _place(layout, top, lower, 0.0, -lower.dbbox().height() * mag - 2 * gap, mag)
    return layout, top


# --------------------------------------------------------------------------
#  Picture
# --------------------------------------------------------------------------
def render(layout, top, out, width=1400, height=900):
    """PNG in kit colours"""
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "1")
    view.set_config("text-visible", "true")
    view.set_config("apply-text-trans", "true")
    view.set_config("text-color", "#000000")
    index = view.show_layout(layout, False)
    view.active_cellview_index = index
    view.select_cell(top.cell_index(), index)
    if os.path.isfile(LYP):
        view.load_layer_props(LYP)
    view.add_missing_layers()
    view.max_hier()
    view.zoom_fit()
    view.save_image(out, width, height)


# --------------------------------------------------------------------------
#  Command line
# --------------------------------------------------------------------------
def main(argv):
    parser = argparse.ArgumentParser(description="The drawn blocks side by side, as a PNG.")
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
