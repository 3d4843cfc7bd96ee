powerup, amplifier inputs and outputs after a supply ramp from 0 V
.include ../spice/lw_afe.spice
.include rf_link.sp
.param ramp_us=1

* SUPPLY RAMP, THEN 15 MS
Vsupply vdd 0 pwl(0 0 {ramp_us*1u} {vdd})
xafe vdd 0 rfp rfn tp tn tmode clk settle cmp_out lw_afe
Vhold hold 0 0
Rsettle hold settle 10k
xlink 0 rfp rfn rf_link

* TESTER PINS AND MODE HELD, CLOCK HELD LOW
Vtest tester 0 0.4
Rtp tester tp 10k
Rtn tester tn 10k
Vlow low 0 0
Rmode low tmode 10k
Rclock low clk 1k

* The window covers the power-on reset, which opens the tie switches after 4 to 10 ms,
* and about 5 ms of settling after it.
.option method=gear
.tran 1u {ramp_us*1u + 15m} 0 10u uic

.control
set num_threads=1
save v(vdd) v(xafe.por) v(xafe.vcm) v(xafe.out_p) v(xafe.out_n) v(xafe.xbba.vg_p) v(xafe.xbba.vg_n)
run

* RESET RELEASE
* por falls once, when the power-on timer runs out. With no fall found, the vg figures
* get a sentinel, because a reset that never releases also holds vg at out.
let last = length(time) - 1
let vdd_end = v(vdd)[last]
let vdd_half = vdd_end / 2
let por_release_s = -1
meas tran por_release_s when v(xafe.por)=$&vdd_half fall=last
let por_ms = por_release_s * 1e3

* STATE AT THE END
let vg_p_out_mv = (v(xafe.xbba.vg_p)[last] - v(xafe.out_p)[last]) * 1e3
let vg_n_out_mv = (v(xafe.xbba.vg_n)[last] - v(xafe.out_n)[last]) * 1e3
if por_release_s < 0
  let vg_p_out_mv = 1e3
  let vg_n_out_mv = 1e3
end
let out_cm_mv = ((v(xafe.out_p)[last] + v(xafe.out_n)[last]) / 2 - v(xafe.vcm)[last]) * 1e3
echo "vg_out_mv = $&vg_p_out_mv"
echo "vg_out_mv = $&vg_n_out_mv"
echo "out_cm_mv = $&out_cm_mv"
echo "por_ms = $&por_ms"
.endc
.end
