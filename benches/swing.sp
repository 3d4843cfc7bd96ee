swing, vg's common mode after 50 ms of a Manchester square on the test pins
.include ../spice/lw_afe.spice
.include rf_link.sp

.param step_mv=3.4 run_ms=50
Vsupply vdd 0 {vdd}

* RECEIVER IN TEST MODE, CLOCK HELD LOW, FAST-SETTLE PIN HELD LOW
* With the clock held the comparator makes no decisions, so the fast-settle logic has nothing to count.
xafe vdd 0 rfp rfn tp tn tmode clk settle cmp_out lw_afe
xlink 0 rfp rfn rf_link
Vhigh high 0 {vdd}
Rmode high tmode 10k
Vlow low 0 0
Rclock low clk 1k
Rsettle low settle 10k

* MANCHESTER ZEROS AT THE DETECTOR STEP, ON TP ONLY, AS THE DETECTOR GIVES THEM
* Carrier-on halves run from 50 us + k 100 us for 50 us.
Vtp tp_src 0 PULSE(0.4 {0.4 + step_mv * 1e-3} 50u 100n 100n {50u - 100n} 100u)
Vtn tn_src 0 0.4
Rtp tp_src tp 1k
Rtn tn_src tn 1k

.option method=gear
.tran 1u {run_ms * 1m} 0 2u

.control
save xafe.xbba.vg_p xafe.xbba.vg_n xafe.out_p xafe.out_n
run
let vg_cm = (v(xafe.xbba.vg_p) + v(xafe.xbba.vg_n)) / 2
let vg_dm = v(xafe.xbba.vg_p) - v(xafe.xbba.vg_n)

* REST BEFORE THE SQUARE, THEN THE LAST CARRIER-OFF HALF
let t_end = time[length(time) - 1]
let off_from = t_end - 90u
let off_to = t_end - 60u
meas tran cm_rest avg vg_cm from=10u to=40u
meas tran cm_end avg vg_cm from=$&off_from to=$&off_to
meas tran dm_rest avg vg_dm from=10u to=40u
meas tran dm_end avg vg_dm from=$&off_from to=$&off_to
let drift = (cm_end - cm_rest) * 1e3
let dm_drift = (dm_end - dm_rest) * 1e3

* FALL RATE OVER THE LAST 10 MS, FROM CARRIER-OFF HALVES 10 MS APART
let early_from = off_from - 10m
let early_to = off_to - 10m
meas tran cm_early avg vg_cm from=$&early_from to=$&early_to
let rate = (cm_end - cm_early) * 1e3 / 10

let out_dm = v(xafe.out_p) - v(xafe.out_n)
let swing_from = t_end - 1m
meas tran out_high max out_dm from=$&swing_from to=$&t_end
meas tran out_low min out_dm from=$&swing_from to=$&t_end
let half_swing = (out_high - out_low) / 2 * 1e3
echo "vg_drift_mv = $&drift"
echo "vg_rate_mv_per_ms = $&rate"
echo "vg_dm_drift_mv = $&dm_drift"
echo "out_half_swing_mv = $&half_swing"
.endc
.end
