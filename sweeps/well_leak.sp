well_leak, one pseudo-resistor pair with its p-well to deep n-well diode, settled by a transient

* The operating point of this node is not trusted: at picoamps a converged .op leaves KCL errors
* of the same size, and with the diode it lands on nonphysical states. vpr and the output level
* and vcm come from the corner's bba_ac operating point, and vg's 10 pF settles through the pair.
.param well_area=20 well_perimeter=18 well_v=1.8 vpr_v=0.6 out_v=0.48
Vsupply vdd 0 {vdd}
Vpr vpr 0 {vpr_v}
Vout out 0 {out_v}

* PAIR AS IN LW_BBAFB
XMRG vg vpr mid mid sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRO out vpr mid mid sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cvg vg 0 10p

* DEEP N-WELL ON VDD OR ON VCM
Vwell well 0 {well_v}
Vleak well well_diode 0
XDW mid well_diode sky130_fd_pr__model__parasitic__diode_pw2dn area={well_area} perim={well_perimeter}

.ic v(vg)={out_v} v(mid)={out_v}
.option method=gear
.tran 1m 4 0 10m uic

.control
run
let last = length(time) - 1
let shift = (v(vg)[last] - v(out)[last]) * 1e3
let drift = (v(vg)[last] - v(vg)[last - 100]) * 1e3
let leak = -i(vleak)[last] * 1e12
echo "vg_out_mv = $&shift"
echo "last_second_mv = $&drift"
echo "leak_pa = $&leak"
.endc
.end
