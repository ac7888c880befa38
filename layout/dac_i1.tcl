# dac_i1 layout; layout/dac_i4.tcl sets its own cell, array and switch rows and draws through this script.

if {![info exists CELL]} {
    set CELL dac_i1
    set VBP vbp1
    # Unit legs, top row first, with one dummy more at each end of every row. Rows -1 to -5 are rows
    # +1 to +5 turned about the centre, so every even group has its centroid there. The odd groups sit
    # next to it, P0 and N0 half a column out, Pa and Na a sixth of a column and a third of a row out.
    # D is a diode leg, Pk and Nk are bit k of outp and outn, Pa and Na the always-on legs and x a
    # spare leg wired as a dummy.
    set ROWS {
        {x  D  P4 P3 N4 D  D  N4 N3 P4 D  x }
        {x  P2 N4 D  P3 D  D  N3 D  P4 N2 x }
        {D  N3 D  N3 D  N4 P4 D  P3 D  N4 D }
        {D  P2 D  N4 D  P1 N1 D  P4 D  N2 D }
        {D  P4 D  P4 Pa Pa Na D  N4 D  P3 D }
        {x  D  P4 D  N4 P0 N0 N4 D  P4 D  x }
        {D  P3 D  N4 D  Na Na Pa P4 D  P4 D }
        {D  N2 D  P4 D  N1 P1 D  N4 D  P2 D }
        {D  N4 D  P3 D  P4 N4 D  N3 D  N3 D }
        {x  N2 P4 D  N3 D  D  P3 D  N4 P2 x }
        {x  D  P4 N3 N4 D  D  N4 P3 P4 D  x }
    }
    set LEGS {D 54 P4 16 N4 16 P3 8 N3 8 P2 4 N2 4 P1 2 N1 2 P0 1 N0 1 Pa 3 Na 3}
    # Each switch row names its output, then the group, gate and finger count of each run of 0.3u/4u
    # switches. Bit 0 leads and the always-on part ends the row, so that neighbouring groups share
    # output contacts.
    set SWITCHES {
        outp {P0 nb0 1 P1 nb1 2 P2 nb2 4 P3 nb3 8 P4 nb4 16 Pa vss 3}
        outn {N0 nb0 1 N1 nb1 2 N2 nb2 4 N3 nb3 8 N4 nb4 16 Na vss 3}
        vbp1 {D vss 27}
        vbp1 {D vss 27}
    }
}

source [file join [file dirname [info script]] draw.tcl]
OPEN $CELL

# Via2 and Via3 on a contact strip, with no Metal2 or Metal4 pad to crowd the neighbours
proc DRAINVIA {x y} { CUT via2 $x $y; CUT via3 $x $y; PAD m3 $x $y }
# A gate contact onto Metal2 (the generated Metal1 is too narrow to enclose Via1)
proc BAR {x y} { R m1 [expr {$x - 0.3}] [expr {$y - 0.11}] [expr {$x + 0.3}] [expr {$y + 0.11}] }
proc GATE {x y} { BAR $x $y; CUT via1 $x $y }
# Metal1 and Metal2 pads on a 0.3 um contact (the generated ones are under the minimum areas), with
# Via2; the Metal2 reaches up (s = 1) or down (s = -1), away from the gate that is taken
proc CONTACT {x y s} {
    R m1 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$y + 0.2}]
    R m2 [expr {$x - 0.1}] [expr {$y - $s * 0.2}] [expr {$x + 0.1}] [expr {$y + $s * 0.55}]
    CUT via2 $x $y
}

# Centroids
set nrows [llength $ROWS]; set ncols [llength [lindex $ROWS 0]]
foreach {g n} $LEGS { set count($g) 0; set sumx($g) 0.0; set sumy($g) 0.0 }
for {set r 0} {$r < $nrows} {incr r} {
    for {set c 0} {$c < $ncols} {incr c} {
        set g [lindex $ROWS $r $c]
        if {$g eq "x"} continue
        incr count($g)
        set sumx($g) [expr {$sumx($g) + $c - ($ncols - 1) / 2.0}]
        set sumy($g) [expr {$sumy($g) + ($nrows - 1) / 2.0 - $r}]
    }
}
foreach {g n} $LEGS {
    if {$count($g) != $n} { error "$g has $count($g) legs in the array, not $n" }
    puts [format "$CELL array: %-2s %2d legs, centroid %+.3f columns %+.3f rows" $g $n [expr {$sumx($g) / $n}] [expr {$sumy($g) / $n}]]
}
foreach {out row} $SWITCHES { foreach {g gate n} $row { incr switched($g) $n } }
foreach {g n} $LEGS { if {$switched($g) != $n} { error "$g has $switched($g) switches, not $n" } }

# Unit array
DEVICE arr 0 0 sg13_lv_pmos w 2.0 l 10.0 nf [expr {$ncols + 2}] m $nrows guard 1 doverlap 0
proc slot {xp yp} { lindex $::ROWS [expr {$::nrows - 1 - $yp}] [expr {$xp - 1}] }
proc active {xp yp} { expr {$xp >= 1 && $xp <= $::ncols && [slot $xp $yp] ne "x"} }
set PX [expr {[TX arr G1_0] - [TX arr G0_0]}]
set PY [expr {[TY arr D0_1] - [TY arr D0_0]}]
proc fingerx {xp} { expr {($xp - ($::ncols + 1) / 2.0) * $::PX} }
proc rowy {yp} { expr {($yp - ($::nrows - 1) / 2.0) * $::PY} }
set HALF [expr {[TX arr S0_0] - [fingerx 0]}]
set YRING [expr {-[TY arr B]}]
set XEDGE [expr {[fingerx [expr {$ncols + 1}]] + $HALF + 1.5}]

# Gate lines
for {set k 0} {$k <= $nrows} {incr k} {
    set xs {}
    for {set xp 1} {$xp <= $ncols} {incr xp} {
        if {($k == 0 || [active $xp [expr {$k - 1}]]) && ($k == $nrows || [active $xp $k])} { lappend xs $xp }
    }
    set y [expr {[rowy $k] - $PY / 2}]
    HW m2 [expr {[fingerx [lindex $xs 0]] - $HALF + 0.3}] [expr {[fingerx [lindex $xs end]] + $HALF - 0.3}] $y 0.3
    lappend gatey $y
}
set XSPINE [fingerx [expr {$ncols / 2}]]
foreach y $gatey { STACK 2 5 $XSPINE $y }

# Dummies and spares: gate, source and drain joined at the top contact
for {set xp 0} {$xp <= $ncols + 1} {incr xp} {
    for {set yp 0} {$yp < $nrows} {incr yp} {
        if {[active $xp $yp]} continue
        set x [fingerx $xp]; set y [rowy $yp]
        R m1 [expr {$x - $HALF - 0.15}] [expr {$y + 0.8}] [expr {$x - $HALF + 0.3}] [expr {$y + 1.325}]
        R m1 [expr {$x + $HALF - 0.3}] [expr {$y + 0.8}] [expr {$x + $HALF + 0.15}] [expr {$y + 1.325}]
    }
}

# Sources: Metal3 over each pair of facing strips, up to the vdd bus, which also takes the ring
set YVDD [expr {$YRING + 2.0}]
for {set xp 0} {$xp <= $ncols} {incr xp 2} {
    set x [expr {([TX arr S${xp}_0] + [TX arr S[expr {$xp + 1}]_0]) / 2}]
    VW m3 $x [expr {[rowy 0] - 1.0}] [expr {$YVDD + 0.3}] 0.9
    for {set yp 0} {$yp < $nrows} {incr yp} {
        foreach t [list S${xp}_$yp S[expr {$xp + 1}]_$yp] { CUT via2 [TX arr $t] [rowy $yp] }
    }
    R m1 [expr {$x - 0.15}] [expr {$YRING - 0.08}] [expr {$x + 0.15}] [expr {$YVDD + 0.15}]
    STACK 1 3 $x $YVDD
}

# Drains: four Metal4 tracks a row, nets of the left half running left and those of the right half
# right, to one Metal5 trunk a net on each side
set TRACKS {-0.675 -0.225 0.225 0.675}
proc trunkx {g side} { expr {$side * ($::XEDGE + 0.6 * [lsearch [dict keys $::LEGS] $g])} }
set trunky [dict create]
for {set yp 0} {$yp < $nrows} {incr yp} {
    foreach side {-1 1} {
        set drains [dict create]
        for {set xp 1} {$xp <= $ncols} {incr xp} {
            if {[active $xp $yp] && ($xp <= $ncols / 2) == ($side < 0)} { dict lappend drains [slot $xp $yp] [TX arr D${xp}_$yp] }
        }
        if {[dict size $drains] > [llength $TRACKS]} { error "row $yp: [dict size $drains] nets on one side" }
        foreach {g xs} $drains ty $TRACKS {
            if {$g eq ""} break
            set y [expr {[rowy $yp] + $ty}]
            foreach x $xs { DRAINVIA $x $y }
            set xt [trunkx $g $side]
            set xin [expr {$side < 0 ? [tcl::mathfunc::max {*}$xs] : [tcl::mathfunc::min {*}$xs]}]
            HW m4 [expr {$xin - $side * 0.15}] [expr {$xt + $side * 0.2}] $y 0.22
            CUT via4 $xt $y
            dict lappend trunky "$g $side" $y
        }
    }
}

