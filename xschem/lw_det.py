import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
from schgen import Sheet

FOLLOWER_W, FOLLOWER_L, FOLLOWER_NF = 240, 1, 24
FILTER_UNITS = 11
BYPASS_UNITS = 50

sheet = Sheet("lw_det", "xschem/lw_det.py")
for name, direction in (("vdd", "inout"), ("vss", "inout"), ("rfp", "in"), ("rfn", "inout"), ("ib_det", "in"),
                        ("det_p", "out"), ("det_n", "out")):
    sheet.port(name, direction)

# FOLLOWERS
# Each follower sits in its own isolated p-well with the body on its source, so the
# subthreshold step is n U_T ln I0(A / n U_T) and not 1/n of it.
sheet.nfet("MS", d="vdd", g="rfp", s="det_p", b="det_p", w=FOLLOWER_W, l=FOLLOWER_L, nf=FOLLOWER_NF,
           note="signal follower, L 1 for the step, 240 um2")
sheet.nfet("MR", d="vdd", g="rfn", s="det_n", b="det_n", w=FOLLOWER_W, l=FOLLOWER_L, nf=FOLLOWER_NF,
           note="replica follower, as MS")

# CARRIER FILTERS
# The filters return to rfn and not to vss. The signal follower then sees the whole
# v(rfp) - v(rfn) across its gate, and the replica sees almost none of the rfn residue.
# At baseband rfn moves both gates alike, so the coupling stays common mode.
for side in ("p", "n"):
    for index in range(FILTER_UNITS):
        sheet.mim(f"CF{side.upper()}_{index + 1}", top=f"det_{side}", bottom="rfn", w=30, l=30,
                  note="carrier filter, 20 pF a side")

# SINKS
sheet.nfet("MD", d="ib_det", g="ib_det", s="vss", b="vss", w=75, l=20, nf=5, note="0.25 uA input diode")
sheet.nfet("MKP", d="det_p", g="ib_det", s="vss", b="vss", w=75, l=20, nf=5, note="0.25 uA sink, 1500 um2 for flicker")
sheet.nfet("MKN", d="det_n", g="ib_det", s="vss", b="vss", w=75, l=20, nf=5, note="0.25 uA sink, as MKP")

# GATE BIAS
# The follower copy runs at the followers' current density, so det_p and det_n sit at
# the drop across the bias resistor, which tracks vcm.
sheet.nfet("MB", d="nbp", g="ib_det", s="vss", b="vss", w=15, l=20, nf=1, note="0.05 uA, 1/5 of the sinks")
sheet.pfet("MP1", d="nbp", g="nbp", s="vdd", b="vdd", w=2, l=10, nf=1, note="bias mirror, long L")
sheet.pfet("MP2", d="nbh", g="nbp", s="vdd", b="vdd", w=2, l=10, nf=1, note="bias mirror, long L")
sheet.mim("CBP", top="vdd", bottom="nbp", w=20, l=20, note="holds the mirror off while vdd ramps")
sheet.nfet("MH", d="nbh", g="nbh", s="vbias", b="vbias", w=4, l=0.5, note="level shift for MF, small Cgs")
sheet.mim("CH", top="nbh", bottom="vss", w=20, l=20, note="keeps MF's Cgs from bootstrapping nbh")
sheet.nfet("MG", d="vbias", g="vbias", s="nrb", b="nrb", w=round(FOLLOWER_W / 5, 2), l=FOLLOWER_L,
           nf=max(1, FOLLOWER_NF // 5), note="follower copy at 1/5 width")
sheet.res("RB_1", p="nrb", m="nb1", b="vss", w=0.35, l=550, note="0.4 V at 0.05 uA")
sheet.res("RB_2", p="nb1", m="vss", b="vss", w=0.35, l=550, note="0.4 V at 0.05 uA")

# RFN DRIVER AND BYPASS
# rfn is driven by a follower and not through a resistor, because the coil ties it to
# the generator's coupling capacitor (1 nF in the benches). MF pulls up hard at power-up
# and then settles with nU_T C / I, about 0.4 ms. Its drop matches that of MH.
sheet.nfet("MF", d="vdd", g="nbh", s="rfn", b="rfn", w=8, l=0.5, nf=2, note="rfn follower, two MH fingers at 0.1 uA")
sheet.nfet("MKF", d="rfn", g="ib_det", s="vss", b="vss", w=30, l=20, nf=2, note="0.1 uA, sets the settling time")
for index in range(BYPASS_UNITS):
    sheet.mim(f"CB_{index + 1}", top="rfn", bottom="vss", w=30, l=30, note="rfn bypass, 91 pF")

# WIRE LOADS
for net, farads in (("rfp", "20f"), ("rfn", "20f"), ("det_p", "10f"), ("det_n", "10f"), ("ib_det", "5f"),
                    ("vbias", "5f"), ("nbh", "5f"), ("nbp", "5f")):
    sheet.wire(f"CW_{net}", net, "vss", farads)

sheet.write(pathlib.Path(__file__).parent)
