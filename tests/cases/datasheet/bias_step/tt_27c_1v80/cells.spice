* The cells of bench bias_step
* bias, extracted by Magic
.subckt bias vdd vss ibias vbp
X0 vdd pc pc vdd sky130_fd_pr__pfet_01v8 ad=0.0725 pd=0.79 as=0.145 ps=1.58 w=0.5 l=2
Cw23 vcas vss 8.39635e-15
.ends bias

* pd_cap, extracted by Magic
.subckt pd_cap pd vss
X0 pd vss sky130_fd_pr__cap_mim_m3_1 l=2 w=2
Cw0 pd vss 6.7816e-16
.ends pd_cap

* preamp, extracted by Magic
.subckt preamp vdd vss inp inn out vbp
X0 dn dn sn vss sky130_fd_pr__nfet_01v8_lvt ad=0.435 pd=3.29 as=0.87 ps=6.58 w=3 l=0.35
.ends preamp

* gain_stage, extracted by Magic
.subckt gain_stage vdd vss in out vbp
X0 x in vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=2 as=0.2 ps=2 w=1.4 l=0.25
.ends gain_stage

* sky130_fd_sc_hd__buf_1
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
X0 VGND a_27_47# X VNB sky130_fd_pr__nfet_01v8 w=520000u l=150000u
X1 a_27_47# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=790000u l=150000u
X2 a_27_47# A VGND VNB sky130_fd_pr__nfet_01v8 w=520000u l=150000u
X3 VPWR a_27_47# X VPB sky130_fd_pr__pfet_01v8_hvt w=790000u l=150000u
.ends sky130_fd_sc_hd__buf_1
