NESTIC analog supply power over one conversion at 10 nA
.include spice/logic.spice
.include benches/channel_bench.spice

.save i(vdd) v(pd) v(rst) v(comp) v(sel) v(done) v(early) v(stuck) v(code) v(done_late)
.tran 0.2n {tstop} 0 2n

.control
stop when v(done_late) > 0.5
run
write power.raw i(vdd) v(pd) v(rst) v(comp) v(sel) v(done) v(early) v(stuck) v(code)
.endc
.end
