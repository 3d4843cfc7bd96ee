v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {REPLICA} -1100 -960 0 0 0.3 0.3 {}
T {The follower holds s_r at vcm + Vsg_F and the other
device has its gate at vpr, so it passes the current at
which its Vsg equals s_r - vpr. nk copies that current
into the sink of each side.} -1100 -920 0 0 0.2 0.2 {}
T {GATE STEP, BOTH SIDES} -450 -960 0 0 0.3 0.3 {}
T {Each side repeats the replica with mid in place of vcm and a diode in place of the vpr device.
The diode carries the replica current, so g = mid + Vsg_F - Vsg_D = mid + (vpr - vcm), and the
pseudo-resistor stays odd and limited to about 5 pA at large swings. Each follower and diode share
an n-well on their own s node, so neither sees body effect. The follower gate is the only thing on
mid, which keeps junctions off that picoamp node.} -450 -920 0 0 0.2 0.2 {}
T {The step runs from about 0.03 V (ff_hot) to 0.29 V (ss_cold), and the split of the mirror
current between follower and diode moves exponentially with it. The followers are therefore
weak and the diodes strong, which keeps the sink near 0.2 nA at ss_cold, so that g can still
follow mid down within tens of microseconds.} -450 -800 0 0 0.2 0.2 {}
T {WIRE LOADS} -1100 100 0 0 0.3 0.3 {}
C {iopin.sym} -1300 -700 0 1 {name=p1 lab=vdd}
C {iopin.sym} -1300 0 0 1 {name=p2 lab=vss}
C {ipin.sym} -1300 -380 0 0 {name=p3 lab=vcm}
C {ipin.sym} -1300 -280 0 0 {name=p4 lab=vpr}
C {ipin.sym} -1300 -450 0 0 {name=p5 lab=ib_pr}
C {ipin.sym} -1300 -240 0 0 {name=p6 lab=mid_p}
C {ipin.sym} -1300 -200 0 0 {name=p7 lab=mid_n}
C {opin.sym} 700 -300 0 0 {name=p8 lab=g_p}
C {opin.sym} 700 -260 0 0 {name=p9 lab=g_n}
N -1300 -700 600 -700 {lab=vdd}
N -1300 0 600 0 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1020 -600 0 0 {name=MPB W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1000 -600 0 1 {name=l1 lab=vdd}
N -1000 -700 -1000 -630 {lab=vdd}
N -1040 -600 -1040 -520 {lab=ib_pr}
N -1040 -520 -1000 -520 {lab=ib_pr}
N -1000 -570 -1000 -450 {lab=ib_pr}
N -1300 -450 -1000 -450 {lab=ib_pr}
T {reference from lw_bias} -990 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -780 -600 0 0 {name=MSR W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -800 -600 0 0 {name=l2 lab=ib_pr}
C {lab_pin.sym} -760 -600 0 1 {name=l3 lab=vdd}
N -760 -700 -760 -630 {lab=vdd}
N -760 -570 -760 -480 {lab=s_r}
N -860 -480 -660 -480 {lab=s_r}
C {lab_wire.sym} -710 -480 0 0 {name=l4 lab=s_r}
T {unit copy} -750 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -880 -380 0 0 {name=MFR W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -860 -380 0 1 {name=l5 lab=s_r}
N -1300 -380 -900 -380 {lab=vcm}
N -860 -480 -860 -410 {lab=s_r}
N -860 -350 -860 0 {lab=vss}
T {weak follower} -850 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -640 -380 0 1 {name=MDR W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -620 -380 0 1 {name=l6 lab=vpr}
C {lab_pin.sym} -660 -380 0 0 {name=l7 lab=s_r}
N -660 -480 -660 -410 {lab=s_r}
N -660 -350 -660 -230 {lab=nk}
C {lab_pin.sym} -660 -290 0 0 {name=l8 lab=nk}
T {strong, as the diodes} -650 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -640 -200 0 1 {name=MKR W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -660 -200 0 0 {name=l9 lab=vss}
N -620 -200 -620 -260 {lab=nk}
N -620 -260 -660 -260 {lab=nk}
N -660 -170 -660 0 {lab=vss}
T {sink mirror input} -650 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -320 -600 0 0 {name=MSP W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -340 -600 0 0 {name=l10 lab=ib_pr}
C {lab_pin.sym} -300 -600 0 1 {name=l11 lab=vdd}
N -300 -700 -300 -630 {lab=vdd}
N -300 -570 -300 -480 {lab=s_p}
N -400 -480 -200 -480 {lab=s_p}
C {lab_wire.sym} -250 -480 0 0 {name=l12 lab=s_p}
T {unit copy} -290 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -420 -380 0 0 {name=MFP W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -440 -380 0 0 {name=l13 lab=mid_p}
C {lab_pin.sym} -400 -380 0 1 {name=l14 lab=s_p}
N -400 -480 -400 -410 {lab=s_p}
N -400 -350 -400 0 {lab=vss}
T {as MFR} -390 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -180 -380 0 1 {name=MDP W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -200 -380 0 0 {name=l15 lab=s_p}
N -200 -480 -200 -410 {lab=s_p}
N -160 -380 -160 -320 {lab=g_p}
N -160 -320 -200 -320 {lab=g_p}
N -200 -350 -200 -230 {lab=g_p}
C {lab_pin.sym} -200 -270 0 0 {name=l16 lab=g_p}
T {diode, as MDR} -190 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -180 -200 0 1 {name=MKP W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -200 -200 0 0 {name=l17 lab=vss}
N -200 -170 -200 0 {lab=vss}
T {sink, as MKR} -210 -140 0 1 0.2 0.2 {}
N -160 -200 160 -200 {lab=nk}
C {lab_wire.sym} 0 -200 0 0 {name=l18 lab=nk}
C {sky130_fd_pr/pfet_01v8.sym} 320 -600 0 1 {name=MSN W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -600 0 1 {name=l19 lab=ib_pr}
C {lab_pin.sym} 300 -600 0 0 {name=l20 lab=vdd}
N 300 -700 300 -630 {lab=vdd}
N 300 -570 300 -480 {lab=s_n}
N 200 -480 400 -480 {lab=s_n}
C {lab_wire.sym} 250 -480 0 0 {name=l21 lab=s_n}
T {unit copy} 290 -550 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -380 0 1 {name=MFN W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -380 0 1 {name=l22 lab=mid_n}
C {lab_pin.sym} 400 -380 0 0 {name=l23 lab=s_n}
N 400 -480 400 -410 {lab=s_n}
N 400 -350 400 0 {lab=vss}
T {as MFR} 390 -320 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 180 -380 0 0 {name=MDN W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 -380 0 1 {name=l24 lab=s_n}
N 200 -480 200 -410 {lab=s_n}
N 160 -380 160 -320 {lab=g_n}
N 160 -320 200 -320 {lab=g_n}
N 200 -350 200 -230 {lab=g_n}
C {lab_pin.sym} 200 -270 0 1 {name=l25 lab=g_n}
T {diode, as MDR} 190 -440 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 180 -200 0 0 {name=MKN W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 -200 0 1 {name=l26 lab=vss}
N 200 -170 200 0 {lab=vss}
T {sink, as MKR} 210 -140 0 0 0.2 0.2 {}
N -960 200 -80 200 {lab=vss}
C {lab_pin.sym} -960 200 0 0 {name=l27 lab=vss}
C {capa.sym} -800 170 0 0 {name=CW_ib_pr m=1 value=5f}
C {lab_pin.sym} -800 140 0 0 {name=l28 lab=ib_pr}
C {capa.sym} -680 170 0 0 {name=CW_s_r m=1 value=5f}
C {lab_pin.sym} -680 140 0 0 {name=l29 lab=s_r}
C {capa.sym} -560 170 0 0 {name=CW_nk m=1 value=5f}
C {lab_pin.sym} -560 140 0 0 {name=l30 lab=nk}
C {capa.sym} -440 170 0 0 {name=CW_s_p m=1 value=5f}
C {lab_pin.sym} -440 140 0 0 {name=l31 lab=s_p}
C {capa.sym} -320 170 0 0 {name=CW_g_p m=1 value=5f}
C {lab_pin.sym} -320 140 0 0 {name=l32 lab=g_p}
C {capa.sym} -200 170 0 0 {name=CW_s_n m=1 value=5f}
C {lab_pin.sym} -200 140 0 0 {name=l33 lab=s_n}
C {capa.sym} -80 170 0 0 {name=CW_g_n m=1 value=5f}
C {lab_pin.sym} -80 140 0 0 {name=l34 lab=g_n}
