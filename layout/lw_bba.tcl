drc off
snap internal
cellname rename (UNNAMED) lw_bba
load lw_bba

# DRAWING HELPERS
# Coordinates are in um, rounded to the 5 nm grid.
proc q {v} { return [expr {round($v*200.0)/200.0}] }
proc r {layer x1 y1 x2 y2} {
    box values [q [expr {min($x1,$x2)}]]um [q [expr {min($y1,$y2)}]]um [q [expr {max($x1,$x2)}]]um [q [expr {max($y1,$y2)}]]um
    paint $layer
}
proc rc {layer x y w h} { r $layer [expr {$x-$w/2.0}] [expr {$y-$h/2.0}] [expr {$x+$w/2.0}] [expr {$y+$h/2.0}] }
proc hw {layer y x1 x2 {w 0.3}} { r $layer [expr {min($x1,$x2)-$w/2.0}] [expr {$y-$w/2.0}] [expr {max($x1,$x2)+$w/2.0}] [expr {$y+$w/2.0}] }
proc vw {layer x y1 y2 {w 0.3}} { r $layer [expr {$x-$w/2.0}] [expr {min($y1,$y2)-$w/2.0}] [expr {$x+$w/2.0}] [expr {max($y1,$y2)+$w/2.0}] }

proc via {x y lo hi} {
    for {set m $lo} {$m < $hi} {incr m} {
        switch $m {
            1 { rc m1 $x $y 0.32 0.32; rc m2 $x $y 0.32 0.32; rc via1 $x $y 0.26 0.26 }
            2 { rc m2 $x $y 0.37 0.37; rc m3 $x $y 0.5 0.5; rc via2 $x $y 0.28 0.28 }
            3 { rc m3 $x $y 0.5 0.5; rc m4 $x $y 0.5 0.5; rc via3 $x $y 0.32 0.32 }
            4 { rc m4 $x $y 1.18 1.18; rc m5 $x $y 1.6 1.6; rc via4 $x $y 1.18 1.18 }
        }
    }
}

proc vcol1 {x y h} { rc via1 $x $y 0.26 $h; rc m1 $x $y 0.32 [expr {$h+0.06}]; rc m2 $x $y 0.32 $h }

proc pin {name layer x y} {
    box values [q [expr {$x-0.1}]]um [q [expr {$y-0.1}]]um [q [expr {$x+0.1}]]um [q [expr {$y+0.1}]]um
    label $name c $layer
    port make
}

# Transistor row with vertical gates. heads holds {side distance} for every finger, or
# one pair for all: side t or b puts the gate contact that far from the diffusion, - none.
# Sets strip (source and drain centres) and gate (gate centres).
proc fet {kind x0 y0 w l nf {heads {t 0.32}}} {
    global strip gate
    set pitch [expr {$l + 0.29}]
    r ${kind}diff $x0 $y0 [expr {$x0 + $nf*$pitch + 0.29}] [expr {$y0 + $w}]
    set strip {}
    set ym [expr {$y0 + $w/2.0}]
    set hm [expr {max($w, 0.4)}]
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$x0 + 0.145 + $i*$pitch}]
        lappend strip $x
        r li [expr {$x-0.085}] [expr {$y0-0.02}] [expr {$x+0.085}] [expr {$y0+$w+0.02}]
        r ${kind}dc [expr {$x-0.085}] [expr {$y0+0.06}] [expr {$x+0.085}] [expr {$y0+$w-0.06}]
        r mcon [expr {$x-0.085}] [expr {$y0+0.06}] [expr {$x+0.085}] [expr {$y0+$w-0.06}]
        rc m1 $x $ym 0.23 $hm
    }
    set gate {}
    for {set i 0} {$i < $nf} {incr i} {
        set g [expr {$x0 + 0.29 + $i*$pitch}]
        lappend gate [expr {$g + $l/2.0}]
        set head [expr {[llength $heads] == 2 && [llength [lindex $heads 0]] == 1 ? $heads : [lindex $heads $i]}]
        lassign $head side d
        set lo [expr {$y0 - 0.13}]
        set hi [expr {$y0 + $w + 0.13}]
        if {$side eq "t"} {
            set yc [expr {$y0 + $w + $d}]
            set hi [expr {$yc + 0.165}]
        } elseif {$side eq "b"} {
            set yc [expr {$y0 - $d}]
            set lo [expr {$yc - 0.165}]
        }
        r poly $g $lo [expr {$g+$l}] $hi
        if {$side ne "-"} {
            r pc [expr {$g+0.08}] [expr {$yc-0.085}] [expr {$g+$l-0.08}] [expr {$yc+0.085}]
            r li $g [expr {$yc-0.085}] [expr {$g+$l}] [expr {$yc+0.085}]
            r mcon [expr {$g+0.08}] [expr {$yc-0.085}] [expr {$g+$l-0.08}] [expr {$yc+0.085}]
            r m1 [expr {$g+0.02}] [expr {$yc-0.115}] [expr {$g+$l-0.02}] [expr {$yc+0.115}]
        }
    }
}

