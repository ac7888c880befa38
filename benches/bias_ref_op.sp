* bias_ref_op: bias_ref alone at its operating point, range 0 and range 1
Bref 0 ibias I = 100n*(temper+273.15)/300.15
Btemp tsense 0 V = temper
Vdd vdd 0 {vdd}
Vrng rng 0 0
Vpd pd 0 0
Xbr vdd 0 ibias rng pd vbp1 vbp4 vbpb vcm vbnb pdb bias_ref

* the DACs' diodes, each behind its always-on switch
XP1 x1 vbp1 vdd vdd sg13_lv_pmos w=2u l=10u m=54
XP1S vbp1 0 x1 vdd sg13_hv_pmos w=0.3u l=4u m=54
XP4 x4 vbp4 vdd vdd sg13_lv_pmos w=2u l=10u m=21
XP4S vbp4 0 x4 vdd sg13_hv_pmos w=0.3u l=4u m=21

* The extracted netlist renames MPB, so we read the follower leg from a copy of MPB with its drain
* held at vbpb: same gate, source and drain voltages, so the same current.
XPC nc vbpb vdd vdd sg13_lv_pmos w=0.4u l=2u
Vleg nc ncf 0
Eleg ncf 0 vbpb 0 1

.control
op
let iref = 100e-9*(v(tsense)+273.15)/300.15
let share = 6.33/(9*10.06)
let vcm_v = v(vcm)
let follower_r0_na = 1e9*i(vleg)
let follower_r0_ratio = i(vleg)/(2*share*iref)
echo "vcm_v = $&vcm_v"
echo "vbp1_v = $&v(vbp1)"
echo "vbp4_v = $&v(vbp4)"
echo "vbpb_r0_v = $&v(vbpb)"
echo "follower_r0_na = $&follower_r0_na"
echo "follower_r0_ratio = $&follower_r0_ratio"

* range 1
let vhi = v(vdd)
alter @vrng[dc] = $&vhi
op
let follower_r1_na = 1e9*i(vleg)
let follower_r1_ratio = i(vleg)/(8*op1.share*op1.iref)
let follower_range_ratio = 1e9*i(vleg)/op1.follower_r0_na
echo "vcm_r1_v = $&v(vcm)"
echo "vbpb_r1_v = $&v(vbpb)"
echo "follower_r1_na = $&follower_r1_na"
echo "follower_r1_ratio = $&follower_r1_ratio"
echo "follower_range_ratio = $&follower_range_ratio"
.endc
.end
