well_diode, the p-well to deep n-well diode of one pseudo-resistor pair, alone, at its reverse bias

* The anode is held at 0 V and the cathode at the bias, and the point is solved as a DC sweep of
* the supply. An .op of the same diode reported no current in its sources while it carried 0.49 pA.
.param well_area=20 well_perimeter=18 well_v=1.8 out_v=0.48
Vsupply vdd 0 {vdd}
Vmid mid 0 0
Vwell well 0 {well_v - out_v}
XDW mid well sky130_fd_pr__model__parasitic__diode_pw2dn area={well_area} perim={well_perimeter}

.control
dc Vsupply 1 1 1
let bias = v(well) * 1e3
let leak = i(vmid) * 1e12
echo "reverse_bias_mv = $&bias"
echo "leak_pa = $&leak"
.endc
.end