# Tap strip and ring of taps (kind n or p), drawn on the outer box
proc tap {kind x1 y1 x2 y2} {
    r ${kind}sd $x1 $y1 $x2 $y2
    r ${kind}sc [expr {$x1+0.12}] [expr {$y1+0.12}] [expr {$x2-0.12}] [expr {$y2-0.12}]
    r li [expr {$x1+0.04}] [expr {$y1+0.04}] [expr {$x2-0.04}] [expr {$y2-0.04}]
    r mcon [expr {$x1+0.12}] [expr {$y1+0.12}] [expr {$x2-0.12}] [expr {$y2-0.12}]
    r m1 [expr {$x1+0.06}] [expr {$y1+0.06}] [expr {$x2-0.06}] [expr {$y2-0.06}]
}
proc ring {kind x1 y1 x2 y2} {
    set t 0.41
    tap $kind $x1 $y1 $x2 [expr {$y1+$t}]
    tap $kind $x1 [expr {$y2-$t}] $x2 $y2
    tap $kind $x1 $y1 [expr {$x1+$t}] $y2
    tap $kind [expr {$x2-$t}] $y1 $x2 $y2
}

# MIM unit, 7 um a side, centred; the bottom plate is drawn by its row
proc mim {x y} {
    rc mimcap $x $y 7 7
    rc mimcc $x $y 6.6 6.6
    rc m4 $x $y 6.61 6.61
}

# CAPACITOR ARRAY
# 20 columns by 11 rows at a 9 um pitch, and a ring of dummy units. Rows of Cin_P (top
# plate vg_n, bottom in_p) and Cin_N (vg_p, in_n) are ordered so that both sets centre
# on the middle row, which holds Cf_P and Cf_N beside the centre line and dummies.
set pitch 9.0
set ymid 57.7
proc colx {c} { return [expr {($c - 9.5) * $::pitch}] }
proc rowy {k} { return [expr {$::ymid + $k * $::pitch}] }
array set rowtype {5 P 4 N 3 N 2 P 1 N 0 C -1 P -2 P -3 N -4 P -5 N}
set xin 92.9
set xring 98.5
set xfb 18.0

foreach k {5 4 3 2 1 -1 -2 -3 -4 -5} {
    set y [rowy $k]
    for {set c 0} {$c < 20} {incr c} {
        mim [colx $c] $y
        rc m3 [colx $c] $y 7.4 7.4
    }
    # Narrow spines join the plates of a row, so that every Cin unit carries the same
    # plate overlap as the lone Cf unit (Magic adds it on top of the MIM device).
    r m3 [colx 0] [expr {$y-0.5}] [colx 19] [expr {$y+0.5}]
    r m4 [colx 0] [expr {$y-0.5}] [colx 19] [expr {$y+0.5}]
    # Cin_P rows reach the in_p comb on the left, Cin_N rows the in_n comb on the right
    set side [expr {$rowtype($k) eq "P" ? -1 : 1}]
    r m3 [expr {$side*([colx 19]+3.7)}] [expr {$y-3.7}] [expr {$side*($xin+0.5)}] [expr {$y+3.7}]
    r via2 [expr {$side*$xin-0.14}] [expr {$y-3}] [expr {$side*$xin+0.14}] [expr {$y+3}]
}
vw m2 [expr {-$xin}] [rowy 5] -1.5 1.0
vw m2 $xin [rowy 4] -1.5 1.0

# Middle row: Cf_P and Cf_N in columns 9 and 10, dummies on vss elsewhere
set y0 [rowy 0]
for {set c 0} {$c < 20} {incr c} { mim [colx $c] $y0 }
foreach side {-1 1} {
    r m3 [expr {$side*($xring-3.7)}] [expr {$y0-3.7}] [expr {$side*([colx 11]-3.7)}] [expr {$y0+3.7}]
    r m4 [expr {$side*($xring-3.305)}] [expr {$y0-3.305}] [expr {$side*([colx 11]-3.305)}] [expr {$y0+3.305}]
    # Cf plates: the bottom plate steps out beside the unit to reach M2
    r m3 [expr {$side*0.8}] [expr {$y0-3.7}] [expr {$side*8.45}] [expr {$y0+3.7}]
    r via2 [expr {$side*8.1}] [expr {$y0-3}] [expr {$side*8.38}] [expr {$y0+3}]
    r m2 [expr {$side*7.8}] [expr {$y0-3.2}] [expr {$side*8.6}] [expr {$y0+3.2}]
    # fb runs under the vss plates of the dummies, then down under the plates of column 8
    # (or 11), where no vg metal faces it
    set xcol [expr {$side*[colx 11]}]
    hw m2 [expr {$y0-2.5}] [expr {$side*8.2}] $xcol 0.6
    vw m2 $xcol [expr {$y0-2.5}] 0.5 0.6
    hw m2 0.5 $xcol [expr {$side*$xfb}] 0.6
    vw m2 [expr {$side*$xfb}] 0.5 -4.68 0.6
}

