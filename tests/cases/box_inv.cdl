* ----------------------------------------------------------------------------
* box_inv.cdl  inverter used by the placer's boxed-pin and rlimit cases
* ----------------------------------------------------------------------------
.SUBCKT box_inv A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS
