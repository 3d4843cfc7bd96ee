brownout, amplifier inputs against outputs after a supply dip and its recovery
.include ../spice/lw_afe.spice
.include ../benches/rf_link.sp
.param dip_v=0.5 fall_ms=0.001 hold_ms=1

* SUPPLY: UP AT 1 US, DIP AT 15 MS, BACK AFTER THE HOLD, THEN 15 MS
Vsupply vdd 0 PWL(0 0 1u {vdd} 15m {vdd} {15m + fall_ms * 1m} {dip_v}
+ {15m + fall_ms * 1m + hold_ms * 1m} {dip_v} {15m + fall_ms * 1m + hold_ms * 1m + 1u} {vdd})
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

.option method=gear
.tran 1u {30m + fall_ms * 1m + hold_ms * 1m} 0 50u uic

.control
save v(vdd) v(xafe.por) v(xafe.out_p) v(xafe.out_n) v(xafe.xbba.vg_p) v(xafe.xbba.vg_n)
run
let last = length(time) - 1
let vdd_end = v(vdd)[last]
let vdd_half = vdd_end / 2

* RESETS AFTER THE DIP: VPR PULLED UP AGAIN, THEN RELEASED
let restarts = 0
let release_s = -1
meas tran release_s when v(xafe.por)=$&vdd_half fall=last
let rises = 0
meas tran rises when v(xafe.por)=$&vdd_half rise=2
if rises > 15m
  let restarts = 1
end
let release_ms = release_s * 1e3
let vg_p_out_mv = (v(xafe.xbba.vg_p)[last] - v(xafe.out_p)[last]) * 1e3
let vg_n_out_mv = (v(xafe.xbba.vg_n)[last] - v(xafe.out_n)[last]) * 1e3
echo "por_restarted = $&restarts"
echo "last_release_ms = $&release_ms"
echo "vg_out_mv = $&vg_p_out_mv"
echo "vg_out_mv = $&vg_n_out_mv"
.endc
.end
