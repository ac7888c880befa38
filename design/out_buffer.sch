v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {out_buffer: PMOS source follower, well at its source} -560 -720 0 0 0.5 0.5 {}
T {Ports} -560 -570 0 0 0.35 0.35 {}
C {iopin.sym} -560 -520 0 0 {name=p1 lab=vdd}
C {iopin.sym} -560 -480 0 0 {name=p2 lab=vss}
C {iopin.sym} -560 -440 0 0 {name=p3 lab=in}
C {iopin.sym} -560 -400 0 0 {name=p4 lab=out}
C {iopin.sym} -560 -360 0 0 {name=p5 lab=vbpb}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=MF l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -150 20 -170 {lab=out}
C {lab_pin.sym} 20 -170 0 1 {name=l1 sig_type=std_logic lab=out}
N 20 -90 20 -70 {lab=vss}
C {lab_pin.sym} 20 -70 0 1 {name=l2 sig_type=std_logic lab=vss}
N -20 -120 -60 -120 {lab=in}
C {lab_pin.sym} -60 -120 0 0 {name=l3 sig_type=std_logic lab=in}
N 20 -120 100 -120 {lab=out}
C {lab_pin.sym} 100 -120 0 1 {name=l4 sig_type=std_logic lab=out}
T {MF follower, well at its source. W/L 8 keeps
it near weak inversion at 0.45 uA (gm about 13
uS, pole near 100 kHz into the next channel's
input capacitance).} -60 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -480 0 0 {name=MB l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -510 20 -530 {lab=vdd}
C {lab_pin.sym} 20 -530 0 1 {name=l5 sig_type=std_logic lab=vdd}
N 20 -450 20 -430 {lab=out}
C {lab_pin.sym} 20 -430 0 1 {name=l6 sig_type=std_logic lab=out}
N -20 -480 -60 -480 {lab=vbpb}
C {lab_pin.sym} -60 -480 0 0 {name=l7 sig_type=std_logic lab=vbpb}
N 20 -480 100 -480 {lab=vdd}
C {lab_pin.sym} 100 -480 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {MB current source, 0.45 uA from vbpb (the bias
cell's diode is a scaled copy of this device).} -60 -400 0 0 0.25 0.25 {}
