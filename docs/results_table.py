"""Type out the README's table of results from a sign-off run.

Reads the run's values (build/signoff/sagrin/spec/values.csv, written by
`signoff run signoff/sagrin.toml`) and the rows' limits from the sign-off
configuration and its locked limits, and prints a Markdown table: each
row's figure, its limit, its value at tt, its worst value and where, and
whether the value comes from the schematic or an extracted layout. Rows
with no value are printed as not measured.

    python3 docs/results_table.py [VALUES_CSV] [RUN_NAME]
"""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Benches that simulate the schematic whatever netlist the sign-off passes
# them: nfpen runs both variants from cells/ (benches/nfpen.py).
SCHEMATIC_BENCHES = {"nfpen": "schematic, both variants"}


def drawn_cells(config=ROOT / "signoff" / "sagrin.toml"):
    """The cells that the configuration gives a layout: the benches take their extracted netlists."""
    data = tomllib.loads(Path(config).read_text())
    return [c["name"] for c in data.get("cell", []) if c.get("layout")]


def netlist_text(label, drawn):
    """What a values.csv netlist label means here. signoff writes 'schematic'
    when any cell of the bench is on its schematic (the buffer) and
    'configured' when the deck names its own cells; the drawn ones are
    extracted in both."""
    names = ", ".join(c.removeprefix("sagrin_") for c in drawn)
    if not drawn:
        return label
    if label == "schematic":
        return f"extracted ({names}), buffer schematic"
    if label == "configured":
        return "extracted (the deck's blocks)"
    return label


class TableError(Exception):
    pass


def rows_of(config=ROOT / "signoff" / "sagrin.toml"):
    """[(name, figure, min, max, unit, stretch)] in the order of the locked file, then the project's."""
    found = []
    for path in (ROOT / "signoff" / "sagrin.limits.toml", config):
        for row in tomllib.loads(path.read_text()).get("spec", []):
            found.append((row["name"], row["figure"], row.get("min"), row.get("max"), row.get("unit", ""), row.get("stretch", False)))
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


def worst(points, low, high):
    """The point furthest on the failing side: the least against a min, the greatest against a max."""
    if low is not None and high is None:
        return min(points, key=lambda point: point[1])
    return max(points, key=lambda point: point[1])


def limit_text(low, high):
    parts = ([f">= {low:g}"] if low is not None else []) + ([f"<= {high:g}"] if high is not None else [])
    return " and ".join(parts) or "reported"


def table(rows, values, run, drawn=()):
    lines = [f"From `{run}`; tt is the typical corner, Worst the value furthest on the failing side and Where its corner.", "",
             "| Row | Figure | Limit | Unit | tt | Worst | Where | From |",
             "|---|---|---|---|---|---|---|---|"]
    for name, figure, low, high, unit, stretch in rows:
        points = values.get(name)
        label = f"{name} (stretch)" if stretch else name
        if not points:
            lines.append(f"| {label} | {figure} | {limit_text(low, high)} | {unit} | not measured | | | |")
            continue
        at_tt = [point for point in points if point[0] == "tt" or point[0].startswith("tt ")]
        tt_text = f"{worst(at_tt, low, high)[1]:.4g}" if at_tt else ""
        where, value, netlist = worst(points, low, high)
        netlist = SCHEMATIC_BENCHES.get(figure.split(".")[0], netlist_text(netlist, drawn))
        lines.append(f"| {label} | {figure} | {limit_text(low, high)} | {unit} | {tt_text} | {value:.4g} | {where} | {netlist} |")
    return "\n".join(lines)


def main(argv):
    path = argv[1] if len(argv) > 1 else ROOT / "build" / "signoff" / "sagrin" / "spec" / "values.csv"
    run = argv[2] if len(argv) > 2 else "signoff run signoff/sagrin.toml"
    try:
        print(table(rows_of(), read_values(path), run, drawn_cells()))
    except TableError as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
