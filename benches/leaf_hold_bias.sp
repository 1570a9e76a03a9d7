NESTIC hold bias, current of the well filter's hold stack
* The hold runs at picoamperes, where ngspice's default gmin of 1e-12 S a
* junction would add as much again.
.option method=gear gmin=1e-18

vdd vdd 0 {vdd}
vss vss 0 0

* BIAS INPUT
* The bias cell's input device, six 2/2 nfet units as a diode at the bench's
* 1 uA, sets the ibias gate.
ibench vdd ibias 1u
xinput ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DEVICE UNDER TEST
* Fed through a 0 V source, so that its supply current is the leg.
vprobe vdd vdd_dut 0
xdut vdd_dut vss ibias vh hold_bias

* HOLD COPY
* The well filter's stack, two 0.42/10 pfets in series, with its drain
* 0.1 V below vdd.
xupper hold_mid vh vdd vdd sky130_fd_pr__pfet_01v8 L=10 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlower hold_drain vh hold_mid vdd sky130_fd_pr__pfet_01v8 L=10 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vhold hold_drain 0 {vdd - 0.1}

.control
set num_threads=1
op
let leg = abs(i(vprobe))*1e9
let hold = abs(i(vhold))*1e12
echo leg_na = $&leg
echo hold_pa = $&hold
.endc
.end
