#!/usr/bin/env python3
# ==========================================================================
#  merge_fingers.py  Parallel MOS fingers of an extracted netlist, merged
# ==========================================================================

import argparse
import math
import os
import re
import sys

# Kit MOS models that merge
MOS = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)

# Sizes and areas the drawn form writes itself
AREAS = ("ad", "as", "pd", "ps")
SIZED = ("w", "l", "ng", "m", "pre_layout") + AREAS

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
           "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|mil|[tgkmunpfa])?$",
                     re.IGNORECASE)


class MergeError(Exception):
    """Missing, empty or garbled netlist"""


# --------------------------------------------------------------------------
#  Merge
# --------------------------------------------------------------------------
def _params(words, where):
    """name=value words as a dict"""
    out = {}
    for w in words:
        if "=" not in w:
            raise MergeError(f"{where}: '{w}' is not name=value")
        k, v = w.split("=", 1)
        if not k or not v:
            raise MergeError(f"{where}: '{w}' is not name=value")
        out[k.lower()] = v
    return out


def merge(text, what="netlist"):
    """Merged text and both counts"""
    if not text.strip():
        raise MergeError(f"{what} is empty")
    if not re.search(r"^\s*\.subckt\s", text, re.IGNORECASE | re.MULTILINE):
        raise MergeError(f"{what} holds no .subckt")

    # Group the fingers
    out, groups = [], {}
    n_in = 0
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if len(words) >= 6 and words[0][:1].upper() == "X" and MOS.match(words[5]):
            where = f"{what}, line {number}"
            name, d, g, s, b, model = words[:6]
            p = _params(words[6:], where)
            if "m" in p:
                raise MergeError(f"{where}: {name} already has m=; not merged twice")
            for k in ("w", "l"):
                if k not in p:
                    raise MergeError(f"{where}: {name} has no {k}=")
            # Drain and source in one order, so a mirrored finger merges too
            if s < d:
                d, s = s, d
                for a, c in (("ad", "as"), ("pd", "ps")):
                    p[a], p[c] = p.get(c), p.get(a)
            key = (d, g, s, b, model.lower(), tuple(sorted((k, v) for k, v in p.items() if v is not None)))
            n_in += 1
            if key in groups:
                out[groups[key]][1] += 1
            else:
                groups[key] = len(out)
                out.append([(name, d, g, s, b, model, p), 1])
        else:
            out.append([line, None])

    # One instance per group
    lines = []
    for item, count in out:
        if count is None:
            lines.append(item)
            continue
        name, d, g, s, b, model, p = item
        ps = " ".join(f"{k}={v}" for k, v in p.items() if v is not None)
        lines.append(f"{name} {d} {g} {s} {b} {model} {ps}" + (f" m={count}" if count > 1 else ""))
    return "\n".join(lines) + "\n", n_in, sum(1 for _, c in out if c is not None)


# --------------------------------------------------------------------------
#  Drawn devices: fingers back into the schematic's instances
# --------------------------------------------------------------------------
def _number(text, where):
    """Suffixed value as float"""
    m = _NUMBER.match(text)
    value = float(m.group(1)) * _SUFFIX.get((m.group(2) or "").lower(), 1.0) if m else math.nan
    if not math.isfinite(value):
        raise MergeError(f"{where}: {text!r} is not a number")
    return value


def _size(value):
    """Key of a length, 1 pm grid"""
    return round(value * 1e12)


def _element_lines(text):
    """(number, words) with '+' lines joined and comments dropped"""
    out = []
    for number, line in enumerate(text.splitlines(), 1):
        line = re.split(r"\s\$|;", line)[0]
        if line.lstrip().startswith("*") or not line.strip():
            continue
        if line.lstrip().startswith("+") and out:
            out[-1][1].extend(line.strip()[1:].split())
        else:
            out.append((number, line.split()))
    return out


def schematic_devices(text, what):
    """{cell: [device]} of a schematic file"""
    cells, cell = {}, None
    for number, words in _element_lines(text):
        where = f"{what}, line {number}"
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1:
            cell = cells.setdefault(words[1].lower(), [])
        elif head == ".ends":
            cell = None
        elif cell is not None and head[:1] == "x" and len(words) >= 6 and MOS.match(words[5]):
            p = _params(words[6:], where)
            for k in ("w", "l"):
                if k not in p:
                    raise MergeError(f"{where}: {words[0]} has no {k}=")
            ng = _number(p.get("ng", "1"), where)
            if ng < 1 or ng != int(ng):
                raise MergeError(f"{where}: {words[0]} has ng={p['ng']}, not a whole count")
            # m= on a kit MOS: the decap's PCells written as their fingers, since
            # the kit puts a fixed gate resistance on every instance
            m = _number(p.get("m", "1"), where)
            if m < 1 or m != int(m):
                raise MergeError(f"{where}: {words[0]} has m={p['m']}, not a whole count")
            w, l = _number(p["w"], where), _number(p["l"], where)
            cell.append(dict(name=words[0], nets=words[1:5], model=words[5], params=p,
                             ng=int(ng) * int(m), m=int(m), key=(frozenset((words[1].lower(), words[3].lower())),
                                              words[2].lower(), words[4].lower(), words[5].lower(),
                                              _size(l), _size(w / ng))))
    if not cells:
        raise MergeError(f"{what} holds no .subckt")
    return cells


