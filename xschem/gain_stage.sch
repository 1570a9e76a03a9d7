v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -260 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -220 0 0 {name=p3 lab=in}
C {devices/opin.sym} -400 -180 0 0 {name=p4 lab=out}
C {devices/ipin.sym} -400 -140 0 0 {name=p5 lab=vbp}
C {sky130_fd_pr/nfet_01v8.sym} -300 -300 0 0 {name=M1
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -280 -330 0 0 {name=l_M1_D sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -320 -300 0 1 {name=l_M1_G sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -280 -270 0 0 {name=l_M1_S sig_type=std_logic lab=vbp_filt}
C {devices/lab_pin.sym} -280 -300 0 0 {name=l_M1_B sig_type=std_logic lab=vss}
T {filter resistor, about 0.5 MOhm, gate on vdd so it conducts at every corner} -210 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -100 0 0 {name=M2
W=4
L=4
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
C {devices/lab_pin.sym} -280 -70 0 0 {name=l_M2_D sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -320 -100 0 1 {name=l_M2_G sig_type=std_logic lab=vbp_filt}
C {devices/lab_pin.sym} -280 -130 0 0 {name=l_M2_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -280 -100 0 0 {name=l_M2_B sig_type=std_logic lab=vdd}
T {filter capacitor, about 0.14 pF of gate. Keeps gain-stage steps off the preamp tail} -210 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -300 0 0 {name=M3
W=3
L=2
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -270 0 0 {name=l_M3_D sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 80 -300 0 1 {name=l_M3_G sig_type=std_logic lab=vbp_filt}
C {devices/lab_pin.sym} 120 -330 0 0 {name=l_M3_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 -300 0 0 {name=l_M3_B sig_type=std_logic lab=vdd}
T {load 0.33 uA, two copies of the 3/2 unit of the bias diode} 190 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -50 0 0 {name=M4
W=1.4
L=0.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -80 0 0 {name=l_M4_D sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 80 -50 0 1 {name=l_M4_G sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 120 -20 0 0 {name=l_M4_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 -50 0 0 {name=l_M4_B sig_type=std_logic lab=vss}
T {common source: W 1.4 sets the trip at the mirror voltage (offset under 5 mV at 0.6 V). L 0.25 for gain} 190 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=M5
W=1.26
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
C {devices/lab_pin.sym} 520 -270 0 0 {name=l_M5_D sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 480 -300 0 1 {name=l_M5_G sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 520 -330 0 0 {name=l_M5_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 -300 0 0 {name=l_M5_B sig_type=std_logic lab=vdd}
T {inverter pfet 3x the nfet, threshold near vdd/2} 590 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -50 0 0 {name=M6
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
C {devices/lab_pin.sym} 520 -80 0 0 {name=l_M6_D sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 480 -50 0 1 {name=l_M6_G sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 520 -20 0 0 {name=l_M6_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 -50 0 0 {name=l_M6_B sig_type=std_logic lab=vss}
T {inverter nfet, minimum size} 590 -90 0 0 0.2 0.2 {}
