v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -30 60 -30 {}
L 4 60 -30 60 30 {}
L 4 60 30 -60 30 {}
L 4 -60 30 -60 -30 {}
T {@symname} -50 -50 0 0 0.25 0.25 {}
T {@name} -50 35 0 0 0.2 0.2 {}
B 5 -82.5 -13 -77.5 -7 {name=pd dir=inout}
L 4 -80 -10 -60 -10 {}
T {pd} -55 -17 0 0 0.2 0.2 {}
B 5 -82.5 7 -77.5 13 {name=vss dir=inout}
L 4 -80 10 -60 10 {}
T {vss} -55 3 0 0 0.2 0.2 {}
