v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
T {@symname} -50 -80 0 0 0.25 0.25 {}
T {@name} -50 65 0 0 0.2 0.2 {}
B 5 -82.5 -43 -77.5 -37 {name=vdd dir=inout}
L 4 -80 -40 -60 -40 {}
T {vdd} -55 -47 0 0 0.2 0.2 {}
B 5 -82.5 -23 -77.5 -17 {name=vss dir=inout}
L 4 -80 -20 -60 -20 {}
T {vss} -55 -27 0 0 0.2 0.2 {}
B 5 -82.5 -3 -77.5 3 {name=vref1 dir=in}
L 4 -80 0 -60 0 {}
T {vref1} -55 -7 0 0 0.2 0.2 {}
B 5 -82.5 17 -77.5 23 {name=vref2 dir=in}
L 4 -80 20 -60 20 {}
T {vref2} -55 13 0 0 0.2 0.2 {}
B 5 -82.5 37 -77.5 43 {name=sel dir=in}
L 4 -80 40 -60 40 {}
T {sel} -55 33 0 0 0.2 0.2 {}
B 5 77.5 -43 82.5 -37 {name=out dir=out}
L 4 60 -40 80 -40 {}
T {out} 55 -47 0 1 0.2 0.2 {}
