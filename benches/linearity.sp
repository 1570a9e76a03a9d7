NESTIC linearity, interval times photocurrent from 1 nA to 10 nA
.include spice/channel.spice
.include spice/comparator.spice
.include spice/logic.spice
.include benches/channel_bench.spice

.save v(pd) v(rst) v(comp) v(sel) v(done) v(early) v(xchannel.vsel) count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11 count12 count13 count14 count15 count16 count17 count18 count19 count20 count21 count22 count23 
.tran 0.2n {tstop} 0 2n

.control
alterparam iph=1n
reset
run
let code = v(count0)*1 + v(count1)*2 + v(count2)*4 + v(count3)*8 + v(count4)*16 + v(count5)*32 + v(count6)*64 + v(count7)*128 + v(count8)*256 + v(count9)*512 + v(count10)*1024 + v(count11)*2048 + v(count12)*4096 + v(count13)*8192 + v(count14)*16384 + v(count15)*32768 + v(count16)*65536 + v(count17)*131072 + v(count18)*262144 + v(count19)*524288 + v(count20)*1048576 + v(count21)*2097152 + v(count22)*4194304 + v(count23)*8388608 
write linearity_1nA.raw v(pd) v(rst) v(comp) v(sel) v(done) v(early) v(xchannel.vsel) code
alterparam iph=2n
reset
run
let code = v(count0)*1 + v(count1)*2 + v(count2)*4 + v(count3)*8 + v(count4)*16 + v(count5)*32 + v(count6)*64 + v(count7)*128 + v(count8)*256 + v(count9)*512 + v(count10)*1024 + v(count11)*2048 + v(count12)*4096 + v(count13)*8192 + v(count14)*16384 + v(count15)*32768 + v(count16)*65536 + v(count17)*131072 + v(count18)*262144 + v(count19)*524288 + v(count20)*1048576 + v(count21)*2097152 + v(count22)*4194304 + v(count23)*8388608 
write linearity_2nA.raw v(pd) v(rst) v(comp) v(sel) v(done) v(early) v(xchannel.vsel) code
alterparam iph=5n
reset
run
let code = v(count0)*1 + v(count1)*2 + v(count2)*4 + v(count3)*8 + v(count4)*16 + v(count5)*32 + v(count6)*64 + v(count7)*128 + v(count8)*256 + v(count9)*512 + v(count10)*1024 + v(count11)*2048 + v(count12)*4096 + v(count13)*8192 + v(count14)*16384 + v(count15)*32768 + v(count16)*65536 + v(count17)*131072 + v(count18)*262144 + v(count19)*524288 + v(count20)*1048576 + v(count21)*2097152 + v(count22)*4194304 + v(count23)*8388608 
write linearity_5nA.raw v(pd) v(rst) v(comp) v(sel) v(done) v(early) v(xchannel.vsel) code
alterparam iph=10n
reset
run
let code = v(count0)*1 + v(count1)*2 + v(count2)*4 + v(count3)*8 + v(count4)*16 + v(count5)*32 + v(count6)*64 + v(count7)*128 + v(count8)*256 + v(count9)*512 + v(count10)*1024 + v(count11)*2048 + v(count12)*4096 + v(count13)*8192 + v(count14)*16384 + v(count15)*32768 + v(count16)*65536 + v(count17)*131072 + v(count18)*262144 + v(count19)*524288 + v(count20)*1048576 + v(count21)*2097152 + v(count22)*4194304 + v(count23)*8388608 
write linearity_10nA.raw v(pd) v(rst) v(comp) v(sel) v(done) v(early) v(xchannel.vsel) code
.endc
.end
