"""Writes a copy of the amplifier's schematic with the p-well to deep n-well diode on each pseudo-resistor middle node."""

import argparse
import pathlib
import re

parser = argparse.ArgumentParser()
parser.add_argument("netlist", type=pathlib.Path)
parser.add_argument("output", type=pathlib.Path)
parser.add_argument("--area", type=float, required=True, help="drawn p-well area, um2")
parser.add_argument("--perimeter", type=float, required=True, help="drawn p-well perimeter, um")
parser.add_argument("--well", choices=("vdd", "vcm"), required=True, help="net of the deep n-well")
arguments = parser.parse_args()

text = arguments.netlist.read_text()
header = re.compile(r"^(\.subckt lw_bbafb .*)$", re.M)
instance = re.compile(r"^(xfb .*) lw_bbafb$", re.M)
ends = re.compile(r"^(\.ends)\s*$", re.M)
if len(header.findall(text)) != 1 or len(instance.findall(text)) != 1:
    raise SystemExit(f"{arguments.netlist}: expected one lw_bbafb subcircuit and one xfb instance")

# The well net becomes one more port of lw_bbafb, driven from the level above.
text = header.sub(r"\1 well", text)
text = instance.sub(rf"\1 {arguments.well} lw_bbafb", text)
start = header.search(text).end()
close = ends.search(text, start)
diodes = "".join(f"XDW_{side.upper()} mid_{side} well sky130_fd_pr__model__parasitic__diode_pw2dn "
                 f"area={arguments.area:g} perim={arguments.perimeter:g}\n" for side in ("p", "n"))
text = text[:close.start()] + diodes + text[close.start():]
arguments.output.write_text(text)
