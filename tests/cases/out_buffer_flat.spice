* out_buffer as a flat extraction would give it: devices renumbered, nets named as in the schematic,
* MSH in three fingers (one with drain and source swapped, one with its parameters on a continuation
* line), MF swapped, MS in two fingers, the power-down pull-down swapped, a dummy and a wiring
* capacitor on x.
.subckt out_buffer vdd vss in out vbpb vbnb pd
X0 out vbpb vdd vdd sg13_lv_pmos w=3.6u l=2u
X1 out in x out sg13_lv_pmos w=2u l=8u
X2 out x vss vss sg13_hv_nmos w=2u l=0.5u
X3 vss x out vss sg13_hv_nmos w=2u l=0.5u
X4 out x vss vss sg13_hv_nmos
+ w=2u l=0.5u
X5 x x vss vss sg13_hv_nmos w=2u l=0.5u
X6 x vbnb vss vss sg13_lv_nmos w=0.5u l=8u
X7 vss vbnb x vss sg13_lv_nmos w=0.5u l=8u
X8 vss vss vss vss sg13_hv_nmos w=2u l=0.5u
X9 vss pd out vss sg13_hv_nmos w=0.3u l=0.45u
Cw0 x vss 2.1e-15
.ends
