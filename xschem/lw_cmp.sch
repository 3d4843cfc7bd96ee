v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CLOCK BUFFER} -1540 -600 0 0 0.3 0.3 {}
T {STRONGARM} -100 -600 0 0 0.3 0.3 {}
T {NOR SR LATCH AND OUTPUT} 860 -600 0 0 0.3 0.3 {}
T {WIRE LOADS} -1540 110 0 0 0.3 0.3 {}
C {iopin.sym} -1800 -500 0 1 {name=p1 lab=vdd}
C {iopin.sym} -1800 40 0 1 {name=p2 lab=vss}
C {ipin.sym} -1800 -340 0 0 {name=p3 lab=in_p}
C {ipin.sym} -1800 -300 0 0 {name=p4 lab=in_n}
C {ipin.sym} -1800 -200 0 0 {name=p5 lab=clk}
C {opin.sym} 2100 -200 0 0 {name=p6 lab=out}
N -1800 -500 1920 -500 {lab=vdd}
N -1800 40 1920 40 {lab=vss}
N -1800 -200 -1520 -200 {lab=clk}
C {sky130_fd_pr/pfet_01v8.sym} -1500 -260 0 0 {name=MC1P W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1500 -140 0 0 {name=MC1N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1480 -260 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -1480 -140 0 1 {name=l2 lab=vss}
N -1480 -500 -1480 -290 {lab=vdd}
N -1480 -230 -1480 -170 {lab=clk_1}
N -1480 -110 -1480 40 {lab=vss}
N -1520 -260 -1520 -140 {lab=clk}
N -1480 -200 -1260 -200 {lab=clk_1}
T {small load on the clk pin} -1470 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1240 -260 0 0 {name=MC2P W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1240 -140 0 0 {name=MC2N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1220 -260 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -1220 -140 0 1 {name=l4 lab=vss}
N -1220 -500 -1220 -290 {lab=vdd}
N -1220 -230 -1220 -170 {lab=clk_2}
N -1220 -110 -1220 40 {lab=vss}
N -1260 -260 -1260 -140 {lab=clk_1}
N -1220 -200 -1000 -200 {lab=clk_2}
T {edge restore} -1210 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -980 -260 0 0 {name=MC3P W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -980 -140 0 0 {name=MC3N W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -960 -260 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} -960 -140 0 1 {name=l6 lab=vss}
N -960 -500 -960 -290 {lab=vdd}
N -960 -230 -960 -170 {lab=clk_b}
N -960 -110 -960 40 {lab=vss}
N -1000 -260 -1000 -140 {lab=clk_2}
N -960 -200 -860 -200 {lab=clk_b}
C {lab_pin.sym} -860 -200 0 1 {name=l7 lab=clk_b}
T {drives tail and four resets} -950 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -20 -420 0 0 {name=MT W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -40 -420 0 0 {name=l8 lab=clk_b}
C {lab_pin.sym} 0 -420 0 1 {name=l9 lab=vdd}
N 0 -500 0 -450 {lab=vdd}
N 0 -390 0 -330 {lab=tail}
N -160 -330 160 -330 {lab=tail}
T {tail switch, on while clk is high} 110 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -180 -300 0 0 {name=MP1 W=8 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 180 -300 0 1 {name=MP2 W=8 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -200 -300 0 0 {name=l10 lab=in_p}
C {lab_pin.sym} 200 -300 0 1 {name=l11 lab=in_n}
C {lab_pin.sym} -160 -300 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 160 -300 0 0 {name=l13 lab=vdd}
T {input pair, 8 um2 each for offset} -230 -345 0 1 0.2 0.2 {}
T {input pair, 8 um2 each for offset} 230 -345 0 0 0.2 0.2 {}
N -160 -270 -160 -210 {lab=x_n}
N 160 -270 160 -210 {lab=x_p}
C {sky130_fd_pr/pfet_01v8.sym} -140 -180 0 1 {name=ML2 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 140 -180 0 0 {name=ML1 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -160 -180 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 160 -180 0 1 {name=l15 lab=vdd}
T {latch, 1 um2 for offset} -260 -200 0 1 0.2 0.2 {}
T {latch, 1 um2 for offset} 260 -200 0 0 0.2 0.2 {}
N -160 -150 -160 -90 {lab=s_n}
N 160 -150 160 -90 {lab=s_p}
C {sky130_fd_pr/nfet_01v8.sym} -140 -60 0 1 {name=ML4 W=1 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 140 -60 0 0 {name=ML3 W=1 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -160 -60 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 160 -60 0 1 {name=l17 lab=vss}
N -160 -30 -160 40 {lab=vss}
N 160 -30 160 40 {lab=vss}
T {latch, little offset weight} -170 0 0 1 0.2 0.2 {}
T {latch, little offset weight} 170 0 0 0 0.2 0.2 {}
N -120 -180 -120 -60 {lab=s_p}
N 120 -180 120 -60 {lab=s_n}
C {lab_pin.sym} -120 -120 0 1 {name=l18 lab=s_p}
C {lab_pin.sym} 120 -120 0 0 {name=l19 lab=s_n}
C {sky130_fd_pr/nfet_01v8.sym} -460 -90 0 0 {name=MR2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -620 -210 0 0 {name=MR4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -90 0 0 {name=l20 lab=clk_b}
C {lab_pin.sym} -640 -210 0 0 {name=l21 lab=clk_b}
C {lab_pin.sym} -440 -90 0 1 {name=l22 lab=vss}
C {lab_pin.sym} -600 -210 0 1 {name=l23 lab=vss}
N -440 -120 -160 -120 {lab=s_n}
N -440 -60 -440 40 {lab=vss}
N -600 -240 -160 -240 {lab=x_n}
N -600 -180 -600 40 {lab=vss}
T {reset low while clk is low} -430 -30 0 0 0.2 0.2 {}
T {reset low while clk is low} -590 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 -90 0 1 {name=MR1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 620 -210 0 1 {name=MR3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -90 0 1 {name=l24 lab=clk_b}
C {lab_pin.sym} 640 -210 0 1 {name=l25 lab=clk_b}
C {lab_pin.sym} 440 -90 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 600 -210 0 0 {name=l27 lab=vss}
N 160 -120 440 -120 {lab=s_p}
N 440 -60 440 40 {lab=vss}
N 160 -240 600 -240 {lab=x_p}
N 600 -180 600 40 {lab=vss}
T {reset low while clk is low} 430 -30 0 1 0.2 0.2 {}
T {reset low while clk is low} 590 -160 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -420 0 0 {name=MSPA W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=MSPB W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 -140 0 0 {name=MSNA W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -140 0 0 {name=MSNB W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -420 0 0 {name=l28 lab=s_n}
C {lab_pin.sym} 880 -300 0 0 {name=l29 lab=q_b}
C {lab_pin.sym} 880 -140 0 0 {name=l30 lab=s_n}
C {lab_pin.sym} 1080 -140 0 0 {name=l31 lab=q_b}
C {lab_pin.sym} 920 -420 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 920 -300 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 920 -140 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 1120 -140 0 1 {name=l35 lab=vss}
N 920 -500 920 -450 {lab=vdd}
N 920 -390 920 -330 {lab=ms_mid}
N 920 -270 920 -170 {lab=q}
N 920 -200 1120 -200 {lab=q}
N 1120 -200 1120 -170 {lab=q}
N 1120 -200 1200 -200 {lab=q}
C {lab_pin.sym} 1200 -200 0 1 {name=l36 lab=q}
N 920 -110 920 40 {lab=vss}
N 1120 -110 1120 40 {lab=vss}
T {NOR latch, minimum size} 960 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -420 0 0 {name=MQPA W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -300 0 0 {name=MQPB W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -140 0 0 {name=MQNA W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -140 0 0 {name=MQNB W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -420 0 0 {name=l37 lab=s_p}
C {lab_pin.sym} 1380 -300 0 0 {name=l38 lab=q}
C {lab_pin.sym} 1380 -140 0 0 {name=l39 lab=s_p}
C {lab_pin.sym} 1580 -140 0 0 {name=l40 lab=q}
C {lab_pin.sym} 1420 -420 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1420 -300 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 1420 -140 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1620 -140 0 1 {name=l44 lab=vss}
N 1420 -500 1420 -450 {lab=vdd}
N 1420 -390 1420 -330 {lab=mq_mid}
N 1420 -270 1420 -170 {lab=q_b}
N 1420 -200 1620 -200 {lab=q_b}
N 1620 -200 1620 -170 {lab=q_b}
N 1620 -200 1880 -200 {lab=q_b}
N 1420 -110 1420 40 {lab=vss}
N 1620 -110 1620 40 {lab=vss}
T {NOR latch, minimum size} 1460 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -260 0 0 {name=MOP W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -140 0 0 {name=MON W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -260 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1920 -140 0 1 {name=l46 lab=vss}
N 1920 -500 1920 -290 {lab=vdd}
N 1920 -230 1920 -170 {lab=out}
N 1920 -110 1920 40 {lab=vss}
N 1880 -260 1880 -140 {lab=q_b}
N 1920 -200 2100 -200 {lab=out}
T {output drive} 1930 -90 0 0 0.2 0.2 {}
N -1400 230 -120 230 {lab=vss}
C {lab_pin.sym} -1400 230 0 0 {name=l47 lab=vss}
C {capa.sym} -1280 200 0 0 {name=Cw1 m=1 value=2f}
C {lab_pin.sym} -1280 170 0 0 {name=l48 lab=clk_b}
C {capa.sym} -1120 200 0 0 {name=Cw2 m=1 value=2f}
C {lab_pin.sym} -1120 170 0 0 {name=l49 lab=tail}
C {capa.sym} -960 200 0 0 {name=Cw3 m=1 value=2f}
C {lab_pin.sym} -960 170 0 0 {name=l50 lab=x_p}
C {capa.sym} -800 200 0 0 {name=Cw4 m=1 value=2f}
C {lab_pin.sym} -800 170 0 0 {name=l51 lab=x_n}
C {capa.sym} -640 200 0 0 {name=Cw5 m=1 value=2f}
C {lab_pin.sym} -640 170 0 0 {name=l52 lab=s_p}
C {capa.sym} -480 200 0 0 {name=Cw6 m=1 value=2f}
C {lab_pin.sym} -480 170 0 0 {name=l53 lab=s_n}
C {capa.sym} -320 200 0 0 {name=Cw7 m=1 value=2f}
C {lab_pin.sym} -320 170 0 0 {name=l54 lab=q}
C {capa.sym} -160 200 0 0 {name=Cw8 m=1 value=2f}
C {lab_pin.sym} -160 170 0 0 {name=l55 lab=q_b}
C {capa.sym} 0 200 0 0 {name=Cw9 m=1 value=2f}
C {lab_pin.sym} 0 170 0 0 {name=l56 lab=out}
N -160 230 0 230 {lab=vss}
C {lab_wire.sym} -1360 -200 0 0 {name=l57 lab=clk_1}
C {lab_wire.sym} -1100 -200 0 0 {name=l58 lab=clk_2}
C {lab_wire.sym} 100 -330 0 0 {name=l59 lab=tail}
C {lab_wire.sym} -320 -240 0 0 {name=l60 lab=x_n}
C {lab_wire.sym} 360 -240 0 0 {name=l61 lab=x_p}
C {lab_wire.sym} -320 -120 0 0 {name=l62 lab=s_n}
C {lab_wire.sym} 360 -120 0 0 {name=l63 lab=s_p}
C {lab_pin.sym} 920 -360 0 1 {name=l64 lab=ms_mid}
C {lab_pin.sym} 1420 -360 0 1 {name=l65 lab=mq_mid}
C {lab_wire.sym} 1760 -200 0 0 {name=l66 lab=q_b}
