* res_xhigh_po as one plain resistor of the kit's small-signal value, so that .noise sees its
* thermal noise. The kit's body is a voltage-dependent resistor, which ngspice leaves silent.
.subckt res_xhigh_plain r0 r1 sub w=1 l=1
.param leff = {l - 0.0592}
.param weff = {w - 0.056 + 2 * sw_polycd}
.param rhead = {sw_poly_head_res * 188.2 / (weff - 0.0672 * max(0.69 - w, 0) + 1.41)}
.param rbody = {sw_sky130_fd_pr__res_xhigh_po_rs * leff / (weff - 0.0672 * max(0.69 - w, 0))}
R1 r0 r1 {rbody + 2 * rhead}
.ends res_xhigh_plain
