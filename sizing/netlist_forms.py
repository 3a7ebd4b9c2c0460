#!/usr/bin/env python3
# ==========================================================================
#  netlist_forms.py  The three forms of the drawn blocks' netlist
# ==========================================================================

import os
import re
import sys

ROOT  = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = os.path.join(ROOT, "cells")
sys.path.insert(0, os.path.join(ROOT, "layout"))
import merge_fingers  # noqa: E402

# Each form of signoff's extracted netlist
FORMS = {
    "extracted": "signoff's netlist, one instance a finger at pre_layout=0",
    "full":      "signoff's netlist with pre_layout=1 restored finger by finger, the high bound",
    "drawn":     "signoff's netlist with each device's fingers merged into the schematic's "
                 "instances at pre_layout=1, the drawn devices",
}

# signoff's extraction writes pre_layout=0 on each MOS it simulates finger
# by finger; 1 restores the kit's overlap and fringe terms (lov, dlq, cfrw).
PRE_LAYOUT_0 = re.compile(r"(?<![\w.])(pre_layout\s*=\s*)0(?![\w.])", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)


class FormError(Exception):
    """Netlist not signoff's, or garbled"""


# --------------------------------------------------------------------------
#  Forms
# --------------------------------------------------------------------------
def full_capacitance(netlist_text):
    """Returns (netlist, {cell: MOS restored})"""
    out, counts, cell = [], {}, None
    for line in netlist_text.splitlines():
        m = SUBCKT.match(line)
        if m:
            cell = m.group(1)
        elif ENDS.match(line):
            cell = None
        if line.lstrip().startswith("*"):
            out.append(line)
            continue
        line, n = PRE_LAYOUT_0.subn(r"\g<1>1", line)
        if n:
            if cell is None:
                raise FormError(f"pre_layout=0 outside a subcircuit: {line.strip()!r}")
            counts[cell] = counts.get(cell, 0) + n
        out.append(line)
    if not counts:
        raise FormError("the netlist holds no MOS at pre_layout=0: it is not signoff's "
                        "extracted netlist, so there is nothing to restore")
    return "\n".join(out) + "\n", counts


def drawn_devices(netlist_text, cells_dir=CELLS, what="netlist"):
    """Returns (netlist, {cell: (fingers, instances, dummies)})"""
    try:
        schematics = merge_fingers.read_schematics(cells_dir, netlist_text)
        return merge_fingers.drawn(netlist_text, schematics, what)
    except merge_fingers.MergeError as e:
        raise FormError(str(e)) from None


def form(name, netlist_text, cells_dir=CELLS, what="netlist"):
    """Returns (netlist, its counts per cell)"""
    if name == "extracted":
        full_capacitance(netlist_text)          # signoff's, or an error
        return netlist_text, {}
    if name == "full":
        return full_capacitance(netlist_text)
    if name == "drawn":
        return drawn_devices(netlist_text, cells_dir, what)
    raise FormError(f"no netlist form {name!r}: {', '.join(FORMS)}")


def about(name, counts):
    """What the form did, in words"""
    cells = sorted((c.removeprefix("sagrin_"), n) for c, n in counts.items())
    if name == "full":
        return (f"pre_layout=1 restored on {sum(n for _, n in cells)} MOS ("
                + ", ".join(f"{c} {n}" for c, n in cells) + ")")
    if name == "drawn":
        return ("fingers merged into the drawn devices at pre_layout=1 ("
                + ", ".join(f"{c} {f} into {i}" for c, (f, i, _) in cells) + ")")
    return "as signoff gives it"
