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
is the small drain at zero bias. Each pair's gate is driven
a fixed step above its own middle node (lw_prgate).} 30 -450 0 0 0.2 0.2 {}
C {iopin.sym} -700 -700 0 1 {name=p1 lab=vdd}
C {iopin.sym} -700 700 0 1 {name=p2 lab=vss}
C {ipin.sym} -700 100 0 0 {name=p3 lab=in_p}
C {ipin.sym} -700 -100 0 0 {name=p4 lab=in_n}
C {iopin.sym} 1160 -100 0 0 {name=p5 lab=vg_p}
C {iopin.sym} 1160 100 0 0 {name=p6 lab=vg_n}
C {ipin.sym} 1160 -600 0 1 {name=p7 lab=out_p}
C {ipin.sym} 1160 600 0 1 {name=p8 lab=out_n}
C {ipin.sym} 350 -160 3 0 {name=p9 lab=g_p}
C {ipin.sym} 350 160 1 0 {name=p10 lab=g_n}
C {iopin.sym} 370 -380 3 1 {name=p11 lab=mid_p}
C {iopin.sym} 370 380 1 1 {name=p12 lab=mid_n}
N -700 -100 -330 -100 {lab=in_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -100 1 1 {name=CIN_N model=cap_mim_m3_1 W=7 L=7 MF=100 spiceprefix=X}
T {Cin, 100 units make 10 pF} -680 -70 0 0 0.2 0.2 {}
N -270 -100 0 -100 {lab=vg_p}
N 0 -100 900 -100 {lab=vg_p}
N 900 -100 1160 -100 {lab=vg_p}
N 0 -600 0 -100 {lab=vg_p}
N 0 -600 320 -600 {lab=vg_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 -600 3 0 {name=CF_P model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
N 380 -600 760 -600 {lab=out_p}
N 760 -600 900 -600 {lab=out_p}
N 900 -600 1160 -600 {lab=out_p}
N 760 -600 760 -300 {lab=out_p}
T {Cf, one unit for gain 100} 400 -570 0 0 0.2 0.2 {}
N 0 -300 220 -300 {lab=vg_p}
C {sky130_fd_pr/nfet_01v8.sym} 250 -280 3 0 {name=MRG_P W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 450 -280 1 1 {name=MRO_P W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 250 -300 450 -300 {lab=mid_p}
N 370 -380 370 -300 {lab=mid_p}
N 480 -300 760 -300 {lab=out_p}
N 250 -260 250 -220 {lab=g_p}
N 250 -220 450 -220 {lab=g_p}
N 350 -220 350 -160 {lab=g_p}
N 450 -220 450 -260 {lab=g_p}
C {lab_wire.sym} 370 -220 0 0 {name=l2 lab=g_p}
T {pseudo-resistor half,
min drain on vg} 30 -370 0 0 0.2 0.2 {}
T {pseudo-resistor half,
matches replica in lw_bias} 520 -370 0 0 0.2 0.2 {}
N -700 100 -330 100 {lab=in_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 100 1 0 {name=CIN_P model=cap_mim_m3_1 W=7 L=7 MF=100 spiceprefix=X}
T {Cin, 100 units make 10 pF} -680 130 0 0 0.2 0.2 {}
N -270 100 0 100 {lab=vg_n}
N 0 100 900 100 {lab=vg_n}
N 900 100 1160 100 {lab=vg_n}
N 0 600 0 100 {lab=vg_n}
N 0 600 320 600 {lab=vg_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 600 3 1 {name=CF_N model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
N 380 600 760 600 {lab=out_n}
N 760 600 900 600 {lab=out_n}
N 900 600 1160 600 {lab=out_n}
N 760 600 760 300 {lab=out_n}
T {Cf, one unit for gain 100} 400 560 0 0 0.2 0.2 {}
N 0 300 220 300 {lab=vg_n}
C {sky130_fd_pr/nfet_01v8.sym} 250 280 3 1 {name=MRG_N W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 450 280 1 0 {name=MRO_N W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 250 300 450 300 {lab=mid_n}
N 370 380 370 300 {lab=mid_n}
N 480 300 760 300 {lab=out_n}
N 250 260 250 220 {lab=g_n}
N 250 220 450 220 {lab=g_n}
N 350 220 350 160 {lab=g_n}
N 450 220 450 260 {lab=g_n}
C {lab_wire.sym} 370 220 0 0 {name=l4 lab=g_n}
T {pseudo-resistor half,
min drain on vg} 30 350 0 0 0.2 0.2 {}
T {pseudo-resistor half,
matches replica in lw_bias} 520 350 0 0 0.2 0.2 {}
T {TIE SWITCHES} 510 -285 0 0 0.3 0.3 {}
T {While por and rst are high, vg is tied to its own
output. W = 4 um keeps each device near 2 kOhm,
which holds the phase margin of the tied loop.
While rst is low, MSC holds the middle node at
vcm and MSA leaks almost nothing, even with the
output railed. The p-well of MSA sits on the middle node,
which puts its junction on vg at zero bias. MSC
carries only leakage and is drawn at 0.42/1.} 510 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 -200 2 1 {name=MSA_P W=4 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 900 -170 900 -100 {lab=vg_p}
N 900 -230 900 -260 {lab=tie_p}
N 900 -260 900 -290 {lab=tie_p}
N 900 -260 930 -260 {lab=tie_p}
N 900 -200 930 -200 {lab=tie_p}
N 930 -200 930 -260 {lab=tie_p}
N 930 -260 1000 -260 {lab=tie_p}
C {lab_wire.sym} 970 -260 0 0 {name=l5 lab=tie_p}
C {sky130_fd_pr/nfet_01v8.sym} 880 -320 2 1 {name=MSB_P W=4 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 900 -350 900 -600 {lab=out_p}
N 900 -320 930 -320 {lab=vss}
C {lab_pin.sym} 930 -320 0 1 {name=l6 lab=vss}
N 840 -200 860 -200 {lab=rst}
N 800 -320 860 -320 {lab=por}
N 840 -200 840 -260 {lab=rst}
N 800 -260 840 -260 {lab=rst}
C {sky130_fd_pr/nfet_01v8.sym} 1030 -240 3 0 {name=MSC_P W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1030 -260 1030 -340 {lab=vss}
N 1030 -220 1030 -160 {lab=rst_b}
N 1060 -260 1100 -260 {lab=vcm}
C {ipin.sym} 800 -260 0 0 {name=p14 lab=rst}
C {ipin.sym} 1030 -160 3 0 {name=p15 lab=rst_b}
C {ipin.sym} 1100 -260 0 1 {name=p13 lab=vcm}
C {lab_pin.sym} 1030 -340 1 0 {name=l7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 200 0 0 {name=MSA_N W=4 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 900 170 900 100 {lab=vg_n}
N 900 230 900 260 {lab=tie_n}
N 900 260 900 290 {lab=tie_n}
N 900 260 930 260 {lab=tie_n}
N 900 200 930 200 {lab=tie_n}
N 930 200 930 260 {lab=tie_n}
N 930 260 1000 260 {lab=tie_n}
C {lab_wire.sym} 970 260 0 0 {name=l8 lab=tie_n}
C {sky130_fd_pr/nfet_01v8.sym} 880 320 0 0 {name=MSB_N W=4 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 900 350 900 600 {lab=out_n}
N 900 320 930 320 {lab=vss}
C {lab_pin.sym} 930 320 0 1 {name=l9 lab=vss}
N 840 200 860 200 {lab=rst}
N 800 320 860 320 {lab=por}
N 840 200 840 260 {lab=rst}
N 800 260 840 260 {lab=rst}
C {sky130_fd_pr/nfet_01v8.sym} 1030 240 3 1 {name=MSC_N W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1030 260 1030 340 {lab=vss}
N 1030 220 1030 160 {lab=rst_b}
N 1060 260 1100 260 {lab=vcm}
C {lab_pin.sym} 800 260 0 0 {name=l10 lab=rst}
C {lab_pin.sym} 1030 160 1 0 {name=l11 lab=rst_b}
C {lab_pin.sym} 1100 260 0 1 {name=l12 lab=vcm}
C {lab_pin.sym} 1030 340 3 0 {name=l13 lab=vss}
C {ipin.sym} 800 -320 0 0 {name=p16 lab=por}
C {lab_pin.sym} 800 320 0 0 {name=l14 lab=por}
T {EQUALIZING SWITCHES} 1220 -60 0 0 0.3 0.3 {}
T {For the fast-settle pulse, eq and rst are high
together. MSD then joins the two tie nodes, so with
MSA it joins vg_p to vg_n, and MSE joins out_p to
out_n. Both sit in the substrate because their
terminals are driven while they are off, the tie
nodes by MSC and the outputs by the OTA.} 1220 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 0 0 0 {name=MSD W=4 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1000 -30 1000 -60 {lab=tie_p}
N 1000 30 1000 60 {lab=tie_n}
N 1000 0 1030 0 {lab=vss}
N 940 0 960 0 {lab=eq}
C {lab_pin.sym} 1000 -60 1 0 {name=l15 lab=tie_p}
C {lab_pin.sym} 1000 60 3 0 {name=l16 lab=tie_n}
C {lab_pin.sym} 1030 0 0 1 {name=l17 lab=vss}
C {ipin.sym} 940 0 0 0 {name=p17 lab=eq}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=MSE W=4 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1120 -30 1120 -60 {lab=out_p}
N 1120 30 1120 60 {lab=out_n}
N 1120 0 1150 0 {lab=vss}
N 1060 0 1080 0 {lab=eq}
C {lab_pin.sym} 1120 -60 1 0 {name=l18 lab=out_p}
C {lab_pin.sym} 1120 60 3 0 {name=l19 lab=out_n}
C {lab_pin.sym} 1150 0 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 1060 0 0 0 {name=l21 lab=eq}
