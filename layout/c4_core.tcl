# c4_core layout: both C4 halves and the CMFB

# ---------------------------------------------------------------------------------------------------
# Unit counts, per half (the schematic, design/c4_half.sch, holds the same: C1[N_C1-1:0], Co[N_CO-1:0])
set N_C1 11 ;# C1 units of 28.5 um x 28.5 um
set N_CO 4  ;# Cout units of the same size
# ---------------------------------------------------------------------------------------------------

set UNIT 28.5     ;# um, MIM side of one unit (the generator draws at most 30 um)
set C2_SIDE 4.0   ;# um, the MIM part of C2 (25 fF), one unit per half
set GX 5.0        ;# um, channel between columns (Metal5 to Metal5): Cout tabs and the vout lines
set GY 8.0        ;# um, channel between rows: the vx lines on TopMetal2

# ---------------------------------------------------------------------------------------------------
source [file join [file dirname [info script]] draw.tcl]
OPEN c4_core

# ===================================================================================================
# 1. The capacitor array
# ===================================================================================================
# One common-centroid array of equal MIM units, C2 in the centre slot and a ring of dummies at vss.
# vx runs on TopMetal2 between rows and vout on Metal3 under the bottom plates, so the two only cross,
# four levels apart. The array is computed from the unit counts, and the script stops if the
# schematic holds another number of dummy units.
set PX [expr {$UNIT + 1.2 + $GX}] ;# column pitch: Metal5 plate (unit + 2 x 0.6 um) and channel
set PY [expr {$UNIT + 1.2 + $GY}] ;# row pitch
set HP [expr {($UNIT + 1.2) / 2.0}] ;# half the Metal5 plate
set HT [expr {$UNIT / 2.0 - 0.2}]  ;# half the TopMetal1 plate (the MIM contact)

# Grid of R rows x C columns (both odd, the centre slot for C2), smallest area first, then the
# squarest; a grid is taken when the assignment below fits in it.
proc slots_of {h v} {
    set quads {}; set xpairs {}; set ypairs {}
    global PX PY
    for {set i 1} {$i <= $h} {incr i} {
        for {set j 1} {$j <= $v} {incr j} { lappend quads [list $i $j [expr {($i*$PX)**2 + ($j*$PY)**2}]] }
        lappend xpairs [list $i 0 [expr {($i*$PX)**2}]]
    }
    for {set j 1} {$j <= $v} {incr j} { lappend ypairs [list 0 $j [expr {($j*$PY)**2}]] }
    return [list [lsort -real -index 2 $quads] [lsort -real -index 2 $xpairs] [lsort -real -index 2 $ypairs]]
}

# Assign count units to each of netp and netn so that each set has its centroid at the centre:
# a quad (i, j), (-i, j), (i, -j), (-i, -j) gives each net one diagonal (alternating with i + j, so
# that neighbours differ); an odd count first takes a pair on an axis at 2a with the quad at a
# (p: (-2a, 0), (a, b), (a, -b); n the mirror); when the quads run out, each net takes a whole pair.
# order "near" takes the groups nearest the centre first, "far" the farthest.
proc assign {count netp netn order} {
    global quads xpairs ypairs
    if {$order eq "far"} { set quads [lreverse $quads]; set xpairs [lreverse $xpairs]; set ypairs [lreverse $ypairs] }
    set ok [assign_ordered $count $netp $netn]
    if {$order eq "far"} { set quads [lreverse $quads]; set xpairs [lreverse $xpairs]; set ypairs [lreverse $ypairs] }
    return $ok
}
# The three-unit group of an odd count on one axis (k = 0: x, 1: y): with u along the axis and w
# across it, p takes (-2A, 0), (A, B), (A, -B) and n takes (2A, 0), (-A, B), (-A, -B).
proc odd_group {k netp netn} {
    global quads xpairs ypairs map
    set pairs [expr {$k == 0 ? $xpairs : $ypairs}]
    foreach pr $pairs {
        set a2 [lindex $pr $k]
        if {$a2 % 2 != 0} continue
        set a [expr {$a2 / 2}]
        foreach qd $quads {
            if {[lindex $qd $k] != $a} continue
            set b [lindex $qd [expr {1 - $k}]]
            foreach {u w net} [list [expr {-$a2}] 0 $netp $a2 0 $netn $a $b $netp $a [expr {-$b}] $netp \
                                   [expr {-$a}] $b $netn [expr {-$a}] [expr {-$b}] $netn] {
                dict set map [expr {$k == 0 ? [list $u $w] : [list $w $u]}] $net
            }
            set pairs [lsearch -all -inline -not -exact $pairs $pr]
            if {$k == 0} { set xpairs $pairs } else { set ypairs $pairs }
            set quads [lsearch -all -inline -not -exact $quads $qd]
            return 1
        }
    }
    return 0
}
proc assign_ordered {count netp netn} {
    global quads xpairs ypairs map
    set k $count
    if {$k % 2 == 1} {
        if {![odd_group 0 $netp $netn] && ![odd_group 1 $netp $netn]} { return 0 }
        incr k -3
    }
    while {$k >= 2} {
        if {[llength $quads] > 0} {
            lassign [lindex $quads 0] i j
            set quads [lrange $quads 1 end]
            if {($i + $j) % 2 == 0} { set a $netp; set b $netn } else { set a $netn; set b $netp }
            dict set map [list $i $j] $a; dict set map [list [expr {-$i}] [expr {-$j}]] $a
            dict set map [list [expr {-$i}] $j] $b; dict set map [list $i [expr {-$j}]] $b
        } else {
            set pairs [lsort -real -index 2 [concat $xpairs $ypairs]]
            if {[lindex $xpairs 0 2] > [lindex $xpairs end 2]} { set pairs [lreverse $pairs] }
            if {[llength $pairs] < 2} { return 0 }
            foreach pr [lrange $pairs 0 1] net [list $netp $netn] {
                lassign $pr i j
                dict set map [list $i $j] $net; dict set map [list [expr {-$i}] [expr {-$j}]] $net
                set xpairs [lsearch -all -inline -not -exact $xpairs $pr]
                set ypairs [lsearch -all -inline -not -exact $ypairs $pr]
            }
        }
        incr k -2
    }
    return 1
}