# Switch rows
set XVDD [expr {-$XEDGE - 0.6 * [dict size $LEGS] - 3.0}]
set XVSS [expr {-$XVDD}]
set ytop [expr {-$YRING - 3.0}]
set nbx [dict create]
foreach {out row} $SWITCHES {
    set fingers 0
    foreach {g gate n} $row { incr fingers $n }
    set yr [expr {$ytop - 2.8 - 0.2 * [llength $row]}]
    set dev sw[incr rowcount]
    DEVICE $dev 0 $yr sg13_hv_pmos w 0.3 l 4.0 nf $fingers guard 1 viagate 0 gate_to_polycont 0.4
    set x0 [TX $dev D0]; set pc [expr {[TX $dev S1] - $x0}]
    # Odd contacts on the output (Metal4 down to its bus), even ones on the group's source (Metal3 up)
    for {set c 0} {$c <= $fingers} {incr c} {
        set x [expr {$x0 + $c * $pc}]
        R m1 [expr {$x - 0.15}] [expr {$yr - 0.2}] [expr {$x + 0.15}] [expr {$yr + 0.2}]
        R m2 [expr {$x - 0.1}] [expr {$yr - 0.375}] [expr {$x + 0.1}] [expr {$yr + 0.375}]
        if {$c % 2} {
            DRAINVIA $x $yr
            VW m4 $x [expr {$yr - 2.95}] [expr {$yr + 0.15}] 0.2
        } else {
            CUT via2 $x $yr
            VW m3 $x [expr {$yr - 0.15}] [expr {$yr + 2.15}] 0.2
        }
    }
    HW m4 [expr {$x0 - 0.3}] [expr {$x0 + $fingers * $pc + 0.3}] [expr {$yr - 2.8}] 0.3
    if {$out eq $VBP} { CUT via4 $XSPINE [expr {$yr - 2.8}] } else { PIN $out m4 [expr {$x0 + 0.5 * $pc}] [expr {$yr - 2.8}] }
    set f 0; set t 0
    foreach {g gate n} $row {
        # Gates: each finger's lower contact down to the group's Metal3 line
        for {set k $f} {$k < $f + $n} {incr k} {
            set x [expr {$x0 + ($k + 0.5) * $pc}]
            GATE $x [expr {$yr - 0.55}]
            R m2 [expr {$x - 0.375}] [expr {$yr - 0.68}] [expr {$x + 0.375}] [expr {$yr - 0.42}]
            CUT via2 $x [expr {$yr - 0.55}]
            VW m3 $x [expr {$yr - 2.15}] [expr {$yr - 0.35}] 0.2
        }
        set xa [expr {$x0 + ($f + 0.5) * $pc - 0.1}]
        set xb [expr {$x0 + ($f + $n - 0.5) * $pc}]
        if {$gate eq "vss"} {
            HW m3 $xa $XVSS [expr {$yr - 2.0}] 0.3
        } else {
            HW m3 $xa [expr {$xb + 0.1}] [expr {$yr - 2.0}] 0.3
            STACK 3 5 $xb [expr {$yr - 2.0}]
            dict lappend nbx $gate [list $xb [expr {$yr - 2.0}]]
        }
        # Sources: the group's Metal3 line up to its track, which runs out to both trunks
        set ty [expr {$yr + 2.8 + 0.6 * $t}]
        set c1 [expr {$f + $f % 2}]; set c2 [expr {$f + $n - ($f + $n) % 2}]
        HW m3 [expr {$x0 + $c1 * $pc - 0.1}] [expr {$x0 + $c2 * $pc + 0.1}] [expr {$yr + 2.0}] 0.3
        set c [expr {$f + $n / 2}]
        set xs [expr {$x0 + ($c + $c % 2) * $pc}]
        VW m3 $xs [expr {$yr + 2.0}] [expr {$ty + 0.15}] 0.2
        CUT via3 $xs $ty
        HW m4 [expr {[trunkx $g -1] - 0.2}] [expr {[trunkx $g 1] + 0.2}] $ty 0.22
        foreach side {-1 1} {
            CUT via4 [trunkx $g $side] $ty
            dict lappend trunky "$g $side" $ty
        }
        incr f $n; incr t
    }
    # Ring to vdd
    set xr [expr {$x0 - 0.51}]
    STACK 1 3 $xr $yr
    HW m3 $XVDD $xr $yr 0.3
    set ytop [expr {$yr - 3.6}]
}
dict for {key ys} $trunky {
    lassign $key g side
    VW m5 [trunkx $g $side] [expr {[tcl::mathfunc::min {*}$ys] - 0.5}] [expr {[tcl::mathfunc::max {*}$ys] + 0.5}] 0.3
}

