* out_buffer_bw: -3 dB bandwidth of one output follower alone into one pin's share of the fixture, range 0
* Each bias line comes from a kit diode equal to bias_ref's leg (MPB for vbpb, MNBN for vbnb), fed the
* current that bias_ref's schematic gives that leg in range 0 at tt (13.68 nA and 7.53 nA), PTAT like
* the 100 nA reference. The input sits at the core's output common mode at code 0 of range 0 (core_f0
* prints 250 to 252 mV over the corners), which puts out near the channel's 0.61 V.
.param ibp = 13.68n ibn = 7.53n vin = 0.25
Vdd vdd 0 {vdd}
Btemp tsense 0 V = temper

* bias lines
Bbp vbpb 0 I = ibp*(temper + 273.15)/300.15
XMPB vbpb vbpb vdd vdd sg13_lv_pmos w=0.4u l=2u ng=1 m=1
Bbn 0 vbnb I = ibn*(temper + 273.15)/300.15
XMNBN vbnb vbnb 0 0 sg13_lv_nmos w=0.5u l=8u ng=1 m=1

Vpd pd 0 0
Vin in 0 dc {vin} ac 1
Xbuf vdd 0 in out vbpb vbnb pd out_buffer

* the fixture's C1 copy on one pin, 11 units
XCL1 out 0 cap_cmim w=28.5u l=28.5u
XCL2 out 0 cap_cmim w=28.5u l=28.5u
XCL3 out 0 cap_cmim w=28.5u l=28.5u
XCL4 out 0 cap_cmim w=28.5u l=28.5u
XCL5 out 0 cap_cmim w=28.5u l=28.5u
XCL6 out 0 cap_cmim w=28.5u l=28.5u
XCL7 out 0 cap_cmim w=28.5u l=28.5u
XCL8 out 0 cap_cmim w=28.5u l=28.5u
XCL9 out 0 cap_cmim w=28.5u l=28.5u
XCL10 out 0 cap_cmim w=28.5u l=28.5u
XCL11 out 0 cap_cmim w=28.5u l=28.5u

.control
set filetype=binary
op
let vout_mv = 1000*v(out)
let vbpb_mv = 1000*v(vbpb)
let vbnb_mv = 1000*v(vbnb)
let temp_c = v(tsense)
echo "vout_mv = $&vout_mv"
echo "vbpb_mv = $&vbpb_mv"
echo "vbnb_mv = $&vbnb_mv"
echo "temp_c = $&temp_c"

ac dec 100 10 20e6
write out_buffer_bw.raw v(out)
meas ac gain_db find vdb(out) at=10
let level = gain_db - 3.0103
meas ac bw_hz when vdb(out)=$&level fall=1
meas ac peak_db max vdb(out)
let bw_khz = bw_hz/1000
let peaking_db = peak_db - gain_db
echo "gain_db = $&gain_db"
echo "peaking_db = $&peaking_db"
echo "bw_khz = $&bw_khz"
.endc
.end
