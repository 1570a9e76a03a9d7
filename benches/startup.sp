* Power-up of the bias and comparator, preamp tail current settling
* Design tail current: 1 uA into six bias units gives 1/6 uA in the one-unit vbp leg,
* and the tail is 22 units of the vbp diode, so 22/6 uA = 3.667 uA. vprobe sits in
* the preamp's ground return, so it reads the tail alone, without the diode's leg.
.param ramp=1u start=0
.option method=gear

* SUPPLY AND BIAS
vdd vdd 0 pwl(0 {start} {ramp} {vdd})
ibench vdd ibias 1u
rbench vdd ibias 100meg
cbench vdd ibias 0.5p
xbias vdd 0 ibias vbp bias

.include benches/comparator_bench.spice

* ZERO-CURRENT STATE
* Every bias device off: nfet gates and cascode gate at ground, pfet gates at
* the supply. The values follow the supply's starting level, so they agree with
* the all-zero operating point of the ramp runs and only the run with uic
* starts from the state with the supply already up.
.ic v(vdd)={start} v(ibias)=0 v(xbias.a)=0 v(xbias.b)=0 v(xbias.vcas)=0
+ v(xbias.pc)={start} v(vbp)={start}

.control
set num_threads=1
save i(vprobe) v(vdd) v(vbp) v(xbias.vcas)
set tail = 3.667u
set band = 0.3667u
* A tail still outside the band at the end of a run reads the run's length,
* 20 us or 30 us, which fails every row on it. Its meas may then find no
* crossing at all, so the bench lists those measures in may_fail.

* Ramp from 0 V in 1 us
tran 10n 20u
let error_fast = abs(abs(i(vprobe)) - $tail)
let final_fast = error_fast[length(error_fast)-1]
let tail_fast = abs(i(vprobe))
let tail_end = tail_fast[length(tail_fast)-1]*1e6
echo tail_end_ua = $&tail_end
meas tran exit_fast when error_fast=$band cross=last
if final_fast < $band
  let settle = exit_fast*1e6
else
  let settle = time[length(time)-1]*1e6
end
echo settle_us = $&settle

* Ramp from 0 V in 10 us
alterparam ramp = 10u
reset
tran 10n 30u
let error_slow = abs(abs(i(vprobe)) - $tail)
let final_slow = error_slow[length(error_slow)-1]
meas tran exit_slow when error_slow=$band cross=last
if final_slow < $band
  let settle = exit_slow*1e6
else
  let settle = time[length(time)-1]*1e6
end
echo settle_slow_ramp_us = $&settle

* Supply up at t = 0, bias started from the zero-current state
let supply = v(vdd)
let supply_end = supply[length(supply)-1]
set supply_text = "$&supply_end"
alterparam ramp = 1u
alterparam start = $supply_text
reset
tran 10n 20u uic
let zero_vcas = v(xbias.vcas)[0]
let zero_vbp = v(vbp)[0]
echo zero_state_vcas_v = $&zero_vcas
echo zero_state_vbp_v = $&zero_vbp
let error_zero = abs(abs(i(vprobe)) - $tail)
let final_zero = error_zero[length(error_zero)-1]
meas tran exit_zero when error_zero=$band cross=last
if final_zero < $band
  let settle = exit_zero*1e6
else
  let settle = time[length(time)-1]*1e6
end
echo settle_zero_state_us = $&settle
.endc
.end