set found 0
set grids {}
for {set r 3} {$r <= 15} {incr r 2} { for {set c $r} {$c <= $r + 4} {incr c 2} { lappend grids [list $r $c [expr {$r * $c}] [expr {$c - $r}]] } }
foreach g [lsort -integer -index 2 [lsort -integer -index 3 $grids]] {
    lassign $g R C
    if {$R * $C - 1 < 2 * ($N_C1 + $N_CO)} continue
    set h [expr {($C - 1) / 2}]; set v [expr {($R - 1) / 2}]
    lassign [slots_of $h $v] quads xpairs ypairs
    set map [dict create]
    # Cout first, on the groups farthest out (fewer C1 plates beside them, and the voutp and voutn
    # lines of equal length), then C1 on the groups nearest the centre.
    if {[assign $N_CO Cop Con far] && [assign $N_C1 C1p C1n near]} { set found 1; break }
}
if {!$found} { error "no grid holds $N_C1 C1 and $N_CO Cout units per half" }
# Every slot not assigned (and the ring around the array) is a dummy.
set spare 0
for {set i -$h} {$i <= $h} {incr i} {
    for {set j -$v} {$j <= $v} {incr j} {
        if {$i == 0 && $j == 0} continue
        if {![dict exists $map [list $i $j]]} { dict set map [list $i $j] D; incr spare }
    }
}
set H [expr {$h + 1}]; set V [expr {$v + 1}]
for {set i -$H} {$i <= $H} {incr i} {
    for {set j -$V} {$j <= $V} {incr j} {
        if {abs($i) == $H || abs($j) == $V} { dict set map [list $i $j] D }
    }
}
set ndummy 0
dict for {k n} $map { if {$n eq "D"} { incr ndummy } }
puts "c4_core array: $R rows x $C columns of active slots, C2 at the centre, $spare spare slots;\
      with the ring, $ndummy dummy units (design/c4_core.sch holds as many, Cd\[[expr {$ndummy - 1}]:0\])"
for {set j $V} {$j >= -$V} {incr j -1} {
    set row {}
    for {set i -$H} {$i <= $H} {incr i} { lappend row [expr {$i == 0 && $j == 0 ? "C2" : [dict get $map [list $i $j]]}] }
    puts [format "  row %+d: %s" $j [join [lmap k $row {format %-3s $k}] " "]]
}
# Every set's centroid must be the array's centre (in slots), and the counts as asked.
foreach {kind want} [list C1p $N_C1 C1n $N_C1 Cop $N_CO Con $N_CO] {
    set n 0; set sx 0; set sy 0
    dict for {slot k} $map { if {$k eq $kind} { incr n; incr sx [lindex $slot 0]; incr sy [lindex $slot 1] } }
    if {$n != $want || $sx != 0 || $sy != 0} { error "$kind: $n units with centroid ($sx/$n, $sy/$n) slots" }
}
puts "  C1p, C1n, Cop and Con: $N_C1, $N_C1, $N_CO and $N_CO units, each with its centroid at the centre"
# The schematic must hold the same dummy count: fail here rather than at LVS.
set sch [open [file join $root design c4_core.sch]]; set text [read $sch]; close $sch
if {![regexp {name=Cd\[([0-9]+):0\]} $text -> top] || $top != $ndummy - 1} {
    error "design/c4_core.sch must hold the $ndummy dummy units as Cd\[[expr {$ndummy - 1}]:0\]"
}

# Nets of each kind of unit: {top bottom}
set NETS [dict create C1p {vxp inp} C1n {vxn inn} Cop {voutp vss} Con {voutn vss} D {vss vss}]
proc XS {i} { global PX; return [expr {$i * $PX}] }
proc YS {j} { global PY; return [expr {$j * $PY}] }

