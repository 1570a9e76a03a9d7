.subckt sequencer_io vlogic vss clk_in rst_in comp sel done early stuck count0
+ count1 count2 count3 count4 count5 count6 count7 count8 count9 count10
+ count11 count12 count13 count14 count15 count16 count17 count18 count19
+ count20 count21 count22 count23

* INPUT BUFFERS
xclk_buffer clk_in vss vss vlogic vlogic clk_buf sky130_fd_sc_hd__buf_1
xrst_buffer rst_in vss vss vlogic vlogic rst_buf sky130_fd_sc_hd__buf_1
xcomp_buffer comp vss vss vlogic vlogic comp_buf sky130_fd_sc_hd__buf_1

* INTO THE LOGIC
ainputs [comp_buf rst_buf clk_buf] [dcomp drst dclk] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=1p fall_delay=1p

* SEQUENCER
* Node lists run from the highest bit, so in[2:0] is {comp, rst, clk} and
* out[27:0] is {stuck, early, done, sel, count[23:0]}.
acore [dcomp drst dclk] [dstuck dearly ddone dsel dcount23 dcount22 dcount21
+ dcount20 dcount19 dcount18 dcount17 dcount16 dcount15 dcount14 dcount13
+ dcount12 dcount11 dcount10 dcount9 dcount8 dcount7 dcount6 dcount5 dcount4
+ dcount3 dcount2 dcount1 dcount0] sequencer_core
.model sequencer_core d_cosim simulation="$ROOT/build/logic/sequencer.so"
+ delay=10p

* REFERENCE SELECT
asel [dsel] [sel_drive] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p
xsel_buffer sel_drive vss vss vlogic vlogic sel sky130_fd_sc_hd__buf_1

* BENCH READOUT
* Levels are 0 V and 1 V, so the code is the sum of v(countN)*2^N.
aread [ddone dearly dstuck dcount0 dcount1 dcount2 dcount3 dcount4 dcount5
+ dcount6 dcount7 dcount8 dcount9 dcount10 dcount11 dcount12 dcount13 dcount14
+ dcount15 dcount16 dcount17 dcount18 dcount19 dcount20 dcount21 dcount22
+ dcount23]
+ [done early stuck count0 count1 count2 count3 count4 count5 count6 count7
+ count8 count9 count10 count11 count12 count13 count14 count15 count16 count17
+ count18 count19 count20 count21 count22 count23] bench_out
.model bench_out dac_bridge out_low=0 out_high=1 out_undef=0.5
+ t_rise=100p t_fall=100p

.ends sequencer_io
