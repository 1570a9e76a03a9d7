NESTIC node capacitor, capacitance from pd to vss
vpd pd 0 dc {vdd/2} ac 1
vss vss 0 0
xcap pd vss pd_cap

.ac lin 1 1meg 1meg

.control
run
let cap_ff = -imag(i(vpd)) / (2 * pi * 1e6) * 1e15
print cap_ff
.endc
.end
