"""Prints a netlist with the length, and so the value, of every res_xhigh_po scaled by a factor."""

import re
import sys

netlist, factor = sys.argv[1], float(sys.argv[2])
length = re.compile(r"(\bL=)([0-9.]+)", re.I)
count = 0
for line in open(netlist):
    if "sky130_fd_pr__res_xhigh_po" in line:
        line, hits = length.subn(lambda match: f"{match.group(1)}{float(match.group(2)) * factor:.6g}", line)
        if hits != 1:
            sys.exit(f"{netlist}: no single L on: {line.strip()}")
        count += 1
    sys.stdout.write(line)
if count == 0:
    sys.exit(f"{netlist}: no res_xhigh_po to scale")
