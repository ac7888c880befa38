v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -130 80 -130 {}
L 4 80 -130 80 130 {}
L 4 -80 130 80 130 {}
L 4 -80 -130 -80 130 {}
L 4 0 -150 0 -130 {}
T {vdd} -10 -125 0 0 0.2 0.2 {}
B 5 -2.5 -152.5 2.5 -147.5 {name=vdd dir=inout}
L 4 0 130 0 150 {}
T {vss} -10 111 0 0 0.2 0.2 {}
B 5 -2.5 147.5 2.5 152.5 {name=vss dir=inout}
L 4 -100 -100 -80 -100 {}
T {inp} -75 -107 0 0 0.2 0.2 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=inp dir=inout}
L 4 -100 -60 -80 -60 {}
T {inn} -75 -67 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=inn dir=inout}
L 4 80 -100 100 -100 {}
T {voutp} 75 -107 0 1 0.2 0.2 {}
B 5 97.5 -102.5 102.5 -97.5 {name=voutp dir=inout}
L 4 80 -60 100 -60 {}
T {voutn} 75 -67 0 1 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=voutn dir=inout}
L 4 80 -20 100 -20 {}
T {vxp} 75 -27 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=vxp dir=inout}
L 4 80 20 100 20 {}
T {vxn} 75 13 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=vxn dir=inout}
L 4 -100 -20 -80 -20 {}
T {vs} -75 -27 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vs dir=inout}
L 4 -100 20 -80 20 {}
T {cmta} -75 13 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=cmta dir=inout}
L 4 -100 60 -80 60 {}
T {cmtb} -75 53 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=cmtb dir=inout}
L 4 -100 100 -80 100 {}
T {vcm} -75 93 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=vcm dir=inout}
T {@symname} -80 -175 0 0 0.3 0.3 {}
T {@name} 105 -175 0 0 0.3 0.3 {}
