# ==========================================================================
#  kit.py  Layers, PCells and port labels of IHP SG13G2
# ==========================================================================

import klayout.db as db

# --------------------------------------------------------------------------
#  Layers
# --------------------------------------------------------------------------
# From the kit's sg13g2.map
LAYERS = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "Cont":        (6, 0),
    "nSD":         (7, 0),
    "Metal1":      (8, 0),
    "pSD":         (14, 0),
    "Via1":        (19, 0),
    "Metal2":      (10, 0),
    "Via2":        (29, 0),
    "Metal3":      (30, 0),
    "NWell":       (31, 0),
    "ThickGateOx": (44, 0),
    "Via3":        (49, 0),
    "Metal4":      (50, 0),
    "Via4":        (66, 0),
    "Metal5":      (67, 0),
    "TopVia1":     (125, 0),
    "TopMetal1":   (126, 0),
    "TopVia2":     (133, 0),
    "TopMetal2":   (134, 0),
}
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")

# Pin and label datatypes
PIN_DATATYPE  = 2
TEXT_DATATYPE = 25


# --------------------------------------------------------------------------
#  Cells and instances
# --------------------------------------------------------------------------
def new_layout(top_name):
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    return layout, layout.create_cell(top_name)


def layer(layout, name):
    return layout.layer(*LAYERS[name])


def pcell(layout, name, **params):
    """Parameters passed as strings"""
    cell = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    if cell is None:
        raise RuntimeError(f"the kit has no PCell {name} in SG13_dev")
    return cell


def place(top, cell, x_um=0.0, y_um=0.0, rotation=0, mirror=False):
    """Rotation in degrees"""
    trans = db.DCplxTrans(1.0, rotation, mirror, x_um, y_um)
    return top.insert(db.DCellInstArray(cell.cell_index(), trans))


def device(layout, name, **params):
    """Raise on an empty cell, since KLayout leaves a failed PCell empty."""
    cell = pcell(layout, name, **params)
    if cell.bbox().empty():
        raise RuntimeError(f"PCell {name} {params} came out empty")
    return cell


def via_stack(layout, bottom, top_layer, cols, rows, vt1=None, vt2=None):
    """Built without pcell(), which would pass the integer counts as strings."""
    params = {"b_layer": bottom, "t_layer": top_layer, "vn_columns": cols, "vn_rows": rows}
    if vt1 is not None:
        params.update(vt1_columns=vt1[0], vt1_rows=vt1[1])
    if vt2 is not None:
        params.update(vt2_columns=vt2[0], vt2_rows=vt2[1])
    cell = layout.create_cell("via_stack", "SG13_dev", params)
    if cell is None:
        raise RuntimeError("the kit has no PCell via_stack in SG13_dev")
    if cell.bbox().empty():
        raise RuntimeError(f"via_stack {bottom}-{top_layer} {cols}x{rows} came out empty")
    return cell


# --------------------------------------------------------------------------
#  Shapes
# --------------------------------------------------------------------------
def box(top, layout, name, x1, y1, x2, y2):
    """Rectangle, corners in um"""
    top.shapes(layer(layout, name)).insert(db.DBox(x1, y1, x2, y2))


def port(top, layout, metal, net, x1, y1, x2, y2):
    """Metal, pin and label"""
    if metal not in METALS:
        raise ValueError(f"a port is labelled on metal, not on {metal}")
    number, _ = LAYERS[metal]
    rect = db.DBox(x1, y1, x2, y2)
    top.shapes(layer(layout, metal)).insert(rect)
    top.shapes(layout.layer(number, PIN_DATATYPE)).insert(rect)
    top.shapes(layout.layer(number, TEXT_DATATYPE)).insert(db.DText(net, db.DTrans(rect.center())))


def label(top, layout, metal, net, x, y):
    """Text without a pin, naming an inner net"""
    number, _ = LAYERS[metal]
    top.shapes(layout.layer(number, TEXT_DATATYPE)).insert(db.DText(net, db.DTrans(db.DVector(x, y))))


# --------------------------------------------------------------------------
#  Output
# --------------------------------------------------------------------------
def out_path(script_globals, cell):
    """GDS path from -rd out=PATH"""
    path = script_globals.get("out")
    if not path:
        raise RuntimeError(f"no output path: run with -rd out=build/gds/{cell}.gds")
    return path


def boxes(layout, cell, name):
    """Sorted boxes of a layer in a cell, in um"""
    found = []
    it = cell.begin_shapes_rec(layer(layout, name))
    while not it.at_end():
        found.append(it.shape().dbbox().transformed(it.dtrans()))
        it.next()
    return sorted(found, key=lambda b: (b.left, b.bottom))


def expect(what, got, want):
    """Raise where a PCell drew other than the script assumes"""
    if any(abs(g - w) > 1e-4 for g, w in zip(got, want)) or len(got) != len(want):
        raise RuntimeError(f"{what}: the PCell drew {got[:8]}, the script assumes {want[:8]}")


def write(layout, path):
    """GDS written, folder made first"""
    import os
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout.write(path)


def read_top(path, error):
    """Layout and its one top cell; faults raise error"""
    import os
    if not os.path.isfile(path):
        raise error(f"{path}: no such layout (run make gds)")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as err:
        raise error(f"{path}: unreadable: {err}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise error(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]
