* NESTIC comparator testbench environment

* REFERENCE LINE
vref vref_src 0 0.6
rline vref_src inn 5k
cline inn 0 1p

* PHOTODIODE NODE, HELD HIGH AS UNDER RESET
epd pd_src 0 vdd 0 0.5
rpd pd_src inp 10k
cpd inp 0 30f
xcap inp 0 pd_cap

* DEVICE UNDER TEST AND ITS LOAD
* The preamp returns to ground through a 0 V source, which carries the tail
* current alone: the vbp diode's current leaves through vbp into the bias.
* The leaves are placed as in the comparator subcircuit.
vprobe vss_preamp 0 0
xpreamp vdd vss_preamp inp inn pre vbp vdd preamp
cpre pre 0 2f
xgain vdd 0 pre comp vbp gain_stage
xload comp 0 0 vdd vdd comp_buf sky130_fd_sc_hd__buf_1
