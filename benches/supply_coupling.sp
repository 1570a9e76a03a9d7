NESTIC supply ripple reaching the photodiode node between the trips
* The pair's well is held by a few pA between resets, and ngspice's default
* gmin of 1e-12 S a junction would pull it off vdd in the operating point.
.option method=gear gmin=1e-18

* SUPPLY AND BIAS
vdd vdd 0 dc {vdd} ac 1
ibench vdd ibias 1u
rbench vdd ibias 100meg
cbench vdd ibias 0.5p

* REFERENCE LINES
vref1_source vref1_ideal 0 0.6
rref1 vref1_ideal vref1 5k
cref1 vref1 0 1p
vref2_source vref2_ideal 0 0.2
rref2 vref2_ideal vref2 5k
cref2 vref2 0 1p

* CONTROLS
* Between the trips: reset off and the comparator on vref2.
vrst rst 0 0
vsel sel 0 {vdd}

* PHOTODIODE NODE
* Held at 0.4 V through 10 GOhm, a pole near 200 Hz and below the band, so
* over the band the node floats as it does while it discharges.
cphoto pd 0 30f
vhold hold 0 0.4
rhold hold pd 1e10

* CHANNEL AND ITS LOAD
xchannel vdd 0 pd rst sel vref1 vref2 ibias comp channel
xload comp 0 0 vdd vdd comp_buf sky130_fd_sc_hd__buf_1

.control
set num_threads=1
op
echo pd_dc_v = $&v(pd)
ac dec 20 100 100meg
let ratio = mag(v(pd))/mag(v(vdd))*100
meas ac coupling_pct max ratio from=10k to=100meg
meas ac coupling_1k_pct find ratio at=1k
meas ac coupling_100k_pct find ratio at=100k
meas ac coupling_1meg_pct find ratio at=1meg
meas ac coupling_10meg_pct find ratio at=10meg
.endc
.end