# Ring of dummy units on vss, both plates
for {set k -6} {$k <= 6} {incr k} {
    mim [expr {-$xring}] [rowy $k]
    mim $xring [rowy $k]
}
for {set c 0} {$c < 20} {incr c} {
    mim [colx $c] [rowy 6]
    mim [colx $c] [rowy -6]
}
set xo [expr {$xring + 3.7}]
foreach k {6 -6} {
    set y [rowy $k]
    r m3 [expr {-$xo}] [expr {$y-3.7}] $xo [expr {$y+3.7}]
    r m4 [expr {-$xo+0.395}] [expr {$y-3.305}] [expr {$xo-0.395}] [expr {$y+3.305}]
}
foreach side {-1 1} {
    r m3 [expr {$side*$xo}] [expr {[rowy -6]-3.7}] [expr {$side*($xring-3.7)}] [expr {[rowy 6]+3.7}]
    r m4 [expr {$side*($xo-0.395)}] [expr {[rowy -6]-3.305}] [expr {$side*($xring-3.305)}] [expr {[rowy 6]+3.305}]
    for {set k -6} {$k < 6} {incr k} { via [expr {$side*$xring}] [expr {[rowy $k]+4.5}] 3 4 }
    for {set c 0} {$c < 19} {incr c} {
        via [expr {[colx $c]+4.5}] [rowy 6] 3 4
        via [expr {[colx $c]+4.5}] [rowy -6] 3 4
    }
}

# Top plates reach M5 in the middle: vg_p on the left, vg_n on the right
set xvg 4.5
foreach k {5 4 3 2 1 0 -1 -2 -3 -4 -5} {
    set y [rowy $k]
    if {$rowtype($k) eq "N" || $k == 0} { via [expr {-$xvg}] $y 4 5 }
    if {$rowtype($k) eq "P" || $k == 0} { via $xvg $y 4 5 }
}

# Straps and their shields on M5, down to the input pair
set yvgp -13.68
set yvgn -12.78
vw m5 [expr {-$xvg}] [expr {[rowy 5]+0.8}] [expr {$yvgp-0.5}] 1.6
vw m5 $xvg [expr {[rowy 5]+0.8}] [expr {$yvgn-0.5}] 1.6
foreach x {-8.5 0 8.5} {
    vw m5 $x [rowy 6] -11.0 1.6
    via $x [rowy 6] 4 5
    via $x [rowy -6] 4 5
}

# Ring to vss: two drops on M2 beside the array
foreach side {-1 1} {
    set x [expr {$side*45.0}]
    foreach y {1.5 3.7 5.9} { via $x $y 2 3 }
    vw m2 $x 5.9 -38.1 0.6
}

# PSEUDO-RESISTORS
# Each pair sits in its own p-well (mid node) inside deep n-well, ringed by n-well on vcm.
# Strips run vg, mid, fb from the centre outward; the vg end is a bare contact strip.
set yd -4.2
foreach side {-1 1} {
    set x0 [expr {$side < 0 ? -17.325 : 8.455}]
    fet n $x0 $yd 0.42 4 2 {t 0.32}
    set xvgs [expr {$side*8.6}]
    set xmid [expr {$side*12.89}]
    set xfbs [expr {$side*17.18}]
    hw m1 -3.46 [lindex $gate 0] [lindex $gate 1] 0.23
    tap p [expr {min($xvgs,$xfbs)}] -5.0 [expr {max($xvgs,$xfbs)}] -4.59
    r li [expr {$xmid-0.085}] -4.7 [expr {$xmid+0.085}] -4.15
    # wells
    set ix1 [expr {$side < 0 ? -18.125 : 7.655}]
    set ix2 [expr {$side < 0 ? -7.655 : 18.125}]
    r dnwell [expr {$ix1-1.03}] -6.83 [expr {$ix2+1.03}] -1.465
    r nwell [expr {$ix1-1.43}] -7.23 [expr {$ix2+1.43}] -5.8
    r nwell [expr {$ix1-1.43}] -2.495 [expr {$ix2+1.43}] -1.065
    r nwell [expr {$ix1-1.43}] -7.23 $ix1 -1.065
    r nwell $ix2 -7.23 [expr {$ix2+1.43}] -1.065
    ring n [expr {$ix1-0.92}] -6.72 [expr {$ix2+0.92}] -1.575
    # vg end to its strap
    via $xvgs -3.99 1 2
    hw m2 -3.99 $xvgs [expr {$side*$xvg}] 0.32
    via [expr {$side*$xvg}] -3.99 2 5
    # fb end, and on to the CMFB sense gates
    via $xfbs -3.99 1 2
    hw m2 -3.99 $xfbs [expr {$side*$xfb}] 0.32
    hw m2 -4.68 [expr {$side*$xfb}] [expr {$side*30.0}] 0.32
    # gates up to their own pin, ring to vcm
    via $xmid -3.46 1 2
    vw m2 $xmid -3.46 -0.6 0.3
    via [expr {$side*7.2}] -1.78 1 3
    set xr [expr {$side < 0 ? $ix1-0.715 : $ix2+0.715}]
    via $xr -6.5 1 2
    vw m2 $xr -7.32 -6.5 0.3
    # mid tap down across the ring, away from the vg and fb wires
    via $xmid -4.795 1 2
    vw m2 $xmid -4.795 -7.8 0.3
}
hw m3 -1.78 -7.2 7.2 0.3
pin g_p m2 -12.89 -0.6
pin g_n m2 12.89 -0.6
pin mid_p m2 -12.89 -7.8
pin mid_n m2 12.89 -7.8
pin vcm m3 0 -1.78
pin fb_p m2 [expr {-$xfb}] -4.68
pin fb_n m2 $xfb -4.68
pin in_p m2 [expr {-$xin}] -1.5
pin in_n m2 $xin -1.5

