# dac_i4 layout, drawn by the body of layout/dac_i1.tcl.

set CELL dac_i4
set VBP vbp4
# Unit legs, top row first, with one dummy more at each end of every row. Rows -1 to -5 are rows +1
# to +5 turned about the centre, and so is row 0's right half, except for the legs that face each
# other next to the centre (T0 and Ta, A0 and B0, Aa and Ba) and the diode leg at the left end of
# row 0, which has a spare opposite. D is a diode leg, Tk, Ak and Bk are bit k of tail, cmta and
# cmtb, Ta, Aa and Ba the always-on legs and x a spare leg wired as a dummy.
set ROWS {
    {x  D  T4 A4 B4 D  D  B4 A4 T4 D  x }
    {x  T3 D  A3 D  B3 B3 D  A3 D  T3 x }
    {T4 A4 T4 B4 A4 B4 B4 A4 B4 T4 A4 T4}
    {A3 A2 A3 A2 T1 A1 B1 T2 B2 B3 B2 B3}
    {B4 D  B4 D  Ta A0 Aa Aa Ba T3 T3 T2}
    {D  T4 A4 T4 A4 T0 Ta A4 T4 A4 T4 x }
    {T2 T3 T3 Ba Aa Ba B0 Ta D  B4 D  B4}
    {B3 B2 B3 B2 T2 B1 A1 T1 A2 A3 A2 A3}
    {T4 A4 T4 B4 A4 B4 B4 A4 B4 T4 A4 T4}
    {x  T3 D  A3 D  B3 B3 D  A3 D  T3 x }
    {x  D  T4 A4 B4 D  D  B4 A4 T4 D  x }
}
set LEGS {D 21 T4 16 A4 16 B4 16 T3 8 A3 8 B3 8 T2 4 A2 4 B2 4 T1 2 A1 2 B1 2 T0 1 A0 1 B0 1 Ta 3 Aa 3 Ba 3}
set SWITCHES {
    tail {T0 nb0 1 T1 nb1 2 T2 nb2 4 T3 nb3 8 T4 nb4 16 Ta vss 3}
    cmta {A0 nb0 1 A1 nb1 2 A2 nb2 4 A3 nb3 8 A4 nb4 16 Aa vss 3}
    cmtb {B0 nb0 1 B1 nb1 2 B2 nb2 4 B3 nb3 8 B4 nb4 16 Ba vss 3}
    vbp4 {D vss 21}
}

source [file join [file dirname [info script]] dac_i1.tcl]
