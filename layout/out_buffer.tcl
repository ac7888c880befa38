# out_buffer: the output follower, IHP SG13G2 (Magic batch, `make layout`)

source [file join [file dirname [info script]] draw.tcl]
OPEN out_buffer

set PITCH 0.9
set GAP 1.2

proc BOX {inst} {
    select cell $inst
    set b [box values]
    select clear
    return $b
}
# lower left corner to (x, y)
proc PUT {inst x y} {
    select cell $inst
    move to [q $x]um [q $y]um
    select clear
}
# Each device is parked apart as it is made, because Magic refuses a second equal cell on the spot
# of the first.
proc GEN {inst gen args} {
    global parked
    box values 0um 0um 0um 0um
    magic::gencell sg13g2::$gen $inst {*}$args
    PUT $inst [expr {[incr parked] * 100.0}] -100
}
proc LEFT {inst} { return [lindex [BOX $inst] 0] }
proc RIGHT {inst} { return [lindex [BOX $inst] 2] }
proc LOW {inst} { return [lindex [BOX $inst] 1] }
proc HIGH {inst} { return [lindex [BOX $inst] 3] }
proc HEIGHT {inst} { return [expr {[HIGH $inst] - [LOW $inst]}] }

# Metal4 bars in the channels between the rows, and Metal3 risers onto them
set bars [dict create]
set reach [dict create]
proc BAR {key net y w} { global bars; dict set bars $key [list $net $y $w] }
proc BARY {key} { global bars; return [lindex [dict get $bars $key] 1] }
# Via3 carries no pads, because the pads of two risers from opposite sides onto neighbouring bars
# would come within 0.21 um. The riser's end and the bar enclose it.
proc RISE {key x y} {
    global reach
    set yb [BARY $key]
    CUT via2 $x $y
    PAD m3 $x $y
    set s [expr {$yb > $y ? 1 : -1}]
    VW m3 $x [expr {$y - $s * 0.1}] [expr {$yb + $s * 0.15}] 0.2
    CUT via3 $x $yb
    dict lappend reach $key $x
}
# Source and drain strips of the narrow fingers fall short of the Metal1 and Metal2 minimum areas,
# so both are lengthened here. In the NMOS rows dy moves the Via2 below the strip, clear of the Metal2
# line above it.
proc SD {key inst lab {dy 0}} {
    lassign [T $inst $lab] x y
    R m1 [expr {$x - 0.15}] [expr {$y - 0.155}] [expr {$x + 0.15}] [expr {$y + 0.155}]
    PAD m2 $x [expr {$y + $dy}]
    RISE $key $x [expr {$y + $dy}]
}
# The generator leaves Metal2 off the gate contacts (viagate 0), so each used contact gets a Via1,
# with its Metal1 widened to enclose the via and to reach the minimum area.
proc GV {inst lab where} {
    lassign [T $inst $lab] x y
    if {$where eq "bottom"} { set y [expr {2 * [MIDY $inst] - $y}] }
    R m1 [expr {$x - 0.225}] [expr {$y - 0.105}] [expr {$x + 0.225}] [expr {$y + 0.105}]
    CUT via1 $x $y
    return [list $x $y]
}
proc GT {key inst lab {where top}} {
    lassign [GV $inst $lab $where] x y
    PAD m2 $x $y
    RISE $key $x $y
}
# centre line of the strips
proc MIDY {inst} { return [TY $inst [expr {$inst in {mc mf mpd} ? "D" : "D0"}]] }
# strip up to a Metal2 line
proc TAP {inst lab y} {
    lassign [T $inst $lab] x y0
    R m1 [expr {$x - 0.15}] [expr {$y0 - 0.155}] [expr {$x + 0.15}] [expr {$y0 + 0.155}]
    VW m2 $x $y0 [expr {$y + 0.1}] 0.2
}
# guard ring side, 0.51 um beyond the outer strip
proc RING {key inst lab side} {
    lassign [T $inst $lab] x y
    set x [expr {$side eq "left" ? $x - 0.51 : $x + 0.51}]
    STACK 1 2 $x $y
    RISE $key $x $y
}
# left edge to x, strips' centre line to y
proc PLACE {inst x y} {
    PUT $inst $x 0
    PUT $inst $x [expr {[LOW $inst] + $y - [MIDY $inst]}]
}

# Devices
# MSH and MD are interdigitated as dummy, 4 MSH, MD, 4 MSH, dummy, with MD at the centroid of the
# eight. MS is two rows of dummy, 2 units, dummy, with its four drains in one column. Every finger has
# its own diffusion (doverlap 0), so each dummy sits wholly on its rail.
#
# x and y carry the poles inside the follower's loop, so each is one short Metal2 line over gate
# contacts (x over MSH and MD, y over the upper MS row) with MC and MF at its end. MSH and MD have no
# guard ring and one gate contact a finger, because the ring beside their 2 um wide poly heads
# doubled the heads' capacitance (1.13 fF a finger against 0.54 fF). The rings of MS and MPD are well
# within the 20 um of LU.b.
# gate_to_polycont moves the gate contacts off the strips. At the generator's spacing the Metal1
# corners of the narrow fingers are 0.16 um apart, and KLayout's deck wants 0.18 um.
GEN mb sg13_lv_pmos w 0.4 l 2.0 nf 11 guard 1 doverlap 0 viagate 0 gate_to_polycont 0.35
GEN mc sg13_lv_pmos w 0.5 l 0.5 nf 1 guard 1 viagate 0
GEN mf sg13_lv_pmos w 1.0 l 4.0 nf 1 guard 1 viagate 0
GEN sh sg13_lv_nmos w 0.15 l 2.0 nf 11 guard 0 doverlap 0 viagate 0 gate_to_polycont 0.4 polycov 50 botc 0
GEN mpd sg13_hv_nmos w 0.3 l 0.45 nf 1 guard 1 viagate 0 gate_to_polycont 0.35
GEN msa sg13_lv_nmos w 0.5 l 8.0 nf 4 guard 1 doverlap 0 viagate 0 gate_to_polycont 0.35
GEN msb sg13_lv_nmos w 0.5 l 8.0 nf 4 guard 1 doverlap 0 viagate 0 gate_to_polycont 0.35

# Rows from the bottom: channel D, MS with MF, channel C, MPD with MSH-MD and MC, channel B, MB,
# channel A. Both rows beside channel B reach out, so each gets a bar of its own, joined at the left
# end, because risers from both sides would meet at random offsets.
set y 0.0
foreach key {D_in D_vss D_vbnb} net {in vss vbnb} w {0.3 0.4 0.3} {
    BAR $key $net $y $w
    set y [expr {$y + $PITCH}]
}
set y [expr {$y - $PITCH + $GAP}]
PUT msb 0 $y
PUT msa 0 [expr {[HIGH msb] + 0.3}]
PLACE mf [expr {[RIGHT msa] + 1.0}] [MIDY msa]
set y [expr {max([HIGH msa], [HIGH mf]) + $GAP}]
foreach key {C_vss C_pd} net {vss pd} w {0.4 0.3} {
    BAR $key $net $y $w
    set y [expr {$y + $PITCH}]
}
set y [expr {$y - $PITCH + $GAP}]
PUT sh 3.0 $y
set yc [MIDY sh]
PLACE mpd [expr {[LEFT sh] - 2.0 - ([RIGHT mpd] - [LEFT mpd])}] $yc
PLACE mc [expr {[RIGHT sh] + 1.0}] $yc
set y [expr {max([HIGH sh], [HIGH mpd], [HIGH mc]) + $GAP}]
foreach key {B_outl B_outu} net {out out} w {0.4 0.4} {
    BAR $key $net $y $w
    set y [expr {$y + $PITCH}]
}
set y [expr {$y - $PITCH + $GAP}]
PUT mb 0 $y
set y [expr {[HIGH mb] + $GAP}]
foreach key {A_vbpb A_vdd} net {vbpb vdd} w {0.3 0.4} {
    BAR $key $net $y $w
    set y [expr {$y + $PITCH}]
}

# MB
for {set f 1} {$f <= 9} {incr f} {
    SD A_vdd mb S$f
    SD B_outu mb D$f
    GT A_vbpb mb G$f
}
foreach f {0 10} { SD A_vdd mb S$f; SD A_vdd mb D$f; GT A_vdd mb G$f }
RING A_vdd mb D0 left

