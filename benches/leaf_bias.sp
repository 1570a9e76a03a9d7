NESTIC bias, vbp leg current copied by one pfet unit
.option method=gear

* SUPPLY AND BENCH CURRENT
vdd vdd 0 {vdd}
vss vss 0 0
ibench vdd ibias 1u
rbench vdd ibias 100meg
cbench vdd ibias 0.5p

* BIAS AND ITS LOAD
* The leg current flows from the 3/2 pfet diode that sits in the preamp and
* sets vbp for the 22-unit tail and the two-unit gain-stage load. One unit
* copies the leg current into a 0 V source at the tail's drain level, and
* the other 23 units load vbp with their gates.
xdut vdd vss ibias vbp bias
xdiode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcopy copy vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
vcopy copy drain 0
bdrain drain 0 v=v(vdd) - 0.5
xload vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=23

.control
set num_threads=1
op
let leg = abs(i(vcopy))*1e9
let headroom = v(vdd) - v(ibias)
echo leg_na = $&leg
echo ibias_headroom_v = $&headroom
.endc
.end
