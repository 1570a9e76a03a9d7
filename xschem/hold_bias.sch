v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -260 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -220 0 0 {name=p3 lab=ibias}
C {devices/opin.sym} -400 -180 0 0 {name=p4 lab=vh}
C {sky130_fd_pr/pfet_01v8.sym} -100 -300 0 0 {name=M1
W=32
L=0.5
nf=8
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
C {devices/lab_pin.sym} -120 -300 0 1 {name=l_M1_G sig_type=std_logic lab=vh}
C {devices/lab_pin.sym} -80 -270 0 0 {name=l_M1_D sig_type=std_logic lab=vh}
C {devices/lab_pin.sym} -80 -300 0 0 {name=l_M1_B sig_type=std_logic lab=vdd}
T {vh diode at the 3.6 nA leg, eight 4/0.5 fingers. Against the well filter's hold stack (2 x 0.42/10) it sets the hold current at 4 to 14 pA over the corners. Twice the width halves it, to 2 pA at fs, 70 C, too near the pair's leakage} -10 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 -100 0 0 {name=M2
W=0.5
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
C {devices/lab_pin.sym} -80 -130 0 0 {name=l_M2_D sig_type=std_logic lab=vh}
C {devices/lab_pin.sym} -120 -100 0 1 {name=l_M2_G sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -80 -70 0 0 {name=l_M2_S sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} -80 -100 0 0 {name=l_M2_B sig_type=std_logic lab=vss}
T {leg, four 0.5/10 in series on the bias mirror's input gate: 3 to 5 nA, 1/250 of the 1 uA in its six 2/2 units. W 0.5, since the slow corner's model rejects 0.42 at this length} -10 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 100 0 0 {name=M3
W=0.5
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
C {devices/lab_pin.sym} -80 70 0 0 {name=l_M3_D sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} -120 100 0 1 {name=l_M3_G sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -80 130 0 0 {name=l_M3_S sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} -80 100 0 0 {name=l_M3_B sig_type=std_logic lab=vss}
T {leg, second} -10 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 300 0 0 {name=M4
W=0.5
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
C {devices/lab_pin.sym} -80 270 0 0 {name=l_M4_D sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} -120 300 0 1 {name=l_M4_G sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -80 330 0 0 {name=l_M4_S sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} -80 300 0 0 {name=l_M4_B sig_type=std_logic lab=vss}
T {leg, third} -10 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 500 0 0 {name=M5
W=0.5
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
C {devices/lab_pin.sym} -80 470 0 0 {name=l_M5_D sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} -120 500 0 1 {name=l_M5_G sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -80 530 0 0 {name=l_M5_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -80 500 0 0 {name=l_M5_B sig_type=std_logic lab=vss}
T {leg, fourth} -10 460 0 0 0.2 0.2 {}
