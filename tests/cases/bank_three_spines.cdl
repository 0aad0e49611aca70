* ----------------------------------------------------------------------------
* bank_three_spines.cdl  a 2-bit bank whose clock devices drive three nets of the bits,
* one more spine than the pin tracks can hold
* ----------------------------------------------------------------------------
.SUBCKT bank_three_spines CLK D0 D1 VGND VNB VPB VPWR Q0 Q1
*.PININFO CLK:I D0:I D1:I VGND:I VNB:I VPB:I VPWR:I Q0:O Q1:O
XN_C1 c1 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP_C1 c1 CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN_C2 c2 c1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP_C2 c2 c1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN_C3 c3 c2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP_C3 c3 c2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* each bit: Q = not (D and c1 and c2 and c3)
XN_A_0 Q0 D0 n1_0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN_B_0 n1_0 c1 n2_0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN_C_0 n2_0 c2 n3_0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN_D_0 n3_0 c3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP_A_0 Q0 D0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP_B_0 Q0 c1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP_C_0 Q0 c2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP_D_0 Q0 c3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN_A_1 Q1 D1 n1_1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN_B_1 n1_1 c1 n2_1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN_C_1 n2_1 c2 n3_1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN_D_1 n3_1 c3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP_A_1 Q1 D1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP_B_1 Q1 c1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP_C_1 Q1 c2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP_D_1 Q1 c3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS
