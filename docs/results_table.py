#!/usr/bin/env python3
# ==========================================================================
#  results_table.py  Tables of results from a sign-off run
# ==========================================================================

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
VALUES = ROOT / "build" / "signoff" / "sagrin" / "spec" / "values.csv"
RUN = "signoff run signoff/sagrin.toml"
LIMITS = ROOT / "signoff" / "sagrin.limits.toml"

CONFIG = ROOT / "signoff" / "sagrin.toml"

# Benches with their own netlist; {drawn} and {schematic} name the cells
OWN_NETLIST = {
    "nfpen": "schematic, both variants",
    "model": "model (Icarus), its table from the extracted blocks",
    "fullcap": "extracted ({drawn}) at pre_layout=1, {schematic} schematic",
    "drawn": "extracted ({drawn}) as the drawn devices, {schematic} schematic",
}

# The differential chip's tables, under markers named diff_TABLE
DIFF_TABLES = ("summary", "corners", "netlists", "model")


class TableError(Exception):
    pass


# --------------------------------------------------------------------------
#  Inputs
# --------------------------------------------------------------------------
def drawn_cells(config=CONFIG):
    """Cells with a layout"""
    data = tomllib.loads(Path(config).read_text())
    return [c["name"] for c in data.get("cell", []) if c.get("layout")]


def schematic_cells(config=CONFIG):
    """Library cells without a layout"""
    data = tomllib.loads(Path(config).read_text())
    drawn = drawn_cells(config)
    return [c for c in data.get("library", {}).get("cells", []) if c not in drawn]


def short_names(cells):
    return ", ".join(c.removeprefix("sagrin_") for c in cells)


def netlist_text(label, drawn, schematic=("sagrin_buffer",)):
    """signoff writes 'schematic' when any cell of the bench is on its schematic
    (the buffer) and 'configured' when the deck names its own cells. The drawn
    cells are extracted in both."""
    names = short_names(drawn)
    if not drawn:
        return label
    if label == "schematic":
        return f"extracted ({names}), {short_names(schematic)} schematic"
    if label == "configured":
        return "extracted (the deck's blocks)"
    return label


def corners_of(data):
    """[[corner]] names of a parsed configuration, in its order"""
    return [corner["name"] for corner in data.get("corner", [])]


def rows_of(config=CONFIG):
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


# A figure printed by a bench: `name = value` (ngspice's print, or a Python bench's)
PRINT = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")


def log_figures(path, names):
    """One value per name from a run log"""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from None
    found = {}
    for line in text.splitlines():
        match = PRINT.match(line)
        if not match or match[1] not in names:
            continue
        if match[1] in found:
            raise TableError(f"{path}: {match[1]} printed twice")
        try:
            value = float(match[2])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise TableError(f"{path}: {match[1]} = {match[2]!r} is not a number")
        found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise TableError(f"{path}: no {', '.join(missing)}")
    return found


def folder_corner(folder, corners):
    """Corner of a bench's folder: its name, or its name and a sweep (tt_cpad_1e-13)"""
    found = [c for c in corners if folder == c or folder.startswith(c + "_")]
    return max(found, key=len) if found else None


def bench_logs(spec_dir, bench, corners, log="run.log"):
    """(corner, log) of each folder of a bench, in the corners' order; tt among them"""
    where = Path(spec_dir) / bench
    if not where.is_dir():
        raise TableError(f"{where}: no {bench} logs: the run has no bench {bench}")
    logs = []
    for folder in sorted(p for p in where.iterdir() if p.is_dir()):
        corner = folder_corner(folder.name, corners)
        if corner is None:
            raise TableError(f"{folder}: not a corner of the limits ({', '.join(corners)})")
        logs.append((corner, folder / log))
    logs.sort(key=lambda entry: corners.index(entry[0]))
    if "tt" not in [corner for corner, _ in logs]:
        raise TableError(f"{where}: no tt log")
    return logs


def bench_points(spec_dir, bench, corners, names, log="run.log"):
    """Points (corner, value, bench) of each figure over a bench's logs"""
    points = {name: [] for name in names}
    for corner, path in bench_logs(spec_dir, bench, corners, log):
        for name, value in log_figures(path, names).items():
            points[name].append((corner, value, bench))
    return points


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


def source_text(figure, netlist, drawn, schematic=("sagrin_buffer",)):
    own = OWN_NETLIST.get(figure.split(".")[0])
    if own:
        return own.format(drawn=short_names(drawn), schematic=short_names(schematic))
    return netlist_text(netlist, drawn, schematic)


def tt_worst_cell(points, low, high, what):
    """tt value / worst value (worst corner), two decimals; the greatest without a limit"""
    at_tt = at_corner(points, "tt")
    if not at_tt:
        raise TableError(f"{what}: no tt value")
    where, value, _ = worst(points, low, high)
    return f"{worst(at_tt, low, high)[1]:.2f} / {value:.2f} ({where.split()[0]})"


def row_limits(rows):
    """(min, max) of each row"""
    return {name: (low, high) for name, _, low, high, _, _ in rows}