# One unit cell, generated once and placed in every slot.
box values 0um 0um 0um 0um
magic::gencell sg13g2::cap_cmim cunit w $UNIT l $UNIT
set UCELL [instance list celldef cunit]
select cell cunit
delete
dict for {slot kind} $map {
    lassign $slot i j
    box values [q [expr {[XS $i] - $HP}]]um [q [expr {[YS $j] - $HP}]]um [q [expr {[XS $i] - $HP}]]um [q [expr {[YS $j] - $HP}]]um
    getcell $UCELL
    identify [format "c_%s_%d_%d" $kind [expr {$i + $H}] [expr {$j + $V}]]
    select clear
}
# C2 of each half in the centre slot: C2p next to the vxp channel, C2n next to the vxn channel.
# Channels between rows j and j+1 alternate vxp, vxn, ... counting from the bottom of the array.
proc chan_net {j} { global v; return [expr {(($j + $v + 1) % 2 == 0) ? "vxp" : "vxn"}] }
set C2HP [expr {($C2_SIDE + 1.2) / 2.0}]
set C2Y [expr {$HP - $C2HP - 0.2}]
if {[chan_net -1] eq "vxp"} { set C2P_Y -$C2Y; set C2N_Y $C2Y } else { set C2P_Y $C2Y; set C2N_Y -$C2Y }
foreach inst {c2p c2n} y [list $C2P_Y $C2N_Y] {
    box values 0um 0um 0um 0um
    magic::gencell sg13g2::cap_cmim $inst w $C2_SIDE l $C2_SIDE
    select cell $inst
    move to [q [expr {-$C2HP}]]um [q [expr {$y - $C2HP}]]um
    select clear
}

# --- vx: TopMetal1 tabs from C1 and C2 top plates to TopMetal2 lines in the row channels ----------
set TABW 3.0
set vxtabs [dict create]   ;# channel j -> list of tab x
dict for {slot kind} $map {
    lassign $slot i j
    if {$kind ne "C1p" && $kind ne "C1n"} continue
    set net [lindex [dict get $NETS $kind] 0]
    set jc [expr {([chan_net $j] eq $net) ? $j : $j - 1}]   ;# the channel above (j) or below (j-1)
    set yc [expr {([YS $jc] + [YS [expr {$jc + 1}]]) / 2.0}]
    set x [XS $i]
    if {$jc == $j} { set y0 [expr {[YS $j] + $HT - 0.05}] } else { set y0 [expr {[YS $j] - $HT + 0.05}] }
    R m6 [expr {$x - $TABW / 2}] $y0 [expr {$x + $TABW / 2}] [expr {$yc + ($jc == $j ? 0.95 : -0.95)}]
    VIA 6 $x $yc
    dict lappend vxtabs $jc $x
}
foreach inst {c2p c2n} net {vxp vxn} y [list $C2P_Y $C2N_Y] {
    set jc [expr {([chan_net 0] eq $net) ? 0 : -1}]
    set yc [expr {([YS $jc] + [YS [expr {$jc + 1}]]) / 2.0}]
    set ht [expr {$C2_SIDE / 2.0 - 0.2}]
    set y0 [expr {$jc == 0 ? $y + $ht - 0.05 : $y - $ht + 0.05}]
    R m6 -1.5 $y0 1.5 [expr {$yc + ($jc == 0 ? 0.95 : -0.95)}]
    VIA 6 0 $yc
    dict lappend vxtabs $jc 0.0
}
# TopMetal2 lines: vxp lines run to the trunk left of the array, vxn lines to the trunk on its right.
set XEDGE [expr {[XS $H] + $HP}]          ;# outer Metal5 edge of the ring
set X_IN [expr {$XEDGE + 3.0}]            ;# inp (left) and inn (right) trunks, Metal4
set X_VX [expr {$XEDGE + 9.0}]            ;# vxp (left) and vxn (right) trunks, TopMetal2
set vxlines [dict create vxp {} vxn {}]
dict for {jc xs} $vxtabs {
    set yc [expr {([YS $jc] + [YS [expr {$jc + 1}]]) / 2.0}]
    if {[chan_net $jc] eq "vxp"} {
        HW m7 [expr {-$X_VX - 1.5}] [expr {[tcl::mathfunc::max {*}$xs] + 1.2}] $yc 2.4
    } else {
        HW m7 [expr {[tcl::mathfunc::min {*}$xs] - 1.2}] [expr {$X_VX + 1.5}] $yc 2.4
    }
    dict lappend vxlines [chan_net $jc] $yc
}

