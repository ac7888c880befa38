* core_f0: f0, Q and peak gain of the C4 core alone (c4_core with its CMFB) at code 0 of range 0
* The core's own bench, for its drawn-block configuration (signoff/c4_core.toml): no DAC, no reference
* chain and no follower, so that the row judges the core's transistors and capacitors (schematic or
* extracted) and nothing else. Ideal sources stand for the rest of the channel:
* - I1 = (n1 + 3)/3 x 1.227 nA into each vx, 2 I4 = 2 (n4 + 3)/3 x 1.578 nA into vs and into each
*   CMFB tail (the code law of the DACs, espira/codes.py), at n1 = n4 = 0 of range 0, and
*   PTAT like the 100 nA reference: x (T + 273.15)/300.15 at the circuit temperature T;
* - vcm from an ideal 0.25 V source (bias_ref gives 0.221 to 0.257 V over the corners);
* - inputs from ideal sources through 1 kohm, common mode 0.6 V, AC 1 V differential (the fixture's);
* - the outputs unloaded (in the channel they drive the followers' gates).
* benches/core_f0_post.py reads the AC sweep, written to core_f0.raw in the run folder, and prints
* f0_hz, q and peak_gain_db (the specification's extraction: the peak of |H| refined by interpolation,
* Q from the interpolated -3 dB points); the operating point's vout common mode is printed too.
.param n1 = 0 n4 = 0
Btemp tsense 0 V = temper
Vdd vdd 0 {vdd}
Bi1p vdd vxp I = 1.227n*(n1 + 3)/3*(temper + 273.15)/300.15
Bi1n vdd vxn I = 1.227n*(n1 + 3)/3*(temper + 273.15)/300.15
Bi4s vdd vs I = 1.578n*2*(n4 + 3)/3*(temper + 273.15)/300.15
Bi4a vdd cmta I = 1.578n*2*(n4 + 3)/3*(temper + 273.15)/300.15
Bi4b vdd cmtb I = 1.578n*2*(n4 + 3)/3*(temper + 273.15)/300.15
Vcm vcm 0 0.25
Vcmi cmi 0 0.6
Vip sp cmi dc 0 ac 0.5
Vin sn cmi dc 0 ac -0.5
Rsp sp inp 1k
Rsn sn inn 1k
Xcore vdd 0 inp inn voutp voutn vxp vxn vs cmta cmtb vcm c4_core
.control
set filetype=binary
op
let vout_cm = (v(voutp) + v(voutn))/2
let vout_cm_mv = 1000*vout_cm
let vx_cm_mv = 500*(v(vxp) + v(vxn))
let vs_mv = 1000*v(vs)
let temp_c = v(tsense)
echo "vout_cm_mv = $&vout_cm_mv"
echo "vx_cm_mv = $&vx_cm_mv"
echo "vs_mv = $&vs_mv"
echo "temp_c = $&temp_c"
ac dec 120 20 5e6
write core_f0.raw v(voutp) v(voutn)
.endc
.end
