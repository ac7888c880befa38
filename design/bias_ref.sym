v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -10 80 -10 {}
L 4 -80 210 80 210 {}
L 4 -80 -10 -80 210 {}
L 4 80 -10 80 210 {}
B 5 -102.5 7.5 -97.5 12.5 {name=vdd dir=inout}
L 4 -100 10 -80 10 {}
T {vdd} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=vss dir=inout}
L 4 -100 30 -80 30 {}
T {vss} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=ibias dir=inout}
L 4 -100 50 -80 50 {}
T {ibias} -75 44 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=rng dir=inout}
L 4 -100 70 -80 70 {}
T {rng} -75 64 0 0 0.2 0.2 {}
B 5 -102.5 87.5 -97.5 92.5 {name=pd dir=inout}
L 4 -100 90 -80 90 {}
T {pd} -75 84 0 0 0.2 0.2 {}
B 5 97.5 87.5 102.5 92.5 {name=vbp1 dir=inout}
L 4 80 90 100 90 {}
T {vbp1} 72 84 0 1 0.2 0.2 {}
B 5 97.5 107.5 102.5 112.5 {name=vbp4 dir=inout}
L 4 80 110 100 110 {}
T {vbp4} 72 104 0 1 0.2 0.2 {}
B 5 97.5 127.5 102.5 132.5 {name=vbpb dir=inout}
L 4 80 130 100 130 {}
T {vbpb} 72 124 0 1 0.2 0.2 {}
B 5 97.5 147.5 102.5 152.5 {name=vcm dir=inout}
L 4 80 150 100 150 {}
T {vcm} 72 144 0 1 0.2 0.2 {}
B 5 97.5 167.5 102.5 172.5 {name=vbnb dir=inout}
L 4 80 170 100 170 {}
T {vbnb} 72 164 0 1 0.2 0.2 {}
B 5 97.5 187.5 102.5 192.5 {name=pdb dir=inout}
L 4 80 190 100 190 {}
T {pdb} 72 184 0 1 0.2 0.2 {}
T {@symname} -60 -30 0 0 0.25 0.25 {}
T {@name} -60 215 0 0 0.2 0.2 {}