# TIE SWITCHES
# Each MSA (strips tie, vg, tie) sits in a p-well of its own, with its body tap above the
# diffusion. Both p-wells share one deep n-well on vdd in the middle, which clears the
# pseudo-resistor wells by exactly the 6.3 um deep n-well spacing. MSB (tie, fb, tie) and
# MSC (tie, vcm) sit in the substrate beyond it, MSB under the fb drop. rst and rst_b cross
# the centre on M1, under the vss plates, and por crosses above the deep n-well.
proc xstart {side x len} { return [expr {$side < 0 ? -$x-$len : $x}] }
set yt 6.5
foreach side {-1 1} {
    set xta1 [expr {$side*3.21}]
    set xvgd [expr {$side*$xvg}]
    set xta2 [expr {$side*5.79}]
    set xtb1 [expr {$side*12.21}]
    set xfbd [expr {$side*13.5}]
    set xtb2 [expr {$side*14.79}]
    set xtc [expr {$side*15.51}]
    set xvcm [expr {$side*16.8}]
    set xvcmd [expr {$side*17.4}]
    fet n [xstart $side 3.065 2.87] $yt 2 1 2 {b 0.32}
    fet n [xstart $side 12.065 2.87] $yt 2 1 2 {b 0.32}
    fet n [xstart $side 15.365 1.58] 7.29 0.42 1 1 {b 1.79}

    # MSA body tap
    tap p [xstart $side 3.065 2.87] 8.87 [expr {[xstart $side 3.065 2.87]+2.87}] 9.28
    foreach x [list $xta1 $xta2] { vw m1 $x 7.5 9.075 0.23 }

    # vg drain straight down to the pair's vg strap
    via $xvgd 6.66 1 2
    vw m2 $xvgd -3.99 6.66 0.32

    # tie from MSA through MSB to MSC
    hw m1 7.5 $xta2 $xtb1 0.23
    hw m1 8.85 $xtb1 $xtb2 0.23
    foreach x [list $xtb1 $xtb2] { vw m1 $x 7.5 8.85 0.23 }
    hw m1 7.5 $xtb2 $xtc 0.23

    # MSB source onto the fb drop, MSC source down to the vcm ring
    via $xfbd 7.5 1 2
    hw m1 7.5 $xvcm $xvcmd 0.23
    vw m1 $xvcmd -1.78 7.5 0.23

    # substrate tap, to the vss plate between capacitor units
    tap p [xstart $side 8.6 8.3] 4.2 [expr {[xstart $side 8.6 8.3]+8.3}] 4.61
    via [expr {$side*9.0}] 4.405 1 3
}
hw m1 6.18 -5.145 5.145 0.23
hw m1 5.5 -16.155 16.155 0.23
pin rst m1 0 6.18
pin rst_b m1 0 5.5

# MSB gates up to por
foreach side {-1 1} {
    hw m1 6.18 [expr {$side*12.855}] [expr {$side*14.145}] 0.23
    via [expr {$side*12.6}] 6.18 1 2
    vw m2 [expr {$side*12.6}] 6.18 11.6 0.3
    via [expr {$side*12.6}] 11.6 1 2
}
hw m1 11.6 -12.6 12.6 0.23
pin por m1 0 11.6

# EQUALIZING SWITCHES
# MSE (fb_p, fb_n, fb_p) above MSD (tie_n, tie_p, tie_n), both centred below the deep
# n-well under the vss plates, sharing their eq gates. The middle strips leave on M2 beside
# the vdd line.
set yeq 1.28
fet n -1.435 [expr {$yeq+0.32}] 2 1 2 {b 0.32}
fet n -1.435 [expr {$yeq-2.32}] 2 1 2 {t 0.32}
hw m1 $yeq [lindex $gate 0] [lindex $gate 1] 0.23
pin eq m1 0 $yeq

# fb_p joins the outer strips of MSE over the top
foreach x {-1.29 1.29} { vw m1 $x 3.4 3.9 0.23 }
hw m1 3.9 -13.5 1.29 0.23
via -13.5 3.9 1 2

