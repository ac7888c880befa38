# Drawing helpers that every layout script sources: rectangles, vias, pins and the kit's generated
# devices, in um. Magic batch mode with the kit's magicrc; a script calls OPEN first and CLOSE last.

# A fresh top cell in build/layout, where every script writes (the kit's generator names each device
# cell by a hash of its parameters, so equal devices of two blocks share one file).
proc OPEN {cell} {
    global root
    set root [file normalize [file join [file dirname [info script]] ..]]
    file mkdir [file join $root build layout]
    cd [file join $root build layout]
    file delete -force $cell.mag
    load $cell -silent
    catch {cellname delete (UNNAMED)}
    units microns
    snap internal
    drc off
}

proc CLOSE {cell} {
    select top cell
    writeall force
    puts "$cell written to [pwd]"
    quit -noprompt
}

proc q {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

# A rectangle of one layer, corners in any order (um).
proc R {layer x1 y1 x2 y2} {
    set xa [q [expr {min($x1, $x2)}]]; set xb [q [expr {max($x1, $x2)}]]
    set ya [q [expr {min($y1, $y2)}]]; set yb [q [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}
proc HW {layer x1 x2 y w} { R $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}] }
proc VW {layer x y1 y2 w} { R $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2 }

# Metal names by level; a via from level n to n+1 with its pads (sizes from the kit's via generator:
# via1..via4 0.2 um areas; TopVia1 0.62 um under 1.64 um TopMetal1; TopVia2 1.9 um). A pad on Metal2
# to Metal5 is 0.2 um x 0.75 um upright, which meets the 0.144 um2 minimum area on its own and fits
# between the 0.51 um spaced strips of the generated devices; a Metal1 pad is 0.3 um square.
set METAL {x m1 m2 m3 m4 m5 m6 m7}
proc PAD {layer x y} {
    switch $layer {
        m1 { set w 0.3; set h 0.3 }
        m6 { set w 1.64; set h 1.64 }
        m7 { set w 2.4; set h 2.4 }
        default { set w 0.2; set h 0.75 }
    }
    R $layer [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]
}
proc VIA {n x y} {
    global METAL
    set lo [lindex $METAL $n]; set hi [lindex $METAL [expr {$n + 1}]]
    switch $n { 5 { set a 0.62 } 6 { set a 1.9 } default { set a 0.2 } }
    if {$n == 5} { R m5 [expr {$x - 0.41}] [expr {$y - 0.41}] [expr {$x + 0.41}] [expr {$y + 0.41}] } elseif {$n == 6} { R m6 [expr {$x - 1.05}] [expr {$y - 1.05}] [expr {$x + 1.05}] [expr {$y + 1.05}] } else { PAD $lo $x $y }
    PAD $hi $x $y
    R via$n [expr {$x - $a / 2}] [expr {$y - $a / 2}] [expr {$x + $a / 2}] [expr {$y + $a / 2}]
}
# A bare 0.2 um cut of one via layer, with no pads.
proc CUT {layer x y} { R $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] }

# Vias from level lo up to level hi at one point (stacked Via1 to Via3 pass the kit's DRC deck).
proc STACK {lo hi x y} { for {set n $lo} {$n < $hi} {incr n} { VIA $n $x $y } }

# A label and port on metal in the top cell.
proc PIN {name layer x y} {
    box values [q [expr {$x - 0.1}]]um [q [expr {$y - 0.1}]]um [q [expr {$x + 0.1}]]um [q [expr {$y + 0.1}]]um
    label $name center $layer
    select area label
    port make
    select clear
}

# A generated device, moved so that its drawn extents are centred on (cx, cy).
proc DEVICE {inst cx cy gen args} {
    box values 0um 0um 0um 0um
    magic::gencell sg13g2::$gen $inst {*}$args
    select cell $inst
    lassign [box values] x1 y1 x2 y2
    move to [q [expr {$cx - ($x2 - $x1) / 2.0}]]um [q [expr {$cy - ($y2 - $y1) / 2.0}]]um
    select clear
}
# Where a device's terminal label lies (its contact), {x y} in um.
proc T {inst lab} {
    findlabel $inst/$lab
    lassign [box values] x y
    select clear
    return [list $x $y]
}
proc TX {inst lab} { return [lindex [T $inst $lab] 0] }
proc TY {inst lab} { return [lindex [T $inst $lab] 1] }
