#!/usr/bin/env python3
# ==========================================================================
#  sagrin_decap_branches.py  Types out sagrin_decap.sp's eight branches
# ==========================================================================
# The cell's header and comments are hand-written; its branch lines are
# this script's output, pasted between the branch comment and .ends.

BRANCHES = 8
PCELLS   = "abcd"
MOS      = "sg13_hv_nmos w=10u l=1u ng=1 m=120"
RPPD     = "rppd         w=15u l=0.5u"


def branches():
    lines = []
    for n in range(1, BRANCHES + 1):
        lines.append(f"* Branch {n}")
        lines += [f"XM{n}{p} B{n} VDD B{n}  VSS {MOS}" for p in PCELLS]
        lines.append(f"XR{n}  B{n} VSS VSS     {RPPD}")
        lines.append("")
    return "\n".join(lines[:-1]) + "\n"


if __name__ == "__main__":
    print(branches(), end="")
