NESTIC linearity, interval times photocurrent from 1 nA to 10 nA
.include spice/logic.spice
.include benches/channel_bench.spice

.save v(pd) v(rst) v(comp) v(sel) v(done) v(early) v(stuck) v(xchannel.vsel) v(code) v(done_late)
.tran 0.2n {tstop} 0 2n

.control
foreach current 1n 2n 5n 10n
alterparam iph=$current
reset
* ngspice drops a stop condition once it is met, so each run sets its own.
stop when v(done_late) > 0.5
run
write linearity_{$current}A.raw v(pd) v(rst) v(comp) v(sel) v(done) v(early) v(stuck) v(xchannel.vsel) v(code)
end
.endc
.end
