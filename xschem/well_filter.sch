v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -260 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -220 0 0 {name=p3 lab=rst}
C {devices/ipin.sym} -400 -180 0 0 {name=p4 lab=vh}
C {devices/iopin.sym} -400 -140 0 0 {name=p5 lab=nw}
C {sky130_fd_pr/pfet_01v8.sym} -100 -300 0 0 {name=M1
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -80 -330 0 0 {name=l_M1_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -120 -300 0 1 {name=l_M1_G sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} -80 -270 0 0 {name=l_M1_D sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} -80 -300 0 0 {name=l_M1_B sig_type=std_logic lab=vdd}
T {rst inverter at minimum size, since it only drives the precharge gate} -10 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 -150 0 0 {name=M2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -80 -180 0 0 {name=l_M2_D sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} -120 -150 0 1 {name=l_M2_G sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} -80 -120 0 0 {name=l_M2_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -80 -150 0 0 {name=l_M2_B sig_type=std_logic lab=vss}
T {inverter pull-down} -10 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=M3
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l_M3_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -300 0 1 {name=l_M3_G sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l_M3_D sig_type=std_logic lab=nw}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l_M3_B sig_type=std_logic lab=vdd}
T {precharge: nw to vdd in every reset and at power-up, about 20 kOhm on, so the 1 pF settles in well under 1 us. L 0.5 keeps its off leakage below the hold current at 70 C, where L 0.15 leaks 0.6 nA at fs and lets the supply ripple back in} 490 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=M4
W=0.42
L=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l_M4_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -100 0 1 {name=l_M4_G sig_type=std_logic lab=vh}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l_M4_D sig_type=std_logic lab=hm}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l_M4_B sig_type=std_logic lab=vdd}
T {hold, upper half: a copy of the hold bias's vh diode at 4 to 14 pA over the corners. It keeps nw at vdd against the pair's junction leakage (0.33 pA at 70 C), with Ut/I of 1.7 to 7 GOhm} 490 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=M5
W=0.42
L=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 70 0 0 {name=l_M5_S sig_type=std_logic lab=hm}
C {devices/lab_pin.sym} 380 100 0 1 {name=l_M5_G sig_type=std_logic lab=vh}
C {devices/lab_pin.sym} 420 130 0 0 {name=l_M5_D sig_type=std_logic lab=nw}
C {devices/lab_pin.sym} 420 100 0 0 {name=l_M5_B sig_type=std_logic lab=vdd}
T {hold, lower half: two in series halve the current again. L 10 is the longest that the slow corner's model accepts at this width} 490 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 100 0 0 {name=M6
W=24
L=5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -80 70 0 0 {name=l_M6_D sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -120 100 0 1 {name=l_M6_G sig_type=std_logic lab=nw}
C {devices/lab_pin.sym} -80 130 0 0 {name=l_M6_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -80 100 0 0 {name=l_M6_B sig_type=std_logic lab=vss}
T {well capacitor, 1 pF of inverted gate. With the hold it puts the filter corner at 20 to 100 Hz, and it takes the pair's switching charge with a few mV on nw. L 5 keeps its channel's own corner above 100 MHz} -10 60 0 0 0.2 0.2 {}