# Bit inverters, each under its bit's gate line
proc RINGTIE {dev ysupply} {
    lassign [T $dev D] x y
    set x [expr {$x - 0.51}]
    STACK 1 3 $x $y
    VW m3 $x [expr {min($y, $ysupply) - 0.1}] [expr {max($y, $ysupply) + 0.1}] 0.2
}
set yp [expr {$ytop - 4.0}]
set yn [expr {$yp - 5.0}]
dict for {gate points} $nbx {
    set x [lindex $points 0 0]
    set k [string index $gate end]
    DEVICE ip$k [expr {$x + 0.415}] $yp sg13_hv_pmos w 0.3 l 0.45 nf 1 guard 1 viagate 0 gate_to_polycont 0.4
    DEVICE in$k [expr {$x + 0.415}] $yn sg13_hv_nmos w 0.3 l 0.45 nf 1 guard 1 viagate 0 gate_to_polycont 0.4
    foreach t {D S} { CONTACT {*}[T ip$k $t] 1; CONTACT {*}[T in$k $t] -1 }
    lassign [T ip$k D] xd yd
    VW m3 $xd [expr {$yn - 0.15}] [expr {$yd + 0.15}] 0.2
    STACK 3 5 $xd $yd
    VW m5 $xd [expr {$yd - 0.2}] [expr {[tcl::mathfunc::max {*}[lmap p $points {lindex $p 1}]] + 0.2}] 0.3
    set xg [TX ip$k G]
    GATE $xg [expr {$yp - 0.55}]
    GATE $xg [expr {$yn + 0.55}]
    BAR $xg [expr {$yp + 0.55}]
    BAR $xg [expr {$yn - 0.55}]
    VW m2 $xg [expr {$yn + 0.44}] [expr {$yp - 0.44}] 0.3
    PIN b$k m2 $xg [expr {($yp + $yn) / 2}]
    lassign [T ip$k S] xs ys
    VW m3 $xs [expr {$ys - 0.15}] [expr {$yp + 2.0}] 0.2
    lassign [T in$k S] xs ys
    VW m3 $xs [expr {$yn - 2.0}] [expr {$ys + 0.15}] 0.2
    RINGTIE ip$k [expr {$yp + 2.0}]
    RINGTIE in$k [expr {$yn - 2.0}]
}

# Power-down pull-up of the gate line, under the spine
DEVICE mup [expr {$XSPINE + 0.74}] $yp sg13_hv_pmos w 0.3 l 1.0 nf 1 guard 1 viagate 0 gate_to_polycont 0.4
foreach t {D S} { CONTACT {*}[T mup $t] 1 }
lassign [T mup D] xd yd
STACK 3 5 $xd $yd
VW m5 $XSPINE [expr {$yd - 0.2}] [expr {[lindex $gatey end] + 0.2}] 0.4
lassign [T mup S] xs ys
VW m3 $xs [expr {$ys - 0.15}] [expr {$yp + 2.0}] 0.2
RINGTIE mup [expr {$yp + 2.0}]
set xg [TX mup G]
GATE $xg [expr {$yp - 0.55}]
BAR $xg [expr {$yp + 0.55}]
VW m2 $xg [expr {$yn - 1.0}] [expr {$yp - 0.44}] 0.3
PIN pdb m2 $xg [expr {$yn - 0.5}]

# Supplies
HW m3 $XVDD $XVSS $YVDD 0.6
HW m3 $XVDD [expr {$XVSS - 2.0}] [expr {$yp + 2.0}] 0.6
HW m3 $XVDD $XVSS [expr {$yn - 2.0}] 0.6
VW m3 $XVDD [expr {$yp + 1.7}] [expr {$YVDD + 0.3}] 0.6
VW m3 $XVSS [expr {$yn - 2.3}] [expr {-$YRING}] 0.6
PIN vdd m3 $XVDD [expr {$YVDD - 1.0}]
PIN vss m3 $XVSS [expr {$yn - 1.0}]
PIN $VBP m5 $XSPINE [expr {$yp + 3.0}]

CLOSE $CELL
