v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {out_buffer: PMOS source follower, well at its source, with shunt feedback} -560 -880 0 0 0.5 0.5 {}
T {MF follows in; its drain current into X drives the shunt MSH (8 x MD), which sinks the load's current, so the
output conductance is gm(MF) x (1 + loop gain). X is kept small and fast (about 10 fF) so that its pole stays well above
the loop's unity gain into 1 pF; the load pole is then dominant for every load from 1 pF to 13.5 pF.} -560 -820 0 0 0.25 0.25 {}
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
N 20 -90 20 -70 {lab=x}
C {lab_pin.sym} 20 -70 0 1 {name=l6 sig_type=std_logic lab=x}
N -20 -120 -60 -120 {lab=in}
C {lab_pin.sym} -60 -120 0 0 {name=l7 sig_type=std_logic lab=in}
N 20 -120 100 -120 {lab=out}
C {lab_pin.sym} 100 -120 0 1 {name=l8 sig_type=std_logic lab=out}
T {MF follower, well at its source, drain at X,
44 nA in range 0, 0.17 uA in range 1 (tt). W/L 1/4
raises its Vsg so that Vsd = out - X stays at 0.15
V or more at slow_cold. L 4u, not 8u: the long
channel's charge couples out into X and cost 0.5
dB of peaking into 1 pF at fast_hot; not 2u, for
its gds and 1/f noise.} -60 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -480 0 0 {name=MSH l=0.45u w=2u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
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
Ratio 8: 9 peaks by 0.9 dB into 1 pF at
fast_hot; 8 still leaves 94 kHz into 13.5 pF
at slow_cold in range 0.} 540 -400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -120 0 0 {name=MD l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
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
gates. Minimum L keeps those gates small; W 2u
keeps X (MD's Vgs) low enough for MF's Vsd, 28
mV under a 1u diode. hv: an lv diode sits at
0.04 V at fast_hot and puts MS in triode.} 540 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -120 0 0 {name=MS l=8u w=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
N 1220 -150 1220 -170 {lab=x}
C {lab_pin.sym} 1220 -170 0 1 {name=l17 sig_type=std_logic lab=x}
N 1220 -90 1220 -70 {lab=vss}
C {lab_pin.sym} 1220 -70 0 1 {name=l18 sig_type=std_logic lab=vss}
N 1180 -120 1140 -120 {lab=vbnb}
C {lab_pin.sym} 1140 -120 0 0 {name=l19 sig_type=std_logic lab=vbnb}
N 1220 -120 1300 -120 {lab=vss}
C {lab_pin.sym} 1300 -120 0 1 {name=l20 sig_type=std_logic lab=vss}
T {MS sink at X, 4 units of bias_ref's vbnb diode
MNBN, 35 nA in range 0 and 0.13 uA in range 1:
MF carries it on top of MD's current, so gm(MF),
and with it the output conductance gm(MF)(1 +
loop gain), rises with no more supply current.
L 8u: low gds at X, so the loop gain stays high.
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
C {capa.sym} 0 330 0 0 {name=Cwx m=1 value=3f}
N 0 300 0 280 {lab=x}
C {lab_pin.sym} 0 280 0 1 {name=l_Cwx_a sig_type=std_logic lab=x}
N 0 360 0 380 {lab=vss}
C {lab_pin.sym} 0 380 0 1 {name=l_Cwx_b sig_type=std_logic lab=vss}
T {Cwx: estimated wire load
MF drain to MD and the x8 MSH
gates, 30 um at about 0.1 fF/um of Metal2} 30 310 0 0 0.25 0.25 {}
C {capa.sym} 500 330 0 0 {name=Cwo m=1 value=5f}
N 500 300 500 280 {lab=out}
C {lab_pin.sym} 500 280 0 1 {name=l_Cwo_a sig_type=std_logic lab=out}
N 500 360 500 380 {lab=vss}
C {lab_pin.sym} 500 380 0 1 {name=l_Cwo_b sig_type=std_logic lab=vss}
T {Cwo: estimated wire load
follower output to its pin, 50 um} 530 310 0 0 0.25 0.25 {}
