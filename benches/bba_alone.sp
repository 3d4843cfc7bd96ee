bba_alone, closed-loop gain of the drawn amplifier alone, biased from kit devices

Vsupply vdd 0 {vdd}
xbba vdd 0 in_p in_n out_p out_n out_p out_n vcm vpr vpr mid_p mid_n 0 vdd 0 0 ib_ota lw_bba

* BIAS FROM KIT DEVICES
* vcm from a poly divider. vpr from a replica of the pseudo-resistor fingers at about 1 nA,
* as in lw_bias, so that f_low tracks the corner and stays far below 1 kHz. Both pairs take
* their gates from vpr here, which sets the same small-signal resistance as in the receiver.
Xra1 vdd na1 0 sky130_fd_pr__res_xhigh_po W=0.69 L=60
Xra2 na1 na2 0 sky130_fd_pr__res_xhigh_po W=0.69 L=60
Xra3 na2 na3 0 sky130_fd_pr__res_xhigh_po W=0.69 L=60
Xra4 na3 na4 0 sky130_fd_pr__res_xhigh_po W=0.69 L=60
Xra5 na4 na5 0 sky130_fd_pr__res_xhigh_po W=0.69 L=60
Xra6 na5 na6 0 sky130_fd_pr__res_xhigh_po W=0.69 L=60
Xra7 na6 vcm 0 sky130_fd_pr__res_xhigh_po W=0.69 L=60
Xrc1 vcm nc1 0 sky130_fd_pr__res_xhigh_po W=0.69 L=60
Xrc2 nc1 0 0 sky130_fd_pr__res_xhigh_po W=0.69 L=60
Xrr vdd vpr 0 sky130_fd_pr__res_xhigh_po W=0.35 L=200000
Xrep vpr vpr vcm vcm sky130_fd_pr__nfet_01v8 W=436.8 L=4 nf=1040
Xri ib_ota 0 0 sky130_fd_pr__res_xhigh_po W=0.35 L=100

* INPUTS THROUGH 10 KOHM, COMPARATOR GATES AS LOAD
Vip ip_src 0 dc 0.4 ac 0.5
Vin in_src 0 dc 0.4 ac 0.5 180
Rip ip_src in_p 10k
Rin in_src in_n 10k
Xlp out_p 0 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
Xln out_n 0 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1

.control
save in_p in_n out_p out_n vcm vpr ib_ota
op
echo "vcm_v = $&v(vcm)"
echo "vpr_v = $&v(vpr)"
echo "ib_ota_v = $&v(ib_ota)"
ac dec 40 1 10meg
let gain = db(v(out_p, out_n) / v(in_p, in_n))
let gain_1k = -1000
meas ac gain_1k find gain at=1k
echo "gain_1k_db = $&gain_1k"
.endc
.end
