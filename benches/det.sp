Lugwake detector step at 10, 12 and 20 mV carrier
.param vdd=1.8

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
xbias vdd 0 settle ib_det ib_ota ib_pr vcm vpr rst rst_b por lw_bias
Vhold hold 0 0
Rsettle hold settle 10k
XMO1 ib_ota ib_ota vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMO2 ib_ota ib_ota vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMO3 ib_ota ib_ota vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMO4 ib_ota ib_ota vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XCVCM vcm 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XPR1 vcm vpr vcm vcm sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XPR2 vcm vpr vcm vcm sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XPR3 vcm vpr vcm vcm sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XPR4 vcm vpr vcm vcm sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0

* DEVICE UNDER TEST
xdet vdd 0 rfp rfn ib_det det_p det_n lw_det

* 10 PF LOADS, STAND-IN FOR LW_TMUX AND CIN
XLP1 det_p 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=27.3 MF=1
XLP2 det_p 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=27.3 MF=1
XLP3 det_p 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=27.3 MF=1
XLP4 det_p 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=27.3 MF=1
XLP5 det_p 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=27.3 MF=1
XLP6 det_p 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=27.3 MF=1
XLN1 det_n 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=27.3 MF=1
XLN2 det_n 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=27.3 MF=1
XLN3 det_n 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=27.3 MF=1
XLN4 det_n 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=27.3 MF=1
XLN5 det_n 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=27.3 MF=1
XLN6 det_n 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=27.3 MF=1

* RF LINK AND GENERATOR
* Each window's amplitude is a dc source, set after the .ac so that the carrier
* v(rfp) - v(rfn) comes out at its target. Vac carries the .ac excitation alone.
.include rf_link.sp
xlink gen rfp rfn rf_link
.param f_rf=13.56meg
Va10 a10 0 dc 0
Va12 a12 0 dc 0
Va20 a20 0 dc 0
Ve10 e10 0 pwl(5u 0 5.5u 1 35u 1 35.5u 0)
Ve12 e12 0 pwl(35u 0 35.5u 1 65u 1 65.5u 0)
Ve20 e20 0 pwl(65u 0 65.5u 1 95u 1)
Bgen g0 0 V = (v(a10) * v(e10) + v(a12) * v(e12) + v(a20) * v(e20)) * sin(2 * pi * f_rf * time)
Vac gen g0 dc 0 ac 1

.control
set num_threads=1
save v(rfp) v(rfn) v(det_p) v(det_n)

* CALIBRATION
ac lin 1 13.56meg 13.56meg
let gain = abs(v(rfp) - v(rfn))
print gain
let amp10 = 0.010 / gain
let amp12 = 0.012 / gain
let amp20 = 0.020 / gain
alter @Va10[dc] = amp10
alter @Va12[dc] = amp12
alter @Va20[dc] = amp20

* TRANSIENT, CARRIER OFF THEN 10, 12 AND 20 MV
* Each window is about six detector time constants, and the last 4 us are averaged.
tran 3.5n 95u 0 3.5n

let ddet = v(det_p) - v(det_n)
let rfd = v(rfp) - v(rfn)

* The sentinels stand for a failed measure, which would keep an older value.
let det_off = 1e30
let det_10 = -1e30
let det_12 = -1e30
let det_20 = -1e30
meas tran det_off avg ddet from=1u to=5u
meas tran det_p_off_v avg v(det_p) from=1u to=5u
meas tran det_n_off_v avg v(det_n) from=1u to=5u
meas tran det_10 avg ddet from=31u to=35u
meas tran det_12 avg ddet from=61u to=65u
meas tran det_20 avg ddet from=91u to=95u
meas tran carrier_hi_10 max rfd from=31u to=35u
meas tran carrier_lo_10 min rfd from=31u to=35u
meas tran carrier_hi_12 max rfd from=61u to=65u
meas tran carrier_lo_12 min rfd from=61u to=65u
meas tran carrier_hi_20 max rfd from=91u to=95u
meas tran carrier_lo_20 min rfd from=91u to=95u
meas tran rfp_hi max v(rfp) from=31u to=35u
meas tran rfp_lo min v(rfp) from=31u to=35u
meas tran rfn_hi max v(rfn) from=31u to=35u
meas tran rfn_lo min v(rfn) from=31u to=35u

let step_10_mv = (det_10 - det_off) * 1e3
let step_12_mv = (det_12 - det_off) * 1e3
let step_20_mv = (det_20 - det_off) * 1e3
let carrier_10_mv = (carrier_hi_10 - carrier_lo_10) * 500
let carrier_12_mv = (carrier_hi_12 - carrier_lo_12) * 500
let carrier_20_mv = (carrier_hi_20 - carrier_lo_20) * 500
let rfp_carrier_mv = (rfp_hi - rfp_lo) * 500
let rfn_carrier_mv = (rfn_hi - rfn_lo) * 500
let rfn_ratio_pct = 100 * rfn_carrier_mv / rfp_carrier_mv
echo "step_10_mv = $&step_10_mv"
echo "step_12_mv = $&step_12_mv"
echo "step_20_mv = $&step_20_mv"
echo "carrier_10_mv = $&carrier_10_mv"
echo "carrier_12_mv = $&carrier_12_mv"
echo "carrier_20_mv = $&carrier_20_mv"
echo "rfp_carrier_mv = $&rfp_carrier_mv"
echo "rfn_carrier_mv = $&rfn_carrier_mv"
echo "rfn_ratio_pct = $&rfn_ratio_pct"
.endc
.end
