v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {c4_half: one half of the C4 core} -560 -720 0 0 0.5 0.5 {}
T {C1 input capacitor, C2 feedback capacitor, Cout load; M4 amplifier, M1 feedback follower, M3 load (gate from the CMFB)} -560 -660 0 0 0.25 0.25 {}
T {Ports} -560 -570 0 0 0.35 0.35 {}
C {iopin.sym} -560 -520 0 0 {name=p1 lab=vdd}
C {iopin.sym} -560 -480 0 0 {name=p2 lab=vss}
C {iopin.sym} -560 -440 0 0 {name=p3 lab=in}
C {iopin.sym} -560 -400 0 0 {name=p4 lab=vx}
C {iopin.sym} -560 -360 0 0 {name=p5 lab=vout}
C {iopin.sym} -560 -320 0 0 {name=p6 lab=vs}
C {iopin.sym} -560 -280 0 0 {name=p7 lab=ng}
C {sg13g2_pr/cap_cmim.sym} 0 -480 0 0 {name=C1[10:0] model=cap_cmim w=28.5e-6 l=28.5e-6 m=1 spiceprefix=X}
N 0 -510 0 -530 {lab=vx}
C {lab_pin.sym} 0 -530 0 1 {name=l1 sig_type=std_logic lab=vx}
N 0 -450 0 -430 {lab=in}
C {lab_pin.sym} 0 -430 0 1 {name=l2 sig_type=std_logic lab=in}
T {C1, 13.45 pF: 11 separate units of 28.5 um x
28.5 um (1.223 pF each; the kit's generator draws
at most 30 um, and each unit mismatches on its
own). The 1 nA rule fixes the current, so C1 with
Cout sets f0: code 0 of range 0 near 0.74 kHz (tt).
Top plate (PLUS) on vx, bottom plate on the input.} -60 -400 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 500 -480 0 0 {name=C2 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
N 500 -510 500 -530 {lab=vx}
C {lab_pin.sym} 500 -530 0 1 {name=l3 sig_type=std_logic lab=vx}
N 500 -450 500 -430 {lab=vout}
C {lab_pin.sym} 500 -430 0 1 {name=l4 sig_type=std_logic lab=vout}
T {C2 MIM part, 25 fF, kept small: the rest of
C2 (Cgd of M4, M1's gate capacitance, CT/A)
already dominates; C2 sets Qmax.} 440 -400 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -480 0 0 {name=Co[3:0] model=cap_cmim w=28.5e-6 l=28.5e-6 m=1 spiceprefix=X}
N 1000 -510 1000 -530 {lab=vout}
C {lab_pin.sym} 1000 -530 0 1 {name=l5 sig_type=std_logic lab=vout}
N 1000 -450 1000 -430 {lab=vss}
C {lab_pin.sym} 1000 -430 0 1 {name=l6 sig_type=std_logic lab=vss}
T {Cout, 4.89 pF: 4 units of C1's unit (Cout/C1
= 4/11, a ratio of equal units). Q follows
sqrt(r CT/CO) with r = gm4/gm1: CT/CO near 2.8
puts Q 0.6 to 4.5 in each 10% window.} 940 -400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=M4 l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -150 20 -170 {lab=vs}
C {lab_pin.sym} 20 -170 0 1 {name=l7 sig_type=std_logic lab=vs}
N 20 -90 20 -70 {lab=vout}
C {lab_pin.sym} 20 -70 0 1 {name=l8 sig_type=std_logic lab=vout}
N -20 -120 -60 -120 {lab=vx}
C {lab_pin.sym} -60 -120 0 0 {name=l9 sig_type=std_logic lab=vx}
N 20 -120 100 -120 {lab=vdd}
C {lab_pin.sym} 100 -120 0 1 {name=l10 sig_type=std_logic lab=vdd}
T {M4 common-source amplifier, W/L 8, well at
vdd: the body effect keeps Vsd4 = Vsg1 + Vsg4
over 0.16 V at low codes at fast_hot, while the
width leaves the stack room at slow_cold high
codes of range 1. L 2u for the gain A = gm4/go.} -60 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -120 0 0 {name=M1 l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 520 -150 520 -170 {lab=vx}
C {lab_pin.sym} 520 -170 0 1 {name=l11 sig_type=std_logic lab=vx}
N 520 -90 520 -70 {lab=vss}
C {lab_pin.sym} 520 -70 0 1 {name=l12 sig_type=std_logic lab=vss}
N 480 -120 440 -120 {lab=vout}
C {lab_pin.sym} 440 -120 0 0 {name=l13 sig_type=std_logic lab=vout}
N 520 -120 600 -120 {lab=vx}
C {lab_pin.sym} 600 -120 0 1 {name=l14 sig_type=std_logic lab=vx}
T {M1 subthreshold feedback follower, well at its
source vx (the C4 transfer function). W/L 16
lowers Vsg1 at range 1's high codes (stack at
slow_cold); its gate capacitance lies across C2,
which the Q windows still allow.} 440 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -120 0 0 {name=M3 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1020 -150 1020 -170 {lab=vout}
C {lab_pin.sym} 1020 -170 0 1 {name=l15 sig_type=std_logic lab=vout}
N 1020 -90 1020 -70 {lab=vss}
C {lab_pin.sym} 1020 -70 0 1 {name=l16 sig_type=std_logic lab=vss}
N 980 -120 940 -120 {lab=ng}
C {lab_pin.sym} 940 -120 0 0 {name=l17 sig_type=std_logic lab=ng}
N 1020 -120 1100 -120 {lab=vss}
C {lab_pin.sym} 1100 -120 0 1 {name=l18 sig_type=std_logic lab=vss}
T {M3 load, carries all of I4, gate driven by the
CMFB. Thick oxide: the lv NMOS shows an Early
voltage of only 1 to 5 V at Vds 0.25 V, the hv
NMOS 20 to 60 V; L 8u keeps A >= 150 up to
range 1's high codes.} 940 -40 0 0 0.25 0.25 {}