# fb_n from the middle strip, crossing the tie_n drop on M1
hw m1 2.6 0 0.6 0.23
via 0.6 2.6 1 2
hw m2 2.6 0.6 2.4 0.32
via 2.4 2.6 1 2
hw m1 2.6 2.4 13.5 0.23
via 13.5 2.6 1 2

# tie_p from the inner strip of MSA_P to the middle strip of MSD
via -3.21 7.0 1 2
vw m2 -3.21 7.0 0.0 0.32
hw m2 0.0 -3.21 -0.6 0.32
via -0.6 0.0 1 2
hw m1 0.0 -0.6 0 0.23

# tie_n from the inner strip of MSA_N under MSD to its outer strips
via 3.21 7.0 1 2
vw m2 3.21 7.0 -1.5 0.32
via 3.21 -1.5 1 2
foreach x {-1.29 1.29} { vw m1 $x -1.5 -0.8 0.23 }
hw m1 -1.5 -1.29 3.21 0.23

# deep n-well and ring on vdd
# A tie p-well must never sit in a pseudo-resistor well: while por and rst are high the tie
# follows its output, and a railed output would forward-bias the p-well into vcm. Only the
# bottom and top bands are tapped, because rst, rst_b and tie cross the others on M1.
r dnwell -7.765 4.835 7.765 10.73
r nwell -8.165 4.435 8.165 5.865
r nwell -8.165 9.7 8.165 11.13
r nwell -2.265 5.865 2.265 9.7
foreach side {-1 1} { r nwell [expr {$side*6.735}] 5.865 [expr {$side*8.165}] 9.7 }
tap n -7.655 4.65 7.655 5.06
tap n -7.655 10.21 7.655 10.62

# vdd up the centre line from the PMOS rows
via 0 -29.35 2 4
vw m4 0 -29.35 -2.6 0.3
via 0 -2.6 2 4
vw m2 0 -2.6 10.415 0.3
via 0 4.855 1 2
via 0 10.415 1 2

# CMFB SENSE
# Sense devices and the reference device of each side share an n-well on cq_a or cq_b.
# Strips from the outer end: vq, cq, vss, cq, vss, cq.
set ya -7.0
foreach side {-1 1} {
    set x0 [expr {$side < 0 ? -36.7 : 24.96}]
    if {$side < 0} {
        fet p $x0 $ya 2 2 5 {{b 0.32} {t 0.32} {t 0.32} {t 0.32} {t 0.32}}
        set ord {0 1 2 3 4 5}
        set fbgates [lrange $gate 1 4]
        set refgate [lindex $gate 0]
    } else {
        fet p $x0 $ya 2 2 5 {{t 0.32} {t 0.32} {t 0.32} {t 0.32} {b 0.32}}
        set ord {5 4 3 2 1 0}
        set fbgates [lrange $gate 0 3]
        set refgate [lindex $gate 4]
    }
    foreach j $ord x $strip { set s($j) $x }
    hw m1 -4.68 [lindex $fbgates 0] [lindex $fbgates end] 0.23
    via [lindex $fbgates end] -4.68 1 2
    hw m2 -4.68 [lindex $fbgates 0] [lindex $fbgates end] 0.32
    set rx1 [expr {$x0-0.76}]
    set rx2 [expr {$x0+11.74+0.76}]
    ring n $rx1 -8.245 $rx2 -3.755
    r nwell [expr {$rx1-0.2}] -8.445 [expr {$rx2+0.2}] -3.555
    # buses over the diffusion: cq, vss, vq
    foreach j {1 3 5} { via $s($j) -6.5 1 2 }
    foreach j {2 4} { via $s($j) -6.0 1 2 }
    via $s(0) -5.5 1 2
    set xin_ring [expr {$side < 0 ? $rx1+0.205 : $rx2-0.205}]
    via $xin_ring -6.5 1 2
    hw m2 -6.5 $xin_ring $s(5) 0.3
    hw m2 -6.0 $s(4) [expr {$side*45.0}] 0.3
    hw m2 -5.5 $s(0) [expr {$side*39.5}] 0.3
    via [expr {$side*39.5}] -5.5 2 3
    # reference gate to vcm, joined to the pocket ring
    via $refgate -7.32 1 2
    hw m2 -7.32 $refgate [expr {$side*18.84}] 0.3
}

# INPUT PAIR
# Twelve fingers in the order ABBAABBAABBA (A: M1_P on vg_p, B: M1_N on vg_n) in an n-well
# on tail. The outer strips are drains, so each end dummy has its own diffusion with every
# terminal on tail. A gates are contacted just above the diffusion and B gates one row
# higher, so both straps land from above.
set py0 -24.0
set heads {}
foreach f {A B B A A B B A A B B A} {
    lappend heads [expr {$f eq "A" ? {t 0.32} : {t 1.22}}]
}
fet p -25.885 $py0 10 4 12 $heads
set ps $strip
set pg $gate
# A gates run as high as B gates, so both inputs see the same poly over the well
foreach i {0 3 4 7 8 11} { rc poly [lindex $pg $i] -13.065 4 0.9 }
hw m1 $yvgp [lindex $pg 0] [lindex $pg 11] 0.23
hw m1 $yvgn [lindex $pg 1] [lindex $pg 10] 0.23
via [expr {-$xvg}] $yvgp 1 5
via $xvg $yvgn 1 5
foreach x0 {-30.765 26.185} {
    fet p $x0 $py0 10 4 1 {t 0.32}
    hw m1 $yvgp [lindex $strip 0] [lindex $strip 1] 0.23
    foreach x $strip { vw m1 $x -14.03 $yvgp 0.23 }
}
ring n -31.525 -24.89 31.525 -11.855
r nwell -31.725 -25.09 31.725 -11.655
hw m1 -19.0 -31.32 -30.62 0.23
hw m1 -19.0 30.62 31.32 0.23
# sources to tail, drains to the folding nodes
foreach i {1 3 5 7 9 11} { vcol1 [lindex $ps $i] -15.5 0.8 }
foreach i {0 4 8 12} { vcol1 [lindex $ps $i] -18.0 0.8 }
foreach i {2 6 10} { vcol1 [lindex $ps $i] -20.5 0.8 }
vcol1 -31.32 -15.5 0.8
vcol1 31.32 -15.5 0.8
hw m2 -15.5 -31.32 31.32 1.0
set xfold 30.435
hw m2 -18.0 [lindex $ps 0] $xfold 1.0
hw m2 -20.5 [expr {-$xfold}] [lindex $ps 10] 1.0
via [expr {-$xfold}] -20.5 2 3
via $xfold -18.0 2 3

# PMOS MIRRORS AND LOADS
# One n-well on vdd. The two mirror rows share their gate contacts (ib_ota) between them:
# row 1 holds MB_SINK, MB_REF, MT, MB_REF, MB_CAS and row 2 MB_ZP, MQT_A, ML_P, ML_N, MQT_B,
# MB_ZN, in pairs around shared drains. The load row holds MU_P, MQL and MU_N.
set r1 -29.97
set r2 -33.11
set ru -36.31
fet p -20.755 $r1 2.5 2 18 {b 0.32}
set s1 $strip
set g1 $gate
fet p -20.755 $r2 2.5 2 18 {t 0.32}
set s2 $strip
fet p -21.595 $ru 2 4 10 {t 0.32}
set su $strip
set gu $gate
hw m1 -30.29 [lindex $g1 0] [lindex $g1 17] 0.23
hw m1 -33.99 [lindex $gu 0] [lindex $gu 9] 0.23
ring n -22.355 -37.2 22.355 -26.56
r nwell -22.555 -37.4 22.555 -26.36
set xvr 22.15
foreach i {2 16} { vw m1 [lindex $s1 $i] -30.29 -28.5 0.23 }
vw m1 0 -34.31 -33.99 0.23

# vdd on every row
foreach y {-29.35 -32.6 -35.7} {
    via [expr {-$xvr}] $y 1 2
    via $xvr $y 1 2
    hw m2 $y [expr {-$xvr}] $xvr 0.3
}
for {set i 1} {$i < 18} {incr i 2} {
    via [lindex $s1 $i] -29.35 1 2
    via [lindex $s2 $i] -32.6 1 2
}
foreach i {0 2 4 6 8 10} { via [lindex $su $i] -35.7 1 2 }

# tail up to the pair
foreach i {4 6 8 10 12 14} { via [lindex $s1 $i] -28.1 1 2 }
hw m2 -28.1 [lindex $s1 4] [lindex $s1 14] 0.3
foreach x {-2.29 2.29} {
    via $x -28.1 2 3
    via $x -15.5 2 3
    vw m3 $x -28.1 -15.5 0.3
}

# bias outputs: vbn on the left, vcn on the right
set xvb 25.0
foreach side {-1 1} i {0 18} {
    set x [lindex $s1 $i]
    via $x -28.1 1 2
    hw m2 -28.1 $x [expr {$side*$xvb}] 0.3
    via [expr {$side*$xvb}] -28.1 2 3
}
vw m3 [expr {-$xvb}] -28.1 -65.92 0.3
vw m3 $xvb -28.1 -39.0 0.3

# second-stage loads to out_p and out_n
set xout 27.065
foreach side {-1 1} idx {{4 6 8} {10 12 14}} {
    foreach i $idx { via [lindex $s2 $i] -31.1 1 2 }
    hw m2 -31.1 [lindex $s2 [lindex $idx [expr {$side<0 ? 2 : 0}]]] [expr {$side*$xout}] 0.3
    via [expr {$side*$xout}] -31.1 2 3
}

