#!/usr/bin/env python3
# ==========================================================================
#  results_table.py  Tables of results from a sign-off run
# ==========================================================================

import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
VALUES = ROOT / "build" / "signoff" / "sagrin" / "spec" / "values.csv"
RUN = "signoff run signoff/sagrin.toml"
LIMITS = ROOT / "signoff" / "sagrin.limits.toml"

# Benches with their own netlist
OWN_NETLIST = {
    "nfpen": "schematic, both variants",
    "model": "model (Icarus), its table from the extracted blocks",
    "fullcap": "extracted (esd, core, bias, clamp) at pre_layout=1, buffer schematic",
    "drawn": "extracted (esd, core, bias, clamp) as the drawn devices, buffer schematic",
}


class TableError(Exception):
    pass


# --------------------------------------------------------------------------
#  Inputs
# --------------------------------------------------------------------------
def drawn_cells(config=ROOT / "signoff" / "sagrin.toml"):
    """Cells with a layout"""
    data = tomllib.loads(Path(config).read_text())
    return [c["name"] for c in data.get("cell", []) if c.get("layout")]


def netlist_text(label, drawn):
    """signoff writes 'schematic' when any cell of the bench is on its schematic
    (the buffer) and 'configured' when the deck names its own cells. The drawn
    cells are extracted in both."""
    names = ", ".join(c.removeprefix("sagrin_") for c in drawn)
    if not drawn:
        return label
    if label == "schematic":
        return f"extracted ({names}), buffer schematic"
    if label == "configured":
        return "extracted (the deck's blocks)"
    return label


def corners_of(data):
    """[[corner]] names of a parsed configuration, in its order"""
    return [corner["name"] for corner in data.get("corner", [])]


def rows_of(config=ROOT / "signoff" / "sagrin.toml"):
    """Locked rows, then the project's"""
    found = []
    for path in (LIMITS, config):
        for row in tomllib.loads(Path(path).read_text()).get("spec", []):
            found.append((row["name"], row["figure"], row.get("min"), row.get("max"),
                          row.get("unit", ""), row.get("stretch", False)))
    return found


def read_values(path):
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from None
    values = {}
    for number, record in enumerate(records, 2):
        try:
            value = float(record["value"])
            values.setdefault(record["row"], []).append((record["where"], value, record["netlist"]))
        except (KeyError, TypeError, ValueError):
            raise TableError(f"{path}, line {number}: not a row, where, value and netlist") from None
    if not values:
        raise TableError(f"{path}: no values: the sign-off run measured nothing")
    return values


# --------------------------------------------------------------------------
#  Figures
# --------------------------------------------------------------------------
def worst(points, low, high):
    """Picks the least value against a min, the greatest against a max, and
    the least margin between two limits."""
    if low is not None and high is not None:
        return min(points, key=lambda point: min(point[1] - low, high - point[1]))
    if low is not None:
        return min(points, key=lambda point: point[1])
    return max(points, key=lambda point: point[1])


def at_corner(points, corner):
    """One corner, sweeps and samples"""
    return [p for p in points if p[0] == corner or p[0].startswith(corner + " ")]


def limit_text(low, high):
    parts = ([f">= {low:g}"] if low is not None else []) + ([f"<= {high:g}"] if high is not None else [])
    return " and ".join(parts) or "reported"


def source_text(figure, netlist, drawn):
    return OWN_NETLIST.get(figure.split(".")[0], netlist_text(netlist, drawn))


# --------------------------------------------------------------------------
#  Tables
# --------------------------------------------------------------------------
def table(rows, values, run, drawn=()):
    """Summary of every row"""
    lines = ["| Row | Figure | Limit | Unit | tt | Worst | Where | From | Run |",
             "|---|---|---|---|---|---|---|---|---|"]
    for name, figure, low, high, unit, stretch in rows:
        points = values.get(name)
        label = f"{name} (stretch)" if stretch else name
        if not points:
            lines.append(f"| {label} | {figure} | {limit_text(low, high)} | {unit} | not measured | | | | |")
            continue
        at_tt = at_corner(points, "tt")
        tt_text = f"{worst(at_tt, low, high)[1]:.4g}" if at_tt else ""
        where, value, netlist = worst(points, low, high)
        lines.append(f"| {label} | {figure} | {limit_text(low, high)} | {unit} | {tt_text} | "
                     f"{value:.4g} | {where} | {source_text(figure, netlist, drawn)} | {run} |")
    return "\n".join(lines)


def corner_cells(points, corners, low, high):
    """Worst value at each corner, empty where none"""
    cells = []
    for corner in corners:
        here = at_corner(points, corner)
        cells.append(f"{worst(here, low, high)[1]:.4g}" if here else "")
    return cells


def corner_table(rows, values, corners, drawn=()):
    """Worst value per corner"""
    lines = ["| Row | Limit | Unit | " + " | ".join(corners) + " | From |",
             "|---|---|---|" + "---|" * len(corners) + "---|"]
    for name, figure, low, high, unit, stretch in rows:
        points = values.get(name, [])
        cells = corner_cells(points, corners, low, high)
        label = f"{name} (stretch)" if stretch else name
        source = source_text(figure, points[0][2], drawn) if points else "not measured"
        lines.append(f"| {label} | {limit_text(low, high)} | {unit} | " + " | ".join(cells) + f" | {source} |")
    return "\n".join(lines)


