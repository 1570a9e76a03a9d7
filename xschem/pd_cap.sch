v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MIM 2 x 2 um (about 9 fF). With the pair's gate the photodiode
node is 74 to 79 fF, which keeps the kickback steps under 8 mV and the
dark-current interval (312 ms at most) inside the 24-bit counter's 335 ms.
Top plate (c0) on pd.} 60 -80 0 0 0.25 0.25 {}
C {devices/iopin.sym} -260 -160 0 0 {name=p1 lab=pd}
C {devices/iopin.sym} -260 -130 0 0 {name=p2 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=pd}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=vss}
