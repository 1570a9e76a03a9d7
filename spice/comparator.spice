* Comparator: preamp and gain stage
.include ../build/xschem/preamp.spice
.include ../build/xschem/gain_stage.spice

.subckt comparator vdd vss inp inn comp vbp nw
x1 vdd vss inp inn pre vbp nw preamp
x2 vdd vss pre comp vbp gain_stage
.ends
