# ==========================================================================
#  layout_cases.py  One-cell GDS from a case's lines
# ==========================================================================

import os

import klayout.db as db


def case_gds(case_path, out_path, draw):
    """draw(layout, top, words) for each line, comments dropped"""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("CASE")
    with open(case_path) as handle:
        for line in handle:
            words = line.split("#")[0].split()
            if words:
                draw(layout, top, words)
    out_path = str(out_path)
    os.makedirs(os.path.dirname(os.path.abspath(out_path)), exist_ok=True)
    layout.write(out_path)
    return out_path
