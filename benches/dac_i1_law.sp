* dac_i1_law: dac_i1 alone, each output's current at codes 0 and 31 against the code law
* The ideal reference stands for bias_ref's range-0 chain leg (2 of the 9.054 units of its ibias
* diode, 22.09 nA at 27 C, PTAT like the 100 nA reference) and is drawn out of the vbp1 diode. The
* law is I = (n + 3)/54 x Iref into each output (54 diode legs); outputs held at 0.55 V as in dac.sp.
Btemp tsense 0 V = temper
Vdd vdd 0 {vdd}
Vpdb pdb 0 {vdd}
Bref vbp1 0 I = 100n*2/9.054*(temper + 273.15)/300.15
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 0
Vop outp 0 0.55
Von outn 0 0.55
Xdac vdd 0 vbp1 b0 b1 b2 b3 b4 outp outn pdb dac_i1
.control
op
let iref = 100e-9*2/9.054*(v(tsense) + 273.15)/300.15
let law0 = iref*3/54
let outp_code0_ratio = i(vop)/law0
let outn_code0_ratio = i(von)/law0
let outp_code0_na = 1e9*i(vop)
let outn_code0_na = 1e9*i(von)
let vbp1_mv = 1000*v(vbp1)
echo "outp_code0_na = $&outp_code0_na"
echo "outn_code0_na = $&outn_code0_na"
echo "outp_code0_ratio = $&outp_code0_ratio"
echo "outn_code0_ratio = $&outn_code0_ratio"
echo "vbp1_code0_mv = $&vbp1_mv"
let vhi = v(vdd)
alter @vb0[dc] = $&vhi
alter @vb1[dc] = $&vhi
alter @vb2[dc] = $&vhi
alter @vb3[dc] = $&vhi
alter @vb4[dc] = $&vhi
op
let law31 = op1.iref*34/54
let outp_code31_ratio = i(vop)/law31
let outn_code31_ratio = i(von)/law31
let outp_code31_na = 1e9*i(vop)
let outn_code31_na = 1e9*i(von)
echo "outp_code31_na = $&outp_code31_na"
echo "outn_code31_na = $&outn_code31_na"
echo "outp_code31_ratio = $&outp_code31_ratio"
echo "outn_code31_ratio = $&outn_code31_ratio"
.endc
.end
