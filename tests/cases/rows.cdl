* ----------------------------------------------------------------------------
* rows.cdl  cells whose P row does not mirror the N row
* ----------------------------------------------------------------------------

* two-input NAND: series nFETs, parallel pFETs
.SUBCKT nand2 A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I Y:O
XN_A Y A mid VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN_B mid B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP_A Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP_B Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS
