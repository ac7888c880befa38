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
L 4 -80 230 80 230 {}
L 4 -80 -10 -80 230 {}
L 4 80 -10 80 230 {}
B 5 -102.5 7.5 -97.5 12.5 {name=vdd dir=inout}
L 4 -100 10 -80 10 {}
T {vdd} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=vss dir=inout}
L 4 -100 30 -80 30 {}
T {vss} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=vbp4 dir=inout}
L 4 -100 50 -80 50 {}
T {vbp4} -75 44 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=b0 dir=inout}
L 4 -100 70 -80 70 {}
T {b0} -75 64 0 0 0.2 0.2 {}
B 5 -102.5 87.5 -97.5 92.5 {name=b1 dir=inout}
L 4 -100 90 -80 90 {}
T {b1} -75 84 0 0 0.2 0.2 {}
B 5 -102.5 107.5 -97.5 112.5 {name=b2 dir=inout}
L 4 -100 110 -80 110 {}
T {b2} -75 104 0 0 0.2 0.2 {}
B 5 -102.5 127.5 -97.5 132.5 {name=b3 dir=inout}
L 4 -100 130 -80 130 {}
T {b3} -75 124 0 0 0.2 0.2 {}
B 5 -102.5 147.5 -97.5 152.5 {name=b4 dir=inout}
L 4 -100 150 -80 150 {}
T {b4} -75 144 0 0 0.2 0.2 {}
B 5 97.5 167.5 102.5 172.5 {name=tail dir=inout}
L 4 80 170 100 170 {}
T {tail} 72 164 0 1 0.2 0.2 {}
B 5 97.5 187.5 102.5 192.5 {name=cmta dir=inout}
L 4 80 190 100 190 {}
T {cmta} 72 184 0 1 0.2 0.2 {}
B 5 97.5 207.5 102.5 212.5 {name=cmtb dir=inout}
L 4 80 210 100 210 {}
T {cmtb} 72 204 0 1 0.2 0.2 {}
B 5 -102.5 167.5 -97.5 172.5 {name=pdb dir=inout}
L 4 -100 170 -80 170 {}
T {pdb} -75 164 0 0 0.2 0.2 {}
T {@symname} -60 -30 0 0 0.25 0.25 {}
T {@name} -60 235 0 0 0.2 0.2 {}
