v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=nw}
C {devices/iopin.sym} -400 -260 0 0 {name=p2 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -100 -150 0 0 {name=M1
W=15
L=7.5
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
C {devices/lab_pin.sym} -80 -180 0 0 {name=l_M1_D sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -120 -150 0 1 {name=l_M1_G sig_type=std_logic lab=nw}
C {devices/lab_pin.sym} -80 -120 0 0 {name=l_M1_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -80 -150 0 0 {name=l_M1_B sig_type=std_logic lab=vss}
T {second well capacitor, 0.95 pF of inverted gate beside the channel's selector. With the filter's own 1 pF it halves the well's sag through the pair's gate as pd falls, about 3.5% of pd's swing on 1 pF, and its step at the reference switch} -10 -190 0 0 0.2 0.2 {}
