bba_loop, DM and CM loop gain of the amplifier by double injection at the OTA outputs

Vsupply vdd 0 {vdd}

* BIAS AND INPUT PATH
xbias vdd 0 settle ib_det ib_ota ib_pr vcm vpr rst rst_b por lw_bias
xgate vdd 0 vcm vpr ib_pr mid_p mid_n g_p g_n lw_prgate
Vhold hold 0 0
Rsettle hold settle 10k
Xdiode ib_det ib_det 0 0 sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1
xtmux vdd 0 mode_high tester tester tester tester in_p in_n lw_tmux
Vtester tester_src 0 0.4
Rtester tester_src tester 10k
Vhigh high 0 {vdd}
Rhigh high mode_high 10k
Vlow low 0 0
Rclock low clock_low 1k

* AMPLIFIER WITH THE PROBE BETWEEN OTA OUTPUTS (ox) AND THE FED-BACK SIDE (out)
* The CMFB senses the fed-back side, so one probe pair breaks the DM and the CM loop alike.
xbba vdd 0 in_p in_n ox_p ox_n out_p out_n vcm g_p g_n mid_p mid_n rst rst_b por settle ib_ota lw_bba
Vinj_p out_p ox_p dc 0 ac 0
Vinj_n out_n ox_n dc 0 ac 0
Iinj_p 0 ox_p dc 0 ac 0
Iinj_n 0 ox_n dc 0 ac 0
xcmp vdd 0 out_p out_n clock_low cmp_out lw_cmp

.control
save ox_p ox_n out_p out_n vinj_p#branch vinj_n#branch

* DM, VOLTAGE THEN CURRENT
alter @vinj_p[acmag] = 1
alter @vinj_n[acmag] = 1
alter @vinj_n[acphase] = 180
ac dec 40 10 100meg
let vx = (v(ox_p) - v(ox_n)) / 2
let vy = (v(out_p) - v(out_n)) / 2
wrdata loop_dm_v.txt vx vy
alter @vinj_p[acmag] = 0
alter @vinj_n[acmag] = 0
alter @iinj_p[acmag] = 1
alter @iinj_n[acmag] = 1
alter @iinj_n[acphase] = 180
ac dec 40 10 100meg
let iy = (i(vinj_n) - i(vinj_p)) / 2
wrdata loop_dm_i.txt iy

* CM, VOLTAGE THEN CURRENT
alter @iinj_p[acmag] = 0
alter @iinj_n[acmag] = 0
alter @vinj_p[acmag] = 1
alter @vinj_n[acmag] = 1
alter @vinj_n[acphase] = 0
ac dec 40 10 100meg
let vx = (v(ox_p) + v(ox_n)) / 2
let vy = (v(out_p) + v(out_n)) / 2
wrdata loop_cm_v.txt vx vy
alter @vinj_p[acmag] = 0
alter @vinj_n[acmag] = 0
alter @iinj_p[acmag] = 1
alter @iinj_n[acmag] = 1
alter @iinj_n[acphase] = 0
ac dec 40 10 100meg
let iy = -(i(vinj_p) + i(vinj_n)) / 2
wrdata loop_cm_i.txt iy
.endc
.end
