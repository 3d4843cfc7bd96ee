bba_noise, front end as connected, referred to the amplifier input
.include rf_link.sp

Vsupply vdd 0 {vdd}

* At the receiver's gmin of 1e-14 S the operating point at tt fell back to a transient one; at 1e-13 S
* every corner solves.
.option gmin=1e-13

* FRONT END, DETECTOR TO COMPARATOR
xbias vdd 0 settle ib_det ib_ota ib_pr vcm vpr rst rst_b por lw_bias
xgate vdd 0 vcm vpr ib_pr mid_p mid_n g_p g_n lw_prgate
Vhold hold 0 0
Rsettle hold settle 10k
xdet vdd 0 rfp rfn ib_det det_p det_n lw_det
xlink 0 rfp rfn rf_link
Vprobe det_p det_probe dc 0 ac 1
xtmux vdd 0 mode_low det_probe det_n tester tester in_p in_n lw_tmux
xbba vdd 0 in_p in_n out_p out_n out_p out_n vcm g_p g_n mid_p mid_n rst rst_b por settle ib_ota lw_bba
xcmp vdd 0 out_p out_n clock_low cmp_out lw_cmp

* AMPLIFIER ALONE, FED BY THE TEST PATH FROM A QUIET SOURCE
xbias2 vdd 0 settle ib_det2 ib_ota2 ib_pr2 vcm2 vpr2 rst2 rst_b2 por2 lw_bias
xgate2 vdd 0 vcm2 vpr2 ib_pr2 mid2_p mid2_n g2_p g2_n lw_prgate
Xdiode2 ib_det2 ib_det2 0 0 sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1
Vprobe2 quiet quiet_probe dc 0 ac 1
xtmux2 vdd 0 mode_high quiet quiet quiet_probe quiet in2_p in2_n lw_tmux
xbba2 vdd 0 in2_p in2_n out2_p out2_n out2_p out2_n vcm2 g2_p g2_n mid2_p mid2_n rst2 rst_b2 por2 settle ib_ota2 lw_bba
xcmp2 vdd 0 out2_p out2_n clock_low cmp2_out lw_cmp

* TESTER PINS, MODE AND CLOCK, HELD
Vtester tester_src 0 0.4
Rtester tester_src tester 10k
Vquiet quiet 0 0.4
Vlow low 0 0
Rlow low mode_low 10k
Vhigh high 0 {vdd}
Rhigh high mode_high 10k
Rclock low clock_low 1k

.control
noise v(out_p,out_n) Vprobe dec 20 200 10k
let front = inoise_total * 1e6
echo "in_uvrms = $&front"
noise v(out2_p,out2_n) Vprobe2 dec 20 200 10k
let amplifier = inoise_total * 1e6
echo "amp_uvrms = $&amplifier"
.endc
.end
