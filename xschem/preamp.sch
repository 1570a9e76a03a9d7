v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -260 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -220 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 -180 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -400 -140 0 0 {name=p5 lab=out}
C {devices/iopin.sym} -400 -100 0 0 {name=p6 lab=vbp}
C {devices/iopin.sym} -400 -60 0 0 {name=p7 lab=nw}
C {sky130_fd_pr/pfet_01v8.sym} 0 -250 0 0 {name=M1
W=3
L=2
nf=1
mult=22
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -220 0 0 {name=l_M1_D sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 -250 0 1 {name=l_M1_G sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 -280 0 0 {name=l_M1_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -250 0 0 {name=l_M1_B sig_type=std_logic lab=vdd}
T {tail 3.67 uA: 22 copies of the 3/2 unit of the vbp diode M6, 3.61 to 3.75 uA over the corners. Pair and mirror noise fall with this current, so the supply goes here. One instance with mult 22 is enough, because the combined models divide the threshold draw by sqrt(W L mult): it has the spread of the mean of 22 units, against M6's own draw} 90 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -50 0 0 {name=M2
W=20
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -280 -20 0 0 {name=l_M2_D sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} -320 -50 0 1 {name=l_M2_G sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -280 -80 0 0 {name=l_M2_S sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -280 -50 0 0 {name=l_M2_B sig_type=std_logic lab=nw}
T {pd side: L 1 raises Vsg, which pays for the mirror's source resistors at 0.2 V (60 mV to spare at fs, 70 C, 1.62 V). W 20 for gm/Id 15 to 18. Four fingers for the ABBA layout. Body on nw, a well of its own} -210 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -50 0 0 {name=M3
W=20
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -20 0 0 {name=l_M3_D sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 280 -50 0 1 {name=l_M3_G sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 320 -80 0 0 {name=l_M3_S sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 320 -50 0 0 {name=l_M3_B sig_type=std_logic lab=nw}
T {reference side, matched to M2} 390 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 200 0 0 {name=M4
W=12
L=0.35
nf=4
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
C {devices/lab_pin.sym} -280 170 0 0 {name=l_M4_D sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} -320 200 0 1 {name=l_M4_G sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} -280 230 0 0 {name=l_M4_S sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} -280 200 0 0 {name=l_M4_B sig_type=std_logic lab=vss}
T {mirror diode at 1.85 uA, weak inversion: W 12 lowers Vgs to make room for the source resistor. Wider lowers the mirror pole and lets the gain stage noise in} -210 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 200 0 0 {name=M5
W=12
L=0.35
nf=4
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
C {devices/lab_pin.sym} 320 170 0 0 {name=l_M5_D sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 280 200 0 1 {name=l_M5_G sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 320 230 0 0 {name=l_M5_S sig_type=std_logic lab=so}
C {devices/lab_pin.sym} 320 200 0 0 {name=l_M5_B sig_type=std_logic lab=vss}
T {mirror output, matched to M4} 390 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -280 350 0 0 {name=R1
W=0.35
L=10.26
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -280 320 0 0 {name=l_R1_P sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} -280 380 0 0 {name=l_R1_M sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -300 350 0 1 {name=l_R1_B sig_type=std_logic lab=vss}
T {11.7 kOhm of res_high_po in each source (22 mV) cuts the mirror noise. More breaks the headroom at fs, 70 C, 1.62 V} -210 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 350 0 0 {name=R2
W=0.35
L=10.26
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 320 320 0 0 {name=l_R2_P sig_type=std_logic lab=so}
C {devices/lab_pin.sym} 320 380 0 0 {name=l_R2_M sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 300 350 0 1 {name=l_R2_B sig_type=std_logic lab=vss}
T {matched to R1} 390 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -550 0 0 {name=M6
W=3
L=2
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
C {devices/lab_pin.sym} 20 -520 0 0 {name=l_M6_D sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -20 -550 0 1 {name=l_M6_G sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 -580 0 0 {name=l_M6_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -550 0 0 {name=l_M6_B sig_type=std_logic lab=vdd}
T {vbp diode at the bias leg's 0.167 uA, the unit that the tail and the gain-stage load copy. It is the centre finger of the tail array} 90 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -550 0 0 {name=M7
W=3
L=2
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
C {devices/lab_pin.sym} 420 -520 0 0 {name=l_M7_D sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 380 -550 0 1 {name=l_M7_G sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -580 0 0 {name=l_M7_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -550 0 0 {name=l_M7_B sig_type=std_logic lab=vdd}
T {dummy beside M6, gated off from vdd. It shares M6's drain, so it stays a device in LVS} 490 -590 0 0 0.2 0.2 {}
