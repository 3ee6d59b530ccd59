# ============================================================================
# split.py  Supply connections of a detect netlist onto group sources
# ============================================================================
#
# python3 studies/detect/rev3/split.py NETLIST OUT
#
# Writes a copy of NETLIST in which every VDD drain or source (bulks stay)
# goes to VDDS (followers), VDDCP (clamps and dummies), VDDCL (latch and
# clamp drivers), VDDPR (PR chain), VDDP1 (P1 chain) or VDDO by instance
# name, each joined to VDD by a 0 V source VMS ... VMO in the subcircuit.
import re
import sys

source, target = sys.argv[1], sys.argv[2]
groups = [
    ("S", r"^XMF_"),
    ("CP", r"^XM(CP|CD)_"),
    ("CL", r"^XM(L[AB]|N[SR]|I[SR])"),
    ("PR", r"^XMIPR"),
    ("P1", r"^XM(IP1|ID\d|SH)"),
]
lines = []
for line in open(source):
    if line.startswith("XM"):
        tokens = line.split()
        group = next((name for name, pattern in groups if re.match(pattern, line)), "O")
        for k in (1, 3):
            if tokens[k] == "VDD":
                tokens[k] = "VDD" + group
        line = " ".join(tokens) + "\n"
    if line.startswith(".ends"):
        for name in ["S", "CP", "CL", "PR", "P1", "O"]:
            lines.append(f"VM{name} VDD VDD{name} 0\n")
    lines.append(line)
open(target, "w").writelines(lines)
