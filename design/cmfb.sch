v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmfb: differential-difference common-mode amplifier, two matched PMOS pairs} -560 -720 0 0 0.5 0.5 {}
T {Pair A (Ma1, Ma2) takes voutp and vcm, pair B (Mb1, Mb2) takes voutn and vcm. The vcm-side currents are summed in the diode Md1, Md2; ng drives the M3 loads of both halves.} -560 -660 0 0 0.25 0.25 {}
T {Ports} -560 -570 0 0 0.35 0.35 {}
C {iopin.sym} -560 -520 0 0 {name=p1 lab=vdd}
C {iopin.sym} -560 -480 0 0 {name=p2 lab=vss}
C {iopin.sym} -560 -440 0 0 {name=p3 lab=voutp}
C {iopin.sym} -560 -400 0 0 {name=p4 lab=voutn}
C {iopin.sym} -560 -360 0 0 {name=p5 lab=vcm}
C {iopin.sym} -560 -320 0 0 {name=p6 lab=cmta}
C {iopin.sym} -560 -280 0 0 {name=p7 lab=cmtb}
C {iopin.sym} -560 -240 0 0 {name=p8 lab=ng}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -450 0 0 {name=Ma1 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -480 20 -500 {lab=cmta}
C {lab_pin.sym} 20 -500 0 1 {name=l1 sig_type=std_logic lab=cmta}
N 20 -420 20 -400 {lab=vss}
C {lab_pin.sym} 20 -400 0 1 {name=l2 sig_type=std_logic lab=vss}
N -20 -450 -60 -450 {lab=voutp}
C {lab_pin.sym} -60 -450 0 0 {name=l3 sig_type=std_logic lab=voutp}
N 20 -450 100 -450 {lab=cmta}
C {lab_pin.sym} 100 -450 0 1 {name=l4 sig_type=std_logic lab=cmta}
T {Pair A, vout side. Long and narrow so
that the tail node sits high enough
above ng (hv diode) at fast_hot low
codes.} -60 -370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -450 0 0 {name=Ma2 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 440 -480 440 -500 {lab=cmta}
C {lab_pin.sym} 440 -500 0 1 {name=l5 sig_type=std_logic lab=cmta}
N 440 -420 440 -400 {lab=ng}
C {lab_pin.sym} 440 -400 0 1 {name=l6 sig_type=std_logic lab=ng}
N 400 -450 360 -450 {lab=vcm}
C {lab_pin.sym} 360 -450 0 0 {name=l7 sig_type=std_logic lab=vcm}
N 440 -450 520 -450 {lab=cmta}
C {lab_pin.sym} 520 -450 0 1 {name=l8 sig_type=std_logic lab=cmta}
T {Pair A, vcm side: its current feeds the
diode.} 360 -370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -450 0 0 {name=Mb1 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 960 -480 960 -500 {lab=cmtb}
C {lab_pin.sym} 960 -500 0 1 {name=l9 sig_type=std_logic lab=cmtb}
N 960 -420 960 -400 {lab=vss}
C {lab_pin.sym} 960 -400 0 1 {name=l10 sig_type=std_logic lab=vss}
N 920 -450 880 -450 {lab=voutn}
C {lab_pin.sym} 880 -450 0 0 {name=l11 sig_type=std_logic lab=voutn}
N 960 -450 1040 -450 {lab=cmtb}
C {lab_pin.sym} 1040 -450 0 1 {name=l12 sig_type=std_logic lab=cmtb}
T {Pair B, vout side. Same size as pair A
(matched pairs).} 880 -370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -450 0 0 {name=Mb2 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1380 -480 1380 -500 {lab=cmtb}
C {lab_pin.sym} 1380 -500 0 1 {name=l13 sig_type=std_logic lab=cmtb}
N 1380 -420 1380 -400 {lab=ng}
C {lab_pin.sym} 1380 -400 0 1 {name=l14 sig_type=std_logic lab=ng}
N 1340 -450 1300 -450 {lab=vcm}
C {lab_pin.sym} 1300 -450 0 0 {name=l15 sig_type=std_logic lab=vcm}
N 1380 -450 1460 -450 {lab=cmtb}
C {lab_pin.sym} 1460 -450 0 1 {name=l16 sig_type=std_logic lab=cmtb}
T {Pair B, vcm side: its current feeds the
diode.} 1300 -370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 -120 0 0 {name=Md1 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 440 -150 440 -170 {lab=ng}
C {lab_pin.sym} 440 -170 0 1 {name=l17 sig_type=std_logic lab=ng}
N 440 -90 440 -70 {lab=vss}
C {lab_pin.sym} 440 -70 0 1 {name=l18 sig_type=std_logic lab=vss}
N 400 -120 360 -120 {lab=ng}
C {lab_pin.sym} 360 -120 0 0 {name=l19 sig_type=std_logic lab=ng}
N 440 -120 520 -120 {lab=vss}
C {lab_pin.sym} 520 -120 0 1 {name=l20 sig_type=std_logic lab=vss}
T {Md1, diode half: one of two copies of
M3. The summed vcm-side current (2 I4)
is mirrored 2:1 onto each M3.} 360 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 -120 0 0 {name=Md2 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 960 -150 960 -170 {lab=ng}
C {lab_pin.sym} 960 -170 0 1 {name=l21 sig_type=std_logic lab=ng}
N 960 -90 960 -70 {lab=vss}
C {lab_pin.sym} 960 -70 0 1 {name=l22 sig_type=std_logic lab=vss}
N 920 -120 880 -120 {lab=ng}
C {lab_pin.sym} 880 -120 0 0 {name=l23 sig_type=std_logic lab=ng}
N 960 -120 1040 -120 {lab=vss}
C {lab_pin.sym} 1040 -120 0 1 {name=l24 sig_type=std_logic lab=vss}
T {Md2, diode half: the second copy of M3,
same size as M3.} 880 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -120 0 0 {name=Mdma[1:0] l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1380 -150 1380 -170 {lab=cmta}
C {lab_pin.sym} 1380 -170 0 1 {name=lda0 sig_type=std_logic lab=cmta}
N 1380 -90 1380 -70 {lab=cmta}
C {lab_pin.sym} 1380 -70 0 1 {name=lda1 sig_type=std_logic lab=cmta}
N 1340 -120 1300 -120 {lab=cmta}
C {lab_pin.sym} 1300 -120 0 0 {name=lda2 sig_type=std_logic lab=cmta}
N 1380 -120 1460 -120 {lab=cmta}
C {lab_pin.sym} 1460 -120 0 1 {name=lda3 sig_type=std_logic lab=cmta}
T {Mdma: the two end dummies of pair A (same
0.5u/8u finger), every terminal on cmta, the
pair's well.} 1300 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 -120 0 0 {name=Mdmb[1:0] l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1800 -150 1800 -170 {lab=cmtb}
C {lab_pin.sym} 1800 -170 0 1 {name=ldb0 sig_type=std_logic lab=cmtb}
N 1800 -90 1800 -70 {lab=cmtb}
C {lab_pin.sym} 1800 -70 0 1 {name=ldb1 sig_type=std_logic lab=cmtb}
N 1760 -120 1720 -120 {lab=cmtb}
C {lab_pin.sym} 1720 -120 0 0 {name=ldb2 sig_type=std_logic lab=cmtb}
N 1800 -120 1880 -120 {lab=cmtb}
C {lab_pin.sym} 1880 -120 0 1 {name=ldb3 sig_type=std_logic lab=cmtb}
T {Mdmb: the two end dummies of pair B, every
terminal on cmtb.} 1720 -40 0 0 0.25 0.25 {}
