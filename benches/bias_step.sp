* Bias loop response, preamp tail current after a step of the bench bias current
* The tail current is read in the preamp's ground return, without the vbp diode's leg.
.param step=0.1u
.option method=gear

* SUPPLY AND BIAS
* The bench current steps up by a tenth at 5 us and back at 15 us, with 10 ns edges.
vdd vdd 0 {vdd}
ibench vdd ibias pwl(0 1u 5u 1u 5.01u {1u+step} 15u {1u+step} 15.01u 1u)
rbench vdd ibias 100meg
cbench vdd ibias 0.5p
xbias vdd 0 ibias vbp bias

.include benches/comparator_bench.spice

.control
set num_threads=1
save i(vprobe)
tran 1n 25u
let tail = abs(i(vprobe))

* Levels before the step, after the step up and after the step down
meas tran level_start avg tail from=4u to=5u
meas tran level_up avg tail from=14u to=15u
meas tran level_down avg tail from=24u to=25u
let step_up_pct = (level_up - level_start)/level_start*100
let start_ua = level_start*1e6
echo tail_start_ua = $&start_ua
echo tail_step_pct = $&step_up_pct

* Overshoot in percent of each step
meas tran peak_up max tail from=5u to=15u
meas tran peak_down min tail from=15u to=25u
let overshoot_up = (peak_up - level_up)/(level_up - level_start)*100
let overshoot_down = (level_down - peak_down)/(level_up - level_down)*100
echo overshoot_pct = $&overshoot_up
echo overshoot_pct = $&overshoot_down

* Settling to within 1% of the final current, from each step
let error_up = abs(tail - level_up)/level_up
let error_down = abs(tail - level_down)/level_down
meas tran exit_up when error_up=0.01 cross=last from=5u to=15u
meas tran exit_down when error_down=0.01 cross=last from=15u to=25u
let settle_up = (exit_up - 5u)*1e9
let settle_down = (exit_down - 15u)*1e9
echo settle_ns = $&settle_up
echo settle_ns = $&settle_down
.endc
.end