# zero bias and CMFB tails
set xvz 20.61
set xcq 16.03
foreach side {-1 1} {
    via [expr {$side*$xvz}] -31.85 1 3
    via [expr {$side*$xcq}] -31.85 1 3
    vw m3 [expr {$side*$xcq}] -31.85 -10.0 0.3
    hw m3 -10.0 [expr {$side*$xcq}] [expr {$side*27.0}] 0.3
    vw m3 [expr {$side*27.0}] -10.0 -6.5 0.3
    via [expr {$side*27.0}] -6.5 2 3
}

# first-stage loads: x1 out, vcmfb from the diode of MQL
set xx1 23.855
foreach side {-1 1} idx {{1 3} {7 9}} {
    foreach i $idx { via [lindex $su $i] -35.0 1 2 }
    hw m2 -35.0 [lindex $su [lindex $idx [expr {$side<0 ? 1 : 0}]]] [expr {$side*$xx1}] 0.3
    via [expr {$side*$xx1}] -35.0 2 3
}
via 0 -35.0 1 3
pin ib_ota m1 0 -30.29
pin vdd m2 1.145 -29.35

# NMOS BIAS, CASCODES AND SECOND STAGES
# One row with its gate contacts on top, mirrored about the centre line. M4 tracks above
# it carry vcn, vq, vbn and vcmfb, x1 and nz; every terminal reaches them on M3.
set yc -43.0
set yh -42.68
set track(vcn) -39.0
set track(vq) -39.75
set track(vbn) -40.5
set track(x1) -41.25
set track(vcmfb) -40.5
set track(nz) -42.0
set yring -38.1
proc up {x y net} { via $x $y 1 3; vw m3 $x $y $::track($net) 0.3; via $x $::track($net) 3 4 }
proc upvss {x y} { via $x $y 1 3; vw m3 $x $y $::yring 0.3; via $x $::yring 1 3 }
proc bridge {xs g y} { vw m1 $xs $y $::yh 0.23; hw m1 $::yh $xs $g 0.23 }

foreach side {-1 1} {
    # cascode: fold, x1, fold
    fet n [expr {$side*30.29 - ($side<0 ? 2.87 : 0)}] [expr {$yc-4}] 4 1 2
    lassign $strip a b c
    hw m1 $yh [lindex $gate 0] [lindex $gate 1] 0.23
    set xh [expr {$side*33.6}]
    hw m1 $yh $xh [lindex $gate [expr {$side<0 ? 1 : 0}]] 0.23
    up $xh $yh vcn
    via $a -45.0 1 2
    via $c -45.0 1 2
    hw m2 -45.0 $a $c 0.3
    via [expr {$side*$xfold}] -45.0 2 3
    up $b -44.0 x1
    # second stage: vss, out, vss
    fet n [expr {$side*25.63 - ($side<0 ? 2.87 : 0)}] [expr {$yc-3}] 3 1 2
    lassign $strip a b c
    set xh [expr {$side*28.9}]
    hw m1 $yh $xh [lindex $gate [expr {$side<0 ? 1 : 0}]] 0.23
    up $xh $yh x1
    via $b -44.5 1 3
    via $a -45.5 1 2
    via $c -45.5 1 2
    hw m2 -45.5 $a $c 0.3
    upvss [expr {$side*25.775}] -45.5
    # nulling device: x1, vz, nz
    fet n [expr {$side*22.42 - ($side<0 ? 1.58 : 0)}] [expr {$yc-3}] 3 1 1
    set sx1 [expr {$side*$xx1}]
    set snz [expr {$side*22.565}]
    via $sx1 -44.5 1 3
    up $snz -44.5 nz
    set gz [lindex $gate 0]
    # its gate bias: MZB (vz diode) then MZA (vy diode) down to vss
    if {$side < 0} {
        fet n -20.755 [expr {$yc-1}] 1 1 2 {{t 0.32} {b 0.32}}
        lassign $strip a b c
        lassign $gate gb ga
    } else {
        fet n 17.885 [expr {$yc-1}] 1 1 2 {{b 0.32} {t 0.32}}
        lassign $strip c b a
        lassign $gate ga gb
    }
    hw m1 $yh $gz $gb 0.23
    vw m1 $a [expr {$yc-0.5}] $yh 0.23
    vw m1 $b [expr {$yc-0.5}] [expr {$yc-1.32}] 0.23
    hw m1 [expr {$yc-1.32}] $b $ga 0.23
    via $a [expr {$yc-0.5}] 1 3
    upvss $c [expr {$yc-0.5}]
    # drops from the PMOS rows
    vw m3 [expr {$side*$xout}] -31.1 -44.5 0.3
    vw m3 [expr {$side*$xx1}] -35.0 -44.5 0.3
    via [expr {$side*$xx1}] $track(x1) 3 4
    vw m3 [expr {$side*$xvz}] -31.85 [expr {$yc-0.5}] 0.3
    vw m3 [expr {$side*$xfold}] [expr {$side<0 ? -20.5 : -18.0}] -73.5 0.3
}
hw m4 $track(x1) -31.725 -23.855 0.3
hw m4 $track(x1) 23.855 31.725 0.3