def block_table(configs, out_root):
    """Block rows and drawn area, at the corners of the first block's configuration"""
    datas = [tomllib.loads(Path(config).read_text()) for config in configs]
    corners = corners_of(datas[0]) if datas else []
    lines = ["| Block | Row | Limit | Unit | " + " | ".join(corners) + " | Area (um2) |",
             "|---|---|---|---|" + "---|" * len(corners) + "---|"]
    for config, data in zip(configs, datas):
        name = Path(config).stem
        if corners_of(data) != corners:
            raise TableError(f"{config}: corners {corners_of(data)}, the other blocks have {corners}")
        run = Path(out_root) / name
        values = read_values(run / "spec" / "values.csv")
        try:
            figures = json.loads((run / "report.json").read_text())["figures"]
        except (OSError, ValueError, KeyError) as error:
            raise TableError(f"{run / 'report.json'}: no figures ({error})") from None
        for cell in data["library"]["cells"]:
            area = figures.get(f"{cell}.area_um2")
            if not isinstance(area, (int, float)):
                raise TableError(f"{run / 'report.json'}: no {cell}.area_um2")
            for row in data.get("spec", []):
                cells = corner_cells(values.get(row["name"], []), corners, row.get("min"), row.get("max"))
                label = row["name"] + (" (30 samples)" if row.get("samples") else "")
                lines.append(f"| {cell} | {label} | {limit_text(row.get('min'), row.get('max'))} | "
                             f"{row.get('unit', '')} | " + " | ".join(cells) + f" | {area:.1f} |")
    return "\n".join(lines)


def pending_table(path):
    """Open items and reasons"""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from None
    lines = ["| Item | Reason |", "|---|---|"]
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise TableError(f"{path}, line {number}: an item with no reason")
        lines.append(f"| {parts[0]} | {parts[1].strip().replace('|', '/')} |")
    return "\n".join(lines)


def model_table(model_dir, corners):
    """The model's parameter tables of a sign-off run (its model bench's
    folder, CORNER/CORNER.params), a corner a line."""
    names = ("gain_db", "nf_db", "ip1db_dbm")
    lines = ["| Corner | gain_db (dB) | nf_db (dB) | ip1db_dbm (dBm) |", "|---|---|---|---|"]
    for corner in corners:
        path = Path(model_dir) / corner / f"{corner}.params"
        try:
            text = path.read_text()
        except OSError as error:
            raise TableError(f"{path}: {error.strerror}") from None
        found = {}
        for line in text.splitlines():
            words = line.split()
            if words and not words[0].startswith("#") and words[0] in names and len(words) > 1:
                try:
                    found[words[0]] = float(words[1])
                except ValueError:
                    raise TableError(f"{path}: {words[0]} = {words[1]!r} is not a number") from None
        missing = [n for n in names if n not in found]
        if missing:
            raise TableError(f"{path}: no {', '.join(missing)}")
        lines.append(f"| {corner} | " + " | ".join(f"{found[n]:.4f}" for n in names) + " |")
    return "\n".join(lines)


def update(text, name, body, what):
    """Text between markers replaced"""
    begin, end = f"<!-- results_table.py:{name} -->", f"<!-- /results_table.py:{name} -->"
    pattern = re.compile(re.escape(begin) + r"\n(?:.*?\n)??" + re.escape(end), re.S)
    if len(pattern.findall(text)) != 1:
        raise TableError(f"{what}: expected one pair of results_table.py:{name} markers")
    return pattern.sub(lambda m: f"{begin}\n{body}\n{end}", text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tables of results from a sign-off run")
    parser.add_argument("--values", default=str(VALUES))
    parser.add_argument("--run", default=RUN)
    parser.add_argument("--update", nargs="*", default=[])
    args = parser.parse_args(argv)
    try:
        rows, values, drawn = rows_of(), read_values(args.values), drawn_cells()
        corners = corners_of(tomllib.loads(LIMITS.read_text()))
        blocks = sorted(p for p in (ROOT / "signoff").glob("sagrin_*.toml")
                        if not p.name.endswith(".limits.toml"))
        tables = {"summary": table(rows, values, args.run, drawn),
                  "corners": corner_table(rows, values, corners, drawn),
                  "blocks": block_table(blocks, Path(args.values).parents[2]),
                  "pending": pending_table(ROOT / "signoff" / "pending"),
                  "model": model_table(Path(args.values).parent / "model", corners)}
        if not args.update:
            print("\n\n".join(tables.values()))
        for path in args.update:
            text = Path(path).read_text()
            for name, body in tables.items():
                if f"<!-- results_table.py:{name} -->" in text:
                    text = update(text, name, body, path)
            Path(path).write_text(text)
    except (TableError, OSError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
