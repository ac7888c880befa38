* dac: the DACs and the range mirror at code 0 of range 0 (design review DR-3, and DR-1's DAC side)
* An off leg must not leak: the off legs of code 0 together must leak under 1% of a unit current at
* fast_hot; likewise the x8 range mirror's off legs. Outputs are held at 0.55 V (I1 outputs), 0.7 V
* (tail) and 0.65 V (CMFB tails); 100 nA PTAT into ibias at the circuit temperature.
* Off-leg share of an output = output current - the always-on leg's own current (its switch's
* channel current less the switch's drain junction current), as a share of the nominal unit
* current (1.1 nA for I1, 1.22 nA for I4, PTAT); the range mirror's off legs as a share of the
* always-on range-0 leg that feeds the same diode.
Bref 0 ibias I = 100n*(temper+273.15)/300.15
Btemp tsense 0 V = temper
Vdd vdd 0 {vdd}
Vrng rng 0 0
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 0
Xbr vdd 0 ibias rng vbp1 vbp4 vbpb vcm bias_ref
Xd1 vdd 0 vbp1 b0 b1 b2 b3 b4 outp outn dac_i1
Xd4 vdd 0 vbp4 b0 b1 b2 b3 b4 tail cmta cmtb dac_i4
Vop outp 0 0.55
Von outn 0 0.55
Vt tail 0 0.7
Va cmta 0 0.65
Vb cmtb 0 0.65
.control
op
let ptat = (v(tsense)+273.15)/300.15
let iu1 = 1.1e-9*ptat
let iu4 = 1.22e-9*ptat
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
let offleg_i1_pct = 100*max(s1p, s1n)/iu1
let offleg_i4_pct = 100*max(s4t, max(s4a, s4b))/iu4
let offleg_range_pct = 100*max(@n.xbr.xms1b.nsg13_hv_nmos[ids]/@n.xbr.xmn1a.nsg13_hv_nmos[ids], @n.xbr.xms4b.nsg13_hv_nmos[ids]/@n.xbr.xmn4a.nsg13_hv_nmos[ids])
echo "i1_code0_na = $&i1_code0_na"
echo "i4_code0_na = $&i4_code0_na"
echo "offleg_i1_pct = $&offleg_i1_pct"
echo "offleg_i4_pct = $&offleg_i4_pct"
echo "offleg_range_pct = $&offleg_range_pct"
.endc
.end
