* LUGWAKE RECEIVER, DETECTOR TO COMPARATOR
.subckt lw_afe vdd vss rfp rfn tp tn tmode clk cmp_out
xbias vdd vss ib_det ib_ota vcm vpr lw_bias
xdet vdd vss rfp rfn ib_det det_p det_n lw_det
xtmux vdd vss tmode det_p det_n tp tn in_p in_n lw_tmux
xbba vdd vss in_p in_n out_p out_n out_p out_n vcm vpr ib_ota lw_bba
xcmp vdd vss out_p out_n clk cmp_out lw_cmp
.ends lw_afe
