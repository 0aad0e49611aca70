* too_wide.cdl  output pFET at 1.20 um, wider than the 1.00 um pFET row
.SUBCKT wide_inv A Y VGND VNB VPB VPWR
XN_INV Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP_INV Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.20 l=0.15
.ENDS
