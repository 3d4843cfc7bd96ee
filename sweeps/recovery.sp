recovery, a weak wake frame through the test path after 50 ms of strong Manchester zeros

.param strong_mv=214
.param weak_mv=0.61
.param strong_ms=50
.param tmax_us=5
.param lead=10u
.param t1={lead + strong_ms * 1m}
.csparam lead = {lead}
.csparam t1 = {t1}
.csparam stop = {t1 + 610u}
.csparam tmax = {tmax_us * 1u}
.option method=gear

Vsupply vdd 0 {vdd}

* BIAS, TEST PATH, AMPLIFIER AND COMPARATOR
xbias vdd 0 settle ib_det ib_ota ib_pr vcm vpr rst rst_b por lw_bias
xgate vdd 0 vcm vpr ib_pr mid_p mid_n g_p g_n lw_prgate
Vhold hold 0 0
Rsettle hold settle 10k
Xdiode ib_det ib_det 0 0 sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1
xtmux vdd 0 mode_high det det tp tn in_p in_n lw_tmux
xbba vdd 0 in_p in_n out_p out_n out_p out_n vcm g_p g_n mid_p mid_n rst rst_b por settle ib_ota lw_bba
xcmp vdd 0 out_p out_n clk cmp_out lw_cmp

* TESTER PINS
* Both squares sit on the tester level, so the change from the strong to the weak input
* leaves the mean on Cin unchanged and only the amplifier's own recovery is seen.
Vsquare square 0 pulse(-1 1 {lead + 50u - 10n} 20n 20n 49.98u 100u)
Vwindow window 0 pwl(0 0 {lead - 10n} 0 {lead + 10n} 1 {lead + strong_ms * 1m - 10n} 1 {lead + strong_ms * 1m + 10n} 0)
Vframe frame 0 pwl(0 0 {t1} 0 {t1 + 0u + 20n} -1 {t1 + 50u} -1 {t1 + 50u + 20n} 1 {t1 + 100u} 1
+ {t1 + 100u + 20n} -1 {t1 + 150u} -1 {t1 + 150u + 20n} 1 {t1 + 250u} 1 {t1 + 250u + 20n} -1
+ {t1 + 350u} -1 {t1 + 350u + 20n} 1 {t1 + 450u} 1 {t1 + 450u + 20n} -1 {t1 + 500u} -1
+ {t1 + 500u + 20n} 1 {t1 + 550u} 1 {t1 + 550u + 20n} -1 {t1 + 600u} -1 {t1 + 600u + 20n} 0)
Btp tp_source 0 V = 0.4 + ({strong_mv} * v(square) * v(window) + {weak_mv} * v(frame)) / 4000
Btn tn_source 0 V = 0.4 - ({strong_mv} * v(square) * v(window) + {weak_mv} * v(frame)) / 4000
Rtp tp_source tp 10k
Rtn tn_source tn 10k
Vdet det 0 0.4
Vhigh high 0 {vdd}
Rhigh high mode_high 10k

* CLOCK FROM THE FRAME ON
* The first rising edge comes 5 us into the frame, so each half-bit holds five decisions.
* The strong input runs at the coarse maximum step. From just before the frame the pace
* source's breakpoints hold the step to 0.2 us, and the guide's to 0.1 ns for 20 ns after
* each edge, where the latch regenerates.
Vclock clock 0 pulse(0 {vdd} {t1 + 5u} 2n 2n 4.998u 10u)
Rclock clock clk 1k
Vpace pace 0 pwl(0 0 0.2u 0) td={t1 - 20u} r=0
Vguide guide 0 pwl(0.0n 0 0.1n 0 0.2n 0 0.3n 0 0.4n 0 0.5n 0 0.6n 0 0.7n 0 0.8n 0 0.9n 0 1.0n 0
+ 1.1n 0 1.2n 0 1.3n 0 1.4n 0 1.5n 0 1.6n 0 1.7n 0 1.8n 0 1.9n 0 2.0n 0 2.1n 0 2.2n 0 2.3n 0 2.4n 0
+ 2.5n 0 2.6n 0 2.7n 0 2.8n 0 2.9n 0 3.0n 0 3.1n 0 3.2n 0 3.3n 0 3.4n 0 3.5n 0 3.6n 0 3.7n 0 3.8n 0
+ 3.9n 0 4.0n 0 4.1n 0 4.2n 0 4.3n 0 4.4n 0 4.5n 0 4.6n 0 4.7n 0 4.8n 0 4.9n 0 5.0n 0 5.1n 0 5.2n 0
+ 5.3n 0 5.4n 0 5.5n 0 5.6n 0 5.7n 0 5.8n 0 5.9n 0 6.0n 0 6.1n 0 6.2n 0 6.3n 0 6.4n 0 6.5n 0 6.6n 0
+ 6.7n 0 6.8n 0 6.9n 0 7.0n 0 7.1n 0 7.2n 0 7.3n 0 7.4n 0 7.5n 0 7.6n 0 7.7n 0 7.8n 0 7.9n 0 8.0n 0
+ 8.2n 0 8.4n 0 8.6n 0 8.8n 0 9.0n 0 9.2n 0 9.4n 0 9.6n 0 9.8n 0 10.0n 0 10.2n 0 10.4n 0 10.6n 0
+ 10.8n 0 11.0n 0 11.2n 0 11.4n 0 11.6n 0 11.8n 0 12.0n 0 12.2n 0 12.4n 0 12.6n 0 12.8n 0 13.0n 0
+ 13.2n 0 13.4n 0 13.6n 0 13.8n 0 14.0n 0 14.2n 0 14.4n 0 14.6n 0 14.8n 0 15.0n 0 15.2n 0 15.4n 0
+ 15.6n 0 15.8n 0 16.0n 0 16.2n 0 16.4n 0 16.6n 0 16.8n 0 17.0n 0 17.2n 0 17.4n 0 17.6n 0 17.8n 0
+ 18.0n 0 18.2n 0 18.4n 0 18.6n 0 18.8n 0 19.0n 0 19.2n 0 19.4n 0 19.6n 0 19.8n 0 20.0n 0 10u 0) td={t1 + 5u} r=0

.control
save v(clk) v(cmp_out) v(xbba.vg_p) v(xbba.vg_n)
tran 1u $&stop 0 $&tmax
let vg_cm = (v(xbba.vg_p) + v(xbba.vg_n)) / 2

* VG COMMON MODE, AT REST, AFTER THE STRONG INPUT AND AFTER THE FRAME
let rest = 1e30
let strong = -1e30
let after = -1e30
let strong_from = t1 - 100e-6
let after_from = stop - 110e-6
let after_to = stop - 10e-6
meas tran rest avg vg_cm from=0 to=$&lead
meas tran strong avg vg_cm from=$&strong_from to=$&t1
meas tran after avg vg_cm from=$&after_from to=$&after_to
let vg_cm_rest_v = rest
let vg_cm_strong_mv = (strong - rest) * 1e3
let vg_cm_shift_mv = (after - rest) * 1e3
echo "vg_cm_rest_v = $&vg_cm_rest_v"
echo "vg_cm_strong_mv = $&vg_cm_strong_mv"
echo "vg_cm_shift_mv = $&vg_cm_shift_mv"
wrdata recovery.txt v(clk) v(cmp_out)
.endc
.end
