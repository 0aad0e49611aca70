* second_no_ends.cdl  first subcircuit closed, second never closed
.SUBCKT inv A Y VGND VNB VPB VPWR
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS

.SUBCKT buf A X VGND VNB VPB VPWR
XN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
