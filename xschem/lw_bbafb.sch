v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT CAPACITORS, CROSSED} -700 -300 0 0 0.3 0.3 {}
T {in_n drives vg_p and in_p drives vg_n.} -700 -260 0 0 0.2 0.2 {}
T {FEEDBACK CAPACITORS} 30 -660 0 0 0.3 0.3 {}
T {PSEUDO-RESISTOR PAIRS} 30 -490 0 0 0.3 0.3 {}
T {The wells sit on the middle node, so the only junction on vg
is the small drain at zero bias.} 30 -450 0 0 0.2 0.2 {}
C {iopin.sym} -700 -700 0 1 {name=p1 lab=vdd}
C {iopin.sym} -700 700 0 1 {name=p2 lab=vss}
C {ipin.sym} -700 100 0 0 {name=p3 lab=in_p}
C {ipin.sym} -700 -100 0 0 {name=p4 lab=in_n}
C {iopin.sym} 960 -100 0 0 {name=p5 lab=vg_p}
C {iopin.sym} 960 100 0 0 {name=p6 lab=vg_n}
C {ipin.sym} 960 -600 0 1 {name=p7 lab=out_p}
C {ipin.sym} 960 600 0 1 {name=p8 lab=out_n}
C {ipin.sym} -700 0 0 0 {name=p9 lab=vpr}
N -700 -100 -330 -100 {lab=in_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -100 1 1 {name=CIN_N model=cap_mim_m3_1 W=7 L=7 MF=100 spiceprefix=X}
T {Cin, 100 units make 10 pF} -680 -70 0 0 0.2 0.2 {}
N -270 -100 0 -100 {lab=vg_p}
N 0 -100 960 -100 {lab=vg_p}
N 0 -600 0 -100 {lab=vg_p}
N 0 -600 320 -600 {lab=vg_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 -600 3 0 {name=CF_P model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
N 380 -600 760 -600 {lab=out_p}
N 760 -600 960 -600 {lab=out_p}
N 760 -600 760 -300 {lab=out_p}
T {Cf, one unit for gain 100} 400 -570 0 0 0.2 0.2 {}
N 0 -300 220 -300 {lab=vg_p}
C {sky130_fd_pr/nfet_01v8.sym} 250 -280 3 0 {name=MRG_P W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 450 -280 1 1 {name=MRO_P W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 250 -300 450 -300 {lab=mid_p}
C {lab_wire.sym} 370 -300 0 0 {name=l1 lab=mid_p}
N 480 -300 760 -300 {lab=out_p}
N 250 -260 250 -220 {lab=vpr}
N 250 -220 450 -220 {lab=vpr}
N 450 -220 450 -260 {lab=vpr}
C {lab_wire.sym} 370 -220 0 0 {name=l2 lab=vpr}
T {pseudo-resistor half,
min drain on vg} 30 -370 0 0 0.2 0.2 {}
T {pseudo-resistor half,
matches replica in lw_bias} 520 -370 0 0 0.2 0.2 {}
N -700 100 -330 100 {lab=in_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 100 1 0 {name=CIN_P model=cap_mim_m3_1 W=7 L=7 MF=100 spiceprefix=X}
T {Cin, 100 units make 10 pF} -680 130 0 0 0.2 0.2 {}
N -270 100 0 100 {lab=vg_n}
N 0 100 960 100 {lab=vg_n}
N 0 600 0 100 {lab=vg_n}
N 0 600 320 600 {lab=vg_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 600 3 1 {name=CF_N model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
N 380 600 760 600 {lab=out_n}
N 760 600 960 600 {lab=out_n}
N 760 600 760 300 {lab=out_n}
T {Cf, one unit for gain 100} 400 560 0 0 0.2 0.2 {}
N 0 300 220 300 {lab=vg_n}
C {sky130_fd_pr/nfet_01v8.sym} 250 280 3 1 {name=MRG_N W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 450 280 1 0 {name=MRO_N W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 250 300 450 300 {lab=mid_n}
C {lab_wire.sym} 370 300 0 0 {name=l3 lab=mid_n}
N 480 300 760 300 {lab=out_n}
N 250 260 250 220 {lab=vpr}
N 250 220 450 220 {lab=vpr}
N 450 220 450 260 {lab=vpr}
C {lab_wire.sym} 370 220 0 0 {name=l4 lab=vpr}
T {pseudo-resistor half,
min drain on vg} 30 350 0 0 0.2 0.2 {}
T {pseudo-resistor half,
matches replica in lw_bias} 520 350 0 0 0.2 0.2 {}