# --- Cout and dummy top plates: TopMetal1 tab into the channel on the unit's right, TopVia1 ---------
# Cout: onto a Metal5 island, then Via4, a Metal4 stub back under the plate and Via3 onto that vout's
# Metal3 line. Dummy: onto an extension of its own bottom plate (both plates at vss).
set XI1 [expr {$HP + 0.6}]   ;# island, from the plate edge
set XI2 [expr {$HP + 2.2}]
set XTV1 [expr {$HP + 1.1}]  ;# TopVia1
set XV4 [expr {$HP + 1.85}]  ;# Via4
# The vout lines run under the unit's own bottom plate (Metal5 at inp, inn or vss), which shields them
# from the TopMetal1 plates of vx; only the row channels leave them open, where they cross.
set XLP [expr {$HP - 3.0}]    ;# voutp Metal3 line, from the unit's centre: under its right side
set XLN [expr {-$HP + 3.0}]   ;# voutn Metal3 line: under its left side, away from the voutp line
set voutlines [dict create]  ;# {column i, net} -> highest tab y on that line
dict for {slot kind} $map {
    lassign $slot i j
    if {$kind ne "Cop" && $kind ne "Con" && $kind ne "D"} continue
    set x [XS $i]; set y [YS $j]
    R m6 [expr {$x + $HT - 0.05}] [expr {$y - 0.82}] [expr {$x + $XTV1 + 0.32 + 0.01}] [expr {$y + 0.82}]
    if {$kind eq "D"} {
        R m5 [expr {$x + $HP - 0.05}] [expr {$y - 0.7}] [expr {$x + $XTV1 + 0.45}] [expr {$y + 0.7}]
        VIA 5 [expr {$x + $XTV1}] $y
        continue
    }
    R m5 [expr {$x + $XI1}] [expr {$y - 0.7}] [expr {$x + $XI2}] [expr {$y + 0.7}]
    VIA 5 [expr {$x + $XTV1}] $y
    VIA 4 [expr {$x + $XV4}] $y
    set net [lindex [dict get $NETS $kind] 0]
    set xl [expr {$x + ($net eq "voutp" ? $XLP : $XLN)}]
    HW m4 [expr {$xl - 0.15}] [expr {$x + $XV4 + 0.15}] $y 0.3
    VIA 3 $xl $y
    set key [list $i $net]
    if {![dict exists $voutlines $key] || [dict get $voutlines $key] < $y} { dict set voutlines $key $y }
}
# C2 bottom plates (vout): Via4 at the plate's outer half, a Metal4 stub under row 0 to the nearest
# line of that vout which passes its height (a new line under the centre slot where there is none).
foreach inst {c2p c2n} net {voutp voutn} y [list $C2P_Y $C2N_Y] {
    set yv [expr {$y + ($y > 0 ? 1.4 : -1.4)}]
    set best {}
    dict for {key ytop} $voutlines {
        lassign $key i n
        if {$n ne $net || $ytop < $yv} continue
        set xl [expr {[XS $i] + ($net eq "voutp" ? $XLP : $XLN)}]
        if {$best eq {} || abs($xl) < abs([lindex $best 1])} { set best [list $i $xl] }
    }
    if {$best eq {}} { set best [list 0 [expr {$net eq "voutp" ? $XLP : $XLN}]] }
    lassign $best i xl
    set xv [expr {$xl < 0 ? -1.4 : 1.4}]
    VIA 4 $xv $yv
    HW m4 $xv $xl $yv 0.3
    VIA 3 $xl $yv
    set key [list $i $net]
    if {![dict exists $voutlines $key] || [dict get $voutlines $key] < $yv} { dict set voutlines $key $yv }
}

# --- Bottom plates: Metal4 lines under each row (inp, inn, vss), Via4 under each plate ---------------
set BAND [dict create inp -9.5 inn 9.5 vss 4.0]
set rowspan [dict create]   ;# {j net} -> {xmin xmax} of the plates on that line
dict for {slot kind} $map {
    lassign $slot i j
    set net [lindex [dict get $NETS $kind] 1]
    set x [XS $i]; set y [expr {[YS $j] + [dict get $BAND $net]}]
    R via4 [expr {$x - 13.0}] [expr {$y - 0.6}] [expr {$x + 13.0}] [expr {$y + 0.6}]
    set key [list $j $net]
    if {[dict exists $rowspan $key]} {
        lassign [dict get $rowspan $key] a b
        dict set rowspan $key [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else { dict set rowspan $key [list $x $x] }
}
set inlines [dict create inp {} inn {}]
dict for {key span} $rowspan {
    lassign $key j net; lassign $span a b
    set y [expr {[YS $j] + [dict get $BAND $net]}]
    switch $net {
        inp { HW m4 [expr {-$X_IN - 1.0}] [expr {$b + 13.2}] $y 2.0; dict lappend inlines inp $y }
        inn { HW m4 [expr {$a - 13.2}] [expr {$X_IN + 1.0}] $y 2.0; dict lappend inlines inn $y }
        vss { HW m4 [expr {[XS -$H] - 13.2}] [expr {[XS $H] + 13.2}] $y 2.0 }
    }
}
# The ring's side columns joined on Metal5 across the row channels: every vss line meets every other.
foreach i [list -$H $H] {
    for {set j -$V} {$j < $V} {incr j} {
        R m5 [expr {[XS $i] - 6.0}] [expr {[YS $j] + $HP - 0.1}] [expr {[XS $i] + 6.0}] [expr {[YS [expr {$j + 1}]] - $HP + 0.1}]
    }
}
# inp and inn trunks (Metal4) outside the ring.
set YBOT [expr {[YS -$V] - $HP}]   ;# lower edge of the ring
foreach net {inp inn} s {-1 1} {
    set ys [dict get $inlines $net]
    VW m4 [expr {$s * $X_IN}] [expr {$YBOT - 3.0}] [expr {[tcl::mathfunc::max {*}$ys] + 1.0}] 2.0
    PIN $net m4 [expr {$s * $X_IN}] [expr {$YBOT - 2.0}]
}

# ===================================================================================================
# 2. Transistor row below the array
# ===================================================================================================
# Each block is one generated multi-finger device in its own guard ring, with dummies at both ends:
# M1 pair in three wells (A | B B | A), CMFB pair A, M3 with the CMFB diodes, CMFB pair B, M4 pair.
# Buses 4 um apart (their coupling, voutp to voutn and vxp to vxn, falls with the spacing).
set YB [expr {$YBOT - 28.0}]       ;# centre line of the transistor row
set Y_VPA [expr {$YBOT - 4.0}]     ;# voutp bus of the array lines
set Y_VNA [expr {$YBOT - 8.0}]     ;# voutn bus of the array lines
set Y_VNB [expr {$YB + 16.0}]      ;# voutn bus of the transistor row
set Y_VPB [expr {$YB + 12.0}]      ;# voutp bus of the transistor row
set Y_VSS [expr {$YB + 8.0}]       ;# vss bus
set Y_VCM [expr {$YB - 7.0}]       ;# vcm line
set Y_VXN [expr {$YB - 11.0}]      ;# vxn bus
set Y_VXP [expr {$YB - 15.0}]      ;# vxp bus
set Y_NG  [expr {$YB - 3.0}]       ;# ng bar under the M3 / diode row and the CMFB pairs

set XA -67.7      ;# CMFB pair A
set XB 67.7       ;# CMFB pair B
set XM1 -102.4    ;# M1 block centre (its B well)
set XM1P 7.6      ;# M1 well pitch
set XM4 101.6     ;# M4 block

# M3 (A), M3 of the other half (B) and the CMFB diodes (C): dummy A B C C C C B A dummy, 2u/8u fingers
# (M3 of each half is two fingers, 4u in all; the diodes Md1 and Md2 are two fingers each).
DEVICE mn 0 $YB sg13_hv_nmos w 2.0 l 8.0 nf 10 guard 1 doverlap 0
# CMFB pairs, 0.5u/8u, one well each at its tail: A = dummy, Ma1, Ma2, dummy; B = dummy, Mb2, Mb1, dummy.
DEVICE cma $XA $YB sg13_lv_pmos w 0.5 l 8.0 nf 4 guard 1 doverlap 0 viagate 0
DEVICE cmb $XB $YB sg13_lv_pmos w 0.5 l 8.0 nf 4 guard 1 doverlap 0 viagate 0
# M1 pair, 8u/1u fingers (two per device, 16u each): wells A (dummy, A) | B (B, B) | A (A, dummy).
DEVICE m1l [expr {$XM1 - $XM1P}] $YB sg13_lv_pmos w 8.0 l 1.0 nf 2 guard 1 doverlap 0
DEVICE m1c $XM1 $YB sg13_lv_pmos w 8.0 l 1.0 nf 2 guard 1 doverlap 0
DEVICE m1r [expr {$XM1 + $XM1P}] $YB sg13_lv_pmos w 8.0 l 1.0 nf 2 guard 1 doverlap 0
# M4 pair, 8u/2u fingers (two per device, 16u each): dummy A B B A dummy, one well at vdd.
# (the generator's variants with one gate contact only, topc 0 or botc 0, fail pSD.i on these PMOS,
# so both contacts stay; the drains (vout) leave upwards and the gates (vx) downwards)
DEVICE m4 $XM4 $YB sg13_lv_pmos w 8.0 l 2.0 nf 6 guard 1 doverlap 0

# Verticals to the buses: list of {net x ystart} for Metal4 lines that go up (to vout_b or vss) or
# down (to vx, vcm or ng).
set up {}; set down {}

# A terminal onto Metal4 (Via2 and Via3 stacked on its Metal2), going up to a bus.
proc TUP {net inst lab {dy 0}} { global up; lassign [T $inst $lab] x y; set y [expr {$y + $dy}]; STACK 2 4 $x $y; lappend up [list $net $x $y] }
# A terminal onto a Metal3 bar at height yb (Via2 on its Metal2, a Metal3 stub to the bar).
proc TBAR {inst lab yb {dy 0}} { lassign [T $inst $lab] x y; set y [expr {$y + $dy}]; VIA 2 $x $y; VW m3 $x [expr {min($y, $yb) - 0.15}] [expr {max($y, $yb) + 0.15}] 0.2 }
# The guard ring of a device onto Metal3 at (x, y) just outside the ring: a Metal1 patch from the
# ring's side at yr, Via1, Via2.
proc RING {x yr y} { R m1 [expr {$x - 0.15}] $yr [expr {$x + 0.15}] [expr {$y + ($y > $yr ? 0.15 : -0.15)}]; STACK 1 3 $x $y }

# --- M3 / diode row ------------------------------------------------------------------------------
set yr [TY mn B]            ;# lower side of the ring
set yrt [expr {2 * $YB - $yr}]
# vss: sources, both dummies and the ring onto a Metal3 bar above the row
set yvb [expr {$YB + 2.3}]
foreach f {1 2 3 4 5 6 7 8} { TBAR mn S$f $yvb 0.4 }
foreach t {D0 S0 S9 D9} { TBAR mn $t $yvb 0.4 }
foreach g {G0 G9} { TBAR mn $g $yvb }
RING [TX mn S4] [expr {$yrt - 0.08}] $yvb
HW m3 [expr {[TX mn D0] - 0.1}] [expr {[TX mn D9] + 0.1}] $yvb 0.3
foreach x [list [expr {[TX mn S1] - 0.6}] [expr {[TX mn S8] + 0.6}]] { VIA 3 $x $yvb; lappend up [list vss $x $yvb] }
# ng: the eight gates and the diode drains onto a Metal3 bar below the row
foreach f {1 2 3 4 5 6 7 8} { lassign [T mn G$f] x y; VIA 2 $x [expr {2 * $YB - $y}]; VW m3 $x [expr {$Y_NG - 0.15}] [expr {2 * $YB - $y + 0.15}] 0.2 }
foreach f {3 4 5 6} { TBAR mn D$f $Y_NG -0.4 }
# vout: drains of M3 (A: voutp, B: voutn), each onto Metal4 going up
# (each drain jogs on Metal3 to its gate's x before it rises, so that the voutp and voutn verticals
# do not run side by side at the 0.51 um spacing of neighbouring strips)
proc JOGUP {net inst d g dy} {
    global up
    lassign [T $inst $d] x y; set y [expr {$y + $dy}]; set xg [TX $inst $g]
    VIA 2 $x $y; HW m3 $x $xg $y 0.3; VIA 3 $xg $y
    lappend up [list $net $xg $y]
}
foreach {d g net} {D1 G1 voutp D8 G8 voutp D2 G2 voutn D7 G7 voutn} { JOGUP $net mn $d $g 0.4 }

# --- CMFB pairs -------------------------------------------------------------------------------------
# Drawn without Metal2 on the gate contacts (viagate 0), so that the source and drain strips of these
# 0.5 um fingers can be lengthened on Metal2 (the minimum area) over the gate contacts and the ring
# down to the tail bar; each gate is reached by a Via1 on its top contact.
# (the contact's Metal1 is widened downwards over the gate so that it encloses the Via1 by 0.05 um;
# returns the height of the via)
proc GATE1 {x y} {
    set gy [expr {$y - 0.05}]
    R m1 [expr {$x - 0.25}] [expr {$y - 0.2}] [expr {$x + 0.25}] [expr {$y + 0.105}]
    R via1 [expr {$x - 0.1}] [expr {$gy - 0.1}] [expr {$x + 0.1}] [expr {$gy + 0.1}]
    PAD m2 $x $gy
    return $gy
}
foreach inst {cma cmb} tail {cmta cmtb} {
    set ytb [expr {$YB - 2.0}]
    set yv [expr {$YB - 1.1}]
    foreach t {S0 D0 S1 S2 S3 D3} { lassign [T $inst $t] x y; VW m2 $x [expr {$ytb - 0.15}] $y 0.2 }
    foreach t {D1 D2} { lassign [T $inst $t] x y; VW m2 $x [expr {$yv - 0.375}] $y 0.2 }
    # the tail: both sources, both dummies (every terminal) and the ring onto a Metal3 bar below
    foreach t {S0 D0 S1 S2 S3 D3} { VIA 2 [TX $inst $t] $ytb }
    foreach g {G0 G3} { lassign [T $inst $g] x y; set y [GATE1 $x $y]; VIA 2 $x $y; VW m3 $x [expr {$ytb - 0.15}] $y 0.2 }
    set xr [expr {[TX $inst S1] + 1.0}]
    R m1 [expr {$xr - 0.15}] [expr {[TY $inst B] + 0.08}] [expr {$xr + 0.15}] [expr {$ytb - 0.15}]
    STACK 1 3 $xr $ytb
    HW m3 [expr {[TX $inst D0] - 0.1}] [expr {[TX $inst D3] + 0.1}] $ytb 0.3
    PIN $tail m3 [expr {[TX $inst D0] + 2.0}] $ytb
    # signal side: Ma1 (A, finger 1) or Mb1 (B, finger 2) has its gate on vout and drain on vss;
    # Ma2 (A, finger 2) or Mb2 (B, finger 1) has its gate on vcm and drain on ng.
    if {$inst eq "cma"} { set fo 1; set fc 2; set vo voutp } else { set fo 2; set fc 1; set vo voutn }
    lassign [T $inst G$fo] x y; set y [GATE1 $x $y]; STACK 2 4 $x $y; lappend up [list $vo $x $y]
    lassign [T $inst G$fc] x y; set y [GATE1 $x $y]; STACK 2 4 $x $y; lappend down [list vcm $x $y]
    set x [TX $inst D$fo]; STACK 2 4 $x $yv; lappend up [list vss $x $yv]
    set x [TX $inst D$fc]; STACK 2 4 $x $yv; lappend down [list ng $x $yv]
}

# --- M1 pair: three wells -------------------------------------------------------------------------
# m1l: dummy (finger 0, every terminal on vxp) and A (finger 1: source vxp, drain vss, gate voutp)
# m1c: B and B (sources vxn, drains vss, gates voutn); m1r: A (finger 0) and dummy (finger 1, vxp)
# The vx bar of each well runs just under its ring (inside the well), where the ring's patch lands.
foreach inst {m1l m1c m1r} net {vxp vxn vxp} {
    set yrb [TY $inst B]
    set ybar [expr {$yrb - 0.35}]
    # the ring's patch at the outer dummy's strip (m1l, m1r) or left of the sources (m1c)
    switch $inst { m1l { set xr [TX $inst D0] } m1c { set xr [expr {[TX $inst B] - 1.9}] } m1r { set xr [TX $inst D1] } }
    RING $xr [expr {$yrb + 0.08}] $ybar
    switch $inst {
        m1l { set ts {D0 S0 S1}; set gs {G0}; set gv {G1}; set dv {D1} }
        m1c { set ts {S0 S1}; set gs {}; set gv {G0 G1}; set dv {D0 D1} }
        m1r { set ts {S0 S1 D1}; set gs {G1}; set gv {G0}; set dv {D0} }
    }
    foreach t $ts { TBAR $inst $t $ybar }
    foreach g $gs { lassign [T $inst $g] x y; VIA 2 $x [expr {2 * $YB - $y}]; VW m3 $x [expr {2 * $YB - $y - 0.15}] [expr {$ybar + 0.15}] 0.2 }
    set xs [concat $xr [lmap t $ts {TX $inst $t}]]
    HW m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.1}] [expr {[tcl::mathfunc::max {*}$xs] + 0.1}] $ybar 0.3
    VIA 3 $xr $ybar
    lappend down [list $net $xr $ybar]
    foreach g $gv { TUP [expr {$net eq "vxp" ? "voutp" : "voutn"}] $inst $g }
    foreach d $dv { TUP vss $inst $d 2.0 }
}

