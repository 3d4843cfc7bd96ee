* LUGWAKE BASEBAND AMPLIFIER, DRAWN AS ONE CELL
* The OTA outputs (out_p/out_n) and the fed-back side (fb_p/fb_n: Cf, pseudo-resistors and
* CMFB sense) are separate ports. lw_afe ties them, and bba_loop breaks both loops between them.
.subckt lw_bba vdd vss in_p in_n out_p out_n fb_p fb_n vcm vpr ib_ota
xfb vdd vss in_p in_n vg_p vg_n fb_p fb_n vpr lw_bbafb
xota vdd vss vg_p vg_n out_p out_n fb_p fb_n vcm ib_ota lw_ota
.ends lw_bba
