#!/usr/bin/env python3
# ==========================================================================
#  plots.py  Datasheet curves from a sign-off run, as PNGs
# ==========================================================================

import argparse
import importlib.util
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "sagrin.toml"
DIFF_CONFIG = ROOT / "signoff" / "sagrin_diff.toml"
DRAWN = ("sagrin_esd", "sagrin_core", "sagrin_bias", "sagrin_clamp", "sagrin_bias2", "sagrin_decap")

# --------------------------------------------------------------------------
#  Curve files and columns
# --------------------------------------------------------------------------
CURVES = {
    "sp":    ("sp_curves.txt", ("frequency", "s11_curve_db", "s21_curve_db")),
    "noise": ("noise_nf.txt",  ("frequency", "nf_curve_db")),
    "zap":   ("zap_vdd.txt",   ("time", "vp")),
    "p1db":  ("p1db_gain.txt", ("dbm", "gain_db")),
}

BAND_HZ = (2.40e9, 2.50e9)
COLOURS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue",
           "ff_cold": "tab:cyan", "ff_hot": "tab:orange"}
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")


class PlotError(Exception):
    """Unreadable run, curve or figure"""


# --------------------------------------------------------------------------
#  Readers
# --------------------------------------------------------------------------
def number(word, where):
    """Finite float, else PlotError"""
    try:
        value = float(word)
    except ValueError:
        raise PlotError(f"{where}: {word!r} is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{where}: {word!r} is not finite")
    return value


def text_of(path, what):
    """A file's text, else PlotError"""
    if not Path(path).is_file():
        raise PlotError(f"{path}: no such {what}")
    return Path(path).read_text()


def read_curve(path, columns):
    """Table as ngspice's wrdata writes it with wr_vecnames and wr_singlescale."""
    lines = [line.split() for line in text_of(path, "curve file").splitlines() if line.strip()]
    if not lines:
        raise PlotError(f"{path}: empty curve file")
    header = tuple(lines[0])
    if header != tuple(columns):
        raise PlotError(f"{path}: header {' '.join(header)}, expected {' '.join(columns)}")
    data = {name: [] for name in columns}
    for row, words in enumerate(lines[1:], start=2):
        if len(words) != len(columns):
            raise PlotError(f"{path}:{row}: {len(words)} values, expected {len(columns)}")
        for name, word in zip(columns, words):
            data[name].append(number(word, f"{path}:{row}"))
    scale = data[columns[0]]
    if len(scale) < 2:
        raise PlotError(f"{path}: {len(scale)} rows, expected at least 2")
    if any(b <= a for a, b in zip(scale, scale[1:])):
        raise PlotError(f"{path}: {columns[0]} does not rise from row to row")
    return data


def read_figure(path, name):
    """One figure from a log"""
    values = [m.group(2) for m in map(FIGURE.match, text_of(path, "run log").splitlines())
              if m and m.group(1) == name]
    if len(values) != 1:
        raise PlotError(f"{path}: {name} printed {len(values)} times, expected once")
    return number(values[0], f"{path}: {name}")


