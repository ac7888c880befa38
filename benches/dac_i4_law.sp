* dac_i4_law: dac_i4 alone, each output's current at codes 0 and 31 against the code law
* The ideal reference stands for bias_ref's range-0 chain leg (2 of the 9.054 units of its ibias
* diode, 22.09 nA at 27 C, PTAT like the 100 nA reference) and is drawn out of the vbp4 diode. The
* law is 2 I4 = (n + 3)/21 x Iref into each output (21 diode legs of the same double unit); the
* outputs are held as in dac.sp (tail 0.7 V, cmta and cmtb 0.65 V).
Btemp tsense 0 V = temper
Vdd vdd 0 {vdd}
Vpdb pdb 0 {vdd}
Bref vbp4 0 I = 100n*2/9.054*(temper + 273.15)/300.15
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 0
Vt tail 0 0.7
Va cmta 0 0.65
Vb cmtb 0 0.65
Xdac vdd 0 vbp4 b0 b1 b2 b3 b4 tail cmta cmtb pdb dac_i4
.control
op
let iref = 100e-9*2/9.054*(v(tsense) + 273.15)/300.15
let law0 = iref*3/21
let tail_code0_ratio = i(vt)/law0
let cmta_code0_ratio = i(va)/law0
let cmtb_code0_ratio = i(vb)/law0
let tail_code0_na = 1e9*i(vt)
let cmta_code0_na = 1e9*i(va)
let cmtb_code0_na = 1e9*i(vb)
let vbp4_mv = 1000*v(vbp4)
echo "tail_code0_na = $&tail_code0_na"
echo "cmta_code0_na = $&cmta_code0_na"
echo "cmtb_code0_na = $&cmtb_code0_na"
echo "tail_code0_ratio = $&tail_code0_ratio"
echo "cmta_code0_ratio = $&cmta_code0_ratio"
echo "cmtb_code0_ratio = $&cmtb_code0_ratio"
echo "vbp4_code0_mv = $&vbp4_mv"
let vhi = v(vdd)
alter @vb0[dc] = $&vhi
alter @vb1[dc] = $&vhi
alter @vb2[dc] = $&vhi
alter @vb3[dc] = $&vhi
alter @vb4[dc] = $&vhi
op
let law31 = op1.iref*34/21
let tail_code31_ratio = i(vt)/law31
let cmta_code31_ratio = i(va)/law31
let cmtb_code31_ratio = i(vb)/law31
let tail_code31_na = 1e9*i(vt)
let cmta_code31_na = 1e9*i(va)
let cmtb_code31_na = 1e9*i(vb)
echo "tail_code31_na = $&tail_code31_na"
echo "cmta_code31_na = $&cmta_code31_na"
echo "cmtb_code31_na = $&cmtb_code31_na"
echo "tail_code31_ratio = $&tail_code31_ratio"
echo "cmta_code31_ratio = $&cmta_code31_ratio"
echo "cmtb_code31_ratio = $&cmtb_code31_ratio"
.endc
.end
