Lugwake bias start-up after a supply ramp
.param vdd=1.8
.param ramp_us=1

* SUPPLY
* The dc value serves the reference operating point, the pwl the ramp from 0 V.
Vdd vdd 0 dc {vdd} pwl(0 0 {ramp_us*1u} {vdd})

* DEVICE UNDER TEST
xbias vdd 0 settle ib_det ib_ota ib_pr vcm vpr rst rst_b por lw_bias
Vhold hold 0 0
Rsettle hold settle 10k

* OPERATING POINT GUESS
.nodeset v(xbias.ng)=0.3 v(xbias.pg)={vdd - 0.75} v(xbias.su)={vdd}

* LOADS AS IN THE CHAIN
Vsense_det ib_det det_in 0
XMD det_in det_in 0 0 sky130_fd_pr__nfet_01v8 L=20 W=75 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
Vsense_ota ota_in ib_ota 0
XMO1 ota_in ota_in vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMO2 ota_in ota_in vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMO3 ota_in ota_in vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMO4 ota_in ota_in vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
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

* Gear integration, because trapezoidal ringing shows on the sensed currents.
.option method=gear
* The run ends 15 ms after the ramp, because the power-on reset holds vpr high for up to 10 ms (ss_cold).
.tran 5u {ramp_us*1u + 15m}

.control
set num_threads=1
save v(vdd) v(xbias.nr) v(xbias.su) v(vcm) v(vpr) i(Vsense_det) i(Vsense_ota) i(Vdd)

* STARTED OPERATING POINT
* The nodeset starts Newton near the running core. A core resistor drop under 10 mV
* means the operating point is the zero-current state, so the ratio is forced to 0.
op
let vr_started_mv = v(xbias.nr) * 1e3
let iref_started_ua = i(Vsense_det) * 1e6
echo "vr_started_mv = $&vr_started_mv"
echo "iref_started_ua = $&iref_started_ua"
let vr_started = v(xbias.nr)
if vr_started < 0.01
  let vr_started = 1e30
end
set vr_started = "$&vr_started"

* RAMP FROM 0 V
run
let last = length(time) - 1
let vr_end = v(xbias.nr)[last]
let ratio = vr_end / $vr_started
let iref_ua = i(Vsense_det)[last] * 1e6
let iota_ua = i(Vsense_ota)[last] * 1e6
let vcm_v = v(vcm)[last]
let vpr_v = v(vpr)[last]
let su_v = v(xbias.su)[last]
let idd_ua = -i(Vdd)[last] * 1e6
let vdd_half = v(vdd)[last] / 2
meas tran vdd_half_s when v(vdd)=$&vdd_half
let ramp_seen_us = 2e6 * vdd_half_s
echo "iref_ratio = $&ratio"
echo "iref_ua = $&iref_ua"
echo "iota_ua = $&iota_ua"
echo "vcm_v = $&vcm_v"
echo "vpr_v = $&vpr_v"
echo "startup_gate_v = $&su_v"
echo "idd_ua = $&idd_ua"
echo "ramp_seen_us = $&ramp_seen_us"
.endc
.end