def row_limit(limits, name):
    if name not in limits:
        raise TableError(f"no row {name} in the limits")
    return limits[name]


# --------------------------------------------------------------------------
#  Tables
# --------------------------------------------------------------------------
def table(rows, values, run, drawn=(), schematic=("sagrin_buffer",)):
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
                     f"{value:.4g} | {where} | {source_text(figure, netlist, drawn, schematic)} | {run} |")
    return "\n".join(lines)


def corner_cells(points, corners, low, high):
    """Worst value at each corner, empty where none"""
    cells = []
    for corner in corners:
        here = at_corner(points, corner)
        cells.append(f"{worst(here, low, high)[1]:.4g}" if here else "")
    return cells


def corner_table(rows, values, corners, drawn=(), schematic=("sagrin_buffer",)):
    """Worst value per corner"""
    lines = ["| Row | Limit | Unit | " + " | ".join(corners) + " | From |",
             "|---|---|---|" + "---|" * len(corners) + "---|"]
    for name, figure, low, high, unit, stretch in rows:
        points = values.get(name, [])
        cells = corner_cells(points, corners, low, high)
        label = f"{name} (stretch)" if stretch else name
        source = source_text(figure, points[0][2], drawn, schematic) if points else "not measured"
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


# HBM zap into RFIN: the modes, then each stress as device, stress, figure
# (before _MODE_v) and the row whose max is its limit
ZAP_MODES = ("ps", "ns", "pd", "nd")
ZAP_STRESSES = (
    ("M1", "gate-source", "m1_vgs", "m1_gate_zap"), ("M1", "gate-bulk", "m1_vgb", "m1_gate_zap"),
    ("M1", "gate-drain", "m1_vgd", "m1_gate_zap"), ("M1", "drain-source", "m1_vds", "zapin_m1"),
    ("M2", "drain-source", "m2_vds", "zapin_m2"), ("M2", "gate-source", "m2_vgs", "zapin_m2"),
    ("M2", "gate-drain", "m2_vgd", "zapin_m2"),
    ("M3", "drain-source", "m3_vds", "zapin_m3"), ("M3", "gate-source", "m3_vgs", "zapin_m3"),
    ("M3", "gate-drain", "m3_vgd", "zapin_m3"),
    ("M4", "drain-source", "m4_vds", "zapin_m4"), ("M4", "gate-source", "m4_vgs", "zapin_m4"),
    ("M4", "gate-drain", "m4_vgd", "zapin_m4"),
    ("MB", "drain-source (= gate-source; gate-drain nil)", "mb_vds", "zapin_mb"),
    ("Rail", "VDD to VSS at the pins", "vdd", "zapin_rail"))


def zapstress_table(spec_dir, corners, rows, run, drawn=()):
    """Peak stress of each lv device in each mode of the 2 kV HBM zap into
    RFIN, at tt and the worst (greatest) over the corners run"""
    names = [f"{figure}_{mode}_v" for _, _, figure, _ in ZAP_STRESSES for mode in ZAP_MODES]
    points = bench_points(spec_dir, "zapin", corners, names)
    limits = row_limits(rows)
    lines = ["| Device | Stress | Limit (V) | PS | NS | PD | ND |", "|---|---|---|---|---|---|---|"]
    for device, stress, figure, row in ZAP_STRESSES:
        high = row_limit(limits, row)[1]
        if high is None:
            raise TableError(f"row {row}: no max to judge {figure}")
        cells = [tt_worst_cell(points[f"{figure}_{mode}_v"], None, None, f"{figure}_{mode}_v")
                 for mode in ZAP_MODES]
        lines.append(f"| {device} | {stress} | {high:.1f} | " + " | ".join(cells) + " |")
    blocks = ", ".join(c.removeprefix("sagrin_") for c in drawn)
    netlist = f"the extracted blocks ({blocks}) with the buffer on its schematic" if drawn else "the schematic"
    lines += ["", f"Peak magnitude in V under a 2 kV HBM zap into RFIN (bench zapin), each cell the tt value / "
                  f"the greatest over the corners run (its corner); run: {run}, on {netlist}."]
    return "\n".join(lines)


# Rows of the three netlists: figure, unit, then values.csv rows of signoff's
# extracted netlist, the drawn devices and the pre_layout=1 bound
NETLIST_ROWS = (("S11, worst over the band and pads", "dB", ("s11", "s11_drawn", "s11_fullcap")),
                ("S21 at 2.45 GHz", "dB", ("s21", "s21_drawn", "s21_fullcap")),
                ("NF at 2.45 GHz", "dB", ("nf", "nf_drawn", "nf_fullcap")),
                ("K min, 0.1 to 10 GHz", "", ("stability", "stability_drawn", "stability_fullcap")))
# Capacitances of benches/cin.sp in the drawn and fullcap logs: figure, print
# name; signoff's netlist's is NAME_extracted_ff in the drawn log. Both are
# command benches, whose output signoff keeps in command.log.
NETLIST_CAPS = (("G1's capacitance", "cg1"), ("C_ESD", "cesd"))


