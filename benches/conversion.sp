NESTIC conversion at 10 nA
.include spice/logic.spice
.include benches/channel_bench.spice

.save v(pd) v(rst) v(comp) v(sel) v(done) v(early) v(stuck) v(xchannel.vsel) v(code) v(done_late)
.tran 0.2n {tstop} 0 2n

.control
stop when v(done_late) > 0.5
run
write conversion.raw v(pd) v(rst) v(comp) v(sel) v(done) v(early) v(stuck) v(xchannel.vsel) v(code)
.endc
.end
