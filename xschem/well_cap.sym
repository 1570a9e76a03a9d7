v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
T {@symname} -50 -60 0 0 0.25 0.25 {}
T {@name} -50 45 0 0 0.2 0.2 {}
B 5 -82.5 -23 -77.5 -17 {name=nw dir=inout}
L 4 -80 -20 -60 -20 {}
T {nw} -55 -27 0 0 0.2 0.2 {}
B 5 -82.5 -3 -77.5 3 {name=vss dir=inout}
L 4 -80 0 -60 0 {}
T {vss} -55 -7 0 0 0.2 0.2 {}
