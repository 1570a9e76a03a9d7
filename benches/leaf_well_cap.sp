NESTIC second well capacitor, capacitance at the well's level
.option method=gear

vss vss 0 0
* The well sits at vdd, so the gate is biased there, with a small signal
vnw nw 0 dc {vdd} ac 1
xdut nw vss well_cap

.control
set num_threads=1
ac lin 1 1meg 1meg
let capacitance = abs(imag(i(vnw)))/(2*3.14159265*1e6)*1e12
echo capacitance_pf = $&capacitance
.endc
.end
