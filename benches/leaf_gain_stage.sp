NESTIC gain stage, switching threshold against the preamp's output level
.option method=gear

vdd vdd 0 {vdd}
vss vss 0 0

* BIAS
* One 3/2 pfet diode at the bias leg's 1/6 uA, as in the bias cell, so the
* two-unit load runs at its design current.
xdiode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
ileg vbp 0 0.167u

* PREAMP OUTPUT LEVEL
* With the pair balanced the preamp output sits at its mirror diode's level.
* A copy of that diode (nfet_01v8_lvt 12/0.35 in four fingers over 11.7 kOhm)
* at half the 22-unit tail current gives the level at this corner.
xmirror mirror mirror degenerated vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=12 nf=4 ad=1.74 as=2.61
+ pd=13.16 ps=19.74
xdegeneration vss degenerated vss sky130_fd_pr__res_high_po W=0.35 L=10.26
imirror vdd mirror 1.833u

* INPUT
* The preamp output is a high-impedance node.
vin in_source 0 0.5
rin in_source in 1meg

* GAIN STAGE AND ITS LOAD
xdut vdd vss in out vbp gain_stage
xload out 0 0 vdd vdd out_buffer sky130_fd_sc_hd__buf_1
bhalf half 0 v=v(vdd)/2

.control
set num_threads=1
dc vin 0.2 0.8 0.2m
meas dc trip when v(out)=v(half) rise=1
let level = v(mirror)[0]*1e3
let trip_mv = trip*1e3
let offset = trip_mv - level
echo level_mv = $&level
echo trip_mv = $&trip_mv
echo offset_mv = $&offset
.endc
.end
