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
C {devices/ipin.sym} -400 -100 0 0 {name=p6 lab=vbp}
C {devices/ammeter.sym} 0 -400 0 0 {name=Vtail savecurrent=false spice_ignore=0}
C {devices/lab_pin.sym} 0 -430 0 0 {name=l_Vtail_p sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 -370 0 0 {name=l_Vtail_m sig_type=std_logic lab=tail_top}
T {tail current probe (0 V), read by the start-up bench} 40 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -250 0 0 {name=M1
W=8.6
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
C {devices/lab_pin.sym} 20 -220 0 0 {name=l_M1_D sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 -250 0 1 {name=l_M1_G sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 -280 0 0 {name=l_M1_S sig_type=std_logic lab=tail_top}
C {devices/lab_pin.sym} 20 -250 0 0 {name=l_M1_B sig_type=std_logic lab=vdd}
T {tail 1.35 to 1.4 uA: W 1.43x the 6/2 bias diode plus a little for its lower Vsd (0.8 V against 1.1 V), held slightly under 1.4 uA because the bench source capacitance adds 10% during the supply ramp; W/L 4.3 keeps Vdsat near 0.1 V} 90 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -50 0 0 {name=M2
W=6
L=0.35
nf=1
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
C {devices/lab_pin.sym} -280 -50 0 0 {name=l_M2_B sig_type=std_logic lab=vdd}
T {pd side of the pair: L 0.35 (minimum) keeps channel charge small for kickback; W 6 gives gm/Id 17 in weak inversion and keeps Vsg high enough that Vsd - Vdsat stays 50 mV at 0.2 V, ff 70 C} -210 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -50 0 0 {name=M3
W=6
L=0.35
nf=1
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
C {devices/lab_pin.sym} 320 -50 0 0 {name=l_M3_B sig_type=std_logic lab=vdd}
T {reference side, matched to M2; carries the output swing away from pd} 390 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 200 0 0 {name=M4
W=3
L=0.15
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
C {devices/lab_pin.sym} -280 170 0 0 {name=l_M4_D sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} -320 200 0 1 {name=l_M4_G sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} -280 230 0 0 {name=l_M4_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -280 200 0 0 {name=l_M4_B sig_type=std_logic lab=vss}
T {mirror diode: L 0.15 and W 3 put 0.7 uA in weak to moderate inversion, Vgs 0.40 V at ff 70 C for pair headroom; node near 9 fF, pole about 240 MHz} -210 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 200 0 0 {name=M5
W=3
L=0.15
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
C {devices/lab_pin.sym} 320 170 0 0 {name=l_M5_D sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 280 200 0 1 {name=l_M5_G sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 320 230 0 0 {name=l_M5_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 200 0 0 {name=l_M5_B sig_type=std_logic lab=vss}
T {mirror output, matched to M4} 390 160 0 0 0.2 0.2 {}
C {devices/capa.sym} -600 -250 0 0 {name=C1
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} -600 -280 0 0 {name=l_C1_p sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -600 -220 0 0 {name=l_C1_m sig_type=std_logic lab=vss}
T {wire load on tail (estimate)} -560 -270 0 0 0.2 0.2 {}
C {devices/capa.sym} -600 200 0 0 {name=C2
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} -600 170 0 0 {name=l_C2_p sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} -600 230 0 0 {name=l_C2_m sig_type=std_logic lab=vss}
T {wire load on the mirror gate net (estimate)} -560 180 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 -400 0 0 {name=C3
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 400 -430 0 0 {name=l_C3_p sig_type=std_logic lab=tail_top}
C {devices/lab_pin.sym} 400 -370 0 0 {name=l_C3_m sig_type=std_logic lab=vdd}
T {wire load on the probe net (estimate)} 440 -420 0 0 0.2 0.2 {}