# CMFB amplifier: MQD (vq diode) left, MQM right, vq from the sense wells on both sides
fet n -14.87 [expr {$yc-4}] 4 2 1
lassign $strip a b
bridge $a [lindex $gate 0] -45.0
up $a -45.0 vq
upvss $b -45.0
fet n 12.29 [expr {$yc-5}] 5 2 1
lassign $strip a b
up [lindex $gate 0] $yh vq
upvss $a -45.5
up $b -45.5 vcmfb
foreach side {-1 1} {
    vw m3 [expr {$side*39.5}] -5.5 $track(vq) 0.3
    via [expr {$side*39.5}] $track(vq) 3 4
}
hw m4 $track(vq) -39.5 39.5 0.3
vw m3 0 -35.0 $track(vcmfb) 0.3
via 0 $track(vcmfb) 3 4
hw m4 $track(vcmfb) 0 14.725 0.3

# MN_SINK (vbn diode) in the middle, MN_CAS (vcn diode) on the right
fet n -10.29 [expr {$yc-10}] 10 20 1
lassign $strip a b
bridge $a [lindex $gate 0] -48.0
up $a -48.0 vbn
upvss $b -48.0
via [expr {-$xvb}] $track(vbn) 3 4
hw m4 $track(vbn) [expr {-$xvb}] $a 0.3
fet n 35.6 [expr {$yc-0.5}] 0.5 10 1
lassign $strip a b
bridge $a [lindex $gate 0] [expr {$yc-0.25}]
up $a [expr {$yc-0.25}] vcn
upvss $b [expr {$yc-0.25}]
via $xvb $track(vcn) 3 4
hw m4 $track(vcn) -33.6 $a 0.3

# FOLDING CURRENT SINKS
# Two rows of W=10 L=20 fingers: dummy, four of MS_P, dummy, four of MS_N, dummy. The rows
# share the vbn gate contacts between them; dummy gates are contacted outside and on vss.
set d1 -65.6
set d2 -76.24
set dx0 -111.74
set hd1 {}
set hd2 {}
for {set i 0} {$i < 11} {incr i} {
    set dummy [expr {$i == 0 || $i == 5 || $i == 10}]
    lappend hd1 [expr {$dummy ? {t 0.32} : {b 0.32}}]
    lappend hd2 [expr {$dummy ? {b 0.32} : {t 0.32}}]
}
foreach y0 [list $d1 $d2] hd [list $hd1 $hd2] yf {-58.0 -73.5} yv {-63.0 -68.5} yt {-55.28 -76.56} {
    fet n $dx0 $y0 10 20 11 $hd
    foreach i {0 5 10} j {0 5 11} {
        set xs [lindex $strip $j]
        vw m1 $xs [expr {$y0+5}] $yt 0.23
        hw m1 $yt $xs [lindex $gate $i] 0.23
    }
    foreach i {2 4 7 9} { vcol1 [lindex $strip $i] $yf 0.8 }
    foreach i {0 1 3 5 6 8 10 11} { vcol1 [lindex $strip $i] $yv 0.8 }
    hw m2 $yf [lindex $strip 2] [lindex $strip 4] 1.0
    hw m2 $yf [lindex $strip 7] [lindex $strip 9] 1.0
    vcol1 -112.295 $yv 0.8
    vcol1 112.295 $yv 0.8
    hw m2 $yv -112.295 112.295 1.0
    via [expr {-$xfold}] $yf 2 3
    via $xfold $yf 2 3
}
set dg $gate
hw m1 -65.92 [lindex $dg 1] [lindex $dg 9] 0.23
via [expr {-$xvb}] -65.92 1 3

# Substrate ring on vss around the NMOS, with a row of taps between the two bands
ring p -112.5 -77.485 112.5 -37.9
tap p -112.5 -54.7 112.5 -54.29
foreach side {-1 1} { via [expr {$side*45.0}] $yring 1 2 }
pin vss m2 0 -63.0

# MILLER CAPACITORS
# 27 um units: top plate nz (M4, reached by its track), bottom plate out (M3, reached on M4).
foreach side {-1 1} {
    set x [expr {$side*61.5}]
    rc mimcap $x -39.5 27 27
    rc mimcc $x -39.5 26.6 26.6
    rc m4 $x -39.5 26.61 26.61
    rc m3 $x -39.5 27.4 27.4
    r m3 [expr {$side*47.8}] -34.0 [expr {$side*46.0}] -33.0
    via [expr {$side*46.5}] -33.5 3 4
    hw m4 -33.5 [expr {$side*46.5}] [expr {$side*$xout}] 0.3
    via [expr {$side*$xout}] -33.5 3 4
    hw m4 $track(nz) [expr {$side*48.5}] [expr {$side*22.565}] 0.3
}
pin out_p m4 -40.0 -33.5
pin out_n m4 40.0 -33.5

gds write lw_bba.gds
quit -noprompt
