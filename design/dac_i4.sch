v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac_i4: 3 outputs, each 2 I4 = (n+3) double units, I4 = (n+3) x LSB4 = (n+3)/3 x Iu4; one lv pmos instance per double unit (2 LSB4) at vbp4, hv pmos series switch per bit} 0 -160 0 0 0.35 0.35 {}
T {Connections by net labels on pin points. Device sizes and reasons are in the notes beside each device.} 0 -120 0 0 0.25 0.25 {}
C {iopin.sym} 0 -60 0 0 {name=p1 lab=vdd}
C {iopin.sym} 140 -60 0 0 {name=p2 lab=vss}
C {iopin.sym} 280 -60 0 0 {name=p3 lab=vbp4}
C {iopin.sym} 420 -60 0 0 {name=p4 lab=b0}
C {iopin.sym} 560 -60 0 0 {name=p5 lab=b1}
C {iopin.sym} 700 -60 0 0 {name=p6 lab=b2}
C {iopin.sym} 840 -60 0 0 {name=p7 lab=b3}
C {iopin.sym} 980 -60 0 0 {name=p8 lab=b4}
C {iopin.sym} 1120 -60 0 0 {name=p9 lab=tail}
C {iopin.sym} 1260 -60 0 0 {name=p10 lab=cmta}
C {iopin.sym} 1400 -60 0 0 {name=p11 lab=cmtb}
C {iopin.sym} 1540 -60 0 0 {name=p12 lab=pdb}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 120 0 0 {name=MIP0 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 40 120 0 0 {name=l_MIP0_g sig_type=std_logic lab=b0}
N 80 120 180 120 {lab=vdd}
C {lab_pin.sym} 180 120 0 1 {name=l_MIP0_b sig_type=std_logic lab=vdd}
N 80 90 180 90 {lab=vdd}
C {lab_pin.sym} 180 90 0 1 {name=l_MIP0_s sig_type=std_logic lab=vdd}
N 80 150 180 150 {lab=nb0}
C {lab_pin.sym} 180 150 0 1 {name=l_MIP0_d sig_type=std_logic lab=nb0}
T {bit 0 inverter, hv 0.3u/0.45u, near minimum
(static)} 290 75 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 120 0 0 {name=MIN0 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 120 0 0 {name=l_MIN0_g sig_type=std_logic lab=b0}
N 740 120 840 120 {lab=vss}
C {lab_pin.sym} 840 120 0 1 {name=l_MIN0_b sig_type=std_logic lab=vss}
N 740 90 840 90 {lab=nb0}
C {lab_pin.sym} 840 90 0 1 {name=l_MIN0_d sig_type=std_logic lab=nb0}
N 740 150 840 150 {lab=vss}
C {lab_pin.sym} 840 150 0 1 {name=l_MIN0_s sig_type=std_logic lab=vss}
T {bit 0 inverter, hv 0.3u/0.45u, near minimum
(static)} 950 75 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 120 0 0 {name=MIP1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 120 0 0 {name=l_MIP1_g sig_type=std_logic lab=b1}
N 1400 120 1500 120 {lab=vdd}
C {lab_pin.sym} 1500 120 0 1 {name=l_MIP1_b sig_type=std_logic lab=vdd}
N 1400 90 1500 90 {lab=vdd}
C {lab_pin.sym} 1500 90 0 1 {name=l_MIP1_s sig_type=std_logic lab=vdd}
N 1400 150 1500 150 {lab=nb1}
C {lab_pin.sym} 1500 150 0 1 {name=l_MIP1_d sig_type=std_logic lab=nb1}
T {bit 1 inverter, hv 0.3u/0.45u, near minimum
(static)} 1610 75 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 120 0 0 {name=MIN1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 120 0 0 {name=l_MIN1_g sig_type=std_logic lab=b1}
N 2060 120 2160 120 {lab=vss}
C {lab_pin.sym} 2160 120 0 1 {name=l_MIN1_b sig_type=std_logic lab=vss}
N 2060 90 2160 90 {lab=nb1}
C {lab_pin.sym} 2160 90 0 1 {name=l_MIN1_d sig_type=std_logic lab=nb1}
N 2060 150 2160 150 {lab=vss}
C {lab_pin.sym} 2160 150 0 1 {name=l_MIN1_s sig_type=std_logic lab=vss}
T {bit 1 inverter, hv 0.3u/0.45u, near minimum
(static)} 2270 75 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 120 0 0 {name=MIP2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 120 0 0 {name=l_MIP2_g sig_type=std_logic lab=b2}
N 2720 120 2820 120 {lab=vdd}
C {lab_pin.sym} 2820 120 0 1 {name=l_MIP2_b sig_type=std_logic lab=vdd}
N 2720 90 2820 90 {lab=vdd}
C {lab_pin.sym} 2820 90 0 1 {name=l_MIP2_s sig_type=std_logic lab=vdd}
N 2720 150 2820 150 {lab=nb2}
C {lab_pin.sym} 2820 150 0 1 {name=l_MIP2_d sig_type=std_logic lab=nb2}
T {bit 2 inverter, hv 0.3u/0.45u, near minimum
(static)} 2930 75 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 120 0 0 {name=MIN2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3340 120 0 0 {name=l_MIN2_g sig_type=std_logic lab=b2}
N 3380 120 3480 120 {lab=vss}
C {lab_pin.sym} 3480 120 0 1 {name=l_MIN2_b sig_type=std_logic lab=vss}
N 3380 90 3480 90 {lab=nb2}
C {lab_pin.sym} 3480 90 0 1 {name=l_MIN2_d sig_type=std_logic lab=nb2}
N 3380 150 3480 150 {lab=vss}
C {lab_pin.sym} 3480 150 0 1 {name=l_MIN2_s sig_type=std_logic lab=vss}
T {bit 2 inverter, hv 0.3u/0.45u, near minimum
(static)} 3590 75 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 380 0 0 {name=MIP3 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 40 380 0 0 {name=l_MIP3_g sig_type=std_logic lab=b3}
N 80 380 180 380 {lab=vdd}
C {lab_pin.sym} 180 380 0 1 {name=l_MIP3_b sig_type=std_logic lab=vdd}
N 80 350 180 350 {lab=vdd}
C {lab_pin.sym} 180 350 0 1 {name=l_MIP3_s sig_type=std_logic lab=vdd}
N 80 410 180 410 {lab=nb3}
C {lab_pin.sym} 180 410 0 1 {name=l_MIP3_d sig_type=std_logic lab=nb3}
T {bit 3 inverter, hv 0.3u/0.45u, near minimum
(static)} 290 335 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 380 0 0 {name=MIN3 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 380 0 0 {name=l_MIN3_g sig_type=std_logic lab=b3}
N 740 380 840 380 {lab=vss}
C {lab_pin.sym} 840 380 0 1 {name=l_MIN3_b sig_type=std_logic lab=vss}
N 740 350 840 350 {lab=nb3}
C {lab_pin.sym} 840 350 0 1 {name=l_MIN3_d sig_type=std_logic lab=nb3}
N 740 410 840 410 {lab=vss}
C {lab_pin.sym} 840 410 0 1 {name=l_MIN3_s sig_type=std_logic lab=vss}
T {bit 3 inverter, hv 0.3u/0.45u, near minimum
(static)} 950 335 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 380 0 0 {name=MIP4 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 380 0 0 {name=l_MIP4_g sig_type=std_logic lab=b4}
N 1400 380 1500 380 {lab=vdd}
C {lab_pin.sym} 1500 380 0 1 {name=l_MIP4_b sig_type=std_logic lab=vdd}
N 1400 350 1500 350 {lab=vdd}
C {lab_pin.sym} 1500 350 0 1 {name=l_MIP4_s sig_type=std_logic lab=vdd}
N 1400 410 1500 410 {lab=nb4}
C {lab_pin.sym} 1500 410 0 1 {name=l_MIP4_d sig_type=std_logic lab=nb4}
T {bit 4 inverter, hv 0.3u/0.45u, near minimum
(static)} 1610 335 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 380 0 0 {name=MIN4 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 380 0 0 {name=l_MIN4_g sig_type=std_logic lab=b4}
N 2060 380 2160 380 {lab=vss}
C {lab_pin.sym} 2160 380 0 1 {name=l_MIN4_b sig_type=std_logic lab=vss}
N 2060 350 2160 350 {lab=nb4}
C {lab_pin.sym} 2160 350 0 1 {name=l_MIN4_d sig_type=std_logic lab=nb4}
N 2060 410 2160 410 {lab=vss}
C {lab_pin.sym} 2160 410 0 1 {name=l_MIN4_s sig_type=std_logic lab=vss}
T {bit 4 inverter, hv 0.3u/0.45u, near minimum
(static)} 2270 335 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 380 0 0 {name=MUT0[2:0] l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 380 0 0 {name=l_MUT0_g sig_type=std_logic lab=vbp4}
N 2720 380 2820 380 {lab=vdd}
C {lab_pin.sym} 2820 380 0 1 {name=l_MUT0_b sig_type=std_logic lab=vdd}
N 2720 350 2820 350 {lab=vdd}
C {lab_pin.sym} 2820 350 0 1 {name=l_MUT0_s sig_type=std_logic lab=vdd}
N 2720 410 2820 410 {lab=xt0}
C {lab_pin.sym} 2820 410 0 1 {name=l_MUT0_d sig_type=std_logic lab=xt0}
T {tail always-on: 3 double units (6 LSB4),
separate instances MUT0[2:0]; an offset of
3 whole legs keeps the first step at
sqrt(4/3) in f0 and joins the unit array;
2u/10u lv pmos, 20 um2, sigma(Vt) 0.49 mV} 2930 335 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3360 380 0 0 {name=MST0 l=4u w=0.3u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3340 380 0 0 {name=l_MST0_g sig_type=std_logic lab=vss}
N 3380 380 3480 380 {lab=vdd}
C {lab_pin.sym} 3480 380 0 1 {name=l_MST0_b sig_type=std_logic lab=vdd}
N 3380 350 3480 350 {lab=xt0}
C {lab_pin.sym} 3480 350 0 1 {name=l_MST0_s sig_type=std_logic lab=xt0}
N 3380 410 3480 410 {lab=tail}
C {lab_pin.sym} 3480 410 0 1 {name=l_MST0_d sig_type=std_logic lab=tail}
T {always-on switch, gate at vss, one per part
like the bits (m=3); hv pmos 0.3u/4u: off
leak about 0.1 pA a copy at fast_hot; on
drop < 10 mV} 3590 335 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 640 0 0 {name=MUTB0 l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 40 640 0 0 {name=l_MUTB0_g sig_type=std_logic lab=vbp4}
N 80 640 180 640 {lab=vdd}
C {lab_pin.sym} 180 640 0 1 {name=l_MUTB0_b sig_type=std_logic lab=vdd}
N 80 610 180 610 {lab=vdd}
C {lab_pin.sym} 180 610 0 1 {name=l_MUTB0_s sig_type=std_logic lab=vdd}
N 80 670 180 670 {lab=xtb0}
C {lab_pin.sym} 180 670 0 1 {name=l_MUTB0_d sig_type=std_logic lab=xtb0}
T {tail bit 0: 1 double unit(s) (2 LSB4), each
its own instance (own mismatch draw)} 290 595 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 640 0 0 {name=MSTB0 l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 640 0 0 {name=l_MSTB0_g sig_type=std_logic lab=nb0}
N 740 640 840 640 {lab=vdd}
C {lab_pin.sym} 840 640 0 1 {name=l_MSTB0_b sig_type=std_logic lab=vdd}
N 740 610 840 610 {lab=xtb0}
C {lab_pin.sym} 840 610 0 1 {name=l_MSTB0_s sig_type=std_logic lab=xtb0}
N 740 670 840 670 {lab=tail}
C {lab_pin.sym} 840 670 0 1 {name=l_MSTB0_d sig_type=std_logic lab=tail}
T {bit 0 switch: one per bit, m=1 on the bit's
shared drain node (a switch needs no
matching); on when b0 = 1} 950 595 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 640 0 0 {name=MUTB1[1:0] l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 640 0 0 {name=l_MUTB1_g sig_type=std_logic lab=vbp4}
N 1400 640 1500 640 {lab=vdd}
C {lab_pin.sym} 1500 640 0 1 {name=l_MUTB1_b sig_type=std_logic lab=vdd}
N 1400 610 1500 610 {lab=vdd}
C {lab_pin.sym} 1500 610 0 1 {name=l_MUTB1_s sig_type=std_logic lab=vdd}
N 1400 670 1500 670 {lab=xtb1}
C {lab_pin.sym} 1500 670 0 1 {name=l_MUTB1_d sig_type=std_logic lab=xtb1}
T {tail bit 1: 2 double unit(s) (4 LSB4), each
its own instance (own mismatch draw)} 1610 595 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2040 640 0 0 {name=MSTB1 l=4u w=0.3u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 640 0 0 {name=l_MSTB1_g sig_type=std_logic lab=nb1}
N 2060 640 2160 640 {lab=vdd}
C {lab_pin.sym} 2160 640 0 1 {name=l_MSTB1_b sig_type=std_logic lab=vdd}
N 2060 610 2160 610 {lab=xtb1}
C {lab_pin.sym} 2160 610 0 1 {name=l_MSTB1_s sig_type=std_logic lab=xtb1}
N 2060 670 2160 670 {lab=tail}
C {lab_pin.sym} 2160 670 0 1 {name=l_MSTB1_d sig_type=std_logic lab=tail}
T {bit 1 switch: one per bit, m=2 on the bit's
shared drain node (a switch needs no
matching); on when b1 = 1} 2270 595 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 640 0 0 {name=MUTB2[3:0] l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 640 0 0 {name=l_MUTB2_g sig_type=std_logic lab=vbp4}
N 2720 640 2820 640 {lab=vdd}
C {lab_pin.sym} 2820 640 0 1 {name=l_MUTB2_b sig_type=std_logic lab=vdd}
N 2720 610 2820 610 {lab=vdd}
C {lab_pin.sym} 2820 610 0 1 {name=l_MUTB2_s sig_type=std_logic lab=vdd}
N 2720 670 2820 670 {lab=xtb2}
C {lab_pin.sym} 2820 670 0 1 {name=l_MUTB2_d sig_type=std_logic lab=xtb2}
T {tail bit 2: 4 double unit(s) (8 LSB4), each
its own instance (own mismatch draw)} 2930 595 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3360 640 0 0 {name=MSTB2 l=4u w=0.3u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3340 640 0 0 {name=l_MSTB2_g sig_type=std_logic lab=nb2}
N 3380 640 3480 640 {lab=vdd}
C {lab_pin.sym} 3480 640 0 1 {name=l_MSTB2_b sig_type=std_logic lab=vdd}
N 3380 610 3480 610 {lab=xtb2}
C {lab_pin.sym} 3480 610 0 1 {name=l_MSTB2_s sig_type=std_logic lab=xtb2}
N 3380 670 3480 670 {lab=tail}
C {lab_pin.sym} 3480 670 0 1 {name=l_MSTB2_d sig_type=std_logic lab=tail}
T {bit 2 switch: one per bit, m=4 on the bit's
shared drain node (a switch needs no
matching); on when b2 = 1} 3590 595 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 900 0 0 {name=MUTB3[7:0] l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 40 900 0 0 {name=l_MUTB3_g sig_type=std_logic lab=vbp4}
N 80 900 180 900 {lab=vdd}
C {lab_pin.sym} 180 900 0 1 {name=l_MUTB3_b sig_type=std_logic lab=vdd}
N 80 870 180 870 {lab=vdd}
C {lab_pin.sym} 180 870 0 1 {name=l_MUTB3_s sig_type=std_logic lab=vdd}
N 80 930 180 930 {lab=xtb3}
C {lab_pin.sym} 180 930 0 1 {name=l_MUTB3_d sig_type=std_logic lab=xtb3}
T {tail bit 3: 8 double unit(s) (16 LSB4), each
its own instance (own mismatch draw)} 290 855 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 900 0 0 {name=MSTB3 l=4u w=0.3u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 900 0 0 {name=l_MSTB3_g sig_type=std_logic lab=nb3}
N 740 900 840 900 {lab=vdd}
C {lab_pin.sym} 840 900 0 1 {name=l_MSTB3_b sig_type=std_logic lab=vdd}
N 740 870 840 870 {lab=xtb3}
C {lab_pin.sym} 840 870 0 1 {name=l_MSTB3_s sig_type=std_logic lab=xtb3}
N 740 930 840 930 {lab=tail}
C {lab_pin.sym} 840 930 0 1 {name=l_MSTB3_d sig_type=std_logic lab=tail}
T {bit 3 switch: one per bit, m=8 on the bit's
shared drain node (a switch needs no
matching); on when b3 = 1} 950 855 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 900 0 0 {name=MUTB4[15:0] l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 900 0 0 {name=l_MUTB4_g sig_type=std_logic lab=vbp4}
N 1400 900 1500 900 {lab=vdd}
C {lab_pin.sym} 1500 900 0 1 {name=l_MUTB4_b sig_type=std_logic lab=vdd}
N 1400 870 1500 870 {lab=vdd}
C {lab_pin.sym} 1500 870 0 1 {name=l_MUTB4_s sig_type=std_logic lab=vdd}
N 1400 930 1500 930 {lab=xtb4}
C {lab_pin.sym} 1500 930 0 1 {name=l_MUTB4_d sig_type=std_logic lab=xtb4}
T {tail bit 4: 16 double unit(s) (32 LSB4), each
its own instance (own mismatch draw)} 1610 855 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2040 900 0 0 {name=MSTB4 l=4u w=0.3u ng=1 m=16 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 900 0 0 {name=l_MSTB4_g sig_type=std_logic lab=nb4}
N 2060 900 2160 900 {lab=vdd}
C {lab_pin.sym} 2160 900 0 1 {name=l_MSTB4_b sig_type=std_logic lab=vdd}
N 2060 870 2160 870 {lab=xtb4}
C {lab_pin.sym} 2160 870 0 1 {name=l_MSTB4_s sig_type=std_logic lab=xtb4}
N 2060 930 2160 930 {lab=tail}
C {lab_pin.sym} 2160 930 0 1 {name=l_MSTB4_d sig_type=std_logic lab=tail}
T {bit 4 switch: one per bit, m=16 on the bit's
shared drain node (a switch needs no
matching); on when b4 = 1} 2270 855 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 900 0 0 {name=MUA0[2:0] l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 900 0 0 {name=l_MUA0_g sig_type=std_logic lab=vbp4}
N 2720 900 2820 900 {lab=vdd}
C {lab_pin.sym} 2820 900 0 1 {name=l_MUA0_b sig_type=std_logic lab=vdd}
N 2720 870 2820 870 {lab=vdd}
C {lab_pin.sym} 2820 870 0 1 {name=l_MUA0_s sig_type=std_logic lab=vdd}
N 2720 930 2820 930 {lab=xa0}
C {lab_pin.sym} 2820 930 0 1 {name=l_MUA0_d sig_type=std_logic lab=xa0}
T {cmta always-on: 3 double units (6 LSB4),
separate instances MUA0[2:0]; an offset of
3 whole legs keeps the first step at
sqrt(4/3) in f0 and joins the unit array;
2u/10u lv pmos, 20 um2, sigma(Vt) 0.49 mV} 2930 855 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3360 900 0 0 {name=MSA0 l=4u w=0.3u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3340 900 0 0 {name=l_MSA0_g sig_type=std_logic lab=vss}
N 3380 900 3480 900 {lab=vdd}
C {lab_pin.sym} 3480 900 0 1 {name=l_MSA0_b sig_type=std_logic lab=vdd}
N 3380 870 3480 870 {lab=xa0}
C {lab_pin.sym} 3480 870 0 1 {name=l_MSA0_s sig_type=std_logic lab=xa0}
N 3380 930 3480 930 {lab=cmta}
C {lab_pin.sym} 3480 930 0 1 {name=l_MSA0_d sig_type=std_logic lab=cmta}
T {always-on switch, gate at vss, one per part
like the bits (m=3); hv pmos 0.3u/4u: off
leak about 0.1 pA a copy at fast_hot; on
drop < 10 mV} 3590 855 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 1160 0 0 {name=MUAB0 l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 40 1160 0 0 {name=l_MUAB0_g sig_type=std_logic lab=vbp4}
N 80 1160 180 1160 {lab=vdd}
C {lab_pin.sym} 180 1160 0 1 {name=l_MUAB0_b sig_type=std_logic lab=vdd}
N 80 1130 180 1130 {lab=vdd}
C {lab_pin.sym} 180 1130 0 1 {name=l_MUAB0_s sig_type=std_logic lab=vdd}
N 80 1190 180 1190 {lab=xab0}
C {lab_pin.sym} 180 1190 0 1 {name=l_MUAB0_d sig_type=std_logic lab=xab0}
T {cmta bit 0: 1 double unit(s) (2 LSB4), each
its own instance (own mismatch draw)} 290 1115 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1160 0 0 {name=MSAB0 l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 1160 0 0 {name=l_MSAB0_g sig_type=std_logic lab=nb0}
N 740 1160 840 1160 {lab=vdd}
C {lab_pin.sym} 840 1160 0 1 {name=l_MSAB0_b sig_type=std_logic lab=vdd}
N 740 1130 840 1130 {lab=xab0}
C {lab_pin.sym} 840 1130 0 1 {name=l_MSAB0_s sig_type=std_logic lab=xab0}
N 740 1190 840 1190 {lab=cmta}
C {lab_pin.sym} 840 1190 0 1 {name=l_MSAB0_d sig_type=std_logic lab=cmta}
T {bit 0 switch: one per bit, m=1 on the bit's
shared drain node (a switch needs no
matching); on when b0 = 1} 950 1115 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 1160 0 0 {name=MUAB1[1:0] l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 1160 0 0 {name=l_MUAB1_g sig_type=std_logic lab=vbp4}
N 1400 1160 1500 1160 {lab=vdd}
C {lab_pin.sym} 1500 1160 0 1 {name=l_MUAB1_b sig_type=std_logic lab=vdd}
N 1400 1130 1500 1130 {lab=vdd}
C {lab_pin.sym} 1500 1130 0 1 {name=l_MUAB1_s sig_type=std_logic lab=vdd}
N 1400 1190 1500 1190 {lab=xab1}
C {lab_pin.sym} 1500 1190 0 1 {name=l_MUAB1_d sig_type=std_logic lab=xab1}
T {cmta bit 1: 2 double unit(s) (4 LSB4), each
its own instance (own mismatch draw)} 1610 1115 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2040 1160 0 0 {name=MSAB1 l=4u w=0.3u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1160 0 0 {name=l_MSAB1_g sig_type=std_logic lab=nb1}
N 2060 1160 2160 1160 {lab=vdd}
C {lab_pin.sym} 2160 1160 0 1 {name=l_MSAB1_b sig_type=std_logic lab=vdd}
N 2060 1130 2160 1130 {lab=xab1}
C {lab_pin.sym} 2160 1130 0 1 {name=l_MSAB1_s sig_type=std_logic lab=xab1}
N 2060 1190 2160 1190 {lab=cmta}
C {lab_pin.sym} 2160 1190 0 1 {name=l_MSAB1_d sig_type=std_logic lab=cmta}
T {bit 1 switch: one per bit, m=2 on the bit's
shared drain node (a switch needs no
matching); on when b1 = 1} 2270 1115 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1160 0 0 {name=MUAB2[3:0] l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 1160 0 0 {name=l_MUAB2_g sig_type=std_logic lab=vbp4}
N 2720 1160 2820 1160 {lab=vdd}
C {lab_pin.sym} 2820 1160 0 1 {name=l_MUAB2_b sig_type=std_logic lab=vdd}
N 2720 1130 2820 1130 {lab=vdd}
C {lab_pin.sym} 2820 1130 0 1 {name=l_MUAB2_s sig_type=std_logic lab=vdd}
N 2720 1190 2820 1190 {lab=xab2}
C {lab_pin.sym} 2820 1190 0 1 {name=l_MUAB2_d sig_type=std_logic lab=xab2}
T {cmta bit 2: 4 double unit(s) (8 LSB4), each
its own instance (own mismatch draw)} 2930 1115 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3360 1160 0 0 {name=MSAB2 l=4u w=0.3u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3340 1160 0 0 {name=l_MSAB2_g sig_type=std_logic lab=nb2}
N 3380 1160 3480 1160 {lab=vdd}
C {lab_pin.sym} 3480 1160 0 1 {name=l_MSAB2_b sig_type=std_logic lab=vdd}
N 3380 1130 3480 1130 {lab=xab2}
C {lab_pin.sym} 3480 1130 0 1 {name=l_MSAB2_s sig_type=std_logic lab=xab2}
N 3380 1190 3480 1190 {lab=cmta}
C {lab_pin.sym} 3480 1190 0 1 {name=l_MSAB2_d sig_type=std_logic lab=cmta}
T {bit 2 switch: one per bit, m=4 on the bit's
shared drain node (a switch needs no
matching); on when b2 = 1} 3590 1115 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 1420 0 0 {name=MUAB3[7:0] l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 40 1420 0 0 {name=l_MUAB3_g sig_type=std_logic lab=vbp4}
N 80 1420 180 1420 {lab=vdd}
C {lab_pin.sym} 180 1420 0 1 {name=l_MUAB3_b sig_type=std_logic lab=vdd}
N 80 1390 180 1390 {lab=vdd}
C {lab_pin.sym} 180 1390 0 1 {name=l_MUAB3_s sig_type=std_logic lab=vdd}
N 80 1450 180 1450 {lab=xab3}
C {lab_pin.sym} 180 1450 0 1 {name=l_MUAB3_d sig_type=std_logic lab=xab3}
T {cmta bit 3: 8 double unit(s) (16 LSB4), each
its own instance (own mismatch draw)} 290 1375 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1420 0 0 {name=MSAB3 l=4u w=0.3u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 1420 0 0 {name=l_MSAB3_g sig_type=std_logic lab=nb3}
N 740 1420 840 1420 {lab=vdd}
C {lab_pin.sym} 840 1420 0 1 {name=l_MSAB3_b sig_type=std_logic lab=vdd}
N 740 1390 840 1390 {lab=xab3}
C {lab_pin.sym} 840 1390 0 1 {name=l_MSAB3_s sig_type=std_logic lab=xab3}
N 740 1450 840 1450 {lab=cmta}
C {lab_pin.sym} 840 1450 0 1 {name=l_MSAB3_d sig_type=std_logic lab=cmta}
T {bit 3 switch: one per bit, m=8 on the bit's
shared drain node (a switch needs no
matching); on when b3 = 1} 950 1375 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 1420 0 0 {name=MUAB4[15:0] l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 1420 0 0 {name=l_MUAB4_g sig_type=std_logic lab=vbp4}
N 1400 1420 1500 1420 {lab=vdd}
C {lab_pin.sym} 1500 1420 0 1 {name=l_MUAB4_b sig_type=std_logic lab=vdd}
N 1400 1390 1500 1390 {lab=vdd}
C {lab_pin.sym} 1500 1390 0 1 {name=l_MUAB4_s sig_type=std_logic lab=vdd}
N 1400 1450 1500 1450 {lab=xab4}
C {lab_pin.sym} 1500 1450 0 1 {name=l_MUAB4_d sig_type=std_logic lab=xab4}
T {cmta bit 4: 16 double unit(s) (32 LSB4), each
its own instance (own mismatch draw)} 1610 1375 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2040 1420 0 0 {name=MSAB4 l=4u w=0.3u ng=1 m=16 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1420 0 0 {name=l_MSAB4_g sig_type=std_logic lab=nb4}
N 2060 1420 2160 1420 {lab=vdd}
C {lab_pin.sym} 2160 1420 0 1 {name=l_MSAB4_b sig_type=std_logic lab=vdd}
N 2060 1390 2160 1390 {lab=xab4}
C {lab_pin.sym} 2160 1390 0 1 {name=l_MSAB4_s sig_type=std_logic lab=xab4}
N 2060 1450 2160 1450 {lab=cmta}
C {lab_pin.sym} 2160 1450 0 1 {name=l_MSAB4_d sig_type=std_logic lab=cmta}
T {bit 4 switch: one per bit, m=16 on the bit's
shared drain node (a switch needs no
matching); on when b4 = 1} 2270 1375 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1420 0 0 {name=MUB0[2:0] l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 1420 0 0 {name=l_MUB0_g sig_type=std_logic lab=vbp4}
N 2720 1420 2820 1420 {lab=vdd}
C {lab_pin.sym} 2820 1420 0 1 {name=l_MUB0_b sig_type=std_logic lab=vdd}
N 2720 1390 2820 1390 {lab=vdd}
C {lab_pin.sym} 2820 1390 0 1 {name=l_MUB0_s sig_type=std_logic lab=vdd}
N 2720 1450 2820 1450 {lab=xb0}
C {lab_pin.sym} 2820 1450 0 1 {name=l_MUB0_d sig_type=std_logic lab=xb0}
T {cmtb always-on: 3 double units (6 LSB4),
separate instances MUB0[2:0]; an offset of
3 whole legs keeps the first step at
sqrt(4/3) in f0 and joins the unit array;
2u/10u lv pmos, 20 um2, sigma(Vt) 0.49 mV} 2930 1375 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3360 1420 0 0 {name=MSB0 l=4u w=0.3u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3340 1420 0 0 {name=l_MSB0_g sig_type=std_logic lab=vss}
N 3380 1420 3480 1420 {lab=vdd}
C {lab_pin.sym} 3480 1420 0 1 {name=l_MSB0_b sig_type=std_logic lab=vdd}
N 3380 1390 3480 1390 {lab=xb0}
C {lab_pin.sym} 3480 1390 0 1 {name=l_MSB0_s sig_type=std_logic lab=xb0}
N 3380 1450 3480 1450 {lab=cmtb}
C {lab_pin.sym} 3480 1450 0 1 {name=l_MSB0_d sig_type=std_logic lab=cmtb}
T {always-on switch, gate at vss, one per part
like the bits (m=3); hv pmos 0.3u/4u: off
leak about 0.1 pA a copy at fast_hot; on
drop < 10 mV} 3590 1375 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 1680 0 0 {name=MUBB0 l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 40 1680 0 0 {name=l_MUBB0_g sig_type=std_logic lab=vbp4}
N 80 1680 180 1680 {lab=vdd}
C {lab_pin.sym} 180 1680 0 1 {name=l_MUBB0_b sig_type=std_logic lab=vdd}
N 80 1650 180 1650 {lab=vdd}
C {lab_pin.sym} 180 1650 0 1 {name=l_MUBB0_s sig_type=std_logic lab=vdd}
N 80 1710 180 1710 {lab=xbb0}
C {lab_pin.sym} 180 1710 0 1 {name=l_MUBB0_d sig_type=std_logic lab=xbb0}
T {cmtb bit 0: 1 double unit(s) (2 LSB4), each
its own instance (own mismatch draw)} 290 1635 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1680 0 0 {name=MSBB0 l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 1680 0 0 {name=l_MSBB0_g sig_type=std_logic lab=nb0}
N 740 1680 840 1680 {lab=vdd}
C {lab_pin.sym} 840 1680 0 1 {name=l_MSBB0_b sig_type=std_logic lab=vdd}
N 740 1650 840 1650 {lab=xbb0}
C {lab_pin.sym} 840 1650 0 1 {name=l_MSBB0_s sig_type=std_logic lab=xbb0}
N 740 1710 840 1710 {lab=cmtb}
C {lab_pin.sym} 840 1710 0 1 {name=l_MSBB0_d sig_type=std_logic lab=cmtb}
T {bit 0 switch: one per bit, m=1 on the bit's
shared drain node (a switch needs no
matching); on when b0 = 1} 950 1635 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 1680 0 0 {name=MUBB1[1:0] l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 1680 0 0 {name=l_MUBB1_g sig_type=std_logic lab=vbp4}
N 1400 1680 1500 1680 {lab=vdd}
C {lab_pin.sym} 1500 1680 0 1 {name=l_MUBB1_b sig_type=std_logic lab=vdd}
N 1400 1650 1500 1650 {lab=vdd}
C {lab_pin.sym} 1500 1650 0 1 {name=l_MUBB1_s sig_type=std_logic lab=vdd}
N 1400 1710 1500 1710 {lab=xbb1}
C {lab_pin.sym} 1500 1710 0 1 {name=l_MUBB1_d sig_type=std_logic lab=xbb1}
T {cmtb bit 1: 2 double unit(s) (4 LSB4), each
its own instance (own mismatch draw)} 1610 1635 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2040 1680 0 0 {name=MSBB1 l=4u w=0.3u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1680 0 0 {name=l_MSBB1_g sig_type=std_logic lab=nb1}
N 2060 1680 2160 1680 {lab=vdd}
C {lab_pin.sym} 2160 1680 0 1 {name=l_MSBB1_b sig_type=std_logic lab=vdd}
N 2060 1650 2160 1650 {lab=xbb1}
C {lab_pin.sym} 2160 1650 0 1 {name=l_MSBB1_s sig_type=std_logic lab=xbb1}
N 2060 1710 2160 1710 {lab=cmtb}
C {lab_pin.sym} 2160 1710 0 1 {name=l_MSBB1_d sig_type=std_logic lab=cmtb}
T {bit 1 switch: one per bit, m=2 on the bit's
shared drain node (a switch needs no
matching); on when b1 = 1} 2270 1635 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1680 0 0 {name=MUBB2[3:0] l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 1680 0 0 {name=l_MUBB2_g sig_type=std_logic lab=vbp4}
N 2720 1680 2820 1680 {lab=vdd}
C {lab_pin.sym} 2820 1680 0 1 {name=l_MUBB2_b sig_type=std_logic lab=vdd}
N 2720 1650 2820 1650 {lab=vdd}
C {lab_pin.sym} 2820 1650 0 1 {name=l_MUBB2_s sig_type=std_logic lab=vdd}
N 2720 1710 2820 1710 {lab=xbb2}
C {lab_pin.sym} 2820 1710 0 1 {name=l_MUBB2_d sig_type=std_logic lab=xbb2}
T {cmtb bit 2: 4 double unit(s) (8 LSB4), each
its own instance (own mismatch draw)} 2930 1635 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3360 1680 0 0 {name=MSBB2 l=4u w=0.3u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3340 1680 0 0 {name=l_MSBB2_g sig_type=std_logic lab=nb2}
N 3380 1680 3480 1680 {lab=vdd}
C {lab_pin.sym} 3480 1680 0 1 {name=l_MSBB2_b sig_type=std_logic lab=vdd}
N 3380 1650 3480 1650 {lab=xbb2}
C {lab_pin.sym} 3480 1650 0 1 {name=l_MSBB2_s sig_type=std_logic lab=xbb2}
N 3380 1710 3480 1710 {lab=cmtb}
C {lab_pin.sym} 3480 1710 0 1 {name=l_MSBB2_d sig_type=std_logic lab=cmtb}
T {bit 2 switch: one per bit, m=4 on the bit's
shared drain node (a switch needs no
matching); on when b2 = 1} 3590 1635 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 1940 0 0 {name=MUBB3[7:0] l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 40 1940 0 0 {name=l_MUBB3_g sig_type=std_logic lab=vbp4}
N 80 1940 180 1940 {lab=vdd}
C {lab_pin.sym} 180 1940 0 1 {name=l_MUBB3_b sig_type=std_logic lab=vdd}
N 80 1910 180 1910 {lab=vdd}
C {lab_pin.sym} 180 1910 0 1 {name=l_MUBB3_s sig_type=std_logic lab=vdd}
N 80 1970 180 1970 {lab=xbb3}
C {lab_pin.sym} 180 1970 0 1 {name=l_MUBB3_d sig_type=std_logic lab=xbb3}
T {cmtb bit 3: 8 double unit(s) (16 LSB4), each
its own instance (own mismatch draw)} 290 1895 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1940 0 0 {name=MSBB3 l=4u w=0.3u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 1940 0 0 {name=l_MSBB3_g sig_type=std_logic lab=nb3}
N 740 1940 840 1940 {lab=vdd}
C {lab_pin.sym} 840 1940 0 1 {name=l_MSBB3_b sig_type=std_logic lab=vdd}
N 740 1910 840 1910 {lab=xbb3}
C {lab_pin.sym} 840 1910 0 1 {name=l_MSBB3_s sig_type=std_logic lab=xbb3}
N 740 1970 840 1970 {lab=cmtb}
C {lab_pin.sym} 840 1970 0 1 {name=l_MSBB3_d sig_type=std_logic lab=cmtb}
T {bit 3 switch: one per bit, m=8 on the bit's
shared drain node (a switch needs no
matching); on when b3 = 1} 950 1895 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 1940 0 0 {name=MUBB4[15:0] l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 1940 0 0 {name=l_MUBB4_g sig_type=std_logic lab=vbp4}
N 1400 1940 1500 1940 {lab=vdd}
C {lab_pin.sym} 1500 1940 0 1 {name=l_MUBB4_b sig_type=std_logic lab=vdd}
N 1400 1910 1500 1910 {lab=vdd}
C {lab_pin.sym} 1500 1910 0 1 {name=l_MUBB4_s sig_type=std_logic lab=vdd}
N 1400 1970 1500 1970 {lab=xbb4}
C {lab_pin.sym} 1500 1970 0 1 {name=l_MUBB4_d sig_type=std_logic lab=xbb4}
T {cmtb bit 4: 16 double unit(s) (32 LSB4), each
its own instance (own mismatch draw)} 1610 1895 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2040 1940 0 0 {name=MSBB4 l=4u w=0.3u ng=1 m=16 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1940 0 0 {name=l_MSBB4_g sig_type=std_logic lab=nb4}
N 2060 1940 2160 1940 {lab=vdd}
C {lab_pin.sym} 2160 1940 0 1 {name=l_MSBB4_b sig_type=std_logic lab=vdd}
N 2060 1910 2160 1910 {lab=xbb4}
C {lab_pin.sym} 2160 1910 0 1 {name=l_MSBB4_s sig_type=std_logic lab=xbb4}
N 2060 1970 2160 1970 {lab=cmtb}
C {lab_pin.sym} 2160 1970 0 1 {name=l_MSBB4_d sig_type=std_logic lab=cmtb}
T {bit 4 switch: one per bit, m=16 on the bit's
shared drain node (a switch needs no
matching); on when b4 = 1} 2270 1895 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 2680 0 0 {name=MP4 l=10u w=2u ng=1 m=21 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 40 2680 0 0 {name=l_MP4_g sig_type=std_logic lab=vbp4}
N 80 2680 180 2680 {lab=vdd}
C {lab_pin.sym} 180 2680 0 1 {name=l_MP4_b sig_type=std_logic lab=vdd}
N 80 2650 180 2650 {lab=vdd}
C {lab_pin.sym} 180 2650 0 1 {name=l_MP4_s sig_type=std_logic lab=vdd}
N 80 2710 180 2710 {lab=x4}
C {lab_pin.sym} 180 2710 0 1 {name=l_MP4_d sig_type=std_logic lab=x4}
T {vbp4 diode: 21 copies of the dac_i4 double
unit (2 LSB4, the step of each 2 I4 output):
Iu4 = 3 LSB4 = 1.58 nA, Iu4/Iu1 = 27/21 x
54/57 = 1.218 times the first cut's ratio} 290 2635 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 2680 0 0 {name=MP4S l=4u w=0.3u ng=1 m=21 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 2680 0 0 {name=l_MP4S_g sig_type=std_logic lab=vss}
N 740 2680 840 2680 {lab=vdd}
C {lab_pin.sym} 840 2680 0 1 {name=l_MP4S_b sig_type=std_logic lab=vdd}
N 740 2650 840 2650 {lab=x4}
C {lab_pin.sym} 840 2650 0 1 {name=l_MP4S_s sig_type=std_logic lab=x4}
N 740 2710 840 2710 {lab=vbp4}
C {lab_pin.sym} 840 2710 0 1 {name=l_MP4S_d sig_type=std_logic lab=vbp4}
T {21 copies of the unit series switch, gate at
vss} 950 2635 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 2680 0 0 {name=MUP4 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 2680 0 0 {name=l_MUP4_g sig_type=std_logic lab=pdb}
N 1400 2680 1500 2680 {lab=vdd}
C {lab_pin.sym} 1500 2680 0 1 {name=l_MUP4_b sig_type=std_logic lab=vdd}
N 1400 2650 1500 2650 {lab=vdd}
C {lab_pin.sym} 1500 2650 0 1 {name=l_MUP4_s sig_type=std_logic lab=vdd}
N 1400 2710 1500 2710 {lab=vbp4}
C {lab_pin.sym} 1500 2710 0 1 {name=l_MUP4_d sig_type=std_logic lab=vbp4}
T {vbp4 to vdd in power-down} 1610 2635 0 0 0.25 0.25 {}