def _finger(words, where):
    """An extracted finger, or None for another line"""
    if len(words) < 6 or words[0][:1].upper() != "X" or not MOS.match(words[5]):
        return None
    p = _params(words[6:], where)
    if p.get("pre_layout") != "0":
        return dict(extracted=False, name=words[0])
    for k in ("w", "l") + AREAS:
        if k not in p:
            raise MergeError(f"{where}: {words[0]} has no {k}=")
    if _number(p.get("ng", "1"), where) != 1:
        raise MergeError(f"{where}: {words[0]} has ng={p['ng']}; an extracted finger has one")
    count = _number(p.get("m", "1"), where)
    if count < 1 or count != int(count):
        raise MergeError(f"{where}: {words[0]} has m={p['m']}, not a whole count")
    d, g, s, b = words[1:5]
    return dict(extracted=True, name=words[0], nets=(d, g, s, b), model=words[5], count=int(count),
                areas={k: _number(p[k], where) for k in AREAS},
                key=(frozenset((d.lower(), s.lower())), g.lower(), b.lower(), words[5].lower(),
                     _size(_number(p["l"], where)), _size(_number(p["w"], where))))


def _instances(devices, fingers):
    """Each device's line from its share of the fingers, in order"""
    pool = [[f, f["count"]] for f in fingers]
    lines = []
    for dev in devices:
        want, areas, spelled = dev["ng"], dict.fromkeys(AREAS, 0.0), {}
        drain = dev["nets"][0].lower()
        while want:
            f, left = pool[0]
            take = min(want, left)
            d, g, s, b = f["nets"]
            swap = d.lower() != drain
            for k in AREAS:
                src = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[k] if swap else k
                areas[k] += take * f["areas"][src]
            spelled = dict(zip(("d", "g", "s", "b"), (s, g, d, b) if swap else (d, g, s, b)))
            want -= take
            pool[0][1] -= take
            if not pool[0][1]:
                pool.pop(0)
        rest = " ".join(f"{k}={v}" for k, v in dev["params"].items() if k not in SIZED)
        p, m = dev["params"], dev["m"]
        lines.append(f"{dev['name']} {spelled['d']} {spelled['g']} {spelled['s']} {spelled['b']} "
                     f"{dev['model']} w={p['w']} l={p['l']} ng={dev['ng'] // m} "
                     + " ".join(f"{k}={areas[k] / m:.6g}" for k in AREAS)
                     + (f" {rest}" if rest else "") + " pre_layout=1" + (f" m={m}" if m > 1 else ""))
    return lines


def _merge_cell(cell, body, devices, what):
    """One subcircuit's lines, drawn; None when nothing in it is extracted"""
    fingers, kept, others, dummies = [], [], [], 0
    for number, line in body:
        where = f"{what}, line {number}"
        f = _finger(line.split(), where)
        if f is None:
            kept.append((line, None))
        elif not f["extracted"]:
            others.append(f"{where}: {f['name']}")
            kept.append((line, None))
        elif len({f["nets"][i].lower() for i in (0, 1, 2)}) == 1:
            kept.append((line, None))           # shorted dummy, as LVS drops it
            dummies += f["count"]
        else:
            f["where"] = where
            fingers.append(f)
            kept.append((line, f["key"]))
    if not fingers and not dummies:
        return None
    if others:
        raise MergeError(f"{others[0]} is a kit MOS without pre_layout=0 in the extracted {cell}")
    if devices is None:
        raise MergeError(f"{what}: {cell} is extracted, but no schematic of it was given")

    # Schematic devices alike in nets, model, l and finger w share their fingers
    groups = {}
    for dev in devices:
        groups.setdefault(dev["key"], []).append(dev)
    for f in fingers:
        if f["key"] not in groups:
            raise MergeError(f"{f['where']}: finger {f['name']} ({' '.join(f['nets'])} "
                             f"{f['model']}) matches no device of the schematic's {cell} in "
                             f"nets, model, l and finger width (w/ng)")
    out, placed = [], set()
    names = {line.split()[0].lower() for line, key in kept if key is None and line.split()}
    for line, key in kept:
        if key is None:
            out.append(line)
        elif key not in placed:
            placed.add(key)
            devs, mine = groups[key], [f for f in fingers if f["key"] == key]
            have, want = sum(f["count"] for f in mine), sum(d["ng"] for d in devs)
            if have != want:
                raise MergeError(f"{what}: {have} fingers of {' '.join(devs[0]['nets'])} "
                                 f"{devs[0]['model']} do not divide into the schematic's "
                                 f"{', '.join(d['name'] for d in devs)} ({want} fingers)")
            for d in devs:
                if d["name"].lower() in names:
                    raise MergeError(f"{what}: {d['name']} of the schematic is already an "
                                     f"element of the extracted {cell}")
            out += _instances(devs, mine)
    for key, devs in groups.items():
        if key not in placed:
            raise MergeError(f"{what}: the schematic's {', '.join(d['name'] for d in devs)} "
                             f"({' '.join(devs[0]['nets'])} {devs[0]['model']}) has no fingers "
                             f"in the extracted {cell}")
    return out, (sum(f["count"] for f in fingers), len(devices), dummies)


