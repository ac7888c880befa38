* out_buffer as a flat extraction would give it: devices renumbered, nets named as in the schematic,
* MSH in three fingers (one with drain and source swapped, one with its parameters on a continuation
* line), MF and MC swapped, MS in two fingers, the power-down pull-down swapped, a dummy and a wiring
* capacitor on x.
.subckt out_buffer vdd vss in out vbpb vbnb pd
X0 out vbpb vdd vdd sg13_lv_pmos w=3.6u l=2u
X1 out in y out sg13_lv_pmos w=1u l=4u
X2 out x vss vss sg13_lv_nmos w=0.15u l=2u
X3 vss x out vss sg13_lv_nmos w=0.15u l=2u
X4 out x vss vss sg13_lv_nmos
+ w=0.15u l=2u
X5 x x vss vss sg13_lv_nmos w=0.15u l=2u
X6 y vbnb vss vss sg13_lv_nmos w=0.5u l=8u
X7 vss vbnb y vss sg13_lv_nmos w=0.5u l=8u
X8 vss vss vss vss sg13_lv_nmos w=0.15u l=2u
X9 vss pd out vss sg13_hv_nmos w=0.3u l=0.45u
X10 y vss x vdd sg13_lv_pmos w=0.5u l=0.5u
Cw0 x vss 2.1e-15
.ends
