v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {FOLLOWERS AND CARRIER FILTERS} -700 -860 0 0 0.3 0.3 {}
T {Each follower sits in its own isolated p-well with the body on its source, so the
subthreshold step is n U_T ln I0(A / n U_T) and not 1/n of it.
The filters return to rfn and not to vss. The signal follower then sees the whole
v(rfp) - v(rfn) across its gate, and the replica sees almost none of the rfn residue.
At baseband rfn moves both gates alike, so the coupling stays common mode.} -700 -820 0 0 0.2 0.2 {}
T {RFN DRIVER AND BYPASS} 500 -860 0 0 0.3 0.3 {}
T {rfn is driven by a follower and not through a resistor,
because the coil ties it to the generator's coupling
capacitor (1 nF in the benches). MF pulls up hard at
power-up and then settles with nU_T C / I, about 0.4 ms.
Its drop matches that of MH.} 500 -820 0 0 0.2 0.2 {}
T {GATE BIAS} 1000 -860 0 0 0.3 0.3 {}
T {The follower copy runs at the followers' current density, so det_p
and det_n sit at the drop across the bias resistor, which tracks vcm.} 1000 -820 0 0 0.2 0.2 {}
T {SINKS} -700 -180 0 0 0.3 0.3 {}
T {WIRE LOADS} -700 260 0 0 0.3 0.3 {}
C {iopin.sym} -800 -600 0 1 {name=p1 lab=vdd}
C {iopin.sym} -800 200 0 1 {name=p2 lab=vss}
C {ipin.sym} -800 -400 0 0 {name=p3 lab=rfp}
C {iopin.sym} -800 -250 0 1 {name=p4 lab=rfn}
C {ipin.sym} -800 -100 0 0 {name=p5 lab=ib_det}
C {opin.sym} 2200 -300 0 0 {name=p6 lab=det_p}
C {opin.sym} 2200 -260 0 0 {name=p7 lab=det_n}
N -800 -600 1800 -600 {lab=vdd}
N -800 200 1800 200 {lab=vss}
N -800 -400 -300 -400 {lab=rfp}
C {sky130_fd_pr/nfet_01v8.sym} -280 -400 0 0 {name=MS W=240 L=1 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -260 -600 -260 -430 {lab=vdd}
N -260 -400 -260 -370 {lab=det_p}
N -260 -370 -260 -30 {lab=det_p}
C {lab_pin.sym} -260 -100 0 1 {name=l1 lab=det_p}
T {signal follower, L 1
for the step, 240 um2} -250 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 -400 0 1 {name=MR W=240 L=1 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 -400 0 1 {name=l2 lab=rfn}
N 260 -600 260 -430 {lab=vdd}
N 260 -400 260 -370 {lab=det_n}
N 260 -370 260 -30 {lab=det_n}
C {lab_pin.sym} 260 -100 0 0 {name=l3 lab=det_n}
T {replica follower, as MS} 250 -480 0 1 0.2 0.2 {}
N -260 -260 -120 -260 {lab=det_p}
N -120 -260 -120 -230 {lab=det_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} -120 -200 0 0 {name=CFP model=cap_mim_m3_1 W=30 L=30 MF=11 spiceprefix=X}
N 260 -260 120 -260 {lab=det_n}
N 120 -260 120 -230 {lab=det_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 -200 0 1 {name=CFN model=cap_mim_m3_1 W=30 L=30 MF=11 spiceprefix=X}
N -120 -170 -120 -140 {lab=rfn}
N -120 -140 120 -140 {lab=rfn}
N 120 -140 120 -170 {lab=rfn}
C {lab_wire.sym} 20 -140 0 0 {name=l4 lab=rfn}
T {carrier filter, 20 pF a side} -100 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -280 0 0 0 {name=MKP W=75 L=20 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -300 0 0 0 {name=l5 lab=ib_det}
C {lab_pin.sym} -260 0 0 1 {name=l6 lab=vss}
N -260 30 -260 200 {lab=vss}
T {0.25 uA sink, 1500 um2 for flicker} -250 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 0 0 1 {name=MKN W=75 L=20 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 0 0 1 {name=l7 lab=ib_det}
C {lab_pin.sym} 260 0 0 0 {name=l8 lab=vss}
N 260 30 260 200 {lab=vss}
T {0.25 uA sink, as MKP} 250 50 0 1 0.2 0.2 {}
N -800 -100 -540 -100 {lab=ib_det}
N -540 -100 -540 -30 {lab=ib_det}
C {sky130_fd_pr/nfet_01v8.sym} -560 0 0 0 {name=MD W=75 L=20 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -580 0 -580 -60 {lab=ib_det}
N -580 -60 -540 -60 {lab=ib_det}
C {lab_pin.sym} -540 0 0 1 {name=l9 lab=vss}
N -540 30 -540 200 {lab=vss}
T {0.25 uA input diode} -530 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 -400 0 0 {name=MF W=8 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -400 0 0 {name=l10 lab=nbh}
N 540 -600 540 -430 {lab=vdd}
N 540 -400 540 -370 {lab=rfn}
N 540 -370 540 -30 {lab=rfn}
T {rfn follower, two MH
fingers at 0.1 uA} 550 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MKF W=30 L=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 0 0 0 {name=l11 lab=ib_det}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vss}
N 540 30 540 200 {lab=vss}
T {0.1 uA, sets the settling time} 550 50 0 0 0.2 0.2 {}
N 540 -260 700 -260 {lab=rfn}
N 700 -260 700 -230 {lab=rfn}
C {lab_wire.sym} 640 -260 0 0 {name=l13 lab=rfn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -200 0 0 {name=CB model=cap_mim_m3_1 W=30 L=30 MF=50 spiceprefix=X}
N 700 -170 700 200 {lab=vss}
T {rfn bypass, 91 pF} 715 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -500 0 1 {name=MP1 W=2 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 -500 0 0 {name=l14 lab=vdd}
N 1100 -600 1100 -530 {lab=vdd}
N 1140 -500 1360 -500 {lab=nbp}
N 1140 -500 1140 -440 {lab=nbp}
N 1140 -440 1100 -440 {lab=nbp}
N 1100 -470 1100 -130 {lab=nbp}
C {lab_pin.sym} 1100 -300 0 1 {name=l15 lab=nbp}
C {sky130_fd_pr/pfet_01v8.sym} 1380 -500 0 0 {name=MP2 W=2 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 -500 0 1 {name=l16 lab=vdd}
N 1400 -600 1400 -530 {lab=vdd}
T {bias mirror, long L} 1160 -475 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 -380 0 0 {name=CBP model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
N 980 -600 980 -410 {lab=vdd}
N 980 -350 1100 -350 {lab=nbp}
T {holds the mirror off
while vdd ramps} 960 -320 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -100 0 0 {name=MB W=15 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -100 0 0 {name=l17 lab=ib_det}
C {lab_pin.sym} 1100 -100 0 1 {name=l18 lab=vss}
N 1100 -70 1100 200 {lab=vss}
T {0.05 uA, 1/5 of the sinks} 1110 -50 0 0 0.2 0.2 {}
N 1400 -470 1400 -390 {lab=nbh}
C {lab_pin.sym} 1400 -455 0 1 {name=l19 lab=nbh}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -360 0 0 {name=MH W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1360 -360 1360 -420 {lab=nbh}
N 1360 -420 1400 -420 {lab=nbh}
N 1400 -360 1400 -330 {lab=vbias}
N 1400 -330 1400 -260 {lab=vbias}
C {lab_pin.sym} 1400 -300 0 1 {name=l20 lab=vbias}
T {level shift for MF, small Cgs} 1500 -365 0 0 0.2 0.2 {}
N 1400 -440 1800 -440 {lab=nbh}
N 1800 -440 1800 -410 {lab=nbh}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -380 0 0 {name=CH model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
N 1800 -350 1800 200 {lab=vss}
T {keeps MF's Cgs from
bootstrapping nbh} 1815 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -230 0 0 {name=MG W=48 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1360 -230 1360 -290 {lab=vbias}
N 1360 -290 1400 -290 {lab=vbias}
N 1400 -230 1400 -200 {lab=nrb}
N 1400 -200 1400 -130 {lab=nrb}
C {lab_pin.sym} 1400 -165 0 1 {name=l21 lab=nrb}
T {follower copy at 1/5 width} 1500 -235 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1400 -100 0 0 {name=RB_1 W=0.35 L=550 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1380 -100 0 0 {name=l22 lab=vss}
N 1400 -70 1400 10 {lab=nb1}
C {lab_pin.sym} 1400 -30 0 1 {name=l23 lab=nb1}
C {sky130_fd_pr/res_xhigh_po.sym} 1400 40 0 0 {name=RB_2 W=0.35 L=550 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1380 40 0 0 {name=l24 lab=vss}
N 1400 70 1400 200 {lab=vss}
T {0.4 V at 0.05 uA} 1530 -100 0 0 0.2 0.2 {}
T {0.4 V at 0.05 uA} 1530 40 0 0 0.2 0.2 {}
N -600 360 660 360 {lab=vss}
C {lab_pin.sym} -600 360 0 0 {name=l25 lab=vss}
C {capa.sym} -480 330 0 0 {name=CW_rfp m=1 value=20f}
C {lab_pin.sym} -480 300 0 0 {name=l26 lab=rfp}
C {capa.sym} -320 330 0 0 {name=CW_rfn m=1 value=20f}
C {lab_pin.sym} -320 300 0 0 {name=l27 lab=rfn}
C {capa.sym} -160 330 0 0 {name=CW_det_p m=1 value=10f}
C {lab_pin.sym} -160 300 0 0 {name=l28 lab=det_p}
C {capa.sym} 0 330 0 0 {name=CW_det_n m=1 value=10f}
C {lab_pin.sym} 0 300 0 0 {name=l29 lab=det_n}
C {capa.sym} 180 330 0 0 {name=CW_ib_det m=1 value=5f}
C {lab_pin.sym} 180 300 0 0 {name=l30 lab=ib_det}
C {capa.sym} 340 330 0 0 {name=CW_vbias m=1 value=5f}
C {lab_pin.sym} 340 300 0 0 {name=l31 lab=vbias}
C {capa.sym} 500 330 0 0 {name=CW_nbh m=1 value=5f}
C {lab_pin.sym} 500 300 0 0 {name=l32 lab=nbh}
C {capa.sym} 660 330 0 0 {name=CW_nbp m=1 value=5f}
C {lab_pin.sym} 660 300 0 0 {name=l33 lab=nbp}