def run_param(path, name):
    """Last .param in a deck"""
    pattern = re.compile(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", re.I)
    values = [m.group(1) for m in map(pattern.match, text_of(path, "run deck").splitlines()) if m]
    if not values:
        raise PlotError(f"{path}: no .param {name}")
    return number(values[-1], f"{path}: .param {name}")


def bench_root(roots, bench):
    """Run folder holding the bench"""
    for root in roots:
        if not Path(root).is_dir():
            raise PlotError(f"{root}: no such run folder")
    found = [Path(r) for r in roots if (Path(r) / "spec" / bench).is_dir()]
    if not found:
        raise PlotError(f"no spec/{bench} under {', '.join(map(str, roots))}")
    if len(found) > 1:
        raise PlotError(f"spec/{bench} is in more than one run: {', '.join(map(str, found))}")
    return found[0]


def corner_curves(roots, bench, corners):
    """Run folder and curves"""
    root = bench_root(roots, bench)
    name, columns = CURVES[bench]
    return root, {c: read_curve(root / "spec" / bench / c / name, columns) for c in corners}


def config_rows(config=CONFIG):
    """Corners and rows, includes followed"""
    corners, rows, todo = [], {}, [Path(config)]
    while todo:
        path = todo.pop(0)
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as err:
            raise PlotError(f"{path}: {err}") from None
        if "include" in data:
            todo.append(ROOT / data["include"])
        corners += [c["name"] for c in data.get("corner", [])]
        rows.update({r["name"]: r for r in data.get("spec", [])})
    if not corners:
        raise PlotError(f"{config}: no corners")
    return corners, rows


def limit(rows, name):
    row = rows.get(name)
    if row is None or ("min" in row) == ("max" in row):
        raise PlotError(f"row {name}: no single min or max in the configuration")
    return row.get("min", row.get("max"))


# --------------------------------------------------------------------------
#  Figures
# --------------------------------------------------------------------------
def shown(root):
    try:
        return str(Path(root).resolve().relative_to(ROOT))
    except ValueError:
        return str(root)


def new_figure(plt):
    fig, axes = plt.subplots(figsize=(6.0, 3.6), dpi=110)
    axes.grid(True, color="0.85", linewidth=0.6)
    return fig, axes


def finish(plt, fig, note, out):
    fig.text(0.01, 0.01, note, fontsize=6.5, color="0.35")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(out, metadata={"Software": "docs/plots.py"})
    plt.close(fig)
    print(f"plots: wrote {shown(out)}")


def plot_corners(plt, curves, x, y, xscale, labels, limit_value, out, note, band=True):
    fig, axes = new_figure(plt)
    if band:
        axes.axvspan(BAND_HZ[0] * xscale, BAND_HZ[1] * xscale, color="0.9", label="2.40 to 2.50 GHz")
    for corner, data in curves.items():
        axes.plot([v * xscale for v in data[x]], data[y], color=COLOURS.get(corner), linewidth=1.2, label=corner)
    if band:
        axes.hlines(limit_value, BAND_HZ[0] * xscale, BAND_HZ[1] * xscale, color="tab:purple",
                    linewidth=2.5, label="limit")
    else:
        axes.axhline(limit_value, color="tab:purple", linestyle="--", linewidth=0.9, label="limit")
    axes.set_xlabel(labels[0])
    axes.set_ylabel(labels[1])
    axes.legend(fontsize=7, loc="best")
    finish(plt, fig, note, out)


def plot_p1db(plt, data, ip1db, limit_dbm, out, note):
    fig, axes = new_figure(plt)
    small = data["gain_db"][0]
    axes.axvline(limit_dbm, color="tab:purple", linestyle="--", linewidth=0.9, label="limit")
    axes.plot(data["dbm"], data["gain_db"], "o-", color="black", markersize=3, linewidth=1.2, label="gain, tt")
    axes.axhline(small - 1, color="0.3", linestyle="--", linewidth=0.9, label="small-signal gain - 1 dB")
    axes.plot([ip1db], [small - 1], "s", color="tab:red", markersize=6, label=f"P1dB {ip1db:.1f} dBm")
    axes.set_xlabel("available input power (dBm)")
    axes.set_ylabel("gain (dB)")
    axes.legend(fontsize=7, loc="lower left")
    finish(plt, fig, note, out)


def load_layout_plot():
    spec = importlib.util.spec_from_file_location("layout_plot", ROOT / "layout" / "plot.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# --------------------------------------------------------------------------
#  Main
# --------------------------------------------------------------------------
def gather_diff(roots):
    """The differential chip's curves: Sdd11, Sdd21 (benches/mixed_mode.py
    writes them as the single-ended sp_curves.txt) and its NF"""
    corners, rows = config_rows(DIFF_CONFIG)
    for name in ("s11", "s21", "nf"):
        limit(rows, name)
    return {"corners": corners, "rows": rows, **rf_curves(roots, corners)}


def rf_curves(roots, corners):
    """sp's curves at the nominal pad and noise's, at every corner"""
    sp_root, sp = corner_curves(roots, "sp", corners)
    for corner in corners:
        cpad = run_param(sp_root / "spec" / "sp" / corner / "run.sp", "cpad")
        if abs(cpad - 100e-15) > 1e-18:
            raise PlotError(f"sp at {corner}: cpad {cpad:g}, expected 100 fF")
    nf_root, nf = corner_curves(roots, "noise", corners)
    return {"sp": (sp_root, sp), "noise": (nf_root, nf)}


def draw_diff(run, out_dir):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out_dir.mkdir(parents=True, exist_ok=True)
    every = ", ".join(run["corners"])
    rows = run["rows"]
    root, sp = run["sp"]
    note = f"run {shown(root)}, corners {every}, pads 100 fF, 100 ohm differential"
    plot_corners(plt, sp, "frequency", "s11_curve_db", 1e-9, ("frequency (GHz)", "Sdd11 (dB)"),
                 limit(rows, "s11"), out_dir / "diff_s11.png", note)
    plot_corners(plt, sp, "frequency", "s21_curve_db", 1e-9, ("frequency (GHz)", "Sdd21 (dB)"),
                 limit(rows, "s21"), out_dir / "diff_s21.png", note)
    root, nf = run["noise"]
    plot_corners(plt, nf, "frequency", "nf_curve_db", 1e-9, ("frequency (GHz)", "differential NF (dB)"),
                 limit(rows, "nf"), out_dir / "diff_nf.png",
                 f"run {shown(root)}, corners {every}, 100 ohm differential source")


def gather(roots, gds_dir):
    """Every input, before any PNG"""
    corners, rows = config_rows()
    curves = rf_curves(roots, corners)
    zap_root, zap = corner_curves(roots, "zap", corners)
    p1db_root, p1db = corner_curves(roots, "p1db", ["tt"])
    ip1db = read_figure(p1db_root / "spec" / "p1db" / "tt" / "run.log", "ip1db_dbm")
    for name in ("s11", "s21", "nf", "clamp", "ip1db"):
        limit(rows, name)
    layout_plot = load_layout_plot()
    layout = layout_plot.assemble([str(Path(gds_dir) / f"{cell}.gds") for cell in DRAWN])
    return {"corners": corners, "rows": rows, **curves, "zap": (zap_root, zap), "p1db": (p1db_root, p1db["tt"], ip1db),
            "layout": (layout_plot, *layout)}


def draw(run, out_dir):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out_dir.mkdir(parents=True, exist_ok=True)
    every = ", ".join(run["corners"])
    rows = run["rows"]

    root, sp = run["sp"]
    note = f"run {shown(root)}, corners {every}, pad 100 fF"
    plot_corners(plt, sp, "frequency", "s11_curve_db", 1e-9, ("frequency (GHz)", "S11 (dB)"),
                 limit(rows, "s11"), out_dir / "s11.png", note)
    plot_corners(plt, sp, "frequency", "s21_curve_db", 1e-9, ("frequency (GHz)", "S21 (dB)"),
                 limit(rows, "s21"), out_dir / "s21.png", note)

    root, nf = run["noise"]
    plot_corners(plt, nf, "frequency", "nf_curve_db", 1e-9, ("frequency (GHz)", "NF (dB)"),
                 limit(rows, "nf"), out_dir / "nf.png", f"run {shown(root)}, corners {every}")

    root, zap = run["zap"]
    plot_corners(plt, zap, "time", "vp", 1e9, ("time (ns)", "VDD pin (V)"), limit(rows, "clamp"),
                 out_dir / "zap.png", f"run {shown(root)}, corners {every}, 1 A step", band=False)

    root, gain, ip1db = run["p1db"]
    plot_p1db(plt, gain, ip1db, limit(rows, "ip1db"), out_dir / "p1db.png", f"run {shown(root)}, corner tt")

    layout_plot, layout, top = run["layout"]
    layout_plot.render(layout, top, str(out_dir / "layout.png"))
    print(f"plots: wrote {shown(out_dir / 'layout.png')}")


def main(argv):
    parser = argparse.ArgumentParser(
        description="Datasheet plots from sign-off run folders, for example build/signoff/sagrin.")
    parser.add_argument("runs", nargs="*", default=["build/signoff/sagrin"])
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots"))
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds"))
    parser.add_argument("--diff", action="store_true",
                        help="the differential chip's curves from its run (build/signoff/sagrin_diff)")
    args = parser.parse_args(argv)

    # Read everything first, so a bad input leaves the old plots as they were.
    try:
        if args.diff:
            draw_diff(gather_diff([Path(r) for r in args.runs]), Path(args.out))
        else:
            run = gather([Path(r) for r in args.runs], args.gds)
            draw(run, Path(args.out))
    except (PlotError, OSError, ValueError, RuntimeError) as err:
        print(f"plots: {err}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