# --- M4 pair --------------------------------------------------------------------------------------
# fingers: 0 dummy, 1 A, 2 B, 3 B, 4 A, 5 dummy; A = M4 of the p half (gate vxp, drain voutp),
# B = M4 of the n half; sources on vs; dummies and the ring on vdd.
# (each drain jogs to its finger's source strip, vs, and rises there, between the top gate contacts)
foreach {d g net} {D1 S1 voutp D4 S4 voutp D2 S2 voutn D3 S3 voutn} { JOGUP $net m4 $d $g 3.0 }
foreach f {1 4} { lassign [T m4 G$f] x y; set y [expr {2 * $YB - $y}]; STACK 2 4 $x $y; lappend down [list vxp $x $y] }
foreach f {2 3} { lassign [T m4 G$f] x y; set y [expr {2 * $YB - $y}]; STACK 2 4 $x $y; lappend down [list vxn $x $y] }
set XPINS [expr {$XM4 + 14.0}]
foreach f {1 2 3 4} { TBAR m4 S$f $YB }
HW m3 [expr {[TX m4 S1] - 0.1}] $XPINS $YB 0.3
PIN vs m3 [expr {$XPINS - 0.5}] $YB
set yd [expr {$YB - 2.0}]
foreach t {D0 S0 S5 D5} { TBAR m4 $t $yd -2.0 }
foreach g {G0 G5} { lassign [T m4 $g] x y; set y [expr {2 * $YB - $y}]; VIA 2 $x $y; VW m3 $x [expr {$y - 0.15}] [expr {$yd + 0.15}] 0.2 }
set xring [expr {[TX m4 D5] + 0.51 + 0.3}]
R m1 [expr {[TX m4 D5] + 0.43}] [expr {$yd - 0.15}] [expr {$xring + 0.15}] [expr {$yd + 0.15}]
STACK 1 3 $xring $yd
HW m3 [expr {[TX m4 D0] - 0.1}] $XPINS $yd 0.3
PIN vdd m3 [expr {$XPINS - 0.5}] $yd

