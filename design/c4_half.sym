v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 70 {}
L 4 -80 70 80 70 {}
L 4 -80 -70 -80 70 {}
L 4 0 -90 0 -70 {}
T {vdd} -10 -65 0 0 0.2 0.2 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=vdd dir=inout}
L 4 0 70 0 90 {}
T {vss} -10 51 0 0 0.2 0.2 {}
B 5 -2.5 87.5 2.5 92.5 {name=vss dir=inout}
L 4 -100 -40 -80 -40 {}
T {in} -75 -47 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=in dir=inout}
L 4 80 -40 100 -40 {}
T {vx} 75 -47 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=vx dir=inout}
L 4 80 0 100 0 {}
T {vout} 75 -7 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=vout dir=inout}
L 4 -100 0 -80 0 {}
T {vs} -75 -7 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vs dir=inout}
L 4 -100 40 -80 40 {}
T {ng} -75 33 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=ng dir=inout}
T {@symname} -80 -115 0 0 0.3 0.3 {}
T {@name} 105 -115 0 0 0.3 0.3 {}
