* narrow_nfet.cdl  0.36 um pass gate named nfet_01v8 instead of special_nfet_01v8
.SUBCKT tg_inv A G GB Y VGND VNB VPB VPWR
XN_TG A G m VNB sky130_fd_pr__nfet_01v8 w=0.36 l=0.15
XP_TG A GB m VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN_INV Y m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP_INV Y m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS
