NESTIC interval spread at 10 nA, one mismatch sample
.include spice/logic.spice
.include benches/channel_bench.spice

.save v(pd) v(rst) v(comp) v(sel) v(done) v(early) v(stuck) v(xchannel.vsel) v(code) v(done_late)
.tran 0.2n {tstop} 0 2n

.control
* The preamp's tail units by their names in the extracted channel. The post
* script checks the list against the netlist as run.
set tail_units = ( x7 x18 x20 x28 x29 x31 x37 x40 x43 x69 x72 x73 x78 x80 x81 x84 x87 x97 x100 x103 x104 x110 )
foreach unit $tail_units
  save @m.xchannel.{$unit}.msky130_fd_pr__pfet_01v8[id]
end
stop when v(done_late) > 0.5
run
write mismatch.raw v(pd) v(rst) v(comp) v(sel) v(done) v(early) v(stuck) v(xchannel.vsel) v(code)

* Each unit's mean current from 2.5 us to 3.5 us, after the reset and before the first trip
let window = time ge 2.5u and time le 3.5u
let window_length = integ(window)
echo > tail_units.txt
foreach unit $tail_units
  let unit_charge = integ(abs(@m.xchannel.{$unit}.msky130_fd_pr__pfet_01v8[id]) * window)
  let unit_mean = unit_charge[length(unit_charge) - 1] / window_length[length(window_length) - 1]
  echo $unit $&unit_mean >> tail_units.txt
end
.endc
.end
