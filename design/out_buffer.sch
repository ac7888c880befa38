v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {out_buffer: PMOS source follower, well at its source, with shunt feedback} -560 -880 0 0 0.5 0.5 {}
T {MF follows in; its drain current, less MS's share, passes through MC into X and drives the shunt MSH (8 x MD),
which sinks the load's current, so the output conductance is gm(MF) x (1 + loop gain). MF's drain sits on Y, held by
MC's Vsg, and not on X: an lv diode puts X at 0.06 to 0.32 V and MF keeps about 0.27 V of Vsd at slow_cold. X and Y are
kept small (a few fF) so that their poles stay well above the loop's unity gain into 1 pF; the load pole is then
dominant for every load from 1 pF to 13.5 pF.} -560 -820 0 0 0.25 0.25 {}
T {Ports} -560 -570 0 0 0.35 0.35 {}
C {iopin.sym} -560 -520 0 0 {name=p1 lab=vdd}
C {iopin.sym} -560 -480 0 0 {name=p2 lab=vss}
C {iopin.sym} -560 -440 0 0 {name=p3 lab=in}
C {iopin.sym} -560 -400 0 0 {name=p4 lab=out}
C {iopin.sym} -560 -360 0 0 {name=p5 lab=vbpb}
C {iopin.sym} -560 -320 0 0 {name=p6 lab=vbnb}
C {iopin.sym} -560 -280 0 0 {name=p7 lab=pd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -480 0 0 {name=MB l=2u w=0.4u ng=1 m=9 model=sg13_lv_pmos spiceprefix=X}
N 20 -510 20 -530 {lab=vdd}
C {lab_pin.sym} 20 -530 0 1 {name=l1 sig_type=std_logic lab=vdd}
N 20 -450 20 -430 {lab=out}
C {lab_pin.sym} 20 -430 0 1 {name=l2 sig_type=std_logic lab=out}
N -20 -480 -60 -480 {lab=vbpb}
C {lab_pin.sym} -60 -480 0 0 {name=l3 sig_type=std_logic lab=vbpb}
N 20 -480 100 -480 {lab=vdd}
C {lab_pin.sym} 100 -480 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {MB pull-up, 9 copies of bias_ref's vbpb diode
MPB (0.4u/2u): 0.12 uA in range 0, 0.50 uA in
range 1 (tt). Copies of the same width, because a
single 3.6u device moved against MPB's narrow
width over the corners and with it I(MD), the
difference of MB's and MS's currents (3.0 to
6.0 nA in range 0).} -60 -400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=MF l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -150 20 -170 {lab=out}
C {lab_pin.sym} 20 -170 0 1 {name=l5 sig_type=std_logic lab=out}
N 20 -90 20 -70 {lab=y}
C {lab_pin.sym} 20 -70 0 1 {name=l6 sig_type=std_logic lab=y}
N -20 -120 -60 -120 {lab=in}
C {lab_pin.sym} -60 -120 0 0 {name=l7 sig_type=std_logic lab=in}
N 20 -120 100 -120 {lab=out}
C {lab_pin.sym} 100 -120 0 1 {name=l8 sig_type=std_logic lab=out}
T {MF follower, well at its source, drain at Y,
43 nA in range 0, 0.17 uA in range 1 (tt). W/L 1/4
raises its Vsg, so Vsd = out - Y is 0.27 V at
slow_cold (0.17 V with the drain on an hv X, where
its gds cost 0.13 dB of DC gain). L 4u, not 8u:
the long channel's charge couples out into its
drain; not 2u, for its gds and 1/f noise. 1.5u/4u
gains 0.007 dB and peaks 0.2 dB more into 1 pF.} -60 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -480 0 0 {name=MSH l=2u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
N 620 -510 620 -530 {lab=out}
C {lab_pin.sym} 620 -530 0 1 {name=l9 sig_type=std_logic lab=out}
N 620 -450 620 -430 {lab=vss}
C {lab_pin.sym} 620 -430 0 1 {name=l10 sig_type=std_logic lab=vss}
N 580 -480 540 -480 {lab=x}
C {lab_pin.sym} 540 -480 0 0 {name=l11 sig_type=std_logic lab=x}
N 620 -480 700 -480 {lab=vss}
C {lab_pin.sym} 700 -480 0 1 {name=l12 sig_type=std_logic lab=vss}
T {MSH shunt, 8 copies of MD (m: a ratio, not a
matched pair): loop gain about 8, 18 dB; it
sinks the load's current, 80 nA in range 0.
Its gds over the loop gain is the larger part
of the DC loss, hence L 2u. Ratio 8: 9 peaks
0.5 dB more into 1 pF at fast_hot.} 540 -400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -120 0 0 {name=MD l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 620 -150 620 -170 {lab=x}
C {lab_pin.sym} 620 -170 0 1 {name=l13 sig_type=std_logic lab=x}
N 620 -90 620 -70 {lab=vss}
C {lab_pin.sym} 620 -70 0 1 {name=l14 sig_type=std_logic lab=vss}
N 580 -120 540 -120 {lab=x}
C {lab_pin.sym} 540 -120 0 0 {name=l15 sig_type=std_logic lab=x}
N 620 -120 700 -120 {lab=vss}
C {lab_pin.sym} 700 -120 0 1 {name=l16 sig_type=std_logic lab=vss}
T {MD diode at X, 9 nA in range 0: X's pole is
gm(MD) over X's capacitance, mostly the MSH
gates. lv, so X (0.06 to 0.32 V) sits well under
Y. Minimum W and 2u long: 0.3 um2 of gate a unit
keeps X fast, and the length keeps MSH's gds
down. 0.3u/1u lost 0.025 dB more; 1u/1u
peaked by 3 dB into 1 pF.} 540 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -120 0 0 {name=MS l=8u w=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
N 1220 -150 1220 -170 {lab=y}
C {lab_pin.sym} 1220 -170 0 1 {name=l17 sig_type=std_logic lab=y}
N 1220 -90 1220 -70 {lab=vss}
C {lab_pin.sym} 1220 -70 0 1 {name=l18 sig_type=std_logic lab=vss}
N 1180 -120 1140 -120 {lab=vbnb}
C {lab_pin.sym} 1140 -120 0 0 {name=l19 sig_type=std_logic lab=vbnb}
N 1220 -120 1300 -120 {lab=vss}
C {lab_pin.sym} 1300 -120 0 1 {name=l20 sig_type=std_logic lab=vss}
T {MS sink at Y, 4 units of bias_ref's vbnb diode
MNBN, 34 nA in range 0 and 0.13 uA in range 1:
MF carries it on top of MD's current, so gm(MF),
and with it the output conductance gm(MF)(1 +
loop gain), rises with no more supply current.
L 8u: low gds at Y.
Its gate line is shared by both followers, so
that line's noise cancels in the differential
output.} 1140 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -480 0 0 {name=MPD l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1220 -510 1220 -530 {lab=out}
C {lab_pin.sym} 1220 -530 0 1 {name=l21 sig_type=std_logic lab=out}
N 1220 -450 1220 -430 {lab=vss}
C {lab_pin.sym} 1220 -430 0 1 {name=l22 sig_type=std_logic lab=vss}
N 1180 -480 1140 -480 {lab=pd}
C {lab_pin.sym} 1140 -480 0 0 {name=l23 sig_type=std_logic lab=pd}
N 1220 -480 1300 -480 {lab=vss}
C {lab_pin.sym} 1300 -480 0 1 {name=l24 sig_type=std_logic lab=vss}
T {MPD output pull-down in power-down, hv
0.3u/0.45u: MB is off then, so only
leakage opposes it} 1140 -400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -120 0 0 {name=MC l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1820 -150 1820 -170 {lab=y}
C {lab_pin.sym} 1820 -170 0 1 {name=l25 sig_type=std_logic lab=y}
N 1820 -90 1820 -70 {lab=x}
C {lab_pin.sym} 1820 -70 0 1 {name=l26 sig_type=std_logic lab=x}
N 1780 -120 1740 -120 {lab=vss}
C {lab_pin.sym} 1740 -120 0 0 {name=l27 sig_type=std_logic lab=vss}
N 1820 -120 1900 -120 {lab=vdd}
C {lab_pin.sym} 1900 -120 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {MC common gate, gate at vss, passes MD's share
from Y down to X, 9 nA in range 0, and holds Y at
its own Vsg (0.49 V at slow_cold, 0.33 to 0.38 V
at fast_hot). 0.5u/0.5u: its Cgs loads Y, whose pole
is gm(MC) over Y; 3u wide peaked by 0.9 dB into
1 pF. Well at vdd: with the well on Y, Y fell to
0.17 V at fast_hot, under MS's and MC's
saturation.} 1740 -40 0 0 0.25 0.25 {}
