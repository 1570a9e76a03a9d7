* The cells of bench preamp_dc
* bias, extracted by Magic
.subckt bias vdd vss ibias vbp
X0 vdd pc pc vdd sky130_fd_pr__pfet_01v8 ad=0.0725 pd=0.79 as=0.145 ps=1.58 w=0.5 l=2
.ends bias

* preamp
.subckt preamp vdd vss inp inn out vbp
** the pair and its mirror
XM1 dn inp tail vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=5 nf=1 mult=4 m=4
.ends

* gain_stage
.subckt gain_stage vdd vss in out vbp
XM1 x in vss vss sky130_fd_pr__nfet_01v8_lvt l=0.25 w=1.4 nf=1 mult=1 m=1
.ends

* sky130_fd_sc_hd__buf_1
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
X0 VGND a_27_47# X VNB sky130_fd_pr__nfet_01v8 w=520000u l=150000u
X1 a_27_47# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=790000u l=150000u
X2 a_27_47# A VGND VNB sky130_fd_pr__nfet_01v8 w=520000u l=150000u
X3 VPWR a_27_47# X VPB sky130_fd_pr__pfet_01v8_hvt w=790000u l=150000u
.ends sky130_fd_sc_hd__buf_1
