# ==========================================================================
#  zapin_diff_fixture.py  Types out the zapin_diff fixture
# ==========================================================================
"""Writes zapin_diff_fixture.sp beside this file: known waveforms on every
node zapin_diff reads, one shape a stress, a value a stress, half and mode.
The tests import VALUES, HBM and STRESSES from here."""

from pathlib import Path

HALVES = ("p", "n")
MODES = ("pos", "neg")
# each half's stresses, a - b; HALF in a name is the half's letter
STRESSES = {
    "m1_vgs": ("xdut.g1HALF", "xdut.xHALF.s1"),
    "m1_vgb": ("xdut.g1HALF", "VSS"),
    "m1_vgd": ("xdut.g1HALF", "xdut.xHALF.xcore.x"),
    "m1_vds": ("xdut.xHALF.xcore.x", "xdut.xHALF.s1"),
    "m2_vds": ("xdut.xHALF.d2", "xdut.xHALF.xcore.x"),
    "m2_vgs": ("xdut.xHALF.g2", "xdut.xHALF.xcore.x"),
    "m2_vgd": ("xdut.xHALF.g2", "xdut.xHALF.d2"),
    "m3_vds": ("VDD", "xdut.isnkHALF"),
    "m3_vgs": ("xdut.xHALF.g3", "xdut.isnkHALF"),
    "m3_vgd": ("xdut.xHALF.g3", "VDD"),
    "m4_vds": ("xdut.isnkHALF", "VSS"),
    "m4_vgd": ("IREF", "xdut.isnkHALF"),
}
# shared by both halves: M4's gate (MB's Vds) and the rail
SHARED = {"m4_vgs": ("IREF", "VSS"), "rail": ("VDD", "VSS")}


def _values():
    """Each value 3.10 V plus 0.08 V a stress, and 0.01 V more in one of
    the four (half, mode) places, turned round so that each place holds the
    worst of some stresses; every value within 3.1 to 6.2 V."""
    out = {}
    places = [(h, m) for h in HALVES for m in MODES]
    for i, name in enumerate(STRESSES):
        for j, (h, m) in enumerate(places):
            out[f"{name}_{h}_{m}"] = round(3.10 + 0.08 * i + 0.01 * ((i + j) % 4), 2)
    for i, name in enumerate(SHARED, start=len(STRESSES)):
        for j, m in enumerate(MODES):
            out[f"{name}_{m}"] = round(3.10 + 0.08 * i + 0.01 * ((i + j) % 2), 2)
    return out


VALUES = _values()
HBM = {"pos": 1.3, "neg": 1.2}


def source_name(node):
    """The fixture's source on a node: Bg1p for xdut.g1p, Bxp for
    xdut.xp.xcore.x, Bvss for VSS and so on."""
    names = {"VDD": "Bvdd", "VSS": "Bvss", "IREF": "Bir"}
    if node in names:
        return names[node]
    parts = node.split(".")
    if parts[1] in ("xp", "xn"):
        leaf = "x" if parts[-1] == "x" else parts[-1]
        return f"B{leaf}{parts[1][1]}"
    return "B" + parts[1].replace("isnk", "snk")


def shapes():
    """(name, a, b) of every stress, P's, N's, then the shared ones."""
    out = []
    for h in HALVES:
        for name, (a, b) in STRESSES.items():
            out.append((f"{name}_{h}", a.replace("HALF", h), b.replace("HALF", h)))
    for name, (a, b) in SHARED.items():
        out.append((name, a, b))
    return out


def text():
    lines = [
        "* zapin_diff fixture: known waveforms on the nodes zapin_diff's figures",
        "* read, in place of the chip, following the deck's alterparam of pol",
        "* (+1 pos, -1 neg). Typed out by zapin_diff_fixture.py.",
        "*",
        "* Each stress a - b has its own shape f (0 V but for -1 at its slot and",
        "* +0.5 at its rival's, 1.75 ns later), half of it on a and half on b with",
        "* opposite signs: a += v/2*f, b -= v/2*f, with v the mode's value of that",
        "* figure. So a - b peaks at -v with a positive rival v/2, and either node",
        "* alone reads v/2; with every value between 3.1 and 6.2 V no figure moves",
        "* off its own. The current in Lhbm is pol*h, falling from 5 ns to 0 at",
        "* 1005 ns. abort_MODE=1 stops that mode's transient shortly after tkick.",
    ]
    slots = []
    for k, (name, a, b) in enumerate(shapes()):
        slots.append((name, a, b, 4 + 3.5 * k))
    lines.append("*   slot (ns)  stress")
    for name, a, b, t in slots:
        lines.append(f"*   {t:4.1f}  {name:10s} {a} - {b}")
    params = [f"{k}={v:.2f}" for k, v in VALUES.items()]
    for i in range(0, len(params), 4):
        lines.append(".param " + " ".join(params[i:i + 4]))
    lines.append(".param h_pos=%.1f h_neg=%.1f abort_pos=0 abort_neg=0 tkick=50n" % (HBM["pos"], HBM["neg"]))
    lines += ["", "* the mode's values",
              ".param mpos={pol > 0 ? 1 : 0} mneg={pol < 0 ? 1 : 0}"]
    for name, _, _, _ in slots:
        lines.append(f".param {name}={{mpos*{name}_pos + mneg*{name}_neg}}")
    lines.append(".param h={mpos*h_pos + mneg*h_neg} abort={mpos*abort_pos + mneg*abort_neg}")
    lines += ["", "* stress shapes: -1 at the slot, +0.5 at the rival"]
    for name, _, _, t in slots:
        pts = [0, 0, t - 0.5, 0, t, -1, t + 0.5, 0, t + 1.25, 0, t + 1.75, 0.5, t + 2.25, 0]
        pwl = " ".join(f"{p:g}n" if i % 2 == 0 and p else f"{p:g}" for i, p in enumerate(pts))
        lines.append(f"Vf_{name} f_{name} 0 PWL({pwl})")
    terms = {}
    for name, a, b, _ in slots:
        terms.setdefault(a, []).append(f"+{{{name}}}*v(f_{name})")
        terms.setdefault(b, []).append(f"-{{{name}}}*v(f_{name})")
    lines += ["", "* the chip's nodes"]
    for node, ts in terms.items():
        expr = " ".join(ts).lstrip("+")
        lines.append(f"{source_name(node)} {node} 0 V = 0.5*({expr})")
    lines += [
        "",
        "* the zap current",
        "Vhs   hs 0 PWL(0 0 5n 1 1005n 0)",
        "Bh    0 hv I = {pol*h}*v(hs)",
        "Lhbm  hv 0 1u",
        "",
        "* runaway node (C dv/dt = 1 mA/V^2 v^2) kicked at tkick when abort=1",
        "Vkick kick 0 PWL(0 0 {tkick} 0 {tkick+0.1n} {abort})",
        "Rkick kick run 1k",
        "Crun  run 0 1p",
        "Brun  0 run I = 1m*v(run)*v(run)",
    ]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    out = Path(__file__).with_name("zapin_diff_fixture.sp")
    out.write_text(text())
    print(f"wrote {out}")
