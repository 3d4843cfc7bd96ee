import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
from schgen import Sheet

REPLICA_FINGERS = 1040
STACK_DEVICES = 25
RES_W, RES_L = 0.69, 87
CORE_UNITS, VCM_UNITS = 1, 6
TIMER_UNITS = 4

sheet = Sheet("lw_bias", "xschem/lw_bias.py")
for name, direction in (("vdd", "inout"), ("vss", "inout"), ("ib_det", "out"), ("ib_ota", "out"),
                        ("vcm", "out"), ("vpr", "out")):
    sheet.port(name, direction)

# CORE, K = 8
sheet.nfet("MN1", d="ng", g="ng", s="vss", b="vss", w=20, l=4, nf=2, note="unit pair, weak inversion")
sheet.nfet("MN2", d="pg", g="ng", s="nr", b="vss", w=160, l=4, nf=16, note="K = 8 units")
sheet.pfet("MP3", d="pg", g="pg", s="vdd", b="vdd", w=10, l=4, nf=10, note="core mirror, 1 um fingers")
sheet.pfet("MP4", d="ng", g="pg", s="vdd", b="vdd", w=10, l=4, nf=10, note="core mirror, 1 um fingers")
for index in range(CORE_UNITS):
    top = "nr" if index == 0 else f"nr{index}"
    bottom = "vss" if index == CORE_UNITS - 1 else f"nr{index + 1}"
    sheet.res(f"R1_{index + 1}", p=top, m=bottom, b="vss", w=RES_W, l=RES_L, note="sets 0.25 uA")

# START-UP
# The sense device copies a tenth of the core current, so once started it holds su at vdd
# and the branch is left with the leakage of MNL alone. The MIM keeps su low during the ramp.
sheet.pfet("MPS", d="ng", g="su", s="vdd", b="vdd", w=0.42, l=4, note="start-up injector, weak")
sheet.pfet("MPA", d="su", g="pg", s="vdd", b="vdd", w=1, l=4, note="core sense, 1/10 copy")
sheet.nfet("MNL", d="su", g="vss", s="vss", b="vss", w=0.42, l=1, note="off device, leakage pull-down")
sheet.mim("CSU", top="su", bottom="vss", w=10, l=10, note="holds su low while vdd ramps")

# OUTPUT CURRENTS
sheet.pfet("MP5", d="ib_det", g="pg", s="vdd", b="vdd", w=10, l=4, nf=10, note="0.25 uA to lw_det")
sheet.nfet("MN6", d="ib_ota", g="ng", s="vss", b="vss", w=80, l=4, nf=8, note="1.0 uA from lw_ota, 4 units")

# COMMON-MODE REFERENCE
sheet.pfet("MP7", d="vcm", g="pg", s="vdd", b="vdd", w=10, l=4, nf=10, note="0.25 uA into R2")
for index in range(VCM_UNITS):
    top = "vcm" if index == 0 else f"nv{index}"
    bottom = "vss" if index == VCM_UNITS - 1 else f"nv{index + 1}"
    sheet.res(f"R2_{index + 1}", p=top, m=bottom, b="vss", w=RES_W, l=RES_L, note="vcm from the core unit ratio")

# PSEUDO-RESISTOR GATE BIAS
# A stack of 25 unit fingers in series divides the core current by about 190, so the
# replica needs fewer fingers for the pseudo-resistor's picoamps. vrep settles in about
# 3 ms after power-up, because this current charges the replica gate.
for index in range(STACK_DEVICES):
    source = "vdd" if index == 0 else f"np{index}"
    drain = "vrep" if index == STACK_DEVICES - 1 else f"np{index + 1}"
    sheet.pfet(f"MP8_{index + 1}", d=drain, g="pg", s=source, b="vdd", w=1, l=4, note="1.3 nA stack, core finger")
sheet.nfet("MNR", d="vrep", g="vrep", s="vcm", b="vcm", w=round(0.42 * REPLICA_FINGERS, 2), l=4,
           nf=REPLICA_FINGERS, note="replica of 0.42/4 pseudo-resistor fingers, 40 GOhm a pair")

# POWER-ON RESET TIMER
# CT hangs from vdd, so tm starts at vdd and a 1.3 nA sink drains it in 4 to 10 ms.
# Reset is asserted by high nodes only, because the gmin and source steps of an
# operating point pull every node low and must find the released state. The sink
# copies a PMOS stack, because 1 um NMOS fingers at ng spread 3.5 times over corners.
for index in range(STACK_DEVICES):
    source = "vdd" if index == 0 else f"nt{index}"
    drain = "ntd" if index == STACK_DEVICES - 1 else f"nt{index + 1}"
    sheet.pfet(f"MPT_{index + 1}", d=drain, g="pg", s=source, b="vdd", w=1, l=4, note="1.3 nA stack, core finger")
sheet.nfet("MND", d="ntd", g="ntd", s="vss", b="vss", w=1, l=4, note="timer mirror input")
sheet.nfet("MNS", d="tm", g="ntd", s="vss", b="vss", w=1, l=4, note="timer sink, 1.3 nA")
for index in range(TIMER_UNITS):
    sheet.mim(f"CT_{index + 1}", top="vdd", bottom="tm", w=30, l=30, note="timer, 7 pF in all")
sheet.pfet("MPI1", d="rst_b", g="tm", s="vdd", b="vdd", w=0.42, l=4, note="weak side, low threshold")
sheet.nfet("MNI1", d="rst_b", g="tm", s="vss", b="vss", w=1, l=1, note="strong side, low threshold")
sheet.nfet("MNF", d="tm", g="rst_b", s="vss", b="vss", w=0.42, l=1, note="snap and hold, minimum")
sheet.pfet("MPI2", d="rst", g="rst_b", s="vdd", b="vdd", w=0.42, l=1, note="minimum inverter")
sheet.nfet("MNI2", d="rst", g="rst_b", s="vss", b="vss", w=0.42, l=1, note="minimum inverter")

# RESET OF VPR
# During reset vpr sits about a threshold below vdd, where the pseudo-resistors tie vg
# to out, and the replica is cut off to keep vcm free and let vrep settle. At release
# vpr takes vrep. A PMOS pull-up kept the operating points of the benches from converging.
sheet.nfet("MNU", d="vdd", g="rst", s="vpr", b="vss", w=0.42, l=1, note="pull-up, gate load only")
sheet.nfet("MNP", d="vpr", g="rst_b", s="vrep", b="vss", w=0.42, l=1, note="pass for nA, off in reset")

# WIRE LOADS
for net in ("ng", "pg", "nr", "su", "vcm", "vrep", "vpr", "tm", "rst", "rst_b", "ib_det", "ib_ota"):
    sheet.wire(f"CW_{net}", net, "vss", "5f")

sheet.write(pathlib.Path(__file__).parent)
