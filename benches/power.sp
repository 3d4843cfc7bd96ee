power, whole receiver idle with the comparator clocked
.include ../spice/lw_afe.spice
.include rf_link.sp

Vsupply vdd 0 {vdd}
xafe vdd 0 rfp rfn tp tn tmode clk settle cmp_out lw_afe
Vhold hold 0 0
Rsettle hold settle 10k
xlink 0 rfp rfn rf_link

* TESTER PINS AND MODE, HELD
Vtest tester 0 0.4
Rtp tester tp 10k
Rtn tester tn 10k
Vmode mode 0 0
Rmode mode tmode 10k

* CLOCK, 100 KHZ THROUGH 1 KOHM
Vclock clock 0 PULSE(0 {vdd} 5u 2n 2n 4.998u 10u)
Rclock clock clk 1k

.save i(Vsupply)
.tran 20n 100u 0 50n
.meas tran idd avg i(Vsupply) from=40u to=100u
.meas tran total_uw param='-idd*vdd*1e6'
.end
