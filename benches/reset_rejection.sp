NESTIC reset rejection, interval with the row supply lowered
.include spice/logic.spice
.include benches/channel_bench.spice

.save v(pd) v(rst) v(comp) v(sel) v(done) v(early) v(stuck) v(xchannel.vsel) v(code) v(done_late)
.tran 0.2n {tstop} 0 2n

.control
* ngspice drops a stop condition once it is met, so each run sets its own.
stop when v(done_late) > 0.5
run
write nominal.raw v(pd) v(rst) v(comp) v(sel) v(done) v(early) v(stuck) v(xchannel.vsel) v(code)
alterparam rowdrop=0.15
reset
stop when v(done_late) > 0.5
run
write lowered.raw v(pd) v(rst) v(comp) v(sel) v(done) v(early) v(stuck) v(xchannel.vsel) v(code)
.endc
.end
