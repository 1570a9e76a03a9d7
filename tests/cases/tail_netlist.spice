* channel, extracted by Magic
.subckt channel vdd vss pd rst sel vref1 vref2 ibias comp
X3 xcomparator_x1_tail vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=2
X5 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=2
X6 vdd vdd vbp vdd sky130_fd_pr__pfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=2
X7 vdd vbp xcomparator_x1_tail vdd sky130_fd_pr__pfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=2
X8 xcomparator_x2_x xcomparator_x2_vbp_filt vdd vdd sky130_fd_pr__pfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=2
X9 xcomparator_x1_tail xcomparator_x1_tail xcomparator_x1_tail vdd sky130_fd_pr__pfet_01v8 ad=0.435 pd=3.29 as=0 ps=0 w=3 l=2
X10 xcomparator_x1_tail pd xcomparator_x1_dn vdd sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=1
X11 xcomparator_x1_tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=1
X12 xcomparator_x1_tail vbp vdd vdd sky130_fd_pr__pfet_01v8
+ ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=2
Cw0 vbp xcomparator_x1_tail 1.2e-16
.ends

.subckt other vdd vbp tail
X20 xcomparator_x1_tail vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=2
.ends
