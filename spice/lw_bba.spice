* The CMFB senses the outputs through cms_p/cms_n, tied to out_p/out_n only at this level so
* that the loop bench can break both loops at the OTA outputs.
.subckt lw_bba vdd vss in_p in_n out_p out_n vcm vpr ib_ota
xfb vdd vss in_p in_n vg_p vg_n out_p out_n vpr lw_bbafb
xota vdd vss vg_p vg_n out_p out_n out_p out_n vcm ib_ota lw_ota
.ends lw_bba
