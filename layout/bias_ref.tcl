# bias_ref: the reference chain, its range legs, vcm's loop and the power-down switches

# Chain units, interdigitated about the centre unit (columns left to right, rows top to bottom).
# R: MN0, the ibias diode (9 units of 10.06u/10u); 1A, 1B: MN1A, MN1B (2 and 14 of 10u/10u);
# 4A, 4B: MN4A, MN4B (2 and 14); FA, FB: MNBA, MNBB (2 and 6 of 6.33u/10u). Each row is point
# symmetric to its mirror row, so every leg has its centroid on the centre unit. A dummy unit ends
# each row on both sides.
set MAP {
    {1B 4B FB 1B 4B FB 1B}
    {4B R  1B 4B 1B R  4B}
    {1B 4B 1A R  4A 4B 1B}
    {FB R  FA R  FA R  FB}
    {1B 4B 4A R  1A 4B 1B}
    {4B R  1B 4B 1B R  4B}
    {1B FB 4B 1B FB 4B 1B}
}
set DRAIN {R ibias 1A n1a 1B n1b 4A n4a 4B n4b FA nba FB nbb D vss}
set WIDTH {R 10.06 FA 6.33 FB 6.33}
set PX 12.8       ;# unit pitch across a row
set PY 18.4       ;# row pitch, a channel of up to six buses below each row
set BP 0.8        ;# bus pitch in a channel
set GAP 0.6       ;# between the wells of two devices in a row of the lower block

# Bus order in a channel, and the trunks (Metal4, right of the block) from left to right. The
# switching lines keep to the far side of the supplies.
set NETS {ibias vss vdd n1a n1b n1c n4a n4b n4c nba nbb nbc vbp1 vbp4 vbpb vbnb vcm va vbpm nmb ncs nst pdb rng pd}
set TRUNKS {ibias n1a n1b n4a n4b nba nbb vbp1 vbp4 vbpb vbnb vcm va vbpm vss vdd pdb rng pd}
set PORTS {vdd vss ibias rng pd vbp1 vbp4 vbpb vcm vbnb pdb}

source [file join [file dirname [info script]] draw.tcl]
OPEN bias_ref

# every leg centred on the middle unit
set half [expr {[llength $MAP] / 2}]
foreach k {R 1A 1B 4A 4B FA FB} {
    set sx 0; set sy 0
    for {set r 0} {$r < [llength $MAP]} {incr r} {
        for {set c 0} {$c < [llength [lindex $MAP $r]]} {incr c} {
            if {[lindex $MAP $r $c] eq $k} { incr sx [expr {$c - $half}]; incr sy [expr {$r - $half}] }
        }
    }
    if {$sx != 0 || $sy != 0} { error "leg $k has its centroid off the middle unit" }
}

# Strip k of a device (its source and drain contacts) and gate k, {x y}: nf 1 devices label D, S
# and G; multi-finger ones D0, S1 and G0, G1, ... with the strips at a fixed pitch.
proc STRIP {inst nf k} {
    if {$nf == 1} { return [T $inst [lindex {D S} $k]] }
    lassign [T $inst D0] x y
    set p [expr {[TX $inst S1] - $x}]
    return [list [expr {$x + $k * $p}] $y]
}
proc GATE {inst nf k} { return [T $inst [expr {$nf == 1 ? "G" : "G$k"}]] }

# Taps of one device onto the channel below it, {net x y kind}: terms pairs D, S (every even or
# odd strip), sK (strip K) or G (every gate) with a net.
proc TAPS {inst nf terms} {
    set taps {}
    foreach {what net} $terms {
        switch -glob $what {
            D - S {
                for {set k [expr {$what eq "D" ? 0 : 1}]} {$k <= $nf} {incr k 2} {
                    lappend taps [list $net {*}[STRIP $inst $nf $k] strip]
                }
            }
            s* { lappend taps [list $net {*}[STRIP $inst $nf [string range $what 1 end]] strip] }
            G { for {set k 0} {$k < $nf} {incr k} { lappend taps [list $net {*}[GATE $inst $nf $k] gate] } }
        }
    }
    return $taps
}

