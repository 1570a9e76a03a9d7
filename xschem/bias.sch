v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -260 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -220 0 0 {name=p3 lab=ibias}
C {devices/opin.sym} -400 -180 0 0 {name=p4 lab=vbp}
C {sky130_fd_pr/nfet_01v8.sym} -300 100 0 0 {name=M1
W=2
L=2
nf=1
mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -280 70 0 0 {name=l_M1_D sig_type=std_logic lab=a}
C {devices/lab_pin.sym} -320 100 0 1 {name=l_M1_G sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -280 130 0 0 {name=l_M1_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -280 100 0 0 {name=l_M1_B sig_type=std_logic lab=vss}
T {input device, 1 uA in six copies of the 2/2 unit, near weak inversion} -210 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 -150 0 0 {name=M2
W=2
L=0.5
nf=1
mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -280 -180 0 0 {name=l_M2_D sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -320 -150 0 1 {name=l_M2_G sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} -280 -120 0 0 {name=l_M2_S sig_type=std_logic lab=a}
C {devices/lab_pin.sym} -280 -150 0 0 {name=l_M2_B sig_type=std_logic lab=vss}
T {input cascode, lvt, six copies like M1: its low threshold leaves M1 and M3 saturated under vcas} -210 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=M3
W=2
L=2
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
C {devices/lab_pin.sym} 120 70 0 0 {name=l_M3_D sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 80 100 0 1 {name=l_M3_G sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 120 130 0 0 {name=l_M3_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 100 0 0 {name=l_M3_B sig_type=std_logic lab=vss}
T {output device, one unit of M1, 0.167 uA. One finger against a three-finger M1 moved the ratio by 5% between corners} 190 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -150 0 0 {name=M4
W=2
L=0.5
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
C {devices/lab_pin.sym} 120 -180 0 0 {name=l_M4_D sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 80 -150 0 1 {name=l_M4_G sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 120 -120 0 0 {name=l_M4_S sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 120 -150 0 0 {name=l_M4_B sig_type=std_logic lab=vss}
T {output cascode, lvt, one unit of M2. Its drain is vbp, which sinks the leg current from the vbp diode inside the preamp} 190 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=M6
W=0.5
L=8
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
C {devices/lab_pin.sym} 520 70 0 0 {name=l_M6_D sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 480 100 0 1 {name=l_M6_G sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 520 130 0 0 {name=l_M6_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 100 0 0 {name=l_M6_B sig_type=std_logic lab=vss}
T {uncascoded device on the input gate, 14 to 19 nA. Conducts whenever ibias does, so no zero-current state} 590 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -400 0 0 {name=M7
W=0.5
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
C {devices/lab_pin.sym} 520 -370 0 0 {name=l_M7_D sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 480 -400 0 1 {name=l_M7_G sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 520 -430 0 0 {name=l_M7_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 -400 0 0 {name=l_M7_B sig_type=std_logic lab=vdd}
T {pfet diode of the cascode-bias branch} 590 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -400 0 0 {name=M8
W=0.5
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
C {devices/lab_pin.sym} 920 -370 0 0 {name=l_M8_D sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 880 -400 0 1 {name=l_M8_G sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 920 -430 0 0 {name=l_M8_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 -400 0 0 {name=l_M8_B sig_type=std_logic lab=vdd}
T {copies the branch current into the cascode-gate diode} 990 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=M9
W=0.5
L=20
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
C {devices/lab_pin.sym} 920 70 0 0 {name=l_M9_D sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 880 100 0 1 {name=l_M9_G sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 920 130 0 0 {name=l_M9_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 100 0 0 {name=l_M9_B sig_type=std_logic lab=vss}
T {cascode-gate diode at 14 to 19 nA: vcas 0.56 to 0.63 V, M1 and M3 at Vds 123 to 158 mV. L 20 is the longest bin} 990 60 0 0 0.2 0.2 {}
