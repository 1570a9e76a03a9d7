* Comparator: preamp and gain stage
.subckt comparator vdd vss inp inn comp vbp
x1 vdd vss inp inn pre vbp preamp
x2 vdd vss pre comp vbp gain_stage
* wire load, preamp output to the common-source gate
cpre pre vss 2f
.ends