# A generated device with the upper left corner of its well at (x, y); returns {width bottom}.
proc PLACE {inst x y gen args} {
    DEVICE $inst 0 0 $gen {*}$args
    select cell $inst
    lassign [box values] x1 y1 x2 y2
    move to [q $x]um [q [expr {$y - ($y2 - $y1)}]]um
    select clear
    return [list [expr {$x2 - $x1}] [expr {$y - ($y2 - $y1)}]]
}

set channels {}   ;# {ytop taps} for every channel

# ===================================================================================================
# Unit array
# ===================================================================================================
# Units keep both gate contacts: with one, the generator draws the guard ring's implant too close to
# the gate (pSD.j). The gate is reached by a Via1 on its bottom contact, below which the drain drops
# on Metal2 to the channel.
set NCOL [expr {[llength [lindex $MAP 0]] + 2}]
for {set r 0} {$r < [llength $MAP]} {incr r} {
    set y [expr {-$r * $PY}]
    set row [concat D [lindex $MAP $r] D]
    set taps {}
    for {set c 0} {$c < $NCOL} {incr c} {
        set kind [lindex $row $c]
        set x [expr {$c * $PX}]
        set w [expr {[dict exists $WIDTH $kind] ? [dict get $WIDTH $kind] : 10.0}]
        set inst u_${r}_${c}
        DEVICE $inst $x $y sg13_hv_nmos w $w l 10.0 nf 1 guard 1 viagate 0
        lassign [T $inst D] xd yd
        lassign [T $inst S] xs ys
        lassign [T $inst G] xg yg
        # source to the ring, and a dummy's drain and gate
        R m1 [expr {$xs - 0.1}] [expr {$ys - 1.0}] [expr {$xs + 0.55}] [expr {$ys + 1.0}]
        if {$kind eq "D"} {
            R m1 [expr {$xd - 0.55}] [expr {$yd - 1.0}] [expr {$xd + 0.1}] [expr {$yd + 1.0}]
            R m1 [expr {$xg - 1.0}] [expr {$yg - 0.1}] [expr {$xg + 1.0}] [expr {$yg + 0.4}]
        } else {
            lappend taps [list [dict get $DRAIN $kind] $xd $yd strip] [list ibias $xg [expr {2 * $yd - $yg}] contact]
        }
        # ring to the next ring
        if {$c < $NCOL - 1} { R m1 [expr {$x + 5.62}] [expr {$yd - 1.0}] [expr {$x + $PX - 5.62}] [expr {$yd + 1.0}] }
    }
    # the right strap reaches vss in every channel
    lappend taps [list vss [expr {($NCOL - 1) * $PX + 5.86}] 0 strap]
    lappend channels [list [expr {$y - 6.6}] $taps]
}
# end-column rings, top to bottom
set ytop 6.0
set ylast [expr {-($r - 1) * $PY}]
R m1 -6.1 [expr {$ylast - 6.0}] -5.62 $ytop
set xr [expr {($NCOL - 1) * $PX}]
R m1 [expr {$xr + 5.62}] [expr {$ylast - 6.6 - 6 * $BP}] [expr {$xr + 6.1}] $ytop

# ===================================================================================================
# Lower block: rows of single devices, each with its channel below
# ===================================================================================================
# These devices have one gate contact, at the top, so that their strips can drop to the channel; the
# guard ring would then fail pSD.i and pSD.j, so each row gets a tie strip instead. Gates have no
# Via1 on the contact itself (on the 0.45 um gates its Metal1 comes within 0.17 um of the strips).
# {inst generator parameters fingers terms}
set SW {sg13_hv_nmos {w 0.3 l 1.0}}
set ROWS [list \
    [list \
        [list ms1a {*}$SW 2 {D vbp1 S n1a G pdb}] \
        [list ms1p {*}$SW 14 {D n1c S n1b G pdb}] \
        [list ms1b {*}$SW 14 {D vbp1 S n1c G rng}] \
        [list ms4a {*}$SW 2 {D vbp4 S n4a G pdb}] \
        [list ms4p {*}$SW 14 {D n4c S n4b G pdb}] \
        [list ms4b {*}$SW 14 {D vbp4 S n4c G rng}] \
        [list msba {*}$SW 1 {D vbpb S nba G pdb}] \
        [list msbp {*}$SW 6 {D nbc S nbb G pdb}] \
        [list msbb {*}$SW 6 {D vbpb S nbc G rng}]] \
    [list \
        [list ma sg13_hv_nmos {w 6.0 l 4.0} 1 {D va G va S vss}] \
        [list mb sg13_lv_nmos {w 0.5 l 10.0} 1 {D nmb G va S vcm}] \
        [list msmb {*}$SW 1 {D vbpm G pdb S nmb}] \
        [list mst sg13_hv_nmos {w 1.0 l 10.0} 1 {D nst G ibias S vcm}] \
        [list msst {*}$SW 1 {D vbpm G pdb S nst}] \
        [list mnc sg13_hv_nmos {w 2.0 l 10.0} 1 {D ncs G ibias S vss}] \
        [list msc {*}$SW 1 {D vcm G pdb S ncs}] \
        [list mdcm {*}$SW 1 {D vcm G pd S vss}] \
        [list mnbn sg13_lv_nmos {w 0.5 l 8.0} 1 {D vbnb G vbnb S vss}] \
        [list mdnb {*}$SW 1 {D vbnb G pd S vss}] \
        [list minpd sg13_hv_nmos {w 0.3 l 0.45} 1 {D pdb G pd S vss}]] \
    [list \
        [list mpda sg13_lv_pmos {w 1.0 l 10.0} 2 {s0 vbpm s1 vdd s2 va G vbpm}] \
        [list mupm sg13_hv_pmos {w 0.3 l 1.0} 1 {D vbpm G pdb S vdd}] \
        [list mpb sg13_lv_pmos {w 0.4 l 2.0} 1 {D vbpb G vbpb S vdd}] \
        [list mpbn sg13_lv_pmos {w 0.4 l 4.0} 1 {D vbnb G vbpb S vdd}] \
        [list mupb sg13_hv_pmos {w 0.3 l 1.0} 1 {D vbpb G pdb S vdd}] \
        [list mipd sg13_hv_pmos {w 0.3 l 0.45} 1 {D pdb G pd S vdd}]]]

set ytop [expr {[lindex $channels end 0] - 6 * $BP - 0.8}]
set xmax [expr {$xr + 6.2}]
foreach row $ROWS {
    set pmos [string match *pmos [lindex $row 0 1]]
    set x -5.16
    set taps {}
    set ylow $ytop
    foreach d $row {
        lassign $d inst gen params nf terms
        lassign [PLACE $inst $x [expr {$ytop - 1.2}] $gen {*}$params nf $nf guard 0 botc 0 viagate 0] w yb
        set x [expr {$x + $w + ($pmos ? 0.0 : $GAP)}]
        set ylow [expr {min($ylow, $yb)}]
        set taps [concat $taps [TAPS $inst $nf $terms]]
    }
    # tie strip
    set yt [expr {$ytop - 0.5}]
    if {$pmos} {
        R nwell -6.16 [expr {$ylow + 0.01}] $x $ytop
        R nsubdiff -5.86 [expr {$yt - 0.18}] [expr {$x - 0.4}] [expr {$yt + 0.18}]
        R nsubdiffcont -5.76 [expr {$yt - 0.08}] [expr {$x - 0.5}] [expr {$yt + 0.08}]
        lappend taps [list vdd -5.66 $yt tie]
    } else {
        R pwell -6.16 [expr {$ylow + 0.01}] $x $ytop
        R psubdiff -5.96 [expr {$yt - 0.18}] [expr {$x - 0.2}] [expr {$yt + 0.18}]
        R psubdiffcont -5.86 [expr {$yt - 0.08}] [expr {$x - 0.3}] [expr {$yt + 0.08}]
        lappend taps [list vss -5.66 $yt tie]
    }
    HW m1 -5.86 [expr {$x - 0.3}] $yt 0.3
    lappend channels [list [expr {$ylow - 1.0}] $taps]
    set xmax [expr {max($xmax, $x)}]
    set nbus [llength [lsort -unique [lmap t $taps {lindex $t 0}]]]
    set ytop [expr {$ylow - 2.0 - $nbus * $BP}]
}

