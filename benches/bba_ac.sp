bba_ac, closed-loop response of the amplifier through the test path, comparator as load

Vsupply vdd 0 {vdd}

* BIAS, TEST PATH, AMPLIFIER AND COMPARATOR
xbias vdd 0 settle ib_det ib_ota ib_pr vcm vpr rst rst_b por lw_bias
xgate vdd 0 vcm vpr ib_pr mid_p mid_n g_p g_n lw_prgate
Vhold hold 0 0
Rsettle hold settle 10k
Xdiode ib_det ib_det 0 0 sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1
xtmux vdd 0 mode_high det det tp tn in_p in_n lw_tmux
xbba vdd 0 in_p in_n out_p out_n out_p out_n vcm g_p g_n mid_p mid_n rst rst_b por settle ib_ota lw_bba
xcmp vdd 0 out_p out_n clock_low cmp_out lw_cmp

* TESTER PINS AT THE DETECTOR LEVEL, MODE HIGH, CLOCK HELD LOW
Vtp tp_src 0 dc 0.4 ac 0.5
Vtn tn_src 0 dc 0.4 ac 0.5 180
Rtp tp_src tp 10k
Rtn tn_src tn 10k
Vdet det 0 0.4
Vhigh high 0 {vdd}
Rhigh high mode_high 10k
Vlow low 0 0
Rclock low clock_low 1k

* At the receiver's gmin of 1e-14 S two of the ten mismatch samples solved the bias core into a false
* state (vcm at -1.3 V); at 1e-13 S every corner and sample solves, with the same figures elsewhere.
.option gmin=1e-13

.control
save vdd in_p in_n out_p out_n vcm vpr xbba.vg_p xbba.vg_n xbba.xota.tail
op
let tail_vsd = v(vdd) - v(xbba.xota.tail)
let pair_vsg = v(xbba.xota.tail) - v(xbba.vg_p)
let offset_p = 1e3 * (v(xbba.vg_p) - v(out_p))
let offset_n = 1e3 * (v(xbba.vg_n) - v(out_n))
let out_cm = (v(out_p) + v(out_n)) / 2
echo "tail_vsd_v = $&tail_vsd"
echo "pair_vsg_v = $&pair_vsg"
echo "vg_out_mv = $&offset_p"
echo "vg_out_mv = $&offset_n"
echo "out_cm_v = $&out_cm"
echo "vcm_v = $&v(vcm)"
echo "vpr_v = $&v(vpr)"

ac dec 40 0.1 10meg
let gain = db(v(out_p, out_n) / v(in_p, in_n))
let peak = vecmax(gain)
let target = peak - 3
let gain_1k = -1000
let f_low = -1
let f_high = -1
meas ac gain_1k find gain at=1k
meas ac f_low when gain=target rise=1
meas ac f_high when gain=target fall=last
echo "gain_1k_db = $&gain_1k"
echo "f_low_hz = $&f_low"
echo "f_high_hz = $&f_high"
.endc
.end
