powerup, amplifier inputs and outputs after a supply ramp from 0 V
.include ../spice/lw_bba.spice
.include ../spice/lw_afe.spice
.include rf_link.sp
.param ramp_us=1

* SUPPLY RAMP, THEN 10 MS
Vsupply vdd 0 pwl(0 0 {ramp_us*1u} {vdd})
xafe vdd 0 rfp rfn tp tn tmode clk cmp_out lw_afe
xlink 0 rfp rfn rf_link

* TESTER PINS AND MODE HELD, CLOCK HELD LOW
Vtest tester 0 0.4
Rtp tester tp 10k
Rtn tester tn 10k
Vlow low 0 0
Rmode low tmode 10k
Rclock low clk 1k

.option method=gear
.save v(vdd) v(xafe.vpr) v(xafe.vcm) v(xafe.out_p) v(xafe.out_n) v(xafe.xbba.vg_p) v(xafe.xbba.vg_n) v(xafe.xbba.xota.tail)
.tran 1u {ramp_us*1u + 10m} 0 50u uic

* STATE 10 MS AFTER THE RAMP
.meas tran vg_p_end find v(xafe.xbba.vg_p) at={ramp_us*1u + 10m}
.meas tran vg_n_end find v(xafe.xbba.vg_n) at={ramp_us*1u + 10m}
.meas tran out_p_end find v(xafe.out_p) at={ramp_us*1u + 10m}
.meas tran out_n_end find v(xafe.out_n) at={ramp_us*1u + 10m}
.meas tran vcm_end find v(xafe.vcm) at={ramp_us*1u + 10m}
.meas tran tail_end find v(xafe.xbba.xota.tail) at={ramp_us*1u + 10m}
.meas tran vg_out_mv param='(vg_p_end - out_p_end) * 1e3'
.meas tran vg_out_mv param='(vg_n_end - out_n_end) * 1e3'
.meas tran out_cm_mv param='((out_p_end + out_n_end) / 2 - vcm_end) * 1e3'
.meas tran tail_vsd_v param='vdd - tail_end'
.end
