NESTIC reset switch, reset level with photocurrent and off-state leakage
.param iph=10n

vdd vdd 0 {vdd}
vss vss 0 0

* RESET AND ROW DRIVER
vreset reset_ideal 0 pulse({vdd} 0 2u 200p 200p 1 2)
rreset reset_ideal rst_in 100
xrow rst_in 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2

* NODE
* Photodiode, node capacitor and comparator input together, about 70 fF
cnode pd 0 70f
iphoto pd 0 {iph}
xswitch vdd pd rst vss reset_switch

* OFF-STATE LEAKAGE
* A second switch held off with its pd side at the 0.2 V trip level
vleak pd_leak 0 0.2
xleak vdd pd_leak vss vss reset_switch

* Reset starts from a node left low by the previous conversion.
.ic v(pd)=0.1

* ngspice's default gmin of 1e-12 S across each junction would read 200 fA
* at 0.2 V, more than the leakage itself.
.option gmin=1e-18

.save v(pd) v(rst) i(vleak)
.tran 1n 2.2u

.meas tran reset_level find v(pd) when v(rst)='vdd/2' fall=1
.meas tran leakage_fa find par('abs(i(vleak))*1e15') at=2.1u
.end
