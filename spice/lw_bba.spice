* LUGWAKE BASEBAND AMPLIFIER, DRAWN AS ONE CELL
* The OTA outputs (out_p/out_n) and the fed-back side (fb_p/fb_n: Cf, pseudo-resistors and
* CMFB sense) are separate ports. lw_afe ties them, and bba_loop breaks both loops between them.
* Each pseudo-resistor pair brings out its gate (g_p/g_n) and its middle node (mid_p/mid_n).
* While por and rst are high, the tie switches join each vg to its own fb node. While eq is
* high, vg_p is joined to vg_n (with rst) and fb_p to fb_n.
.subckt lw_bba vdd vss in_p in_n out_p out_n fb_p fb_n vcm g_p g_n mid_p mid_n rst rst_b por eq ib_ota
xfb vdd vss in_p in_n vg_p vg_n fb_p fb_n g_p g_n mid_p mid_n vcm rst rst_b por eq lw_bbafb
xota vdd vss vg_p vg_n out_p out_n fb_p fb_n vcm ib_ota lw_ota
.ends lw_bba
