swing, vg after 50 ms of a Manchester square on the test pins

.param step_mv=3.4 run_ms=50
Vsupply vdd 0 {vdd}

* BIAS, TEST PATH, AMPLIFIER AND COMPARATOR, CLOCK HELD LOW
xbias vdd 0 ib_det ib_ota vcm vpr lw_bias
Xdiode ib_det ib_det 0 0 sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1
xtmux vdd 0 mode_high det det tp tn in_p in_n lw_tmux
xbba vdd 0 in_p in_n out_p out_n out_p out_n vcm vpr ib_ota lw_bba
xcmp vdd 0 out_p out_n clock_low cmp_out lw_cmp
Vdet det 0 0.4
Vhigh high 0 {vdd}
Rhigh high mode_high 10k
Vlow low 0 0
Rclock low clock_low 1k

* MANCHESTER ZEROS AT THE DETECTOR STEP, ON TP ONLY, AS THE DETECTOR GIVES THEM
Vtp tp_src 0 PULSE(0.4 {0.4 + step_mv * 1e-3} 50u 100n 100n {50u - 100n} 100u)
Vtn tn_src 0 0.4
Rtp tp_src tp 1k
Rtn tn_src tn 1k

.option method=gear
.tran 1u {run_ms * 1m} 0 2u

.control
save vg_p vg_n xbba.vg_p xbba.vg_n out_p out_n
run

* MEANS OVER THE FIRST AND THE LAST 1 MS
let t_end = time[length(time) - 1]
let t_from = t_end - 1e-3
meas tran vgp_end avg v(xbba.vg_p) from=$&t_from to=$&t_end
meas tran vgn_end avg v(xbba.vg_n) from=$&t_from to=$&t_end
meas tran vgp_begin avg v(xbba.vg_p) from=0 to=1m
meas tran vgn_begin avg v(xbba.vg_n) from=0 to=1m
let cm_shift = ((vgp_end + vgn_end) - (vgp_begin + vgn_begin)) / 2 * 1e3
let dm_shift = ((vgp_end - vgn_end) - (vgp_begin - vgn_begin)) * 1e3
let out_dm = v(out_p) - v(out_n)
meas tran out_high max out_dm from=$&t_from to=$&t_end
meas tran out_low min out_dm from=$&t_from to=$&t_end
let swing = (out_high - out_low) / 2 * 1e3
let t_mid = t_end - 10m
let t_mid_to = t_mid + 1m
meas tran vgp_mid avg v(xbba.vg_p) from=$&t_mid to=$&t_mid_to
meas tran vgn_mid avg v(xbba.vg_n) from=$&t_mid to=$&t_mid_to
let cm_rate = ((vgp_end + vgn_end) - (vgp_mid + vgn_mid)) / 2 * 1e3 / 10
echo "vg_cm_shift_mv = $&cm_shift"
echo "vg_cm_last_mv_per_ms = $&cm_rate"
echo "vg_dm_shift_mv = $&dm_shift"
echo "out_half_swing_mv = $&swing"
.endc
.end
