import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
from schgen import Sheet

sheet = Sheet("lw_tmux", "xschem/lw_tmux.py")
for name, direction in (("vdd", "inout"), ("vss", "inout"), ("tmode", "in"), ("det_p", "in"), ("det_n", "in"),
                        ("tp", "in"), ("tn", "in"), ("in_p", "out"), ("in_n", "out")):
    sheet.port(name, direction)

# TMODE INVERTER
sheet.nfet("MI1", d="tmode_b", g="tmode", s="vss", b="vss", w=0.42, l=0.5, note="static select, L 0.5 for leakage")
sheet.pfet("MI2", d="tmode_b", g="tmode", s="vdd", b="vdd", w=0.84, l=0.5, note="static select, L 0.5 for leakage")

# DETECTOR PATH, ON WHILE TMODE IS LOW
sheet.nfet("MD1", d="in_p", g="tmode_b", s="det_p", b="vss", w=2, l=0.5, note="R_on few kOhm at 0.4 V, L 0.5 for leakage")
sheet.pfet("MD2", d="in_p", g="tmode", s="det_p", b="vdd", w=2, l=0.5, note="helps above mid-rail, matches MD1")
sheet.nfet("MD3", d="in_n", g="tmode_b", s="det_n", b="vss", w=2, l=0.5, note="R_on few kOhm at 0.4 V, L 0.5 for leakage")
sheet.pfet("MD4", d="in_n", g="tmode", s="det_n", b="vdd", w=2, l=0.5, note="helps above mid-rail, matches MD3")

# TEST PATH, ON WHILE TMODE IS HIGH
sheet.nfet("MT1", d="in_p", g="tmode", s="tp", b="vss", w=2, l=0.5, note="same as detector path for equal loading")
sheet.pfet("MT2", d="in_p", g="tmode_b", s="tp", b="vdd", w=2, l=0.5, note="same as detector path for equal loading")
sheet.nfet("MT3", d="in_n", g="tmode", s="tn", b="vss", w=2, l=0.5, note="same as detector path for equal loading")
sheet.pfet("MT4", d="in_n", g="tmode_b", s="tn", b="vdd", w=2, l=0.5, note="same as detector path for equal loading")

# WIRE LOADS
sheet.wire("Cw1", "in_p", "vss", "5f")
sheet.wire("Cw2", "in_n", "vss", "5f")
sheet.wire("Cw3", "tmode_b", "vss", "2f")

sheet.write(pathlib.Path(__file__).parent)