def netlists_table(rows, values, spec_dir, corners, run, what="values.csv", caps=True):
    """signoff's extracted netlist, the drawn devices and the high-capacitance
    bound side by side, at tt and at the worst corner; with caps, the
    capacitances of benches/cin.sp too"""
    limits = row_limits(rows)
    lines = ["| Figure | Unit | Limit | Extracted (sp, noise) | Drawn devices (drawn) | "
             "pre_layout=1 bound (fullcap) |", "|---|---|---|---|---|---|"]
    for figure, unit, names in NETLIST_ROWS:
        low, high = row_limit(limits, names[0])
        cells = []
        for name in names:
            if name not in values:
                raise TableError(f"{what}: no values of row {name}")
            cells.append(tt_worst_cell(values[name], *row_limit(limits, name), f"{what}, row {name}"))
        lines.append(f"| {figure} | {unit} | {limit_text(low, high)} | " + " | ".join(cells) + " |")
    if not caps:
        lines += ["", f"Each cell the tt value / the worst over the corners run (its corner), the worst by "
                      f"the row's limit; run: {run}. From the rows of the three netlists."]
        return "\n".join(lines)
    drawn = bench_points(spec_dir, "drawn", corners,
                         [f"{c}{end}" for _, c in NETLIST_CAPS for end in ("_extracted_ff", "_ff")],
                         "command.log")
    full = bench_points(spec_dir, "fullcap", corners, [f"{c}_ff" for _, c in NETLIST_CAPS], "command.log")
    for figure, name in NETLIST_CAPS:
        cells = [tt_worst_cell(points, None, None, f"{bench} {name}")
                 for bench, points in (("drawn", drawn[f"{name}_extracted_ff"]),
                                       ("drawn", drawn[f"{name}_ff"]), ("fullcap", full[f"{name}_ff"]))]
        lines.append(f"| {figure} | fF | reported | " + " | ".join(cells) + " |")
    lines += ["", f"Each cell the tt value / the worst over the corners run (its corner), the worst by the "
                  f"row's limit, the greatest capacitance; run: {run}. S11, S21, NF and K min from its "
                  f"rows; the capacitances from benches/cin.sp in the drawn and fullcap logs (signoff's "
                  f"netlist's in the drawn log)."]
    return "\n".join(lines)


# func's currents after power-up: column, print name, decimals. The core's
# is the DC drop across Ls's series resistance, the follower's M3's own
# drain current, the rest the supply's remainder; IREF's is its pin voltage.
CURRENTS = (("Core (mA)", "icore_ma", 3), ("Follower (mA)", "ifol_ma", 3),
            ("Rest of the supply (mA)", "isup_rest_ma", 3), ("IREF pin (V)", "iref_pin_v", 3),
            ("Power (mW)", "power_mw", 2))


def currents_table(spec_dir, corners, run):
    """func's measured currents, a corner a line"""
    points = bench_points(spec_dir, "func", corners, [name for _, name, _ in CURRENTS])
    lines = ["| Corner | " + " | ".join(label for label, _, _ in CURRENTS) + " |",
             "|---|" + "---|" * len(CURRENTS)]
    for corner in corners:
        here = {name: at_corner(points[name], corner) for _, name, _ in CURRENTS}
        if not all(here.values()):
            continue
        lines.append(f"| {corner} | " + " | ".join(f"{here[name][0][1]:.{digits}f}"
                                                  for _, name, digits in CURRENTS) + " |")
    lines += ["", f"Bench func after power-up; run: {run}."]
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
    parser.add_argument("--config", default=str(CONFIG),
                        help="the chip's configuration, for its rows and drawn cells")
    parser.add_argument("--diff", action="store_true",
                        help="the differential chip: its tables under diff_ markers")
    parser.add_argument("--update", nargs="*", default=[])
    args = parser.parse_args(argv)
    try:
        rows, values = rows_of(args.config), read_values(args.values)
        drawn, schematic = drawn_cells(args.config), schematic_cells(args.config)
        corners = corners_of(tomllib.loads(LIMITS.read_text()))
        spec_dir = Path(args.values).parent
        if args.diff:
            tables = {"diff_summary": table(rows, values, args.run, drawn, schematic),
                      "diff_corners": corner_table(rows, values, corners, drawn, schematic),
                      "diff_netlists": netlists_table(rows, values, spec_dir, corners, args.run,
                                                      args.values, caps=False),
                      "diff_model": model_table(spec_dir / "model", corners)}
        else:
            blocks = sorted(p for p in (ROOT / "signoff").glob("sagrin_*.toml")
                            if tomllib.loads(p.read_text()).get("kind") == "analog")
            tables = {"summary": table(rows, values, args.run, drawn, schematic),
                      "corners": corner_table(rows, values, corners, drawn, schematic),
                      "blocks": block_table(blocks, Path(args.values).parents[2]),
                      "pending": pending_table(ROOT / "signoff" / "pending"),
                      "model": model_table(spec_dir / "model", corners),
                      "zapstress": zapstress_table(spec_dir, corners, rows, args.run, drawn),
                      "netlists": netlists_table(rows, values, spec_dir, corners, args.run, args.values),
                      "currents": currents_table(spec_dir, corners, args.run)}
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