# ===================================================================================================
# 3. Buses and the verticals onto them
# ===================================================================================================
# vout lines of the array: Metal3 in each column channel from the highest tab down under the ring,
# then Metal4 down to its bus (voutp_a above voutn_a).
set allx {}
dict for {key ytop} $voutlines {
    lassign $key i net
    set xl [expr {[XS $i] + ($net eq "voutp" ? $XLP : $XLN)}]
    set ybus [expr {$net eq "voutp" ? $Y_VPA : $Y_VNA}]
    VW m3 $xl [expr {$YBOT - 1.5}] [expr {$ytop + 0.15}] 0.3
    VIA 3 $xl [expr {$YBOT - 1.5}]
    VW m4 $xl [expr {$ybus - 0.15}] [expr {$YBOT - 1.5}] 0.3
    VIA 3 $xl $ybus
    lappend allx $xl
    dict lappend busx ${net}_a $xl
}
foreach v $up {
    lassign $v net x y
    switch $net { voutp { set yt $Y_VPB } voutn { set yt $Y_VNB } vss { set yt $Y_VSS } }
    VW m4 $x $y [expr {$yt + 0.15}] 0.2
    VIA 3 $x $yt
    if {$net ne "vss"} { lappend allx $x; dict lappend busx ${net}_b $x } else { dict lappend busx vss $x }
}
foreach v $down {
    lassign $v net x y
    switch $net { vxp { set yt $Y_VXP } vxn { set yt $Y_VXN } vcm { set yt $Y_VCM } ng { set yt $Y_NG } }
    VW m4 $x [expr {$yt - 0.15}] $y 0.2
    VIA 3 $x $yt
    dict lappend busx $net $x
}
# voutp_a joins voutp_b left of every vout line; voutn_a joins voutn_b right of them.
set XLINKP [expr {[tcl::mathfunc::min {*}$allx] - 2.0}]
set XLINKN [expr {[tcl::mathfunc::max {*}$allx] + 2.0}]
foreach bus {voutp_a voutp_b} y [list $Y_VPA $Y_VPB] { dict lappend busx $bus $XLINKP; VIA 3 $XLINKP $y }
foreach bus {voutn_a voutn_b} y [list $Y_VNA $Y_VNB] { dict lappend busx $bus $XLINKN; VIA 3 $XLINKN $y }
VW m4 $XLINKP [expr {$Y_VPB - 0.15}] [expr {$Y_VPA + 0.15}] 0.3
VW m4 $XLINKN [expr {$Y_VNB - 0.15}] [expr {$Y_VNA + 0.15}] 0.3
# vss bus to the ring: Metal4 up to the ring's lowest row at its two corner units.
foreach s {-1 1} {
    set x [expr {$s * [XS $H]}]
    dict lappend busx vss $x
    VIA 3 $x $Y_VSS
    VW m4 $x [expr {$Y_VSS - 0.15}] [expr {[YS -$V] + [dict get $BAND vss]}] 0.6
}
# vx trunks: TopMetal2 down the sides to the vx buses, then TopVia2, TopVia1, Via4, Via3.
foreach net {vxp vxn} s {-1 1} ybus [list $Y_VXP $Y_VXN] {
    set x [expr {$s * $X_VX}]
    set ys [dict get $vxlines $net]
    VW m7 $x [expr {$ybus - 1.2}] [expr {[tcl::mathfunc::max {*}$ys] + 1.2}] 3.0
    VIA 6 $x $ybus
    set x5 [expr {$x - $s * 2.5}]
    HW m6 $x $x5 $ybus 2.4
    VIA 5 $x5 $ybus
    set x4 [expr {$x5 - $s * 1.5}]
    HW m5 $x5 $x4 $ybus 0.8
    VIA 4 $x4 $ybus
    set x3 [expr {$x4 - $s * 1.0}]
    HW m4 $x4 $x3 $ybus 0.4
    VIA 3 $x3 $ybus
    dict lappend busx $net $x3
}
# The buses (Metal3), each from its leftmost to its rightmost vertical.
foreach {bus y} [list voutp_a $Y_VPA voutn_a $Y_VNA voutp_b $Y_VPB voutn_b $Y_VNB vss $Y_VSS vxp $Y_VXP vxn $Y_VXN vcm $Y_VCM ng $Y_NG] {
    set xs [dict get $busx $bus]
    set w [expr {$bus eq "ng" ? 0.3 : 0.6}]
    HW m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] $y $w
}
PIN voutp m3 [expr {$XLINKP + 1.0}] $Y_VPB
PIN voutn m3 [expr {$XLINKN - 1.0}] $Y_VNB
PIN vss m3 [expr {[XS -$H] + 1.0}] $Y_VSS
PIN vxp m3 [expr {-$X_VX + 8.0}] $Y_VXP
PIN vxn m3 [expr {$X_VX - 8.0}] $Y_VXN
PIN vcm m3 [expr {[tcl::mathfunc::min {*}[dict get $busx vcm]] + 0.2}] $Y_VCM

CLOSE c4_core
