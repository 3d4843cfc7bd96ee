v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {START-UP} -900 -960 0 0 0.3 0.3 {}
T {The sense device copies a tenth of the core current, so once
started it holds su at vdd and the branch is left with the
leakage of MNL alone. The MIM keeps su low during the ramp.} -900 -920 0 0 0.2 0.2 {}
T {CORE, K = 8} -250 -960 0 0 0.3 0.3 {}
T {OUTPUT CURRENTS} 400 -960 0 0 0.3 0.3 {}
T {COMMON-MODE REFERENCE} 700 -960 0 0 0.3 0.3 {}
T {PSEUDO-RESISTOR GATE BIAS} 1200 -960 0 0 0.3 0.3 {}
T {A stack of 25 unit fingers in series divides the core
current by about 190, so the replica needs fewer fingers
for the pseudo-resistor's picoamps. vpr settles in about
3 ms after power-up, because this current charges the
replica gate. vpr is the replica node itself and has no
switch, so lw_prgate sees it during reset as well.} 1200 -920 0 0 0.2 0.2 {}
T {GATE STEP REFERENCE} 1700 -960 0 0 0.3 0.3 {}
T {lw_prgate mirrors this sink into its
replica and both sides, which hold each
pair's gate vpr - vcm above its own
middle node.} 1700 -920 0 0 0.2 0.2 {}
T {POWER-ON RESET TIMER} 2200 -960 0 0 0.3 0.3 {}
T {CT hangs from vdd, so tm starts at vdd and a 1.3 nA sink drains it in 4 to 10 ms.
Reset is asserted by high nodes only, because the gmin and source steps of an
operating point pull every node low and must find the released state. The sink
copies a PMOS stack, because 1 um NMOS fingers at ng spread 3.5 times over corners.} 2200 -920 0 0 0.2 0.2 {}
T {The first gate is a NOR, so a settle pulse asserts the same reset for as long as it
is high. tm is already held low by then and the timer does not restart. rst and
rst_b drive the amplifier's tie switches, which hold vg to out during reset.} 2200 -800 0 0 0.2 0.2 {}
T {WIRE LOADS} -900 100 0 0 0.3 0.3 {}
C {iopin.sym} -1100 -700 0 1 {name=p1 lab=vdd}
C {iopin.sym} -1100 40 0 1 {name=p2 lab=vss}
C {ipin.sym} -1100 -300 0 0 {name=p3 lab=settle}
C {opin.sym} 4150 -300 0 0 {name=p4 lab=ib_det}
C {opin.sym} 4150 -260 0 0 {name=p5 lab=ib_ota}
C {opin.sym} 4150 -220 0 0 {name=p6 lab=ib_pr}
C {opin.sym} 4150 -180 0 0 {name=p7 lab=vcm}
C {opin.sym} 4150 -140 0 0 {name=p8 lab=vpr}
C {opin.sym} 4150 -100 0 0 {name=p9 lab=rst}
C {opin.sym} 4150 -60 0 0 {name=p10 lab=rst_b}
C {opin.sym} 4150 -20 0 0 {name=p11 lab=por}
N -1100 -700 3400 -700 {lab=vdd}
N -1100 40 3400 40 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -620 -600 0 0 {name=MPA W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -640 -600 0 0 {name=l1 lab=pg}
C {lab_pin.sym} -600 -600 0 1 {name=l2 lab=vdd}
N -600 -700 -600 -630 {lab=vdd}
N -600 -570 -600 -130 {lab=su}
C {lab_pin.sym} -600 -400 0 0 {name=l3 lab=su}
T {core sense, 1/10 copy} -590 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -620 -100 0 0 {name=MNL W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -600 -100 0 1 {name=l4 lab=vss}
N -640 -100 -640 -40 {lab=vss}
N -640 -40 -600 -40 {lab=vss}
N -600 -70 -600 40 {lab=vss}
T {off device, leakage pull-down} -590 -10 0 0 0.2 0.2 {}
N -600 -300 -480 -300 {lab=su}
N -480 -300 -480 -280 {lab=su}
C {sky130_fd_pr/cap_mim_m3_1.sym} -480 -250 0 0 {name=CSU model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
N -480 -220 -480 40 {lab=vss}
T {holds su low while vdd ramps} -465 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -340 -600 0 0 {name=MPS W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 -600 0 1 {name=l5 lab=vdd}
N -320 -700 -320 -630 {lab=vdd}
N -600 -520 -380 -520 {lab=su}
N -380 -520 -380 -600 {lab=su}
N -380 -600 -360 -600 {lab=su}
N -320 -570 -320 -450 {lab=ng}
N -320 -450 -100 -450 {lab=ng}
T {start-up injector, weak} -310 -495 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -80 -600 0 1 {name=MP4 W=10 L=4 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -100 -600 0 0 {name=l6 lab=vdd}
N -100 -700 -100 -630 {lab=vdd}
N -100 -570 -100 -330 {lab=ng}
C {lab_pin.sym} -100 -400 0 0 {name=l7 lab=ng}
T {core mirror, 1 um fingers} -110 -550 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 80 -600 0 0 {name=MP3 W=10 L=4 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 -600 0 1 {name=l8 lab=vdd}
N 100 -700 100 -630 {lab=vdd}
N -60 -600 60 -600 {lab=pg}
N 60 -600 60 -540 {lab=pg}
N 60 -540 100 -540 {lab=pg}
N 100 -570 100 -330 {lab=pg}
C {lab_pin.sym} 100 -450 0 1 {name=l9 lab=pg}
T {core mirror, 1 um fingers} 110 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -80 -300 0 1 {name=MN1 W=20 L=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -100 -300 0 0 {name=l10 lab=vss}
N -60 -300 60 -300 {lab=ng}
N -60 -300 -60 -360 {lab=ng}
N -60 -360 -100 -360 {lab=ng}
N -100 -270 -100 40 {lab=vss}
T {unit pair, weak inversion} -110 -255 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 80 -300 0 0 {name=MN2 W=160 L=4 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 -300 0 1 {name=l11 lab=vss}
N 100 -270 100 -180 {lab=nr}
C {lab_pin.sym} 100 -225 0 1 {name=l12 lab=nr}
T {K = 8 units} 210 -305 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 100 -150 0 0 {name=R1 W=0.69 L=87 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 80 -150 0 0 {name=l13 lab=vss}
N 100 -120 100 40 {lab=vss}
T {sets 0.25 uA} 230 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 -600 0 0 {name=MP5 W=10 L=4 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -600 0 0 {name=l14 lab=pg}
C {lab_pin.sym} 500 -600 0 1 {name=l15 lab=vdd}
N 500 -700 500 -630 {lab=vdd}
N 500 -570 500 -520 {lab=ib_det}
C {lab_pin.sym} 500 -520 0 1 {name=l16 lab=ib_det}
T {0.25 uA to lw_det} 510 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 -300 0 0 {name=MN6 W=80 L=4 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -300 0 0 {name=l17 lab=ng}
C {lab_pin.sym} 500 -300 0 1 {name=l18 lab=vss}
N 500 -330 500 -380 {lab=ib_ota}
C {lab_pin.sym} 500 -380 0 1 {name=l19 lab=ib_ota}
N 500 -270 500 40 {lab=vss}
T {1.0 uA from lw_ota, 4 units} 510 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 -600 0 0 {name=MP7 W=10 L=4 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -600 0 0 {name=l20 lab=pg}
C {lab_pin.sym} 780 -600 0 1 {name=l21 lab=vdd}
N 780 -700 780 -630 {lab=vdd}
N 780 -570 780 -430 {lab=vcm}
C {lab_pin.sym} 780 -500 0 1 {name=l22 lab=vcm}
T {0.25 uA into R2} 800 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 780 -400 0 0 {name=R2[1] W=0.69 L=87 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 760 -400 0 0 {name=l23 lab=vss}
N 780 -370 780 -350 {lab=nv[1]}
C {lab_pin.sym} 780 -350 0 1 {name=l24 lab=nv[1]}
C {sky130_fd_pr/res_xhigh_po.sym} 780 -260 0 0 {name=R2[2:5] W=0.69 L=87 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 760 -260 0 0 {name=l25 lab=vss}
N 780 -290 780 -310 {lab=nv[1:4]}
C {lab_pin.sym} 780 -310 0 1 {name=l26 lab=nv[1:4]}
N 780 -230 780 -210 {lab=nv[2:5]}
C {lab_pin.sym} 780 -210 0 1 {name=l27 lab=nv[2:5]}
C {sky130_fd_pr/res_xhigh_po.sym} 780 -120 0 0 {name=R2[6] W=0.69 L=87 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 760 -120 0 0 {name=l28 lab=vss}
N 780 -150 780 -170 {lab=nv[5]}
C {lab_pin.sym} 780 -170 0 1 {name=l29 lab=nv[5]}
N 780 -90 780 40 {lab=vss}
T {vcm from the core unit ratio,
six units in series} 910 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -600 0 0 {name=MP8[1] W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 -600 0 0 {name=l30 lab=pg}
C {lab_pin.sym} 1300 -600 0 1 {name=l31 lab=vdd}
N 1300 -700 1300 -630 {lab=vdd}
N 1300 -570 1300 -540 {lab=np[1]}
C {lab_pin.sym} 1300 -540 0 1 {name=l32 lab=np[1]}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -450 0 0 {name=MP8[2:24] W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 -450 0 0 {name=l33 lab=pg}
C {lab_pin.sym} 1300 -450 0 1 {name=l34 lab=vdd}
N 1300 -480 1300 -510 {lab=np[1:23]}
C {lab_pin.sym} 1300 -510 0 1 {name=l35 lab=np[1:23]}
N 1300 -420 1300 -390 {lab=np[2:24]}
C {lab_pin.sym} 1300 -390 0 1 {name=l36 lab=np[2:24]}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -300 0 0 {name=MP8[25] W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 -300 0 0 {name=l37 lab=pg}
C {lab_pin.sym} 1300 -300 0 1 {name=l38 lab=vdd}
N 1300 -330 1300 -360 {lab=np[24]}
C {lab_pin.sym} 1300 -360 0 1 {name=l39 lab=np[24]}
T {1.3 nA stack, core finger,
25 in series} 1400 -460 0 0 0.2 0.2 {}
N 1300 -270 1300 -180 {lab=vpr}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -150 0 0 {name=MNR W=436.8 L=4 nf=1040 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1260 -150 1260 -210 {lab=vpr}
N 1260 -210 1300 -210 {lab=vpr}
N 1300 -240 1420 -240 {lab=vpr}
C {lab_pin.sym} 1420 -240 0 1 {name=l41 lab=vpr}
N 1300 -150 1300 -120 {lab=vcm}
N 1300 -120 1300 -90 {lab=vcm}
C {lab_pin.sym} 1300 -90 0 1 {name=l40 lab=vcm}
T {replica of 0.42/4 pseudo-resistor fingers,
40 GOhm a pair} 1310 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 -300 0 0 {name=MNPR W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 -300 0 0 {name=l42 lab=ng}
C {lab_pin.sym} 1800 -300 0 1 {name=l43 lab=vss}
N 1800 -330 1800 -380 {lab=ib_pr}
C {lab_pin.sym} 1800 -380 0 1 {name=l44 lab=ib_pr}
N 1800 -270 1800 40 {lab=vss}
T {sink for lw_prgate, a tenth of
a core unit, 21 nA at tt} 1810 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2280 -600 0 0 {name=MPT[1] W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 -600 0 0 {name=l47 lab=pg}
C {lab_pin.sym} 2300 -600 0 1 {name=l48 lab=vdd}
N 2300 -700 2300 -630 {lab=vdd}
N 2300 -570 2300 -540 {lab=nt[1]}
C {lab_pin.sym} 2300 -540 0 1 {name=l49 lab=nt[1]}
C {sky130_fd_pr/pfet_01v8.sym} 2280 -450 0 0 {name=MPT[2:24] W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 -450 0 0 {name=l50 lab=pg}
C {lab_pin.sym} 2300 -450 0 1 {name=l51 lab=vdd}
N 2300 -480 2300 -510 {lab=nt[1:23]}
C {lab_pin.sym} 2300 -510 0 1 {name=l52 lab=nt[1:23]}
N 2300 -420 2300 -390 {lab=nt[2:24]}
C {lab_pin.sym} 2300 -390 0 1 {name=l53 lab=nt[2:24]}
C {sky130_fd_pr/pfet_01v8.sym} 2280 -300 0 0 {name=MPT[25] W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 -300 0 0 {name=l54 lab=pg}
C {lab_pin.sym} 2300 -300 0 1 {name=l55 lab=vdd}
N 2300 -330 2300 -360 {lab=nt[24]}
C {lab_pin.sym} 2300 -360 0 1 {name=l56 lab=nt[24]}
T {1.3 nA stack, core finger,
25 in series} 2170 -520 0 1 0.2 0.2 {}
N 2300 -270 2300 -180 {lab=ntd}
C {lab_pin.sym} 2300 -240 0 0 {name=l57 lab=ntd}
C {sky130_fd_pr/nfet_01v8.sym} 2320 -150 0 1 {name=MND W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 -150 0 0 {name=l58 lab=vss}
N 2340 -150 2340 -210 {lab=ntd}
N 2340 -210 2300 -210 {lab=ntd}
N 2300 -120 2300 40 {lab=vss}
T {timer mirror input} 2290 -95 0 1 0.2 0.2 {}
N 2340 -150 2480 -150 {lab=ntd}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -150 0 0 {name=MNS W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -150 0 1 {name=l59 lab=vss}
N 2520 -120 2520 40 {lab=vss}
T {timer sink, 1.3 nA} 2530 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 -500 0 0 {name=CT model=cap_mim_m3_1 W=30 L=30 MF=4 spiceprefix=X}
N 2520 -700 2520 -530 {lab=vdd}
N 2520 -470 2520 -180 {lab=tm}
C {lab_pin.sym} 2520 -280 0 1 {name=l60 lab=tm}
T {timer, 7 pF in all} 2535 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2780 -150 0 1 {name=MNF W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2800 -150 0 1 {name=l61 lab=rst_b}
C {lab_pin.sym} 2760 -150 0 0 {name=l62 lab=vss}
N 2760 -180 2760 -220 {lab=tm}
N 2760 -220 2520 -220 {lab=tm}
N 2760 -120 2760 40 {lab=vss}
T {snap and hold, minimum} 2770 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2980 -560 0 0 {name=MPI1 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3000 -560 0 1 {name=l63 lab=vdd}
N 3000 -700 3000 -590 {lab=vdd}
T {weak side, low threshold} 3100 -575 0 0 0.2 0.2 {}
N 3000 -530 3000 -470 {lab=rst_x}
C {lab_pin.sym} 3000 -500 0 0 {name=l69 lab=rst_x}
C {sky130_fd_pr/pfet_01v8.sym} 2980 -440 0 0 {name=MPI1S W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 -440 0 0 {name=l70 lab=settle}
C {lab_pin.sym} 3000 -440 0 1 {name=l71 lab=vdd}
T {in series, short to keep
the weak side as it was} 3100 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2980 -280 0 0 {name=MNI1 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3000 -280 0 1 {name=l64 lab=vss}
N 3000 -250 3000 40 {lab=vss}
T {strong side, low threshold} 3010 -225 0 0 0.2 0.2 {}
N 2880 -560 2880 -280 {lab=tm}
N 2880 -560 2960 -560 {lab=tm}
N 2880 -280 2960 -280 {lab=tm}
N 2520 -340 2880 -340 {lab=tm}
N 3000 -410 3000 -310 {lab=rst_b}
C {sky130_fd_pr/nfet_01v8.sym} 3180 -280 0 0 {name=MNI1S W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3160 -280 0 0 {name=l72 lab=settle}
C {lab_pin.sym} 3200 -280 0 1 {name=l73 lab=vss}
N 3200 -340 3200 -310 {lab=rst_b}
N 3200 -250 3200 40 {lab=vss}
T {as MNI1} 3210 -225 0 0 0.2 0.2 {}
N 3000 -340 3360 -340 {lab=rst_b}
C {lab_wire.sym} 3290 -340 0 0 {name=l65 lab=rst_b}
C {sky130_fd_pr/pfet_01v8.sym} 3380 -400 0 0 {name=MPI2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3400 -400 0 1 {name=l66 lab=vdd}
N 3400 -700 3400 -430 {lab=vdd}
T {minimum inverter} 3410 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3380 -280 0 0 {name=MNI2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3400 -280 0 1 {name=l67 lab=vss}
N 3400 -250 3400 40 {lab=vss}
T {minimum inverter} 3410 -225 0 0 0.2 0.2 {}
N 3360 -400 3360 -280 {lab=rst_b}
N 3400 -370 3400 -310 {lab=rst}
N 3400 -340 3500 -340 {lab=rst}
C {lab_pin.sym} 3500 -340 0 1 {name=l68 lab=rst}
T {por is the power-on reset alone, without settle. It drives the
amplifier's unity tie switches, which only the power-on reset closes.
rst, which settle also raises, drives the switches on vg.} 3600 -800 0 0 0.2 0.2 {}
N 3400 -700 3900 -700 {lab=vdd}
N 3400 40 3900 40 {lab=vss}
C {lab_pin.sym} 3620 -340 0 0 {name=l88 lab=tm}
N 3620 -340 3680 -340 {lab=tm}
N 3680 -400 3680 -280 {lab=tm}
C {sky130_fd_pr/pfet_01v8.sym} 3700 -400 0 0 {name=MPI3 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 -400 0 1 {name=l89 lab=vdd}
N 3720 -700 3720 -430 {lab=vdd}
T {as MPI1} 3730 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 -280 0 0 {name=MNI3 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 -280 0 1 {name=l90 lab=vss}
N 3720 -250 3720 40 {lab=vss}
T {as MNI1} 3730 -225 0 0 0.2 0.2 {}
N 3720 -370 3720 -310 {lab=por_b}
N 3720 -340 3860 -340 {lab=por_b}
C {lab_wire.sym} 3800 -340 0 0 {name=l91 lab=por_b}
N 3860 -400 3860 -280 {lab=por_b}
C {sky130_fd_pr/pfet_01v8.sym} 3880 -400 0 0 {name=MPI4 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3900 -400 0 1 {name=l92 lab=vdd}
N 3900 -700 3900 -430 {lab=vdd}
T {as MPI2} 3910 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3880 -280 0 0 {name=MNI4 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3900 -280 0 1 {name=l93 lab=vss}
N 3900 -250 3900 40 {lab=vss}
T {as MNI2} 3910 -225 0 0 0.2 0.2 {}
N 3900 -370 3900 -310 {lab=por}
N 3900 -340 4000 -340 {lab=por}
C {lab_pin.sym} 4000 -340 0 1 {name=l94 lab=por}
N -960 200 1120 200 {lab=vss}
C {lab_pin.sym} -960 200 0 0 {name=l74 lab=vss}
C {capa.sym} -800 170 0 0 {name=CW_ng m=1 value=5f}
C {lab_pin.sym} -800 140 0 0 {name=l75 lab=ng}
C {capa.sym} -640 170 0 0 {name=CW_pg m=1 value=5f}
C {lab_pin.sym} -640 140 0 0 {name=l76 lab=pg}
C {capa.sym} -480 170 0 0 {name=CW_nr m=1 value=5f}
C {lab_pin.sym} -480 140 0 0 {name=l77 lab=nr}
C {capa.sym} -320 170 0 0 {name=CW_su m=1 value=5f}
C {lab_pin.sym} -320 140 0 0 {name=l78 lab=su}
C {capa.sym} -160 170 0 0 {name=CW_vcm m=1 value=5f}
C {lab_pin.sym} -160 140 0 0 {name=l79 lab=vcm}
C {capa.sym} 0 170 0 0 {name=CW_vpr m=1 value=5f}
C {lab_pin.sym} 0 140 0 0 {name=l80 lab=vpr}
C {capa.sym} 160 170 0 0 {name=CW_tm m=1 value=5f}
C {lab_pin.sym} 160 140 0 0 {name=l81 lab=tm}
C {capa.sym} 320 170 0 0 {name=CW_rst_x m=1 value=5f}
C {lab_pin.sym} 320 140 0 0 {name=l82 lab=rst_x}
C {capa.sym} 480 170 0 0 {name=CW_rst m=1 value=5f}
C {lab_pin.sym} 480 140 0 0 {name=l83 lab=rst}
C {capa.sym} 640 170 0 0 {name=CW_rst_b m=1 value=5f}
C {lab_pin.sym} 640 140 0 0 {name=l84 lab=rst_b}
C {capa.sym} 800 170 0 0 {name=CW_ib_det m=1 value=5f}
C {lab_pin.sym} 800 140 0 0 {name=l85 lab=ib_det}
C {capa.sym} 960 170 0 0 {name=CW_ib_ota m=1 value=5f}
C {lab_pin.sym} 960 140 0 0 {name=l86 lab=ib_ota}
C {capa.sym} 1120 170 0 0 {name=CW_ib_pr m=1 value=5f}
C {lab_pin.sym} 1120 140 0 0 {name=l87 lab=ib_pr}
N 1120 200 1440 200 {lab=vss}
C {capa.sym} 1280 170 0 0 {name=CW_por_b m=1 value=5f}
C {lab_pin.sym} 1280 140 0 0 {name=l95 lab=por_b}
C {capa.sym} 1440 170 0 0 {name=CW_por m=1 value=5f}
C {lab_pin.sym} 1440 140 0 0 {name=l96 lab=por}
