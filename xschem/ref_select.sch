v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Main gates 0.84/0.15: the 5 kOhm reference line dominates settling,
so small gates keep the charge injected into vsel small.
The nfet carries the 0.2 V reference, both devices the 0.6 V one.} 0 -330 0 0 0.25 0.25 {}
T {Half-size dummies, source and drain on the output, clocked in
antiphase to their gate, take back the channel charge that the
switching gate releases onto vsel.} 0 130 0 0 0.25 0.25 {}
T {Minimum local inverter for sel_b, on the analog supply.} -400 -230 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=vref1}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=vref2}
C {devices/ipin.sym} -400 -280 0 0 {name=p5 lab=sel}
C {devices/opin.sym} -400 -250 0 0 {name=p6 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} -400 -150 0 0 {name=MPI L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -180 0 1 {name=lMPIt lab=vdd}
C {devices/lab_pin.sym} -420 -150 0 0 {name=lMPIg lab=sel}
C {devices/lab_pin.sym} -380 -120 0 1 {name=lMPIs lab=sel_b}
C {devices/lab_pin.sym} -380 -150 0 1 {name=lMPIb lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -400 -50 0 0 {name=MNI L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -80 0 1 {name=lMNIt lab=sel_b}
C {devices/lab_pin.sym} -420 -50 0 0 {name=lMNIg lab=sel}
C {devices/lab_pin.sym} -380 -20 0 1 {name=lMNIs lab=vss}
C {devices/lab_pin.sym} -380 -50 0 1 {name=lMNIb lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MN1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=lMN1t lab=vref1}
C {devices/lab_pin.sym} -20 -200 0 0 {name=lMN1g lab=sel_b}
C {devices/lab_pin.sym} 20 -170 0 1 {name=lMN1s lab=out}
C {devices/lab_pin.sym} 20 -200 0 1 {name=lMN1b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MP1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 1 {name=lMP1t lab=vref1}
C {devices/lab_pin.sym} 180 -200 0 0 {name=lMP1g lab=sel}
C {devices/lab_pin.sym} 220 -170 0 1 {name=lMP1s lab=out}
C {devices/lab_pin.sym} 220 -200 0 1 {name=lMP1b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=MN2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 1 {name=lMN2t lab=vref2}
C {devices/lab_pin.sym} 380 -200 0 0 {name=lMN2g lab=sel}
C {devices/lab_pin.sym} 420 -170 0 1 {name=lMN2s lab=out}
C {devices/lab_pin.sym} 420 -200 0 1 {name=lMN2b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MP2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 1 {name=lMP2t lab=vref2}
C {devices/lab_pin.sym} 580 -200 0 0 {name=lMP2g lab=sel_b}
C {devices/lab_pin.sym} 620 -170 0 1 {name=lMP2s lab=out}
C {devices/lab_pin.sym} 620 -200 0 1 {name=lMP2b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=MN1D L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 20 0 1 {name=lMN1Dt lab=out}
C {devices/lab_pin.sym} -20 50 0 0 {name=lMN1Dg lab=sel}
C {devices/lab_pin.sym} 20 80 0 1 {name=lMN1Ds lab=out}
C {devices/lab_pin.sym} 20 50 0 1 {name=lMN1Db lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 50 0 0 {name=MP1D L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 20 0 1 {name=lMP1Dt lab=out}
C {devices/lab_pin.sym} 180 50 0 0 {name=lMP1Dg lab=sel_b}
C {devices/lab_pin.sym} 220 80 0 1 {name=lMP1Ds lab=out}
C {devices/lab_pin.sym} 220 50 0 1 {name=lMP1Db lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 50 0 0 {name=MN2D L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 20 0 1 {name=lMN2Dt lab=out}
C {devices/lab_pin.sym} 380 50 0 0 {name=lMN2Dg lab=sel_b}
C {devices/lab_pin.sym} 420 80 0 1 {name=lMN2Ds lab=out}
C {devices/lab_pin.sym} 420 50 0 1 {name=lMN2Db lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 50 0 0 {name=MP2D L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 20 0 1 {name=lMP2Dt lab=out}
C {devices/lab_pin.sym} 580 50 0 0 {name=lMP2Dg lab=sel}
C {devices/lab_pin.sym} 620 80 0 1 {name=lMP2Ds lab=out}
C {devices/lab_pin.sym} 620 50 0 1 {name=lMP2Db lab=vdd}