# MSH (fingers 1-4, 6-9) and MD (finger 5)
set yx [TY sh G1]
for {set f 1} {$f <= 9} {incr f} {
    SD C_vss sh S$f -0.3
    if {$f == 5} { TAP sh D5 $yx } else { SD B_outl sh D$f -0.3 }
    GV sh G$f top
}
foreach f {0 10} { SD C_vss sh S$f -0.3; SD C_vss sh D$f -0.3 }
# dummy gates to their outer strips
foreach {g t} {G0 D0 G10 S10} {
    lassign [T sh $g] xg
    lassign [T sh $t] xt yt
    HW m1 $xg $xt $yx 0.16
    VW m1 $xt $yt [expr {$yx + 0.08}] 0.3
}

# MC, and the x line
HW m2 [expr {[TX sh G1] - 0.3}] [expr {[TX mc D] + 0.1}] $yx 0.2
TAP mc D $yx
GT C_vss mc G bottom
RING A_vdd mc S right

# MPD
SD B_outl mpd D -0.3
SD C_vss mpd S -0.3
GT C_pd mpd G bottom
RING C_vss mpd D left

# MS
set yy [TY msa G1]
foreach inst {msa msb} {
    foreach f {1 2} {
        SD D_vss $inst S$f -0.3
        GT D_vbnb $inst G$f bottom
    }
    foreach f {0 3} { SD D_vss $inst S$f -0.3; SD D_vss $inst D$f -0.3; GT D_vss $inst G$f bottom }
    RING D_vss $inst D0 left
}
foreach f {1 2} {
    lassign [T msb D$f] x y
    R m1 [expr {$x - 0.15}] [expr {$y - 0.155}] [expr {$x + 0.15}] [expr {$y + 0.155}]
    TAP msa D$f $yy
    VW m2 $x $y $yy 0.2
}

# MF, and the y line
HW m2 [expr {[TX msa D1] - 0.1}] [expr {max([TX mf D], [TX mc S]) + 0.1}] $yy 0.2
TAP mf D $yy
SD B_outl mf S
GT D_in mf G bottom
RING B_outl mf S right

# y up to MC's source
lassign [T mc S] x y
R m1 [expr {$x - 0.15}] [expr {$y - 0.155}] [expr {$x + 0.15}] [expr {$y + 0.155}]
PAD m2 $x [expr {$y - 0.3}]
foreach yv [list $yy [expr {$y - 0.3}]] {
    R via2 [expr {$x - 0.1}] [expr {$yv - 0.1}] [expr {$x + 0.1}] [expr {$yv + 0.1}]
    PAD m3 $x $yv
}
VW m3 $x $yy [expr {$y - 0.3}] 0.2

# unused short gate contacts to the Metal1 minimum area
foreach inst {mc mpd} {
    lassign [T $inst G] x y
    R m1 [expr {$x - 0.225}] [expr {$y - 0.105}] [expr {$x + 0.225}] [expr {$y + 0.105}]
}

# bars of one net joined
set xl [expr {min([LEFT msa], [LEFT mpd], [LEFT mb]) - 1.0}]
foreach keys {{D_vss C_vss} {B_outl B_outu}} {
    set ys [lmap k $keys {BARY $k}]
    VW m3 $xl [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}] 0.2
    foreach k $keys { CUT via3 $xl [BARY $k]; dict lappend reach $k $xl }
    set xl [expr {$xl - 0.8}]
}

# Bars and pins
dict for {key v} $bars {
    lassign $v net y w
    set xs [dict get $reach $key]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    HW m4 $x1 $x2 $y $w
    if {$key in {A_vdd A_vbpb B_outu C_vss C_pd D_vbnb D_in}} { PIN $net m4 [expr {$x1 + 0.3}] $y }
}

# size
set x1 [expr {$xl + 0.5}]
set x2 [expr {max([RIGHT mf], [RIGHT msa], [RIGHT mb], [RIGHT mc])}]
puts [format "out_buffer: %.2f um x %.2f um" [expr {$x2 - $x1}] [expr {[BARY A_vdd] + 0.2 + 0.15}]]
CLOSE out_buffer
