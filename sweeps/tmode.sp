tmode, test-mode entry and exit with the tester's pins at the stated level, carrier off
.include ../spice/lw_afe.spice
.include ../benches/rf_link.sp

.param pin_level=0.4
Vsupply vdd 0 {vdd}
xafe vdd 0 rfp rfn tp tn tmode clk settle cmp_out lw_afe
Vhold hold 0 0
Rsettle hold settle 10k
xlink 0 rfp rfn rf_link

* TESTER PINS AT THE STATED LEVEL, TMODE HIGH FROM ENTRY TO EXIT, CLOCK HELD LOW
Vtest tester 0 {pin_level}
Rtp tester tp 1k
Rtn tester tn 1k
Vmode mode 0 PWL(0 0 1m 0 1.0001m {vdd} 11m {vdd} 11.0001m 0)
Rmode mode tmode 10k
Vlow low 0 0
Rclock low clk 1k

.option method=gear
.tran 1u 21m 0 5u

.control
save v(xafe.out_p) v(xafe.out_n) v(xafe.det_p) v(xafe.det_n) v(tp) v(xafe.xbba.vg_p) v(xafe.xbba.vg_n)
run
let dm = (v(xafe.out_p) - v(xafe.out_n)) * 1e3
let level = (v(xafe.det_p)[0] + v(xafe.det_n)[0]) / 2
echo "det_level_v = $&level"

* VG COMMON MODE: STEP AT ENTRY AND WHAT IS LEFT BEFORE EXIT
let vg_cm = (v(xafe.xbba.vg_p) + v(xafe.xbba.vg_n)) / 2 * 1e3
meas tran cm_rest avg vg_cm from=0.5m to=1m
meas tran cm_entry max vg_cm from=1m to=1.2m
meas tran cm_entry_low min vg_cm from=1m to=1.2m
meas tran cm_late avg vg_cm from=10.5m to=11m
let cm_step = cm_entry - cm_rest
if abs(cm_entry_low - cm_rest) > abs(cm_step)
  let cm_step = cm_entry_low - cm_rest
end
let cm_left = cm_late - cm_rest
echo "vg_cm_step_mv = $&cm_step"
echo "vg_cm_left_mv = $&cm_left"

* SETTLED VALUES JUST BEFORE EXIT AND AT THE END
* Entry at 1 ms, exit at 11 ms, end at 21 ms.
meas tran dm_in avg dm from=10.5m to=11m
meas tran dm_out avg dm from=20.5m to=21m
echo "dm_before_exit_mv = $&dm_in"
echo "dm_end_mv = $&dm_out"

* RECOVERY: LAST TIME THE OUTPUT IS MORE THAN 5 MV FROM ITS SETTLED VALUE
* An output that never leaves the 5 mV band has recovered at once.
let off_in = abs(dm - dm_in)
let off_out = abs(dm - dm_out)
meas tran entry_peak max off_in from=1m to=11m
meas tran exit_peak max off_out from=11m to=21m
echo "entry_peak_mv = $&entry_peak"
echo "exit_peak_mv = $&exit_peak"
let entry_ms = 0
let exit_ms = 0
if entry_peak > 5
  meas tran entry_recovery when off_in=5 fall=last from=1m to=11m
  let entry_ms = (entry_recovery - 1m) * 1e3
end
if exit_peak > 5
  meas tran exit_recovery when off_out=5 fall=last from=11m to=21m
  let exit_ms = (exit_recovery - 11m) * 1e3
end
echo "entry_recovery_ms = $&entry_ms"
echo "exit_recovery_ms = $&exit_ms"
.endc
.end
