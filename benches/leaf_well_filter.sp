NESTIC well filter, precharge, hold and supply rejection
.option method=gear

* SUPPLY
vdd vdd 0 dc {vdd} ac 1
vss vss 0 0

* HOLD BIAS
* A copy of the hold bias's vh diode, pfet_01v8 32/0.5 in eight fingers,
* at its 3.6 nA leg.
xdiode vh vh vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=32 nf=8 ad=5.22 as=6.38 pd=42.32 ps=51.9
ivh vh vss 3.6n

* RESET
* High for the first 2 us, as at the start of a conversion, through the
* row driver's output resistance.
vrst rst_source 0 pwl(0 {vdd} 2u {vdd} 2.0002u 0)
rrst rst_source rst 1k

* LOAD
* The input pair's well: its junction leakage at 70 C is 0.33 pA, drawn
* here at three times that, and its gate and diffusion capacitance.
ileak nw vss 1p
cwell nw vss 60f

xdut vdd vss rst vh nw well_filter

.control
set num_threads=1

* Precharge from 0 V with rst high, then the hold after rst falls
tran 1n 5u uic
let error = abs(v(vdd) - v(nw))
meas tran precharge_at when error=10m cross=1
let precharge_ns = precharge_at*1e9
echo precharge_ns = $&precharge_ns

* The hold runs at picoamperes, and ngspice's default gmin of 1e-12 S a
* junction would draw as much again from nw.
option gmin=1e-18
alter vrst pwl = [ 0 0 ]
op
let hold = (v(vdd) - v(nw))*1e3
echo hold_drop_mv = $&hold
ac dec 10 100 100meg
let ratio = mag(v(nw))/mag(v(vdd))*100
meas ac ripple_10k_pct find ratio at=10k
meas ac ripple_100k_pct find ratio at=100k
.endc
.end
