v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BIAS} -2440 -860 0 0 0.3 0.3 {}
T {MILLER COMPENSATION WITH TRACKING NULLING DEVICE} -1520 -860 0 0 0.3 0.3 {}
T {The nulling gate sits one diode above a scaled copy of V_GS2, so the triode device
has the V_GS of a saturated diode and its resistance follows 1/gm2 over corners.} -1520 -820 0 0 0.2 0.2 {}
T {INPUT PAIR, TAIL AND FOLDED CASCODE} -500 -860 0 0 0.3 0.3 {}
T {Each input drives the fold of the opposite side, so the OTA inverts from vg to out.} -500 -820 0 0 0.2 0.2 {}
T {SECOND STAGE} -1080 -760 0 0 0.3 0.3 {}
T {SECOND STAGE} 900 -760 0 0 0.3 0.3 {}
T {COMMON-MODE FEEDBACK} 1800 -860 0 0 0.3 0.3 {}
T {The vcm devices are a quarter the width of the sense devices, so the balanced loop
passes only 0.2 uA to the mirror and the loads can still be driven to 2.5 uA when
the pair starves.} 1800 -820 0 0 0.2 0.2 {}
C {iopin.sym} -2700 -700 0 1 {name=p1 lab=vdd}
C {iopin.sym} -2700 300 0 1 {name=p2 lab=vss}
C {ipin.sym} -2700 -400 0 0 {name=p3 lab=vg_p}
C {ipin.sym} -2700 -360 0 0 {name=p4 lab=vg_n}
C {opin.sym} 2900 -400 0 0 {name=p5 lab=out_p}
C {opin.sym} 2900 -360 0 0 {name=p6 lab=out_n}
C {ipin.sym} -2700 -280 0 0 {name=p7 lab=cms_p}
C {ipin.sym} -2700 -240 0 0 {name=p8 lab=cms_n}
C {ipin.sym} -2700 -200 0 0 {name=p9 lab=vcm}
C {ipin.sym} -2700 -480 0 0 {name=p10 lab=ib_ota}
N -2700 -700 2620 -700 {lab=vdd}
N -2700 300 2620 300 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -20 -620 0 0 {name=MT W=30 L=2 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -40 -620 0 0 {name=l1 lab=ib_ota}
C {lab_pin.sym} 0 -620 0 1 {name=l2 lab=vdd}
N 0 -700 0 -650 {lab=vdd}
N 0 -590 0 -530 {lab=tail}
N -200 -530 200 -530 {lab=tail}
C {lab_wire.sym} 100 -530 0 0 {name=l3 lab=tail}
T {3 uA tail, 12 units} 120 -630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -2280 -620 0 1 {name=MB_REF W=10 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -2300 -620 0 0 {name=l4 lab=vdd}
N -2300 -700 -2300 -650 {lab=vdd}
N -2260 -620 -2060 -620 {lab=ib_ota}
N -2260 -620 -2260 -560 {lab=ib_ota}
N -2260 -560 -2300 -560 {lab=ib_ota}
N -2300 -590 -2300 -480 {lab=ib_ota}
N -2700 -480 -2300 -480 {lab=ib_ota}
T {1 uA reference diode, 4 units} -2310 -545 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -2040 -620 0 0 {name=MB_SINK W=2.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -2020 -620 0 1 {name=l5 lab=vdd}
N -2020 -700 -2020 -650 {lab=vdd}
N -2020 -590 -2020 90 {lab=vbn}
C {lab_pin.sym} -2020 -200 0 1 {name=l6 lab=vbn}
T {0.25 uA for sink bias} -2010 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -2040 120 0 0 {name=MN_SINK W=10 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -2020 120 0 1 {name=l7 lab=vss}
N -2060 120 -2060 60 {lab=vbn}
N -2060 60 -2020 60 {lab=vbn}
N -2020 150 -2020 300 {lab=vss}
T {one finger of a sink} -2010 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1800 -620 0 0 {name=MB_CAS W=2.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1820 -620 0 0 {name=l8 lab=ib_ota}
C {lab_pin.sym} -1780 -620 0 1 {name=l9 lab=vdd}
N -1780 -700 -1780 -650 {lab=vdd}
N -1780 -590 -1780 90 {lab=vcn}
C {lab_pin.sym} -1780 -200 0 1 {name=l10 lab=vcn}
T {0.25 uA for cascode bias} -1770 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1800 120 0 0 {name=MN_CAS W=0.5 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1780 120 0 1 {name=l11 lab=vss}
N -1820 120 -1820 60 {lab=vcn}
N -1820 60 -1780 60 {lab=vcn}
N -1780 150 -1780 300 {lab=vss}
T {weak diode, sets sink V_DS} -1770 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -220 -500 0 0 {name=M1_P W=60 L=4 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -240 -500 0 0 {name=l101 lab=vg_p}
C {lab_pin.sym} -200 -500 0 1 {name=l102 lab=tail}
N -200 -470 -200 -200 {lab=fold_n}
N -200 -200 -460 -200 {lab=fold_n}
C {lab_wire.sym} -320 -200 0 0 {name=l103 lab=fold_n}
T {pair, wide for headroom
and flicker} -190 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -480 -620 0 0 {name=MU_N W=8 L=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -500 -620 0 0 {name=l104 lab=vcmfb}
C {lab_pin.sym} -460 -620 0 1 {name=l105 lab=vdd}
N -460 -700 -460 -650 {lab=vdd}
N -460 -590 -460 -330 {lab=x1_n}
T {two 0.25 uA load units,
CMFB drives each to 1.25 uA} -450 -575 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -480 -300 0 0 {name=MC_N W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -500 -300 0 0 {name=l106 lab=vcn}
C {lab_pin.sym} -460 -300 0 1 {name=l107 lab=vss}
N -460 -270 -460 90 {lab=fold_n}
T {0.5 uA cascode, weak inversion} -450 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -480 120 0 0 {name=MS_N W=80 L=20 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -500 120 0 0 {name=l108 lab=vbn}
C {lab_pin.sym} -460 120 0 1 {name=l109 lab=vss}
N -460 150 -460 300 {lab=vss}
T {2 uA sink, 1600 um2 for flicker} -450 170 0 0 0.2 0.2 {}
N -460 -480 -780 -480 {lab=x1_n}
N -780 -480 -780 -450 {lab=x1_n}
N -640 -480 -640 40 {lab=x1_n}
N -640 40 -1000 40 {lab=x1_n}
C {lab_wire.sym} -560 -480 0 0 {name=l110 lab=x1_n}
C {sky130_fd_pr/nfet_01v8.sym} -800 -420 0 0 {name=MZ_N W=3 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -820 -420 0 0 {name=l111 lab=vz_n}
C {lab_pin.sym} -780 -420 0 1 {name=l112 lab=vss}
N -780 -390 -780 -360 {lab=nz_n}
N -780 -360 -900 -360 {lab=nz_n}
C {lab_wire.sym} -830 -360 0 0 {name=l113 lab=nz_n}
T {triode nulling device,
about 2/gm2} -800 -545 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -900 -330 0 0 {name=CC_N model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
N -900 -300 -1040 -300 {lab=out_n}
T {1.5 pF Miller, from ss_cold gm1} -890 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1020 -620 0 1 {name=ML_N W=15 L=2 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1000 -620 0 1 {name=l114 lab=ib_ota}
C {lab_pin.sym} -1040 -620 0 0 {name=l115 lab=vdd}
N -1040 -700 -1040 -650 {lab=vdd}
N -1040 -590 -1040 10 {lab=out_n}
T {1.5 uA load, 6 units} -1030 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1020 40 0 1 {name=M2_N W=6 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1040 40 0 0 {name=l116 lab=vss}
N -1040 70 -1040 300 {lab=vss}
T {1.5 uA common source} -1030 90 0 0 0.2 0.2 {}
N -1040 -150 -1100 -150 {lab=out_n}
C {lab_pin.sym} -1100 -150 0 0 {name=l117 lab=out_n}
C {sky130_fd_pr/pfet_01v8.sym} -1280 -620 0 0 {name=MB_ZN W=2.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1300 -620 0 0 {name=l118 lab=ib_ota}
C {lab_pin.sym} -1260 -620 0 1 {name=l119 lab=vdd}
N -1260 -700 -1260 -650 {lab=vdd}
N -1260 -590 -1260 -450 {lab=vz_n}
C {lab_pin.sym} -1260 -520 0 1 {name=l120 lab=vz_n}
T {0.25 uA copy of stage 2} -1320 -575 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1280 -420 0 0 {name=MZB_N W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -1300 -420 -1300 -480 {lab=vz_n}
N -1300 -480 -1260 -480 {lab=vz_n}
C {lab_pin.sym} -1260 -420 0 1 {name=l121 lab=vss}
N -1260 -390 -1260 -330 {lab=vy_n}
C {lab_pin.sym} -1260 -360 0 1 {name=l122 lab=vy_n}
T {diode, sets nulling V_GS} -1320 -425 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1280 -300 0 0 {name=MZA_N W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -1300 -300 -1300 -360 {lab=vy_n}
N -1300 -360 -1260 -360 {lab=vy_n}
C {lab_pin.sym} -1260 -300 0 1 {name=l123 lab=vss}
N -1260 -270 -1260 300 {lab=vss}
T {M2 replica at 1/6 current} -1320 -305 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 -500 0 1 {name=M1_N W=60 L=4 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 -500 0 1 {name=l201 lab=vg_n}
C {lab_pin.sym} 200 -500 0 0 {name=l202 lab=tail}
N 200 -470 200 -200 {lab=fold_p}
N 200 -200 460 -200 {lab=fold_p}
C {lab_wire.sym} 320 -200 0 1 {name=l203 lab=fold_p}
T {pair, wide for headroom
and flicker} 190 -450 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 -620 0 1 {name=MU_P W=8 L=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -620 0 1 {name=l204 lab=vcmfb}
C {lab_pin.sym} 460 -620 0 0 {name=l205 lab=vdd}
N 460 -700 460 -650 {lab=vdd}
N 460 -590 460 -330 {lab=x1_p}
T {two 0.25 uA load units,
CMFB drives each to 1.25 uA} 450 -575 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 -300 0 1 {name=MC_P W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -300 0 1 {name=l206 lab=vcn}
C {lab_pin.sym} 460 -300 0 0 {name=l207 lab=vss}
N 460 -270 460 90 {lab=fold_p}
T {0.5 uA cascode, weak inversion} 450 -255 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 120 0 1 {name=MS_P W=80 L=20 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 120 0 1 {name=l208 lab=vbn}
C {lab_pin.sym} 460 120 0 0 {name=l209 lab=vss}
N 460 150 460 300 {lab=vss}
T {2 uA sink, 1600 um2 for flicker} 450 170 0 1 0.2 0.2 {}
N 460 -480 780 -480 {lab=x1_p}
N 780 -480 780 -450 {lab=x1_p}
N 640 -480 640 40 {lab=x1_p}
N 640 40 1000 40 {lab=x1_p}
C {lab_wire.sym} 560 -480 0 1 {name=l210 lab=x1_p}
C {sky130_fd_pr/nfet_01v8.sym} 800 -420 0 1 {name=MZ_P W=3 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -420 0 1 {name=l211 lab=vz_p}
C {lab_pin.sym} 780 -420 0 0 {name=l212 lab=vss}
N 780 -390 780 -360 {lab=nz_p}
N 780 -360 900 -360 {lab=nz_p}
C {lab_wire.sym} 830 -360 0 1 {name=l213 lab=nz_p}
T {triode nulling device,
about 2/gm2} 800 -545 0 1 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -330 0 1 {name=CC_P model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
N 900 -300 1040 -300 {lab=out_p}
T {1.5 pF Miller, from ss_cold gm1} 890 -270 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -620 0 0 {name=ML_P W=15 L=2 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 -620 0 0 {name=l214 lab=ib_ota}
C {lab_pin.sym} 1040 -620 0 1 {name=l215 lab=vdd}
N 1040 -700 1040 -650 {lab=vdd}
N 1040 -590 1040 10 {lab=out_p}
T {1.5 uA load, 6 units} 1030 -560 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 40 0 0 {name=M2_P W=6 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 40 0 1 {name=l216 lab=vss}
N 1040 70 1040 300 {lab=vss}
T {1.5 uA common source} 1030 90 0 1 0.2 0.2 {}
N 1040 -150 1100 -150 {lab=out_p}
C {lab_pin.sym} 1100 -150 0 1 {name=l217 lab=out_p}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -620 0 1 {name=MB_ZP W=2.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -620 0 1 {name=l218 lab=ib_ota}
C {lab_pin.sym} 1260 -620 0 0 {name=l219 lab=vdd}
N 1260 -700 1260 -650 {lab=vdd}
N 1260 -590 1260 -450 {lab=vz_p}
C {lab_pin.sym} 1260 -520 0 0 {name=l220 lab=vz_p}
T {0.25 uA copy of stage 2} 1320 -575 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -420 0 1 {name=MZB_P W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1300 -420 1300 -480 {lab=vz_p}
N 1300 -480 1260 -480 {lab=vz_p}
C {lab_pin.sym} 1260 -420 0 0 {name=l221 lab=vss}
N 1260 -390 1260 -330 {lab=vy_p}
C {lab_pin.sym} 1260 -360 0 0 {name=l222 lab=vy_p}
T {diode, sets nulling V_GS} 1320 -425 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -300 0 1 {name=MZA_P W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1300 -300 1300 -360 {lab=vy_p}
N 1300 -360 1260 -360 {lab=vy_p}
C {lab_pin.sym} 1260 -300 0 0 {name=l223 lab=vss}
N 1260 -270 1260 300 {lab=vss}
T {M2 replica at 1/6 current} 1320 -305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1960 -620 0 0 {name=MQT_A W=5 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 -620 0 0 {name=l20 lab=ib_ota}
C {lab_pin.sym} 1980 -620 0 1 {name=l21 lab=vdd}
N 1980 -700 1980 -650 {lab=vdd}
N 1980 -590 1980 -530 {lab=cq_a}
N 1860 -530 2100 -530 {lab=cq_a}
C {lab_wire.sym} 1940 -530 0 0 {name=l22 lab=cq_a}
T {0.5 uA sense tail,
2 units} 2000 -585 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1840 -500 0 0 {name=MQS_A W=8 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -500 0 0 {name=l23 lab=cms_p}
C {lab_pin.sym} 1860 -500 0 1 {name=l24 lab=cq_a}
N 1860 -470 1860 -440 {lab=vss}
C {lab_pin.sym} 1860 -440 0 0 {name=l25 lab=vss}
T {sense, 4 units against 1} 1870 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 -500 0 1 {name=MQR_A W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 -500 0 0 {name=l26 lab=cq_a}
C {sky130_fd_pr/pfet_01v8.sym} 2240 -500 0 0 {name=MQR_B W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 -500 0 1 {name=l27 lab=cq_b}
N 2140 -500 2220 -500 {lab=vcm}
C {lab_wire.sym} 2190 -500 0 0 {name=l28 lab=vcm}
N 2100 -470 2100 -400 {lab=vq}
N 2100 -400 2260 -400 {lab=vq}
N 2260 -400 2260 -470 {lab=vq}
N 2180 -400 2180 -130 {lab=vq}
T {reference unit} 2090 -385 0 1 0.2 0.2 {}
T {reference unit} 2270 -385 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -620 0 1 {name=MQT_B W=5 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -620 0 1 {name=l29 lab=ib_ota}
C {lab_pin.sym} 2380 -620 0 0 {name=l30 lab=vdd}
N 2380 -700 2380 -650 {lab=vdd}
N 2380 -590 2380 -530 {lab=cq_b}
N 2260 -530 2500 -530 {lab=cq_b}
C {lab_wire.sym} 2440 -530 0 0 {name=l31 lab=cq_b}
T {0.5 uA sense tail,
2 units} 2360 -585 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 -500 0 1 {name=MQS_B W=8 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 -500 0 1 {name=l32 lab=cms_n}
C {lab_pin.sym} 2500 -500 0 0 {name=l33 lab=cq_b}
N 2500 -470 2500 -440 {lab=vss}
C {lab_pin.sym} 2500 -440 0 1 {name=l34 lab=vss}
T {sense, 4 units against 1} 2490 -440 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -100 0 1 {name=MQD W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 -100 0 0 {name=l35 lab=vss}
N 2220 -100 2220 -160 {lab=vq}
N 2220 -160 2180 -160 {lab=vq}
N 2180 -70 2180 300 {lab=vss}
C {lab_wire.sym} 2400 -100 0 0 {name=l36 lab=vq}
T {0.2 uA CMFB diode} 2170 -40 0 1 0.2 0.2 {}
N 2220 -100 2580 -100 {lab=vq}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -100 0 0 {name=MQM W=5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -100 0 1 {name=l37 lab=vss}
N 2620 -70 2620 300 {lab=vss}
T {1.25 times the diode} 2630 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2640 -620 0 1 {name=MQL W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -620 0 0 {name=l38 lab=vdd}
N 2620 -700 2620 -650 {lab=vdd}
N 2660 -620 2660 -560 {lab=vcmfb}
N 2660 -560 2620 -560 {lab=vcmfb}
N 2620 -590 2620 -130 {lab=vcmfb}
C {lab_pin.sym} 2620 -300 0 1 {name=l39 lab=vcmfb}
T {one load unit, 0.25 uA} 2630 -530 0 0 0.2 0.2 {}
