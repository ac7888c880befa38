v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 80 -50 80 70 {}
L 4 -80 70 80 70 {}
L 4 -80 -50 -80 70 {}
L 4 0 -70 0 -50 {}
T {vdd} -10 -45 0 0 0.2 0.2 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
L 4 0 70 0 90 {}
T {vss} -10 51 0 0 0.2 0.2 {}
B 5 -2.5 87.5 2.5 92.5 {name=vss dir=inout}
L 4 -100 -20 -80 -20 {}
T {in} -75 -27 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=in dir=inout}
L 4 80 -20 100 -20 {}
T {out} 75 -27 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=out dir=inout}
L 4 -100 20 -80 20 {}
T {vbpb} -75 13 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vbpb dir=inout}
L 4 -100 50 -80 50 {}
T {vbnb} -75 43 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=vbnb dir=inout}
L 4 80 50 100 50 {}
T {pd} 75 43 0 1 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=pd dir=inout}
T {@symname} -80 -95 0 0 0.3 0.3 {}
T {@name} 105 -95 0 0 0.3 0.3 {}
