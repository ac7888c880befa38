* A hand-written flat c4_core in the form of signoff's extraction of a drawn core (devices renumbered,
* nets named as in the schematic, fingers split, dummies with every terminal on one net). Written for
* tests/test_probes.py; the sizes are placeholders.
.subckt c4_core vdd vss inp inn voutp voutn vxp vxn vs cmta cmtb vcm
X0 vss vss cap_cmim l=28.5u w=28.5u
X1 vxp voutp vss vxp sg13_lv_pmos w=8u l=1u
X2 vss voutp vxp vxp sg13_lv_pmos w=8u l=1u
X3 voutp vxp vs vdd sg13_lv_pmos w=8u l=2u
X4 vs vxp voutp vdd sg13_lv_pmos w=8u l=2u
X5 voutp ng vss vss sg13_hv_nmos w=4u l=8u
X6 vss voutn vxn vxn sg13_lv_pmos w=16u l=1u
X7 voutn vxn vs vdd
+ sg13_lv_pmos w=16u l=2u
X8 voutn ng vss vss sg13_hv_nmos w=4u l=8u
X9 vss voutp cmta cmta sg13_lv_pmos w=0.5u l=8u
X10 cmta vcm ng cmta sg13_lv_pmos w=0.5u l=8u
X11 vss voutn cmtb cmtb sg13_lv_pmos w=0.5u l=8u
X12 ng vcm cmtb cmtb sg13_lv_pmos w=0.5u l=8u
X13 ng ng vss vss sg13_hv_nmos w=4u l=8u
X14 vss ng ng vss sg13_hv_nmos w=4u l=8u
X15 vdd vdd vdd vdd sg13_lv_pmos w=8u l=2u
Cw0 ng vss 1.5e-15
.ends
