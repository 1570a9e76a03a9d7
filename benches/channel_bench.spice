* NESTIC channel testbench environment

.param iph=10n rowdrop=0 cnode=70f
.param tstop={2u + 1.1*cnode*1.3/iph}

* SUPPLIES
vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}
vrow vrow 0 {vdd - rowdrop}

* REFERENCES
vref1_source vref1_ideal 0 0.6
rref1 vref1_ideal vref1 5k
cref1 vref1 0 1p
vref2_source vref2_ideal 0 0.2
rref2 vref2_ideal vref2 5k
cref2 vref2 0 1p

* BIAS CURRENT
ibias_source vdd ibias 1u
rbias_shunt vdd ibias 100meg
cbias_shunt vdd ibias 0.5p

* CLOCK
vclock clock_ideal 0 pulse(0 {vdd} 5n 200p 200p 9.8n 20n)
rclock clock_ideal clk_in 100

* RESET AND ROW DRIVER
vreset reset_ideal 0 pulse({vdd} 0 2u 200p 200p 1 2)
rreset reset_ideal rst_in 100
xrow rst_in 0 0 vrow vrow rst sky130_fd_sc_hd__buf_2

* PHOTODIODE
cphoto pd 0 30f
idark pd 0 100f
iphoto pd 0 {iph}

* CHANNEL AND SEQUENCER
xchannel vdd 0 pd rst sel vref1 vref2 ibias comp channel
xsequencer vlogic 0 clk_in rst_in comp sel done early stuck count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11 count12 count13 count14 count15 count16 count17 count18 count19 count20 count21 count22 count23 sequencer_io

* STOP AFTER DONE
* A transient stops when done_late passes 0.5 V, about 70 ns after done rises,
* so the count bits that rose with done have settled by then. A run that
* never raises done goes on to tstop.
rlate done done_late 1meg
clate done_late 0 0.1p

* COUNT READOUT
* The readout bridges give 0 V and 1 V, so this node holds the count.
bcode code 0 v={
+ v(count0)*1 + v(count1)*2 + v(count2)*4 + v(count3)*8 + v(count4)*16 + v(count5)*32 +
+ v(count6)*64 + v(count7)*128 + v(count8)*256 + v(count9)*512 + v(count10)*1024 + v(count11)*2048 +
+ v(count12)*4096 + v(count13)*8192 + v(count14)*16384 + v(count15)*32768 + v(count16)*65536 + v(count17)*131072 +
+ v(count18)*262144 + v(count19)*524288 + v(count20)*1048576 + v(count21)*2097152 + v(count22)*4194304 + v(count23)*8388608}

* Reset starts from a node left low by the previous conversion.
.ic v(pd)=0.1
