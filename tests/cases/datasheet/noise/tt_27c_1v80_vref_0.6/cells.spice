* The cells of bench noise
* channel, extracted by Magic
.subckt channel vdd vss pd rst sel vref1 vref2 ibias comp
X0 vdd xbias_pc xbias_pc vdd sky130_fd_pr__pfet_01v8 ad=0.0725 pd=0.79 as=0.145 ps=1.58 w=0.5 l=2
X18 pd vss sky130_fd_pr__cap_mim_m3_1 l=2 w=2
Cw0 pd vsel 4.15e-16
.ends channel

* sky130_fd_sc_hd__buf_1
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
X0 VGND a_27_47# X VNB sky130_fd_pr__nfet_01v8 w=520000u l=150000u
X1 a_27_47# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=790000u l=150000u
X2 a_27_47# A VGND VNB sky130_fd_pr__nfet_01v8 w=520000u l=150000u
X3 VPWR a_27_47# X VPB sky130_fd_pr__pfet_01v8_hvt w=790000u l=150000u
.ends sky130_fd_sc_hd__buf_1
