v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {c4_core: two C4 halves, the CMFB and the dummy devices of the drawn core} -560 -720 0 0 0.5 0.5 {}
T {Drawn by layout/c4_core.tcl: the estimated wire loads went with the drawing, whose extraction holds the wires' capacitance. The dummies below are tied as drawn (every terminal on one net).} -560 -660 0 0 0.25 0.25 {}
T {Ports} -560 -570 0 0 0.35 0.35 {}
C {iopin.sym} -560 -520 0 0 {name=p1 lab=vdd}
C {iopin.sym} -560 -480 0 0 {name=p2 lab=vss}
C {iopin.sym} -560 -440 0 0 {name=p3 lab=inp}
C {iopin.sym} -560 -400 0 0 {name=p4 lab=inn}
C {iopin.sym} -560 -360 0 0 {name=p5 lab=voutp}
C {iopin.sym} -560 -320 0 0 {name=p6 lab=voutn}
C {iopin.sym} -560 -280 0 0 {name=p7 lab=vxp}
C {iopin.sym} -560 -240 0 0 {name=p8 lab=vxn}
C {iopin.sym} -560 -200 0 0 {name=p9 lab=vs}
C {iopin.sym} -560 -160 0 0 {name=p10 lab=cmta}
C {iopin.sym} -560 -120 0 0 {name=p11 lab=cmtb}
C {iopin.sym} -560 -80 0 0 {name=p12 lab=vcm}
C {c4_half.sym} 0 -450 0 0 {name=Xp}
N 0 -540 0 -570 {lab=vdd}
C {lab_pin.sym} 0 -570 0 1 {name=l1 sig_type=std_logic lab=vdd}
N 0 -360 0 -330 {lab=vss}
C {lab_pin.sym} 0 -330 0 1 {name=l2 sig_type=std_logic lab=vss}
N -100 -490 -140 -490 {lab=inp}
C {lab_pin.sym} -140 -490 0 0 {name=l3 sig_type=std_logic lab=inp}
N 100 -490 140 -490 {lab=vxp}
C {lab_pin.sym} 140 -490 0 1 {name=l4 sig_type=std_logic lab=vxp}
N 100 -450 140 -450 {lab=voutp}
C {lab_pin.sym} 140 -450 0 1 {name=l5 sig_type=std_logic lab=voutp}
N -100 -450 -140 -450 {lab=vs}
C {lab_pin.sym} -140 -450 0 0 {name=l6 sig_type=std_logic lab=vs}
N -100 -410 -140 -410 {lab=ng}
C {lab_pin.sym} -140 -410 0 0 {name=l7 sig_type=std_logic lab=ng}
T {Xp: positive half.} -100 -290 0 0 0.25 0.25 {}
C {c4_half.sym} 500 -450 0 0 {name=Xn}
N 500 -540 500 -570 {lab=vdd}
C {lab_pin.sym} 500 -570 0 1 {name=l8 sig_type=std_logic lab=vdd}
N 500 -360 500 -330 {lab=vss}
C {lab_pin.sym} 500 -330 0 1 {name=l9 sig_type=std_logic lab=vss}
N 400 -490 360 -490 {lab=inn}
C {lab_pin.sym} 360 -490 0 0 {name=l10 sig_type=std_logic lab=inn}
N 600 -490 640 -490 {lab=vxn}
C {lab_pin.sym} 640 -490 0 1 {name=l11 sig_type=std_logic lab=vxn}
N 600 -450 640 -450 {lab=voutn}
C {lab_pin.sym} 640 -450 0 1 {name=l12 sig_type=std_logic lab=voutn}
N 400 -450 360 -450 {lab=vs}
C {lab_pin.sym} 360 -450 0 0 {name=l13 sig_type=std_logic lab=vs}
N 400 -410 360 -410 {lab=ng}
C {lab_pin.sym} 360 -410 0 0 {name=l14 sig_type=std_logic lab=ng}
T {Xn: negative half.} 400 -290 0 0 0.25 0.25 {}
C {cmfb.sym} 1000 -450 0 0 {name=Xcm}
N 1000 -540 1000 -570 {lab=vdd}
C {lab_pin.sym} 1000 -570 0 1 {name=l15 sig_type=std_logic lab=vdd}
N 1000 -360 1000 -330 {lab=vss}
C {lab_pin.sym} 1000 -330 0 1 {name=l16 sig_type=std_logic lab=vss}
N 900 -490 860 -490 {lab=voutp}
C {lab_pin.sym} 860 -490 0 0 {name=l17 sig_type=std_logic lab=voutp}
N 900 -450 860 -450 {lab=voutn}
C {lab_pin.sym} 860 -450 0 0 {name=l18 sig_type=std_logic lab=voutn}
N 900 -410 860 -410 {lab=vcm}
C {lab_pin.sym} 860 -410 0 0 {name=l19 sig_type=std_logic lab=vcm}
N 1100 -490 1140 -490 {lab=cmta}
C {lab_pin.sym} 1140 -490 0 1 {name=l20 sig_type=std_logic lab=cmta}
N 1100 -450 1140 -450 {lab=cmtb}
C {lab_pin.sym} 1140 -450 0 1 {name=l21 sig_type=std_logic lab=cmtb}
N 1100 -410 1140 -410 {lab=ng}
C {lab_pin.sym} 1140 -410 0 1 {name=l22 sig_type=std_logic lab=ng}
T {Xcm: common-mode feedback, drives
the M3 loads of both halves through
ng.} 900 -290 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 -130 0 0 {name=Cd[31:0] model=cap_cmim w=28.5e-6 l=28.5e-6 m=1 spiceprefix=X}
N 0 -160 0 -180 {lab=vss}
C {lab_pin.sym} 0 -180 0 1 {name=l23 sig_type=std_logic lab=vss}
N 0 -100 0 -80 {lab=vss}
C {lab_pin.sym} 0 -80 0 1 {name=l24 sig_type=std_logic lab=vss}
T {Cd: dummy MIM units of the capacitor array, the
same 28.5 um unit as C1 and Cout, both plates on vss:
the ring around the array and its spare slots
(32 with 11 C1 and 4 Cout units per half; the
layout script prints the count and checks it here).} -60 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -130 0 0 {name=Mdum4[1:0] l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 420 -160 420 -180 {lab=vdd}
C {lab_pin.sym} 420 -180 0 1 {name=ld4_0 sig_type=std_logic lab=vdd}
N 420 -100 420 -80 {lab=vdd}
C {lab_pin.sym} 420 -80 0 1 {name=ld4_1 sig_type=std_logic lab=vdd}
N 380 -130 340 -130 {lab=vdd}
C {lab_pin.sym} 340 -130 0 0 {name=ld4_2 sig_type=std_logic lab=vdd}
N 420 -130 500 -130 {lab=vdd}
C {lab_pin.sym} 500 -130 0 1 {name=ld4_3 sig_type=std_logic lab=vdd}
T {Mdum4: the end dummies of the M4 row (a finger
of M4, 8u/2u), every terminal on vdd, the well.} 340 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -130 0 0 {name=Mdum1[1:0] l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 770 -160 770 -180 {lab=vxp}
C {lab_pin.sym} 770 -180 0 1 {name=ld1_0 sig_type=std_logic lab=vxp}
N 770 -100 770 -80 {lab=vxp}
C {lab_pin.sym} 770 -80 0 1 {name=ld1_1 sig_type=std_logic lab=vxp}
N 730 -130 690 -130 {lab=vxp}
C {lab_pin.sym} 690 -130 0 0 {name=ld1_2 sig_type=std_logic lab=vxp}
N 770 -130 850 -130 {lab=vxp}
C {lab_pin.sym} 850 -130 0 1 {name=ld1_3 sig_type=std_logic lab=vxp}
T {Mdum1: the end dummies of the M1 row (a finger
of M1, 8u/1u), each in an outer well of M1 of the
p half, every terminal on vxp, that well's net.} 690 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -130 0 0 {name=Mdum3[1:0] l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1120 -160 1120 -180 {lab=vss}
C {lab_pin.sym} 1120 -180 0 1 {name=ld3_0 sig_type=std_logic lab=vss}
N 1120 -100 1120 -80 {lab=vss}
C {lab_pin.sym} 1120 -80 0 1 {name=ld3_1 sig_type=std_logic lab=vss}
N 1080 -130 1040 -130 {lab=vss}
C {lab_pin.sym} 1040 -130 0 0 {name=ld3_2 sig_type=std_logic lab=vss}
N 1120 -130 1200 -130 {lab=vss}
C {lab_pin.sym} 1200 -130 0 1 {name=ld3_3 sig_type=std_logic lab=vss}
T {Mdum3: the end dummies of the row of M3 and the
CMFB diodes (a 2u/8u finger), every terminal on vss.} 1040 -50 0 0 0.25 0.25 {}
