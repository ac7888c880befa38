v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_ref: reference chain (100 nA PTAT into ibias), x8 range legs, vbp1/vbp4/vbpb gate lines, vcm} 0 -160 0 0 0.35 0.35 {}
T {Connections by net labels on pin points. Device sizes and reasons are in the notes beside each device.} 0 -120 0 0 0.25 0.25 {}
C {iopin.sym} 0 -60 0 0 {name=p1 lab=vdd}
C {iopin.sym} 140 -60 0 0 {name=p2 lab=vss}
C {iopin.sym} 280 -60 0 0 {name=p3 lab=ibias}
C {iopin.sym} 420 -60 0 0 {name=p4 lab=rng}
C {iopin.sym} 560 -60 0 0 {name=p5 lab=vbp1}
C {iopin.sym} 700 -60 0 0 {name=p6 lab=vbp4}
C {iopin.sym} 840 -60 0 0 {name=p7 lab=vbpb}
C {iopin.sym} 980 -60 0 0 {name=p8 lab=vcm}
C {iopin.sym} 1120 -60 0 0 {name=p9 lab=vbnb}
C {iopin.sym} 1260 -60 0 0 {name=p10 lab=pd}
C {iopin.sym} 1400 -60 0 0 {name=p11 lab=pdb}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 120 0 0 {name=MN0 l=10u w=10.06u ng=1 m=9 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 40 120 0 0 {name=l_MN0_g sig_type=std_logic lab=ibias}
N 80 120 180 120 {lab=vss}
C {lab_pin.sym} 180 120 0 1 {name=l_MN0_b sig_type=std_logic lab=vss}
N 80 90 180 90 {lab=ibias}
C {lab_pin.sym} 180 90 0 1 {name=l_MN0_d sig_type=std_logic lab=ibias}
N 80 150 180 150 {lab=vss}
C {lab_pin.sym} 180 150 0 1 {name=l_MN0_s sig_type=std_logic lab=vss}
T {ibias diode: 9 chain units of 10u/10u (905
um2). hv: thin-oxide lv nmos leaks through
the gate at ff/70 C and has large DIBL at
L=10u. W +0.6%: Iu1 1.104 nA at 27 C so code
0 stays >= 1 nA at 0 C} 290 75 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 120 0 0 {name=MN1A l=10u w=10u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 120 0 0 {name=l_MN1A_g sig_type=std_logic lab=ibias}
N 740 120 840 120 {lab=vss}
C {lab_pin.sym} 840 120 0 1 {name=l_MN1A_b sig_type=std_logic lab=vss}
N 740 90 840 90 {lab=n1a}
C {lab_pin.sym} 840 90 0 1 {name=l_MN1A_d sig_type=std_logic lab=n1a}
N 740 150 840 150 {lab=vss}
C {lab_pin.sym} 840 150 0 1 {name=l_MN1A_s sig_type=std_logic lab=vss}
T {I1 leg, range 0: 2 chain units = 22 nA =
54 x LSB1; 200 um2, sigma(Vt) 0.49 mV} 950 75 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 120 0 0 {name=MS1A l=1u w=0.3u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 120 0 0 {name=l_MS1A_g sig_type=std_logic lab=pdb}
N 1400 120 1500 120 {lab=vss}
C {lab_pin.sym} 1500 120 0 1 {name=l_MS1A_b sig_type=std_logic lab=vss}
N 1400 90 1500 90 {lab=vbp1}
C {lab_pin.sym} 1500 90 0 1 {name=l_MS1A_d sig_type=std_logic lab=vbp1}
N 1400 150 1500 150 {lab=n1a}
C {lab_pin.sym} 1500 150 0 1 {name=l_MS1A_s sig_type=std_logic lab=n1a}
T {power-down switch, gate pdb; hv: off
leak about 2 pA at fast_hot} 1610 75 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 120 0 0 {name=MN1B l=10u w=10u ng=1 m=14 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 120 0 0 {name=l_MN1B_g sig_type=std_logic lab=ibias}
N 2060 120 2160 120 {lab=vss}
C {lab_pin.sym} 2160 120 0 1 {name=l_MN1B_b sig_type=std_logic lab=vss}
N 2060 90 2160 90 {lab=n1b}
C {lab_pin.sym} 2160 90 0 1 {name=l_MN1B_d sig_type=std_logic lab=n1b}
N 2060 150 2160 150 {lab=vss}
C {lab_pin.sym} 2160 150 0 1 {name=l_MN1B_s sig_type=std_logic lab=vss}
T {I1 leg, x7 part for range 1: 14 chain units
(m: one mismatch draw for the x7 block)} 2270 75 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 380 0 0 {name=MS1B l=1u w=0.3u ng=1 m=14 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 40 380 0 0 {name=l_MS1B_g sig_type=std_logic lab=rng}
N 80 380 180 380 {lab=vss}
C {lab_pin.sym} 180 380 0 1 {name=l_MS1B_b sig_type=std_logic lab=vss}
N 80 350 180 350 {lab=vbp1}
C {lab_pin.sym} 180 350 0 1 {name=l_MS1B_d sig_type=std_logic lab=vbp1}
N 80 410 180 410 {lab=n1c}
C {lab_pin.sym} 180 410 0 1 {name=l_MS1B_s sig_type=std_logic lab=n1c}
T {range switch, gate rng; hv: off leak about 2
pA at fast_hot} 290 335 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 380 0 0 {name=MN4A l=10u w=10u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 380 0 0 {name=l_MN4A_g sig_type=std_logic lab=ibias}
N 2060 380 2160 380 {lab=vss}
C {lab_pin.sym} 2160 380 0 1 {name=l_MN4A_b sig_type=std_logic lab=vss}
N 2060 350 2160 350 {lab=n4a}
C {lab_pin.sym} 2160 350 0 1 {name=l_MN4A_d sig_type=std_logic lab=n4a}
N 2060 410 2160 410 {lab=vss}
C {lab_pin.sym} 2160 410 0 1 {name=l_MN4A_s sig_type=std_logic lab=vss}
T {I4 leg, range 0: 2 chain units = 22 nA =
21 double units = 42 x LSB4} 2270 335 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 640 0 0 {name=MS4A l=1u w=0.3u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 40 640 0 0 {name=l_MS4A_g sig_type=std_logic lab=pdb}
N 80 640 180 640 {lab=vss}
C {lab_pin.sym} 180 640 0 1 {name=l_MS4A_b sig_type=std_logic lab=vss}
N 80 610 180 610 {lab=vbp4}
C {lab_pin.sym} 180 610 0 1 {name=l_MS4A_d sig_type=std_logic lab=vbp4}
N 80 670 180 670 {lab=n4a}
C {lab_pin.sym} 180 670 0 1 {name=l_MS4A_s sig_type=std_logic lab=n4a}
T {power-down switch, gate pdb} 290 595 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 640 0 0 {name=MN4B l=10u w=10u ng=1 m=14 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 640 0 0 {name=l_MN4B_g sig_type=std_logic lab=ibias}
N 740 640 840 640 {lab=vss}
C {lab_pin.sym} 840 640 0 1 {name=l_MN4B_b sig_type=std_logic lab=vss}
N 740 610 840 610 {lab=n4b}
C {lab_pin.sym} 840 610 0 1 {name=l_MN4B_d sig_type=std_logic lab=n4b}
N 740 670 840 670 {lab=vss}
C {lab_pin.sym} 840 670 0 1 {name=l_MN4B_s sig_type=std_logic lab=vss}
T {I4 leg, x7 part for range 1: 14 chain units} 950 595 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 640 0 0 {name=MS4B l=1u w=0.3u ng=1 m=14 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 640 0 0 {name=l_MS4B_g sig_type=std_logic lab=rng}
N 1400 640 1500 640 {lab=vss}
C {lab_pin.sym} 1500 640 0 1 {name=l_MS4B_b sig_type=std_logic lab=vss}
N 1400 610 1500 610 {lab=vbp4}
C {lab_pin.sym} 1500 610 0 1 {name=l_MS4B_d sig_type=std_logic lab=vbp4}
N 1400 670 1500 670 {lab=n4c}
C {lab_pin.sym} 1500 670 0 1 {name=l_MS4B_s sig_type=std_logic lab=n4c}
T {range switch, gate rng} 1610 595 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 900 0 0 {name=MPB l=2u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 900 0 0 {name=l_MPB_g sig_type=std_logic lab=vbpb}
N 1400 900 1500 900 {lab=vdd}
C {lab_pin.sym} 1500 900 0 1 {name=l_MPB_b sig_type=std_logic lab=vdd}
N 1400 870 1500 870 {lab=vdd}
C {lab_pin.sym} 1500 870 0 1 {name=l_MPB_s sig_type=std_logic lab=vdd}
N 1400 930 1500 930 {lab=vbpb}
C {lab_pin.sym} 1500 930 0 1 {name=l_MPB_d sig_type=std_logic lab=vbpb}
T {vbpb diode: 1:9 copy of the follower pull-up
MB 3.6u/2u (same L)} 1610 855 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 900 0 0 {name=MPD l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 900 0 0 {name=l_MPD_g sig_type=std_logic lab=vbpm}
N 2060 900 2160 900 {lab=vdd}
C {lab_pin.sym} 2160 900 0 1 {name=l_MPD_b sig_type=std_logic lab=vdd}
N 2060 870 2160 870 {lab=vdd}
C {lab_pin.sym} 2160 870 0 1 {name=l_MPD_s sig_type=std_logic lab=vdd}
N 2060 930 2160 930 {lab=vbpm}
C {lab_pin.sym} 2160 930 0 1 {name=l_MPD_d sig_type=std_logic lab=vbpm}
T {vcm: pmos diode in the follower drain,
carries Ib} 2270 855 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 1160 0 0 {name=MPA l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 40 1160 0 0 {name=l_MPA_g sig_type=std_logic lab=vbpm}
N 80 1160 180 1160 {lab=vdd}
C {lab_pin.sym} 180 1160 0 1 {name=l_MPA_b sig_type=std_logic lab=vdd}
N 80 1130 180 1130 {lab=vdd}
C {lab_pin.sym} 180 1130 0 1 {name=l_MPA_s sig_type=std_logic lab=vdd}
N 80 1190 180 1190 {lab=va}
C {lab_pin.sym} 180 1190 0 1 {name=l_MPA_d sig_type=std_logic lab=va}
T {vcm: copies Ib 1:1 into MA, so both vcm
currents come from the reference} 290 1115 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1160 0 0 {name=MA l=4u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 1160 0 0 {name=l_MA_g sig_type=std_logic lab=va}
N 740 1160 840 1160 {lab=vss}
C {lab_pin.sym} 840 1160 0 1 {name=l_MA_b sig_type=std_logic lab=vss}
N 740 1130 840 1130 {lab=va}
C {lab_pin.sym} 840 1130 0 1 {name=l_MA_d sig_type=std_logic lab=va}
N 740 1190 840 1190 {lab=vss}
C {lab_pin.sym} 840 1190 0 1 {name=l_MA_s sig_type=std_logic lab=vss}
T {vcm: hv diode; 6u/4u sets the level (0.22 V at
fast_hot, 0.26 V at slow_cold), low enough that
the core's stack fits slow_cold range 1 code 31;
24 um2 (sigma(Vt) about 1.4 mV)} 950 1115 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 1160 0 0 {name=MB l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 1160 0 0 {name=l_MB_g sig_type=std_logic lab=va}
N 1400 1160 1500 1160 {lab=vss}
C {lab_pin.sym} 1500 1160 0 1 {name=l_MB_b sig_type=std_logic lab=vss}
N 1400 1130 1500 1130 {lab=nmb}
C {lab_pin.sym} 1500 1130 0 1 {name=l_MB_d sig_type=std_logic lab=nmb}
N 1400 1190 1500 1190 {lab=vcm}
C {lab_pin.sym} 1500 1190 0 1 {name=l_MB_s sig_type=std_logic lab=vcm}
T {vcm: lv follower, vcm = Vgs(MA) - Vgs(MB); W
0.5u keeps off the narrow-width Vt shift} 1610 1115 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 1160 0 0 {name=MNC l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1160 0 0 {name=l_MNC_g sig_type=std_logic lab=ibias}
N 2060 1160 2160 1160 {lab=vss}
C {lab_pin.sym} 2160 1160 0 1 {name=l_MNC_b sig_type=std_logic lab=vss}
N 2060 1130 2160 1130 {lab=ncs}
C {lab_pin.sym} 2160 1130 0 1 {name=l_MNC_d sig_type=std_logic lab=ncs}
N 2060 1190 2160 1190 {lab=vss}
C {lab_pin.sym} 2160 1190 0 1 {name=l_MNC_s sig_type=std_logic lab=vss}
T {vcm: about 1.9 nA sink at 27 C (W 1/5 of a
chain unit)} 2270 1115 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 1420 0 0 {name=MST l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 40 1420 0 0 {name=l_MST_g sig_type=std_logic lab=ibias}
N 80 1420 180 1420 {lab=vss}
C {lab_pin.sym} 180 1420 0 1 {name=l_MST_b sig_type=std_logic lab=vss}
N 80 1390 180 1390 {lab=nst}
C {lab_pin.sym} 180 1390 0 1 {name=l_MST_d sig_type=std_logic lab=nst}
N 80 1450 180 1450 {lab=vcm}
C {lab_pin.sym} 180 1450 0 1 {name=l_MST_s sig_type=std_logic lab=vcm}
T {vcm start-up leg (R3), hv like MNC: beside MB
from vbpm to vcm, gate at ibias as MNC's, same L.
In the zero state (vcm near 0) it pulls 0.4 to
0.5 nA out of vbpm, so MPD and MPA carry current
and va rises; once vcm is up its Vgs is vcm
lower than MNC's and it turns itself off (0.01
to 0.6 pA, slow_cold to fast_hot), a current
that joins MB's: no branch of its own. W 1u,
half of MNC's: vcm up by 0.14 ms at slow_cold} 290 1375 0 0 0.25 0.25 {}
T {vbnb: the followers' sink gate line (vbpb leg). One branch for both out_buffer sinks, so its noise
reaches both outputs alike and cancels in the differential output.} 0 1860 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 1940 0 0 {name=MPBN l=4u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 40 1940 0 0 {name=l_MPBN_g sig_type=std_logic lab=vbpb}
N 80 1940 180 1940 {lab=vdd}
C {lab_pin.sym} 180 1940 0 1 {name=l_MPBN_b sig_type=std_logic lab=vdd}
N 80 1910 180 1910 {lab=vdd}
C {lab_pin.sym} 180 1910 0 1 {name=l_MPBN_s sig_type=std_logic lab=vdd}
N 80 1970 180 1970 {lab=vbnb}
C {lab_pin.sym} 180 1970 0 1 {name=l_MPBN_d sig_type=std_logic lab=vbnb}
T {vbnb feed, about 30 nA: MPB's width at twice
its length} 290 1895 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1940 0 0 {name=MNBN l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 1940 0 0 {name=l_MNBN_g sig_type=std_logic lab=vbnb}
N 740 1940 840 1940 {lab=vss}
C {lab_pin.sym} 840 1940 0 1 {name=l_MNBN_b sig_type=std_logic lab=vss}
N 740 1910 840 1910 {lab=vbnb}
C {lab_pin.sym} 840 1910 0 1 {name=l_MNBN_d sig_type=std_logic lab=vbnb}
N 740 1970 840 1970 {lab=vss}
C {lab_pin.sym} 840 1970 0 1 {name=l_MNBN_s sig_type=std_logic lab=vss}
T {vbnb diode: the unit of each follower's sink MS
(0.5u/8u, 4 units there, 0.12 to 0.15 uA); L 8u:
little DIBL, so the sinks' gds stays low} 950 1895 0 0 0.25 0.25 {}
T {Power-down: pd at vdd stops every current from vdd. pdb cuts each chain leg at its series switch, the PMOS gate lines
go to vdd and vbnb and vcm to vss. The reference keeps flowing into MN0.} 0 2560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 2700 0 0 {name=MS1P l=1u w=0.3u ng=1 m=14 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 40 2700 0 0 {name=l_MS1P_g sig_type=std_logic lab=pdb}
N 80 2700 180 2700 {lab=vss}
C {lab_pin.sym} 180 2700 0 1 {name=l_MS1P_b sig_type=std_logic lab=vss}
N 80 2670 180 2670 {lab=n1c}
C {lab_pin.sym} 180 2670 0 1 {name=l_MS1P_d sig_type=std_logic lab=n1c}
N 80 2730 180 2730 {lab=n1b}
C {lab_pin.sym} 180 2730 0 1 {name=l_MS1P_s sig_type=std_logic lab=n1b}
T {power-down switch of the x7 I1 part,
below MS1B} 290 2655 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 2700 0 0 {name=MS4P l=1u w=0.3u ng=1 m=14 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 2700 0 0 {name=l_MS4P_g sig_type=std_logic lab=pdb}
N 740 2700 840 2700 {lab=vss}
C {lab_pin.sym} 840 2700 0 1 {name=l_MS4P_b sig_type=std_logic lab=vss}
N 740 2670 840 2670 {lab=n4c}
C {lab_pin.sym} 840 2670 0 1 {name=l_MS4P_d sig_type=std_logic lab=n4c}
N 740 2730 840 2730 {lab=n4b}
C {lab_pin.sym} 840 2730 0 1 {name=l_MS4P_s sig_type=std_logic lab=n4b}
T {power-down switch of the x7 I4 part} 950 2655 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 2700 0 0 {name=MNBA l=10u w=6.33u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 2700 0 0 {name=l_MNBA_g sig_type=std_logic lab=ibias}
N 1400 2700 1500 2700 {lab=vss}
C {lab_pin.sym} 1500 2700 0 1 {name=l_MNBA_b sig_type=std_logic lab=vss}
N 1400 2670 1500 2670 {lab=nba}
C {lab_pin.sym} 1500 2670 0 1 {name=l_MNBA_d sig_type=std_logic lab=nba}
N 1400 2730 1500 2730 {lab=vss}
C {lab_pin.sym} 1500 2730 0 1 {name=l_MNBA_s sig_type=std_logic lab=vss}
T {follower leg, always-on part: 2 of 8 units of
6.33u (5/8 of a chain unit, on the 10 nm grid), F = 1/4 in range 0} 1610 2655 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 2700 0 0 {name=MSBA l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2700 0 0 {name=l_MSBA_g sig_type=std_logic lab=pdb}
N 2060 2700 2160 2700 {lab=vss}
C {lab_pin.sym} 2160 2700 0 1 {name=l_MSBA_b sig_type=std_logic lab=vss}
N 2060 2670 2160 2670 {lab=vbpb}
C {lab_pin.sym} 2160 2670 0 1 {name=l_MSBA_d sig_type=std_logic lab=vbpb}
N 2060 2730 2160 2730 {lab=nba}
C {lab_pin.sym} 2160 2730 0 1 {name=l_MSBA_s sig_type=std_logic lab=nba}
T {power-down switch} 2270 2655 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 2960 0 0 {name=MNBB l=10u w=6.33u ng=1 m=6 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 40 2960 0 0 {name=l_MNBB_g sig_type=std_logic lab=ibias}
N 80 2960 180 2960 {lab=vss}
C {lab_pin.sym} 180 2960 0 1 {name=l_MNBB_b sig_type=std_logic lab=vss}
N 80 2930 180 2930 {lab=nbb}
C {lab_pin.sym} 180 2930 0 1 {name=l_MNBB_d sig_type=std_logic lab=nbb}
N 80 2990 180 2990 {lab=vss}
C {lab_pin.sym} 180 2990 0 1 {name=l_MNBB_s sig_type=std_logic lab=vss}
T {follower leg, range-1 part: 6 units; both
parts give the old leg's 56 nA (0.41 uA a
follower at 27 C)} 290 2915 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 2960 0 0 {name=MSBP l=1u w=0.3u ng=1 m=6 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 2960 0 0 {name=l_MSBP_g sig_type=std_logic lab=pdb}
N 740 2960 840 2960 {lab=vss}
C {lab_pin.sym} 840 2960 0 1 {name=l_MSBP_b sig_type=std_logic lab=vss}
N 740 2930 840 2930 {lab=nbc}
C {lab_pin.sym} 840 2930 0 1 {name=l_MSBP_d sig_type=std_logic lab=nbc}
N 740 2990 840 2990 {lab=nbb}
C {lab_pin.sym} 840 2990 0 1 {name=l_MSBP_s sig_type=std_logic lab=nbb}
T {power-down switch} 950 2915 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 2960 0 0 {name=MSBB l=1u w=0.3u ng=1 m=6 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 2960 0 0 {name=l_MSBB_g sig_type=std_logic lab=rng}
N 1400 2960 1500 2960 {lab=vss}
C {lab_pin.sym} 1500 2960 0 1 {name=l_MSBB_b sig_type=std_logic lab=vss}
N 1400 2930 1500 2930 {lab=vbpb}
C {lab_pin.sym} 1500 2930 0 1 {name=l_MSBB_d sig_type=std_logic lab=vbpb}
N 1400 2990 1500 2990 {lab=nbc}
C {lab_pin.sym} 1500 2990 0 1 {name=l_MSBB_s sig_type=std_logic lab=nbc}
T {range switch, gate rng} 1610 2915 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 2960 0 0 {name=MSC l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2960 0 0 {name=l_MSC_g sig_type=std_logic lab=pdb}
N 2060 2960 2160 2960 {lab=vss}
C {lab_pin.sym} 2160 2960 0 1 {name=l_MSC_b sig_type=std_logic lab=vss}
N 2060 2930 2160 2930 {lab=vcm}
C {lab_pin.sym} 2160 2930 0 1 {name=l_MSC_d sig_type=std_logic lab=vcm}
N 2060 2990 2160 2990 {lab=ncs}
C {lab_pin.sym} 2160 2990 0 1 {name=l_MSC_s sig_type=std_logic lab=ncs}
T {power-down switch of vcm's sink MNC} 2270 2915 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 3220 0 0 {name=MSST l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 40 3220 0 0 {name=l_MSST_g sig_type=std_logic lab=pdb}
N 80 3220 180 3220 {lab=vss}
C {lab_pin.sym} 180 3220 0 1 {name=l_MSST_b sig_type=std_logic lab=vss}
N 80 3190 180 3190 {lab=vbpm}
C {lab_pin.sym} 180 3190 0 1 {name=l_MSST_d sig_type=std_logic lab=vbpm}
N 80 3250 180 3250 {lab=nst}
C {lab_pin.sym} 180 3250 0 1 {name=l_MSST_s sig_type=std_logic lab=nst}
T {power-down switch of the start-up leg: with
vcm at vss it would draw from vdd} 290 3175 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2040 3220 0 0 {name=MUPB l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 3220 0 0 {name=l_MUPB_g sig_type=std_logic lab=pdb}
N 2060 3220 2160 3220 {lab=vdd}
C {lab_pin.sym} 2160 3220 0 1 {name=l_MUPB_b sig_type=std_logic lab=vdd}
N 2060 3190 2160 3190 {lab=vdd}
C {lab_pin.sym} 2160 3190 0 1 {name=l_MUPB_s sig_type=std_logic lab=vdd}
N 2060 3250 2160 3250 {lab=vbpb}
C {lab_pin.sym} 2160 3250 0 1 {name=l_MUPB_d sig_type=std_logic lab=vbpb}
T {vbpb to vdd in power-down} 2270 3175 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 3480 0 0 {name=MDNB l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 40 3480 0 0 {name=l_MDNB_g sig_type=std_logic lab=pd}
N 80 3480 180 3480 {lab=vss}
C {lab_pin.sym} 180 3480 0 1 {name=l_MDNB_b sig_type=std_logic lab=vss}
N 80 3450 180 3450 {lab=vbnb}
C {lab_pin.sym} 180 3450 0 1 {name=l_MDNB_d sig_type=std_logic lab=vbnb}
N 80 3510 180 3510 {lab=vss}
C {lab_pin.sym} 180 3510 0 1 {name=l_MDNB_s sig_type=std_logic lab=vss}
T {vbnb to vss in power-down} 290 3435 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 3480 0 0 {name=MDCM l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 3480 0 0 {name=l_MDCM_g sig_type=std_logic lab=pd}
N 740 3480 840 3480 {lab=vss}
C {lab_pin.sym} 840 3480 0 1 {name=l_MDCM_b sig_type=std_logic lab=vss}
N 740 3450 840 3450 {lab=vcm}
C {lab_pin.sym} 840 3450 0 1 {name=l_MDCM_d sig_type=std_logic lab=vcm}
N 740 3510 840 3510 {lab=vss}
C {lab_pin.sym} 840 3510 0 1 {name=l_MDCM_s sig_type=std_logic lab=vss}
T {vcm to vss in power-down, so release
starts from the state of a power-up} 950 3435 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 3480 0 0 {name=MIPD l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 3480 0 0 {name=l_MIPD_g sig_type=std_logic lab=pd}
N 1400 3480 1500 3480 {lab=vdd}
C {lab_pin.sym} 1500 3480 0 1 {name=l_MIPD_b sig_type=std_logic lab=vdd}
N 1400 3450 1500 3450 {lab=vdd}
C {lab_pin.sym} 1500 3450 0 1 {name=l_MIPD_s sig_type=std_logic lab=vdd}
N 1400 3510 1500 3510 {lab=pdb}
C {lab_pin.sym} 1500 3510 0 1 {name=l_MIPD_d sig_type=std_logic lab=pdb}
T {pd inverter, hv 0.3u/0.45u as the DACs' bit
inverters} 1610 3435 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 3480 0 0 {name=MINPD l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 3480 0 0 {name=l_MINPD_g sig_type=std_logic lab=pd}
N 2060 3480 2160 3480 {lab=vss}
C {lab_pin.sym} 2160 3480 0 1 {name=l_MINPD_b sig_type=std_logic lab=vss}
N 2060 3450 2160 3450 {lab=pdb}
C {lab_pin.sym} 2160 3450 0 1 {name=l_MINPD_d sig_type=std_logic lab=pdb}
N 2060 3510 2160 3510 {lab=vss}
C {lab_pin.sym} 2160 3510 0 1 {name=l_MINPD_s sig_type=std_logic lab=vss}
T {pd inverter} 2270 3435 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 3220 0 0 {name=MUPM l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 3220 0 0 {name=l_MUPM_g sig_type=std_logic lab=pdb}
N 2720 3220 2820 3220 {lab=vdd}
C {lab_pin.sym} 2820 3220 0 1 {name=l_MUPM_b sig_type=std_logic lab=vdd}
N 2720 3190 2820 3190 {lab=vdd}
C {lab_pin.sym} 2820 3190 0 1 {name=l_MUPM_s sig_type=std_logic lab=vdd}
N 2720 3250 2820 3250 {lab=vbpm}
C {lab_pin.sym} 2820 3250 0 1 {name=l_MUPM_d sig_type=std_logic lab=vbpm}
T {vbpm to vdd in power-down: with vcm held at
vss, vcm's loop would otherwise run on MDCM} 2930 3175 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 3740 0 0 {name=MSMB l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 40 3740 0 0 {name=l_MSMB_g sig_type=std_logic lab=pdb}
N 80 3740 180 3740 {lab=vss}
C {lab_pin.sym} 180 3740 0 1 {name=l_MSMB_b sig_type=std_logic lab=vss}
N 80 3710 180 3710 {lab=vbpm}
C {lab_pin.sym} 180 3710 0 1 {name=l_MSMB_d sig_type=std_logic lab=vbpm}
N 80 3770 180 3770 {lab=nmb}
C {lab_pin.sym} 180 3770 0 1 {name=l_MSMB_s sig_type=std_logic lab=nmb}
T {power-down switch of the follower MB: with vbpm
at vdd and vcm at vss, MB alone leaks 11 nA at
fast_hot} 290 3695 0 0 0.25 0.25 {}
