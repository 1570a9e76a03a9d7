NESTIC reference selector, settling of the output through each gate
vdd vdd 0 {vdd}
vss vss 0 0

* REFERENCES
vref1_source vref1_ideal 0 0.6
rref1 vref1_ideal vref1 5k
cref1 vref1 0 1p
vref2_source vref2_ideal 0 0.2
rref2 vref2_ideal vref2 5k
cref2 vref2 0 1p

* SELECT
* sel rises at 100 ns (to vref2) and falls at 400 ns (back to vref1),
* through the kit buffer that drives it in the channel.
vselect select_ideal 0 pulse(0 {vdd} 100n 200p 200p 300n 1)
rselect select_ideal sel_in 100
xbuffer sel_in 0 0 vdd vdd sel sky130_fd_sc_hd__buf_1

* LOAD
* Comparator input with margin for a larger pair
cload out 0 100f

xselect vdd vss vref1 vref2 sel out ref_select

.save v(sel) v(out) v(vref1) v(vref2)
.tran 0.05n 700n

.meas tran sel_rise when v(sel)='vdd/2' rise=1
.meas tran sel_fall when v(sel)='vdd/2' fall=1
.meas tran settled_vref2 when par('abs(v(out) - 0.2)')=1m cross=last from=100n to=400n
.meas tran settled_vref1 when par('abs(v(out) - 0.6)')=1m cross=last from=400n to=700n
.meas tran error_vref2_mv find par('abs(v(out) - 0.2)*1e3') at=399n
.meas tran error_vref1_mv find par('abs(v(out) - 0.6)*1e3') at=699n
.meas tran settle_vref2_ns param='(settled_vref2 - sel_rise)*1e9'
.meas tran settle_vref1_ns param='(settled_vref1 - sel_fall)*1e9'

* A run still off by more than 1 mV at the end of its window has not settled.
.meas tran settle_ns param='max(error_vref2_mv, error_vref1_mv) > 1 ? 1000 : max(settle_vref2_ns, settle_vref1_ns)'
.end
