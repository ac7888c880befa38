v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {c4_core: two C4 halves, the CMFB and estimated wire-load capacitors} -560 -720 0 0 0.5 0.5 {}
T {The wire-load capacitors are estimates, to be removed once the core is drawn and extracted.} -560 -660 0 0 0.25 0.25 {}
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
C {capa.sym} 0 -130 0 0 {name=Cwxp m=1 value=15f}
N 0 -160 0 -180 {lab=vxp}
C {lab_pin.sym} 0 -180 0 1 {name=l23 sig_type=std_logic lab=vxp}
N 0 -100 0 -80 {lab=vss}
C {lab_pin.sym} 0 -80 0 1 {name=l24 sig_type=std_logic lab=vss}
T {Cwxp: estimated wire load
on vxp; remove once the
core is drawn and
extracted.} -40 -50 0 0 0.25 0.25 {}
C {capa.sym} 250 -130 0 0 {name=Cwxn m=1 value=15f}
N 250 -160 250 -180 {lab=vxn}
C {lab_pin.sym} 250 -180 0 1 {name=l25 sig_type=std_logic lab=vxn}
N 250 -100 250 -80 {lab=vss}
C {lab_pin.sym} 250 -80 0 1 {name=l26 sig_type=std_logic lab=vss}
T {Cwxn: estimated wire load
on vxn; remove once the
core is drawn and
extracted.} 210 -50 0 0 0.25 0.25 {}
C {capa.sym} 500 -130 0 0 {name=Cwop m=1 value=10f}
N 500 -160 500 -180 {lab=voutp}
C {lab_pin.sym} 500 -180 0 1 {name=l27 sig_type=std_logic lab=voutp}
N 500 -100 500 -80 {lab=vss}
C {lab_pin.sym} 500 -80 0 1 {name=l28 sig_type=std_logic lab=vss}
T {Cwop: estimated wire load
on voutp; remove once the
core is drawn and
extracted.} 460 -50 0 0 0.25 0.25 {}
C {capa.sym} 750 -130 0 0 {name=Cwon m=1 value=10f}
N 750 -160 750 -180 {lab=voutn}
C {lab_pin.sym} 750 -180 0 1 {name=l29 sig_type=std_logic lab=voutn}
N 750 -100 750 -80 {lab=vss}
C {lab_pin.sym} 750 -80 0 1 {name=l30 sig_type=std_logic lab=vss}
T {Cwon: estimated wire load
on voutn; remove once the
core is drawn and
extracted.} 710 -50 0 0 0.25 0.25 {}
C {capa.sym} 1000 -130 0 0 {name=Cws m=1 value=5f}
N 1000 -160 1000 -180 {lab=vs}
C {lab_pin.sym} 1000 -180 0 1 {name=l31 sig_type=std_logic lab=vs}
N 1000 -100 1000 -80 {lab=vss}
C {lab_pin.sym} 1000 -80 0 1 {name=l32 sig_type=std_logic lab=vss}
T {Cws: estimated wire load
on vs; remove once the
core is drawn and
extracted.} 960 -50 0 0 0.25 0.25 {}
C {capa.sym} 1250 -130 0 0 {name=Cwg m=1 value=5f}
N 1250 -160 1250 -180 {lab=ng}
C {lab_pin.sym} 1250 -180 0 1 {name=l33 sig_type=std_logic lab=ng}
N 1250 -100 1250 -80 {lab=vss}
C {lab_pin.sym} 1250 -80 0 1 {name=l34 sig_type=std_logic lab=vss}
T {Cwg: estimated wire load
on ng; remove once the
core is drawn and
extracted.} 1210 -50 0 0 0.25 0.25 {}
