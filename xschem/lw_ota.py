import pathlib, sys
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
from schgen import Sheet

sheet = Sheet("lw_ota", "xschem/lw_ota.py")
for name, direction in (("vdd", "inout"), ("vss", "inout"), ("vg_p", "in"), ("vg_n", "in"),
                        ("out_p", "out"), ("out_n", "out"), ("cms_p", "in"), ("cms_n", "in"),
                        ("vcm", "in"), ("ib_ota", "in")):
    sheet.port(name, direction)


def mirror(name, drain, units, note):
    """PMOS current source of repeated 0.25 uA units on the ib_ota gate line."""
    # Whole instances and not fingers, so that every source is an exact copy of the reference unit.
    for index in range(1, units + 1):
        sheet.pfet(f"{name}_{index}", d=drain, g="ib_ota", s="vdd", b="vdd", w=2.5, l=2, note=note)


# BIAS
mirror("MB_REF", "ib_ota", 4, "1 uA reference diode, 4 units")
mirror("MB_SINK", "vbn", 1, "0.25 uA for sink bias")
sheet.nfet("MN_SINK", d="vbn", g="vbn", s="vss", b="vss", w=10, l=20, note="one finger of a sink")
mirror("MB_CAS", "vcn", 1, "0.25 uA for cascode bias")
sheet.nfet("MN_CAS", d="vcn", g="vcn", s="vss", b="vss", w=0.5, l=10, note="weak diode, sets sink V_DS")

# INPUT PAIR AND TAIL
# Each input drives the fold of the opposite side, so the OTA inverts from vg to out.
mirror("MT", "tail", 12, "3 uA tail")
sheet.pfet("M1_P", d="fold_n", g="vg_p", s="tail", b="tail", w=60, l=4, nf=6, note="pair, wide for headroom and flicker")
sheet.pfet("M1_N", d="fold_p", g="vg_n", s="tail", b="tail", w=60, l=4, nf=6, note="pair, wide for headroom and flicker")

# FOLDED CASCODE
for side in ("p", "n"):
    tag = side.upper()
    sheet.nfet(f"MS_{tag}", d=f"fold_{side}", g="vbn", s="vss", b="vss", w=80, l=20, nf=8,
               note="2 uA sink, 1600 um2 for flicker")
    sheet.nfet(f"MC_{tag}", d=f"x1_{side}", g="vcn", s=f"fold_{side}", b="vss", w=8, l=1, nf=2,
               note="0.5 uA cascode, weak inversion")
    for index in (1, 2):
        sheet.pfet(f"MU_{tag}_{index}", d=f"x1_{side}", g="vcmfb", s="vdd", b="vdd", w=4, l=4,
                   note="0.25 uA load unit, CMFB drives it to 1.25 uA")

# SECOND STAGE
for side in ("p", "n"):
    tag = side.upper()
    sheet.nfet(f"M2_{tag}", d=f"out_{side}", g=f"x1_{side}", s="vss", b="vss", w=6, l=1, nf=2,
               note="1.5 uA common source")
    mirror(f"ML_{tag}", f"out_{side}", 6, "1.5 uA load")

# MILLER COMPENSATION WITH TRACKING NULLING DEVICE
# The nulling gate sits one diode above a scaled copy of V_GS2, so the triode device has the
# V_GS of a saturated diode and its resistance follows 1/gm2 over corners.
for side in ("p", "n"):
    tag = side.upper()
    sheet.mim(f"CC_{tag}", top=f"nz_{side}", bottom=f"out_{side}", w=27, l=27, note="1.5 pF Miller, from ss_cold gm1")
    sheet.nfet(f"MZ_{tag}", d=f"x1_{side}", g=f"vz_{side}", s=f"nz_{side}", b="vss", w=3, l=1,
               note="triode nulling device, about 2/gm2")
    mirror(f"MB_Z{tag}", f"vz_{side}", 1, "0.25 uA copy of stage 2")
    sheet.nfet(f"MZB_{tag}", d=f"vz_{side}", g=f"vz_{side}", s=f"vy_{side}", b="vss", w=1, l=1,
               note="diode, sets nulling V_GS")
    sheet.nfet(f"MZA_{tag}", d=f"vy_{side}", g=f"vy_{side}", s="vss", b="vss", w=1, l=1,
               note="M2 replica at 1/6 current")

# COMMON-MODE FEEDBACK
# The vcm devices are a quarter the width of the sense devices, so the balanced loop passes
# only 0.2 uA to the mirror and the loads can still be driven to 2.5 uA when the pair starves.
for pair, sense in (("A", "cms_p"), ("B", "cms_n")):
    source = f"cq_{pair.lower()}"
    mirror(f"MQT_{pair}", source, 2, "0.5 uA sense tail")
    for index in range(1, 5):
        sheet.pfet(f"MQS_{pair}_{index}", d="vss", g=sense, s=source, b=source, w=2, l=2,
                   note="sense unit, 4 against 1")
    sheet.pfet(f"MQR_{pair}", d="vq", g="vcm", s=source, b=source, w=2, l=2, note="reference unit")
sheet.nfet("MQD", d="vq", g="vq", s="vss", b="vss", w=4, l=2, note="0.2 uA CMFB diode")
sheet.nfet("MQM", d="vcmfb", g="vq", s="vss", b="vss", w=5, l=2, note="1.25 times the diode")
sheet.pfet("MQL", d="vcmfb", g="vcmfb", s="vdd", b="vdd", w=4, l=4, note="one load unit, 0.25 uA")

# WIRE LOADS
for side in ("p", "n"):
    sheet.wire(f"CW_X{side.upper()}", f"x1_{side}", "vss", "5f")
    sheet.wire(f"CW_O{side.upper()}", f"out_{side}", "vss", "10f")
    sheet.wire(f"CW_F{side.upper()}", f"fold_{side}", "vss", "5f")
sheet.wire("CW_T", "tail", "vss", "5f")
sheet.wire("CW_Q", "vcmfb", "vss", "3f")

sheet.write(pathlib.Path(__file__).parent)