def drawn(text, schematics, what="netlist"):
    """Returns (netlist, {cell: (fingers, instances, dummies)})"""
    if not text.strip():
        raise MergeError(f"{what} is empty")
    devices = {}
    for path, schematic in schematics.items():
        for cell, devs in schematic_devices(schematic, path).items():
            devices.setdefault(cell, devs)

    out, counts, cell, body = [], {}, None, []
    for number, line in enumerate(text.splitlines(), 1):
        m = SUBCKT.match(line)
        if m:
            if cell is not None:
                raise MergeError(f"{what}, line {number}: .subckt inside {cell}")
            cell, body = m.group(1), []
            out.append(line)
        elif cell is None:
            words = line.split()
            if len(words) >= 6 and words[0][:1].upper() == "X" and MOS.match(words[5]):
                raise MergeError(f"{what}, line {number}: {words[0]}, a MOS outside a subcircuit")
            out.append(line)
        elif ENDS.match(line):
            merged = _merge_cell(cell, body, devices.get(cell.lower()), what)
            if merged is None:
                out += [l for _, l in body]
            else:
                out += merged[0]
                counts[cell] = merged[1]
            out.append(line)
            cell = None
        else:
            body.append((number, line))
    if cell is not None:
        raise MergeError(f"{what}: .subckt {cell} has no .ends")
    if not counts:
        raise MergeError(f"{what} holds no extracted MOS (no kit MOS at pre_layout=0): "
                         f"it is not signoff's extracted netlist")
    return "\n".join(out) + "\n", counts


# --------------------------------------------------------------------------
#  Command line
# --------------------------------------------------------------------------
def main(argv):
    ap = argparse.ArgumentParser(prog="merge_fingers.py", description="Merge parallel MOS fingers.")
    ap.add_argument("--drawn", metavar="CELLS", help="folder of the schematic cells (CELL.sp): "
                    "merge into the schematic's instances at pre_layout=1, not into m=count")
    ap.add_argument("src", metavar="IN.spice")
    ap.add_argument("dst", metavar="OUT.spice")
    try:
        a = ap.parse_args(argv[1:])
    except SystemExit as e:
        return 2 if e.code else 0
    src, dst = a.src, a.dst

    # Read and merge
    try:
        try:
            with open(src) as fh:
                text = fh.read()
        except OSError as e:
            raise MergeError(f"{src} can't be read: {e.strerror}") from None
        if a.drawn:
            schematics = read_schematics(a.drawn, text)
            merged, counts = drawn(text, schematics, src)
            n_in = sum(c[0] for c in counts.values())
            n_out = sum(c[1] for c in counts.values())
        else:
            merged, n_in, n_out = merge(text, src)
    except MergeError as e:
        print(f"merge_fingers: error: {e}", file=sys.stderr)
        return 1

    # Write with a generated-by line
    os.makedirs(os.path.dirname(os.path.abspath(dst)), exist_ok=True)
    with open(dst, "w") as fh:
        fh.write(f"* {os.path.basename(dst)}: generated by layout/merge_fingers.py from {src}"
                 + (f", fingers merged into the drawn devices of {a.drawn}" if a.drawn else "")
                 + "\n")
        fh.write(merged)
    print(f"{dst}: {n_in} MOS fingers written as {n_out} instances")
    return 0


def read_schematics(folder, text):
    """{path: text} of the netlist's cells"""
    out = {}
    for m in re.finditer(r"^\s*\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE):
        path = os.path.join(folder, f"{m.group(1)}.sp")
        if os.path.isfile(path):
            with open(path) as fh:
                out[path] = fh.read()
    return out


if __name__ == "__main__":
    sys.exit(main(sys.argv))
