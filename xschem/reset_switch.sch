v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Source follower from vdd. W/L = 0.42/4 resets pd to 0.89 V at ss_0c_1v62
with 10 nA flowing (rule: at least 0.80 V). The 4 um length keeps
hot off-state leakage in the fA range and the rst feedthrough small.} 60 -80 0 0 0.25 0.25 {}
C {devices/iopin.sym} -260 -160 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -260 -130 0 0 {name=p2 lab=pd}
C {devices/ipin.sym} -260 -100 0 0 {name=p3 lab=rst}
C {devices/iopin.sym} -260 -70 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=rst}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=pd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
