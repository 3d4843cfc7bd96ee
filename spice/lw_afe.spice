* LUGWAKE RECEIVER, DETECTOR TO COMPARATOR
.subckt lw_afe vdd vss rfp rfn tp tn tmode clk settle cmp_out
xbias vdd vss settle ib_det ib_ota ib_pr vcm vpr rst rst_b por lw_bias
xgate vdd vss vcm vpr ib_pr mid_p mid_n g_p g_n lw_prgate
xdet vdd vss rfp rfn ib_det det_p det_n lw_det
xtmux vdd vss tmode det_p det_n tp tn in_p in_n lw_tmux
xbba vdd vss in_p in_n out_p out_n out_p out_n vcm g_p g_n mid_p mid_n rst rst_b por settle ib_ota lw_bba
xcmp vdd vss out_p out_n clk cmp_out lw_cmp
.ends lw_afe
