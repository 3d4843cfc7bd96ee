import pathlib, sys
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
from schgen import Sheet

UNIT = 7  # um, about 100 fF per cap_mim_m3_1 unit
INPUT_UNITS = 100

sheet = Sheet("lw_bbafb", "xschem/lw_bbafb.py")
for name, direction in (("vdd", "inout"), ("vss", "inout"), ("in_p", "in"), ("in_n", "in"),
                        ("vg_p", "inout"), ("vg_n", "inout"), ("out_p", "in"), ("out_n", "in"),
                        ("vpr", "in")):
    sheet.port(name, direction)

# INPUT CAPACITORS, CROSSED
for side, source, gate in (("P", "in_p", "vg_n"), ("N", "in_n", "vg_p")):
    for index in range(1, INPUT_UNITS + 1):
        sheet.mim(f"CIN_{side}{index}", top=gate, bottom=source, w=UNIT, l=UNIT,
                  note="Cin unit, 100 make 10 pF")

# FEEDBACK CAPACITORS
sheet.mim("CF_P", top="vg_p", bottom="out_p", w=UNIT, l=UNIT, note="Cf, one unit for gain 100")
sheet.mim("CF_N", top="vg_n", bottom="out_n", w=UNIT, l=UNIT, note="Cf, one unit for gain 100")

# PSEUDO-RESISTOR PAIRS
# The wells sit on the middle node, so the only junction on vg is the small drain at zero bias.
for side in ("p", "n"):
    middle = f"mid_{side}"
    sheet.nfet(f"MRG_{side.upper()}", d=f"vg_{side}", g="vpr", s=middle, b=middle, w=0.42, l=4,
               note="pseudo-resistor half, min drain on vg")
    sheet.nfet(f"MRO_{side.upper()}", d=f"out_{side}", g="vpr", s=middle, b=middle, w=0.42, l=4,
               note="pseudo-resistor half, matches replica in lw_bias")

# WIRE LOADS
sheet.wire("CW_GP", "vg_p", "vss", "10f")
sheet.wire("CW_GN", "vg_n", "vss", "10f")
sheet.wire("CW_IP", "in_p", "vss", "20f")
sheet.wire("CW_IN", "in_n", "vss", "20f")
sheet.wire("CW_MP", "mid_p", "vss", "1f")
sheet.wire("CW_MN", "mid_n", "vss", "1f")

sheet.write(pathlib.Path(__file__).parent)
