import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
from schgen import Sheet

sheet = Sheet("lw_cmp", "xschem/lw_cmp.py")
for name, direction in (("vdd", "inout"), ("vss", "inout"), ("in_p", "in"), ("in_n", "in"), ("clk", "in"),
                        ("out", "out")):
    sheet.port(name, direction)


def inverter(name, a, y, wn, wp, note=""):
    sheet.nfet(f"{name}N", d=y, g=a, s="vss", b="vss", w=wn, l=0.15, note=note)
    sheet.pfet(f"{name}P", d=y, g=a, s="vdd", b="vdd", w=wp, l=0.15, note=note)


def nor(name, a, b, y, note=""):
    middle = f"{name.lower()}_mid"
    sheet.nfet(f"{name}NA", d=y, g=a, s="vss", b="vss", w=0.42, l=0.15, note=note)
    sheet.nfet(f"{name}NB", d=y, g=b, s="vss", b="vss", w=0.42, l=0.15, note=note)
    sheet.pfet(f"{name}PA", d=middle, g=a, s="vdd", b="vdd", w=0.84, l=0.15, note=note)
    sheet.pfet(f"{name}PB", d=y, g=b, s=middle, b="vdd", w=0.84, l=0.15, note=note)


# CLOCK BUFFER
inverter("MC1", "clk", "clk_1", 0.42, 0.84, note="small load on the clk pin")
inverter("MC2", "clk_1", "clk_2", 0.42, 0.84, note="edge restore")
inverter("MC3", "clk_2", "clk_b", 0.84, 1.68, note="drives tail and four resets")

# STRONGARM
sheet.pfet("MT", d="tail", g="clk_b", s="vdd", b="vdd", w=1, l=0.15, note="tail switch, on while clk is high")
sheet.pfet("MP1", d="x_n", g="in_p", s="tail", b="vdd", w=8, l=1, nf=4, note="input pair, 8 um2 each for offset")
sheet.pfet("MP2", d="x_p", g="in_n", s="tail", b="vdd", w=8, l=1, nf=4, note="input pair, 8 um2 each for offset")
sheet.pfet("ML1", d="s_p", g="s_n", s="x_p", b="vdd", w=2, l=0.5, note="latch, 1 um2 for offset")
sheet.pfet("ML2", d="s_n", g="s_p", s="x_n", b="vdd", w=2, l=0.5, note="latch, 1 um2 for offset")
sheet.nfet("ML3", d="s_p", g="s_n", s="vss", b="vss", w=1, l=0.3, note="latch, little offset weight")
sheet.nfet("ML4", d="s_n", g="s_p", s="vss", b="vss", w=1, l=0.3, note="latch, little offset weight")
sheet.nfet("MR1", d="s_p", g="clk_b", s="vss", b="vss", w=0.42, l=0.15, note="reset low while clk is low")
sheet.nfet("MR2", d="s_n", g="clk_b", s="vss", b="vss", w=0.42, l=0.15, note="reset low while clk is low")
sheet.nfet("MR3", d="x_p", g="clk_b", s="vss", b="vss", w=0.42, l=0.15, note="reset low while clk is low")
sheet.nfet("MR4", d="x_n", g="clk_b", s="vss", b="vss", w=0.42, l=0.15, note="reset low while clk is low")

# NOR SR LATCH AND OUTPUT
# The StrongARM outputs rest low, so a NOR latch holds through the reset half
nor("MS", "s_n", "q_b", "q", note="NOR latch, minimum size")
nor("MQ", "s_p", "q", "q_b", note="NOR latch, minimum size")
inverter("MO", "q_b", "out", 0.84, 1.68, note="output drive")

# WIRE LOADS
for index, net in enumerate(("clk_b", "tail", "x_p", "x_n", "s_p", "s_n", "q", "q_b", "out"), start=1):
    sheet.wire(f"Cw{index}", net, "vss", "2f")

sheet.write(pathlib.Path(__file__).parent)
