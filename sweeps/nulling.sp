nulling, the nulling devices against the second stage's 1/gm, and the input pair's gm, schematic only

Vsupply vdd 0 {vdd}

* BIAS, TEST PATH, AMPLIFIER AND COMPARATOR, AS IN BBA_AC
xbias vdd 0 settle ib_det ib_ota ib_pr vcm vpr rst rst_b por lw_bias
xgate vdd 0 vcm vpr ib_pr mid_p mid_n g_p g_n lw_prgate
Vhold hold 0 0
Rsettle hold settle 10k
Xdiode ib_det ib_det 0 0 sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1
xtmux vdd 0 mode_high det det tester tester in_p in_n lw_tmux
xbba vdd 0 in_p in_n out_p out_n out_p out_n vcm g_p g_n mid_p mid_n rst rst_b por settle ib_ota lw_bba
xcmp vdd 0 out_p out_n clock_low cmp_out lw_cmp
Vtester tester_src 0 0.4
Rtester tester_src tester 10k
Vdet det 0 0.4
Vhigh high 0 {vdd}
Rhigh high mode_high 10k
Vlow low 0 0
Rclock low clock_low 1k

* The device probes need the schematic: extracted devices are renumbered.
.control
save @m.xbba.xota.xmz_p.msky130_fd_pr__nfet_01v8[gds] @m.xbba.xota.xmz_n.msky130_fd_pr__nfet_01v8[gds]
+ @m.xbba.xota.xm2_p.msky130_fd_pr__nfet_01v8[gm] @m.xbba.xota.xm2_n.msky130_fd_pr__nfet_01v8[gm]
+ @m.xbba.xota.xm2_p.msky130_fd_pr__nfet_01v8[id] @m.xbba.xota.xm1_p.msky130_fd_pr__pfet_01v8[gm]
op
let rz_p = 1 / @m.xbba.xota.xmz_p.msky130_fd_pr__nfet_01v8[gds]
let rz_n = 1 / @m.xbba.xota.xmz_n.msky130_fd_pr__nfet_01v8[gds]
let gm2_p = @m.xbba.xota.xm2_p.msky130_fd_pr__nfet_01v8[gm]
let gm2_n = @m.xbba.xota.xm2_n.msky130_fd_pr__nfet_01v8[gm]
let ratio_p = rz_p * gm2_p
let ratio_n = rz_n * gm2_n
let rz_mohm = rz_p / 1e6
let gm2_us = gm2_p * 1e6
let id2_ua = @m.xbba.xota.xm2_p.msky130_fd_pr__nfet_01v8[id] * 1e6
let gm1_us = @m.xbba.xota.xm1_p.msky130_fd_pr__pfet_01v8[gm] * 1e6
echo "gm1_us = $&gm1_us"
echo "rz_p_mohm = $&rz_mohm"
echo "gm2_p_us = $&gm2_us"
echo "id2_p_ua = $&id2_ua"
echo "rz_gm2 = $&ratio_p"
echo "rz_gm2 = $&ratio_n"
.endc
.end
