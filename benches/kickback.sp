NESTIC kickback onto the photodiode node at 10 nA
.include spice/logic.spice
.include benches/channel_bench.spice

* A fine step keeps the line fits around each event well sampled.
.save v(pd) v(rst) v(comp) v(sel) v(done) v(early) v(stuck) v(xchannel.vsel) v(code) v(done_late)
.tran 0.05n {tstop} 0 0.5n

.control
stop when v(done_late) > 0.5
run
write kickback.raw v(pd) v(rst) v(comp) v(sel) v(done) v(early) v(stuck) v(xchannel.vsel) v(code)
.endc
.end