# ===================================================================================================
# Channels and trunks
# ===================================================================================================
# A net gets a trunk when it is a port or has buses in two channels.
set seen [dict create]
foreach ch $channels {
    foreach net [lsort -unique [lmap t [lindex $ch 1] {lindex $t 0}]] { dict incr seen $net }
}
set XT [expr {$xmax + 2.0}]
set trunkx [dict create]
set i 0
foreach net $TRUNKS {
    if {[lsearch $PORTS $net] >= 0 || [dict get $seen $net] > 1} { dict set trunkx $net [expr {$XT + $i * $BP}] }
    incr i
}

# Each tap drops on Metal2 to its net's bus (Metal3); buses are ordered as NETS and run on to the
# net's trunk. Short strips get a Metal1 tail for the minimum area.
set span [dict create]
foreach ch $channels {
    lassign $ch y0 taps
    set nets [lsort -unique [lmap t $taps {lindex $t 0}]]
    set nets [lsort -command {apply {{a b} { global NETS; expr {[lsearch $NETS $a] - [lsearch $NETS $b]}}}} $nets]
    set busy [dict create]
    set xs [dict create]
    set i 0
    foreach net $nets { dict set busy $net [expr {$y0 - $i * $BP}]; incr i }
    foreach t $taps {
        lassign $t net x y kind
        set yb [dict get $busy $net]
        switch $kind {
            strip { R m1 [expr {$x - 0.15}] [expr {$y - 0.8}] [expr {$x + 0.15}] $y; VW m2 $x $yb $y 0.2 }
            gate {
                R m1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$y + 0.5}]
                VIA 1 $x [expr {$y + 0.35}]
                VW m2 $x $yb [expr {$y + 0.35}] 0.2
            }
            tie { VIA 1 $x $y; VW m2 $x $yb $y 0.2 }
            contact {
                R m1 [expr {$x - 0.25}] [expr {$y - 0.105}] [expr {$x + 0.25}] [expr {$y + 0.2}]
                R via1 [expr {$x - 0.1}] [expr {$y - 0.05}] [expr {$x + 0.1}] [expr {$y + 0.15}]
                PAD m2 $x [expr {$y + 0.05}]
                VW m2 $x $yb $y 0.2
            }
            strap { VIA 1 $x $yb }
        }
        VIA 2 $x $yb
        dict lappend xs $net $x
    }
    dict for {net xl} $xs {
        set yb [dict get $busy $net]
        if {[dict exists $trunkx $net]} {
            set xt [dict get $trunkx $net]
            lappend xl $xt
            VIA 3 $xt $yb
            dict lappend span $net $yb
        }
        HW m3 [expr {[tcl::mathfunc::min {*}$xl] - 0.1}] [expr {[tcl::mathfunc::max {*}$xl] + 0.1}] $yb 0.3
    }
}
dict for {net xt} $trunkx {
    set ys [dict get $span $net]
    set yhi [expr {[tcl::mathfunc::max {*}$ys] + 0.4}]
    VW m4 $xt [expr {[tcl::mathfunc::min {*}$ys] - 0.4}] $yhi 0.3
    if {[lsearch $PORTS $net] >= 0} { PIN $net m4 $xt [expr {$yhi - 0.2}] }
}

CLOSE bias_ref
