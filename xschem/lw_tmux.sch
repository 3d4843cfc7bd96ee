v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TMODE INVERTER} -640 -380 0 0 0.3 0.3 {}
T {DETECTOR PATH, ON WHILE TMODE IS LOW} -100 -300 0 0 0.3 0.3 {}
T {TEST PATH, ON WHILE TMODE IS HIGH} 700 -300 0 0 0.3 0.3 {}
T {WIRE LOADS} 1440 -300 0 0 0.3 0.3 {}
C {iopin.sym} -900 -300 0 1 {name=p1 lab=vdd}
C {iopin.sym} -900 300 0 1 {name=p2 lab=vss}
C {ipin.sym} -900 0 0 0 {name=p3 lab=tmode}
C {ipin.sym} -900 -140 0 0 {name=p4 lab=det_p}
C {ipin.sym} -900 140 0 0 {name=p5 lab=det_n}
C {ipin.sym} -900 -100 0 0 {name=p6 lab=tp}
C {ipin.sym} -900 180 0 0 {name=p7 lab=tn}
C {opin.sym} 1640 -170 0 0 {name=p8 lab=in_p}
C {opin.sym} 1640 110 0 0 {name=p9 lab=in_n}
N -900 -300 -480 -300 {lab=vdd}
N -900 300 -480 300 {lab=vss}
N -480 300 -400 300 {lab=vss}
N -900 0 -520 0 {lab=tmode}
C {sky130_fd_pr/pfet_01v8.sym} -500 -60 0 0 {name=MI2 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -500 60 0 0 {name=MI1 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -60 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -480 60 0 1 {name=l2 lab=vss}
N -480 -300 -480 -90 {lab=vdd}
N -480 90 -480 300 {lab=vss}
N -520 -60 -520 0 {lab=tmode}
N -520 0 -520 60 {lab=tmode}
N -480 -30 -480 0 {lab=tmode_b}
N -480 0 -480 30 {lab=tmode_b}
N -480 0 -400 0 {lab=tmode_b}
N -400 0 -280 0 {lab=tmode_b}
C {lab_pin.sym} -280 0 0 1 {name=l3 lab=tmode_b}
T {static select, L 0.5 for leakage} -720 -130 0 0 0.2 0.2 {}
C {capa.sym} -400 30 0 0 {name=Cw3 m=1 value=2f}
N -400 60 -400 300 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -140 0 0 {name=MD1 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 360 -140 2 1 {name=MD2 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -140 0 0 {name=l4 lab=tmode_b}
C {lab_pin.sym} 340 -140 0 0 {name=l5 lab=tmode}
C {lab_pin.sym} 20 -140 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 380 -140 0 1 {name=l7 lab=vdd}
N 20 -170 380 -170 {lab=in_p}
N 380 -170 820 -170 {lab=in_p}
N -80 -110 20 -110 {lab=det_p}
N 20 -110 380 -110 {lab=det_p}
C {lab_pin.sym} -80 -110 0 0 {name=l8 lab=det_p}
T {R_on few kOhm at 0.4 V, L 0.5 for leakage} -20 -90 0 0 0.2 0.2 {}
T {helps above mid-rail, matches MD1} 340 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -140 0 0 {name=MT1 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -140 2 1 {name=MT2 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -140 0 0 {name=l9 lab=tmode}
C {lab_pin.sym} 1140 -140 0 0 {name=l10 lab=tmode_b}
C {lab_pin.sym} 820 -140 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1180 -140 0 1 {name=l12 lab=vdd}
N 820 -170 1180 -170 {lab=in_p}
N 1180 -170 1500 -170 {lab=in_p}
N 1500 -170 1640 -170 {lab=in_p}
N 720 -110 820 -110 {lab=tp}
N 820 -110 1180 -110 {lab=tp}
C {lab_pin.sym} 720 -110 0 0 {name=l13 lab=tp}
T {same as detector path for equal loading} 780 -90 0 0 0.2 0.2 {}
T {same as detector path for equal loading} 1140 -90 0 0 0.2 0.2 {}
C {capa.sym} 1500 -140 0 0 {name=Cw1 m=1 value=5f}
C {lab_pin.sym} 1500 -110 0 1 {name=l14 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=MD3 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 360 140 2 1 {name=MD4 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 140 0 0 {name=l15 lab=tmode_b}
C {lab_pin.sym} 340 140 0 0 {name=l16 lab=tmode}
C {lab_pin.sym} 20 140 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 380 140 0 1 {name=l18 lab=vdd}
N 20 110 380 110 {lab=in_n}
N 380 110 820 110 {lab=in_n}
N -80 170 20 170 {lab=det_n}
N 20 170 380 170 {lab=det_n}
C {lab_pin.sym} -80 170 0 0 {name=l19 lab=det_n}
T {R_on few kOhm at 0.4 V, L 0.5 for leakage} -20 190 0 0 0.2 0.2 {}
T {helps above mid-rail, matches MD3} 340 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 140 0 0 {name=MT3 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1160 140 2 1 {name=MT4 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 140 0 0 {name=l20 lab=tmode}
C {lab_pin.sym} 1140 140 0 0 {name=l21 lab=tmode_b}
C {lab_pin.sym} 820 140 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 1180 140 0 1 {name=l23 lab=vdd}
N 820 110 1180 110 {lab=in_n}
N 1180 110 1500 110 {lab=in_n}
N 1500 110 1640 110 {lab=in_n}
N 720 170 820 170 {lab=tn}
N 820 170 1180 170 {lab=tn}
C {lab_pin.sym} 720 170 0 0 {name=l24 lab=tn}
T {same as detector path for equal loading} 780 190 0 0 0.2 0.2 {}
T {same as detector path for equal loading} 1140 190 0 0 0.2 0.2 {}
C {capa.sym} 1500 140 0 0 {name=Cw2 m=1 value=5f}
C {lab_pin.sym} 1500 170 0 1 {name=l25 lab=vss}
