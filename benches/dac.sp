* dac: the DACs and the range mirror at code 0 of range 0 (design review DR-3, and DR-1's DAC side)
* An off leg must not leak: the off legs of code 0 together must leak under 1% of a unit current at
* fast_hot; likewise the x8 range mirror's off legs. Outputs are held at 0.55 V (I1 outputs), 0.7 V
* (tail) and 0.65 V (CMFB tails); 100 nA PTAT into ibias at the circuit temperature.
* The code law (espira/codes.py): I1 = (n1 + 3)/3 x Iu1 into each I1 output and 2 I4 = 2 (n4 + 3)/3
* x Iu4 into each I4 output, Iu1 = 1.227 nA and Iu4 = 1.578 nA at 27 C (PTAT), so the nominal
* code-0 currents are I1 = Iu1 and I4 = Iu4, and code 31 gives 34/3 of each.
* Off-leg share of an output = output current - the always-on part's own current (its switch's
* channel current less the switch's drain junction current; one switch carries the whole part),
* as a share of Iu1 (I1, the code-0 current) or of Iu4 (an I4 output, which carries 2 Iu4 at
* code 0); the range mirror's off legs as a share of the always-on range-0 leg that feeds the same
* diode. Each DAC's code-0 and code-31 currents are printed against nominal (ratio = 1 is nominal);
* I4 is half of an I4 output, the smallest output counted.
Bref 0 ibias I = 100n*(temper+273.15)/300.15
Btemp tsense 0 V = temper
Vdd vdd 0 {vdd}
Vrng rng 0 0
Vpd pd 0 0
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 0
Xbr vdd 0 ibias rng pd vbp1 vbp4 vbpb vcm vbnb pdb bias_ref
Xd1 vdd 0 vbp1 b0 b1 b2 b3 b4 outp outn pdb dac_i1
Xd4 vdd 0 vbp4 b0 b1 b2 b3 b4 tail cmta cmtb pdb dac_i4
Vop outp 0 0.55
Von outn 0 0.55
Vt tail 0 0.7
Va cmta 0 0.65
Vb cmtb 0 0.65
.control
op
let ptat = (v(tsense)+273.15)/300.15
let iu1 = 1.227e-9*ptat
let iu4 = 1.578e-9*ptat
let i1p = i(vop)
let i1n = i(von)
let i4t = i(vt)
let i4a = i(va)
let i4b = i(vb)
let s1p = i1p - (@n.xd1.xmsp0.nsg13_hv_pmos[ids] - @n.xd1.xmsp0.nsg13_hv_pmos[ijd])
let s1n = i1n - (@n.xd1.xmsn0.nsg13_hv_pmos[ids] - @n.xd1.xmsn0.nsg13_hv_pmos[ijd])
let s4t = i4t - (@n.xd4.xmst0.nsg13_hv_pmos[ids] - @n.xd4.xmst0.nsg13_hv_pmos[ijd])
let s4a = i4a - (@n.xd4.xmsa0.nsg13_hv_pmos[ids] - @n.xd4.xmsa0.nsg13_hv_pmos[ijd])
let s4b = i4b - (@n.xd4.xmsb0.nsg13_hv_pmos[ids] - @n.xd4.xmsb0.nsg13_hv_pmos[ijd])
let i1_code0_na = 1e9*min(i1p, i1n)
let i4_code0_na = 1e9*min(i4t, min(i4a, i4b))/2
let i1_code0_nom_na = 1e9*iu1
let i4_code0_nom_na = 1e9*iu4
let i1_code0_ratio = i1_code0_na/i1_code0_nom_na
let i4_code0_ratio = i4_code0_na/i4_code0_nom_na
let offleg_i1_pct = 100*max(s1p, s1n)/iu1
let offleg_i4_pct = 100*max(s4t, max(s4a, s4b))/iu4
let offleg_range_pct = 100*max(@n.xbr.xms1b.nsg13_hv_nmos[ids]/@n.xbr.xmn1a.nsg13_hv_nmos[ids], @n.xbr.xms4b.nsg13_hv_nmos[ids]/@n.xbr.xmn4a.nsg13_hv_nmos[ids])
echo "i1_code0_na = $&i1_code0_na"
echo "i1_code0_nom_na = $&i1_code0_nom_na"
echo "i1_code0_ratio = $&i1_code0_ratio"
echo "i4_code0_na = $&i4_code0_na"
echo "i4_code0_nom_na = $&i4_code0_nom_na"
echo "i4_code0_ratio = $&i4_code0_ratio"
echo "offleg_i1_pct = $&offleg_i1_pct"
echo "offleg_i4_pct = $&offleg_i4_pct"
echo "offleg_range_pct = $&offleg_range_pct"
let i1_code31_nom_na = 1e9*iu1*34/3
let i4_code31_nom_na = 1e9*iu4*34/3
* code 31: every bit pin at vdd; the nominal currents stay in the first operating point's plot, op1
let vhi = v(vdd)
alter @vb0[dc] = $&vhi
alter @vb1[dc] = $&vhi
alter @vb2[dc] = $&vhi
alter @vb3[dc] = $&vhi
alter @vb4[dc] = $&vhi
op
let i1_code31_na = 1e9*min(i(vop), i(von))
let i4_code31_na = 1e9*min(i(vt), min(i(va), i(vb)))/2
let i1_code31_ratio = i1_code31_na/op1.i1_code31_nom_na
let i4_code31_ratio = i4_code31_na/op1.i4_code31_nom_na
echo "i1_code31_na = $&i1_code31_na"
echo "i1_code31_nom_na = $&op1.i1_code31_nom_na"
echo "i1_code31_ratio = $&i1_code31_ratio"
echo "i4_code31_na = $&i4_code31_na"
echo "i4_code31_nom_na = $&op1.i4_code31_nom_na"
echo "i4_code31_ratio = $&i4_code31_ratio"
.endc
.end
