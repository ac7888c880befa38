v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac_i1: 2 outputs, each I1 = (n+3)/3 x Iu1 = (n+3) x LSB1; one lv pmos instance per LSB1 unit at vbp1, hv pmos series switch per bit} 0 -160 0 0 0.35 0.35 {}
T {Connections by net labels on pin points. Device sizes and reasons are in the notes beside each device.} 0 -120 0 0 0.25 0.25 {}
C {iopin.sym} 0 -60 0 0 {name=p1 lab=vdd}
C {iopin.sym} 140 -60 0 0 {name=p2 lab=vss}
C {iopin.sym} 280 -60 0 0 {name=p3 lab=vbp1}
C {iopin.sym} 420 -60 0 0 {name=p4 lab=b0}
C {iopin.sym} 560 -60 0 0 {name=p5 lab=b1}
C {iopin.sym} 700 -60 0 0 {name=p6 lab=b2}
C {iopin.sym} 840 -60 0 0 {name=p7 lab=b3}
C {iopin.sym} 980 -60 0 0 {name=p8 lab=b4}
C {iopin.sym} 1120 -60 0 0 {name=p9 lab=outp}
C {iopin.sym} 1260 -60 0 0 {name=p10 lab=outn}
C {iopin.sym} 1400 -60 0 0 {name=p11 lab=pdb}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 380 0 0 {name=MUP0[2:0] l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 380 0 0 {name=l_MUP0_g sig_type=std_logic lab=vbp1}
N 2720 380 2820 380 {lab=vdd}
C {lab_pin.sym} 2820 380 0 1 {name=l_MUP0_b sig_type=std_logic lab=vdd}
N 2720 350 2820 350 {lab=vdd}
C {lab_pin.sym} 2820 350 0 1 {name=l_MUP0_s sig_type=std_logic lab=vdd}
N 2720 410 2820 410 {lab=xp0}
C {lab_pin.sym} 2820 410 0 1 {name=l_MUP0_d sig_type=std_logic lab=xp0}
T {outp always-on: 3 units of LSB1 = Iu1/3,
separate instances MUP0[2:0]: code 0
keeps the first cut's Iu1 (1 nA rule); 2u/10u
lv pmos unit: 20 um2, sigma(Vt) 0.49 mV} 2930 335 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3360 380 0 0 {name=MSP0 l=4u w=0.3u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3340 380 0 0 {name=l_MSP0_g sig_type=std_logic lab=vss}
N 3380 380 3480 380 {lab=vdd}
C {lab_pin.sym} 3480 380 0 1 {name=l_MSP0_b sig_type=std_logic lab=vdd}
N 3380 350 3480 350 {lab=xp0}
C {lab_pin.sym} 3480 350 0 1 {name=l_MSP0_s sig_type=std_logic lab=xp0}
N 3380 410 3480 410 {lab=outp}
C {lab_pin.sym} 3480 410 0 1 {name=l_MSP0_d sig_type=std_logic lab=outp}
T {always-on switch, gate at vss, one per part
like the bits (m=3); hv pmos 0.3u/4u: off
leak about 0.1 pA a copy at fast_hot; on
drop < 10 mV} 3590 335 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 640 0 0 {name=MUPB0 l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 40 640 0 0 {name=l_MUPB0_g sig_type=std_logic lab=vbp1}
N 80 640 180 640 {lab=vdd}
C {lab_pin.sym} 180 640 0 1 {name=l_MUPB0_b sig_type=std_logic lab=vdd}
N 80 610 180 610 {lab=vdd}
C {lab_pin.sym} 180 610 0 1 {name=l_MUPB0_s sig_type=std_logic lab=vdd}
N 80 670 180 670 {lab=xpb0}
C {lab_pin.sym} 180 670 0 1 {name=l_MUPB0_d sig_type=std_logic lab=xpb0}
T {outp bit 0: 1 unit(s) of LSB1, each its own
instance (own mismatch draw)} 290 595 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 640 0 0 {name=MSPB0 l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 640 0 0 {name=l_MSPB0_g sig_type=std_logic lab=nb0}
N 740 640 840 640 {lab=vdd}
C {lab_pin.sym} 840 640 0 1 {name=l_MSPB0_b sig_type=std_logic lab=vdd}
N 740 610 840 610 {lab=xpb0}
C {lab_pin.sym} 840 610 0 1 {name=l_MSPB0_s sig_type=std_logic lab=xpb0}
N 740 670 840 670 {lab=outp}
C {lab_pin.sym} 840 670 0 1 {name=l_MSPB0_d sig_type=std_logic lab=outp}
T {bit 0 switch: one per bit, m=1 on the bit's
shared drain node (a switch needs no
matching); on when b0 = 1} 950 595 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 640 0 0 {name=MUPB1[1:0] l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 640 0 0 {name=l_MUPB1_g sig_type=std_logic lab=vbp1}
N 1400 640 1500 640 {lab=vdd}
C {lab_pin.sym} 1500 640 0 1 {name=l_MUPB1_b sig_type=std_logic lab=vdd}
N 1400 610 1500 610 {lab=vdd}
C {lab_pin.sym} 1500 610 0 1 {name=l_MUPB1_s sig_type=std_logic lab=vdd}
N 1400 670 1500 670 {lab=xpb1}
C {lab_pin.sym} 1500 670 0 1 {name=l_MUPB1_d sig_type=std_logic lab=xpb1}
T {outp bit 1: 2 unit(s) of LSB1, each its own
instance (own mismatch draw)} 1610 595 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2040 640 0 0 {name=MSPB1 l=4u w=0.3u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 640 0 0 {name=l_MSPB1_g sig_type=std_logic lab=nb1}
N 2060 640 2160 640 {lab=vdd}
C {lab_pin.sym} 2160 640 0 1 {name=l_MSPB1_b sig_type=std_logic lab=vdd}
N 2060 610 2160 610 {lab=xpb1}
C {lab_pin.sym} 2160 610 0 1 {name=l_MSPB1_s sig_type=std_logic lab=xpb1}
N 2060 670 2160 670 {lab=outp}
C {lab_pin.sym} 2160 670 0 1 {name=l_MSPB1_d sig_type=std_logic lab=outp}
T {bit 1 switch: one per bit, m=2 on the bit's
shared drain node (a switch needs no
matching); on when b1 = 1} 2270 595 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 640 0 0 {name=MUPB2[3:0] l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 640 0 0 {name=l_MUPB2_g sig_type=std_logic lab=vbp1}
N 2720 640 2820 640 {lab=vdd}
C {lab_pin.sym} 2820 640 0 1 {name=l_MUPB2_b sig_type=std_logic lab=vdd}
N 2720 610 2820 610 {lab=vdd}
C {lab_pin.sym} 2820 610 0 1 {name=l_MUPB2_s sig_type=std_logic lab=vdd}
N 2720 670 2820 670 {lab=xpb2}
C {lab_pin.sym} 2820 670 0 1 {name=l_MUPB2_d sig_type=std_logic lab=xpb2}
T {outp bit 2: 4 unit(s) of LSB1, each its own
instance (own mismatch draw)} 2930 595 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3360 640 0 0 {name=MSPB2 l=4u w=0.3u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3340 640 0 0 {name=l_MSPB2_g sig_type=std_logic lab=nb2}
N 3380 640 3480 640 {lab=vdd}
C {lab_pin.sym} 3480 640 0 1 {name=l_MSPB2_b sig_type=std_logic lab=vdd}
N 3380 610 3480 610 {lab=xpb2}
C {lab_pin.sym} 3480 610 0 1 {name=l_MSPB2_s sig_type=std_logic lab=xpb2}
N 3380 670 3480 670 {lab=outp}
C {lab_pin.sym} 3480 670 0 1 {name=l_MSPB2_d sig_type=std_logic lab=outp}
T {bit 2 switch: one per bit, m=4 on the bit's
shared drain node (a switch needs no
matching); on when b2 = 1} 3590 595 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 900 0 0 {name=MUPB3[7:0] l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 40 900 0 0 {name=l_MUPB3_g sig_type=std_logic lab=vbp1}
N 80 900 180 900 {lab=vdd}
C {lab_pin.sym} 180 900 0 1 {name=l_MUPB3_b sig_type=std_logic lab=vdd}
N 80 870 180 870 {lab=vdd}
C {lab_pin.sym} 180 870 0 1 {name=l_MUPB3_s sig_type=std_logic lab=vdd}
N 80 930 180 930 {lab=xpb3}
C {lab_pin.sym} 180 930 0 1 {name=l_MUPB3_d sig_type=std_logic lab=xpb3}
T {outp bit 3: 8 unit(s) of LSB1, each its own
instance (own mismatch draw)} 290 855 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 900 0 0 {name=MSPB3 l=4u w=0.3u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 900 0 0 {name=l_MSPB3_g sig_type=std_logic lab=nb3}
N 740 900 840 900 {lab=vdd}
C {lab_pin.sym} 840 900 0 1 {name=l_MSPB3_b sig_type=std_logic lab=vdd}
N 740 870 840 870 {lab=xpb3}
C {lab_pin.sym} 840 870 0 1 {name=l_MSPB3_s sig_type=std_logic lab=xpb3}
N 740 930 840 930 {lab=outp}
C {lab_pin.sym} 840 930 0 1 {name=l_MSPB3_d sig_type=std_logic lab=outp}
T {bit 3 switch: one per bit, m=8 on the bit's
shared drain node (a switch needs no
matching); on when b3 = 1} 950 855 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 900 0 0 {name=MUPB4[15:0] l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 900 0 0 {name=l_MUPB4_g sig_type=std_logic lab=vbp1}
N 1400 900 1500 900 {lab=vdd}
C {lab_pin.sym} 1500 900 0 1 {name=l_MUPB4_b sig_type=std_logic lab=vdd}
N 1400 870 1500 870 {lab=vdd}
C {lab_pin.sym} 1500 870 0 1 {name=l_MUPB4_s sig_type=std_logic lab=vdd}
N 1400 930 1500 930 {lab=xpb4}
C {lab_pin.sym} 1500 930 0 1 {name=l_MUPB4_d sig_type=std_logic lab=xpb4}
T {outp bit 4: 16 unit(s) of LSB1, each its own
instance (own mismatch draw)} 1610 855 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2040 900 0 0 {name=MSPB4 l=4u w=0.3u ng=1 m=16 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 900 0 0 {name=l_MSPB4_g sig_type=std_logic lab=nb4}
N 2060 900 2160 900 {lab=vdd}
C {lab_pin.sym} 2160 900 0 1 {name=l_MSPB4_b sig_type=std_logic lab=vdd}
N 2060 870 2160 870 {lab=xpb4}
C {lab_pin.sym} 2160 870 0 1 {name=l_MSPB4_s sig_type=std_logic lab=xpb4}
N 2060 930 2160 930 {lab=outp}
C {lab_pin.sym} 2160 930 0 1 {name=l_MSPB4_d sig_type=std_logic lab=outp}
T {bit 4 switch: one per bit, m=16 on the bit's
shared drain node (a switch needs no
matching); on when b4 = 1} 2270 855 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 900 0 0 {name=MUN0[2:0] l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 900 0 0 {name=l_MUN0_g sig_type=std_logic lab=vbp1}
N 2720 900 2820 900 {lab=vdd}
C {lab_pin.sym} 2820 900 0 1 {name=l_MUN0_b sig_type=std_logic lab=vdd}
N 2720 870 2820 870 {lab=vdd}
C {lab_pin.sym} 2820 870 0 1 {name=l_MUN0_s sig_type=std_logic lab=vdd}
N 2720 930 2820 930 {lab=xn0}
C {lab_pin.sym} 2820 930 0 1 {name=l_MUN0_d sig_type=std_logic lab=xn0}
T {outn always-on: 3 units of LSB1 = Iu1/3,
separate instances MUN0[2:0]: code 0
keeps the first cut's Iu1 (1 nA rule); 2u/10u
lv pmos unit: 20 um2, sigma(Vt) 0.49 mV} 2930 855 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3360 900 0 0 {name=MSN0 l=4u w=0.3u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3340 900 0 0 {name=l_MSN0_g sig_type=std_logic lab=vss}
N 3380 900 3480 900 {lab=vdd}
C {lab_pin.sym} 3480 900 0 1 {name=l_MSN0_b sig_type=std_logic lab=vdd}
N 3380 870 3480 870 {lab=xn0}
C {lab_pin.sym} 3480 870 0 1 {name=l_MSN0_s sig_type=std_logic lab=xn0}
N 3380 930 3480 930 {lab=outn}
C {lab_pin.sym} 3480 930 0 1 {name=l_MSN0_d sig_type=std_logic lab=outn}
T {always-on switch, gate at vss, one per part
like the bits (m=3); hv pmos 0.3u/4u: off
leak about 0.1 pA a copy at fast_hot; on
drop < 10 mV} 3590 855 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 1160 0 0 {name=MUNB0 l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 40 1160 0 0 {name=l_MUNB0_g sig_type=std_logic lab=vbp1}
N 80 1160 180 1160 {lab=vdd}
C {lab_pin.sym} 180 1160 0 1 {name=l_MUNB0_b sig_type=std_logic lab=vdd}
N 80 1130 180 1130 {lab=vdd}
C {lab_pin.sym} 180 1130 0 1 {name=l_MUNB0_s sig_type=std_logic lab=vdd}
N 80 1190 180 1190 {lab=xnb0}
C {lab_pin.sym} 180 1190 0 1 {name=l_MUNB0_d sig_type=std_logic lab=xnb0}
T {outn bit 0: 1 unit(s) of LSB1, each its own
instance (own mismatch draw)} 290 1115 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1160 0 0 {name=MSNB0 l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 1160 0 0 {name=l_MSNB0_g sig_type=std_logic lab=nb0}
N 740 1160 840 1160 {lab=vdd}
C {lab_pin.sym} 840 1160 0 1 {name=l_MSNB0_b sig_type=std_logic lab=vdd}
N 740 1130 840 1130 {lab=xnb0}
C {lab_pin.sym} 840 1130 0 1 {name=l_MSNB0_s sig_type=std_logic lab=xnb0}
N 740 1190 840 1190 {lab=outn}
C {lab_pin.sym} 840 1190 0 1 {name=l_MSNB0_d sig_type=std_logic lab=outn}
T {bit 0 switch: one per bit, m=1 on the bit's
shared drain node (a switch needs no
matching); on when b0 = 1} 950 1115 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 1160 0 0 {name=MUNB1[1:0] l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 1160 0 0 {name=l_MUNB1_g sig_type=std_logic lab=vbp1}
N 1400 1160 1500 1160 {lab=vdd}
C {lab_pin.sym} 1500 1160 0 1 {name=l_MUNB1_b sig_type=std_logic lab=vdd}
N 1400 1130 1500 1130 {lab=vdd}
C {lab_pin.sym} 1500 1130 0 1 {name=l_MUNB1_s sig_type=std_logic lab=vdd}
N 1400 1190 1500 1190 {lab=xnb1}
C {lab_pin.sym} 1500 1190 0 1 {name=l_MUNB1_d sig_type=std_logic lab=xnb1}
T {outn bit 1: 2 unit(s) of LSB1, each its own
instance (own mismatch draw)} 1610 1115 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2040 1160 0 0 {name=MSNB1 l=4u w=0.3u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1160 0 0 {name=l_MSNB1_g sig_type=std_logic lab=nb1}
N 2060 1160 2160 1160 {lab=vdd}
C {lab_pin.sym} 2160 1160 0 1 {name=l_MSNB1_b sig_type=std_logic lab=vdd}
N 2060 1130 2160 1130 {lab=xnb1}
C {lab_pin.sym} 2160 1130 0 1 {name=l_MSNB1_s sig_type=std_logic lab=xnb1}
N 2060 1190 2160 1190 {lab=outn}
C {lab_pin.sym} 2160 1190 0 1 {name=l_MSNB1_d sig_type=std_logic lab=outn}
T {bit 1 switch: one per bit, m=2 on the bit's
shared drain node (a switch needs no
matching); on when b1 = 1} 2270 1115 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1160 0 0 {name=MUNB2[3:0] l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 1160 0 0 {name=l_MUNB2_g sig_type=std_logic lab=vbp1}
N 2720 1160 2820 1160 {lab=vdd}
C {lab_pin.sym} 2820 1160 0 1 {name=l_MUNB2_b sig_type=std_logic lab=vdd}
N 2720 1130 2820 1130 {lab=vdd}
C {lab_pin.sym} 2820 1130 0 1 {name=l_MUNB2_s sig_type=std_logic lab=vdd}
N 2720 1190 2820 1190 {lab=xnb2}
C {lab_pin.sym} 2820 1190 0 1 {name=l_MUNB2_d sig_type=std_logic lab=xnb2}
T {outn bit 2: 4 unit(s) of LSB1, each its own
instance (own mismatch draw)} 2930 1115 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3360 1160 0 0 {name=MSNB2 l=4u w=0.3u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3340 1160 0 0 {name=l_MSNB2_g sig_type=std_logic lab=nb2}
N 3380 1160 3480 1160 {lab=vdd}
C {lab_pin.sym} 3480 1160 0 1 {name=l_MSNB2_b sig_type=std_logic lab=vdd}
N 3380 1130 3480 1130 {lab=xnb2}
C {lab_pin.sym} 3480 1130 0 1 {name=l_MSNB2_s sig_type=std_logic lab=xnb2}
N 3380 1190 3480 1190 {lab=outn}
C {lab_pin.sym} 3480 1190 0 1 {name=l_MSNB2_d sig_type=std_logic lab=outn}
T {bit 2 switch: one per bit, m=4 on the bit's
shared drain node (a switch needs no
matching); on when b2 = 1} 3590 1115 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 1420 0 0 {name=MUNB3[7:0] l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 40 1420 0 0 {name=l_MUNB3_g sig_type=std_logic lab=vbp1}
N 80 1420 180 1420 {lab=vdd}
C {lab_pin.sym} 180 1420 0 1 {name=l_MUNB3_b sig_type=std_logic lab=vdd}
N 80 1390 180 1390 {lab=vdd}
C {lab_pin.sym} 180 1390 0 1 {name=l_MUNB3_s sig_type=std_logic lab=vdd}
N 80 1450 180 1450 {lab=xnb3}
C {lab_pin.sym} 180 1450 0 1 {name=l_MUNB3_d sig_type=std_logic lab=xnb3}
T {outn bit 3: 8 unit(s) of LSB1, each its own
instance (own mismatch draw)} 290 1375 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1420 0 0 {name=MSNB3 l=4u w=0.3u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 1420 0 0 {name=l_MSNB3_g sig_type=std_logic lab=nb3}
N 740 1420 840 1420 {lab=vdd}
C {lab_pin.sym} 840 1420 0 1 {name=l_MSNB3_b sig_type=std_logic lab=vdd}
N 740 1390 840 1390 {lab=xnb3}
C {lab_pin.sym} 840 1390 0 1 {name=l_MSNB3_s sig_type=std_logic lab=xnb3}
N 740 1450 840 1450 {lab=outn}
C {lab_pin.sym} 840 1450 0 1 {name=l_MSNB3_d sig_type=std_logic lab=outn}
T {bit 3 switch: one per bit, m=8 on the bit's
shared drain node (a switch needs no
matching); on when b3 = 1} 950 1375 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 1420 0 0 {name=MUNB4[15:0] l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 1420 0 0 {name=l_MUNB4_g sig_type=std_logic lab=vbp1}
N 1400 1420 1500 1420 {lab=vdd}
C {lab_pin.sym} 1500 1420 0 1 {name=l_MUNB4_b sig_type=std_logic lab=vdd}
N 1400 1390 1500 1390 {lab=vdd}
C {lab_pin.sym} 1500 1390 0 1 {name=l_MUNB4_s sig_type=std_logic lab=vdd}
N 1400 1450 1500 1450 {lab=xnb4}
C {lab_pin.sym} 1500 1450 0 1 {name=l_MUNB4_d sig_type=std_logic lab=xnb4}
T {outn bit 4: 16 unit(s) of LSB1, each its own
instance (own mismatch draw)} 1610 1375 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2040 1420 0 0 {name=MSNB4 l=4u w=0.3u ng=1 m=16 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1420 0 0 {name=l_MSNB4_g sig_type=std_logic lab=nb4}
N 2060 1420 2160 1420 {lab=vdd}
C {lab_pin.sym} 2160 1420 0 1 {name=l_MSNB4_b sig_type=std_logic lab=vdd}
N 2060 1390 2160 1390 {lab=xnb4}
C {lab_pin.sym} 2160 1390 0 1 {name=l_MSNB4_s sig_type=std_logic lab=xnb4}
N 2060 1450 2160 1450 {lab=outn}
C {lab_pin.sym} 2160 1450 0 1 {name=l_MSNB4_d sig_type=std_logic lab=outn}
T {bit 4 switch: one per bit, m=16 on the bit's
shared drain node (a switch needs no
matching); on when b4 = 1} 2270 1375 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 2160 0 0 {name=MP1 l=10u w=2u ng=1 m=54 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 40 2160 0 0 {name=l_MP1_g sig_type=std_logic lab=vbp1}
N 80 2160 180 2160 {lab=vdd}
C {lab_pin.sym} 180 2160 0 1 {name=l_MP1_b sig_type=std_logic lab=vdd}
N 80 2130 180 2130 {lab=vdd}
C {lab_pin.sym} 180 2130 0 1 {name=l_MP1_s sig_type=std_logic lab=vdd}
N 80 2190 180 2190 {lab=x1}
C {lab_pin.sym} 180 2190 0 1 {name=l_MP1_d sig_type=std_logic lab=x1}
T {vbp1 diode: 54 copies of the dac_i1 unit
(LSB1 = Iu1/3, Iu1 1.23 nA at 27 C); 54 sets
every f0 5.6% over the first cut's 57 (grid
of the foot, design notes); m: the kit's
mismatch scales with m x W x L here} 290 2115 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 2160 0 0 {name=MP1S l=4u w=0.3u ng=1 m=54 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 2160 0 0 {name=l_MP1S_g sig_type=std_logic lab=vss}
N 740 2160 840 2160 {lab=vdd}
C {lab_pin.sym} 840 2160 0 1 {name=l_MP1S_b sig_type=std_logic lab=vdd}
N 740 2130 840 2130 {lab=x1}
C {lab_pin.sym} 840 2130 0 1 {name=l_MP1S_s sig_type=std_logic lab=x1}
N 740 2190 840 2190 {lab=vbp1}
C {lab_pin.sym} 840 2190 0 1 {name=l_MP1S_d sig_type=std_logic lab=vbp1}
T {54 copies of the unit series switch, gate at
vss: the diode is built like the DAC legs} 950 2115 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 2160 0 0 {name=MUP1 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 2160 0 0 {name=l_MUP1_g sig_type=std_logic lab=pdb}
N 1400 2160 1500 2160 {lab=vdd}
C {lab_pin.sym} 1500 2160 0 1 {name=l_MUP1_b sig_type=std_logic lab=vdd}
N 1400 2130 1500 2130 {lab=vdd}
C {lab_pin.sym} 1500 2130 0 1 {name=l_MUP1_s sig_type=std_logic lab=vdd}
N 1400 2190 1500 2190 {lab=vbp1}
C {lab_pin.sym} 1500 2190 0 1 {name=l_MUP1_d sig_type=std_logic lab=vbp1}
T {vbp1 to vdd in power-down} 1610 2115 0 0 0.25 0.25 {}
