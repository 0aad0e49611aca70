* duplicate_instance.cdl  second XN1 in a NAND2
.SUBCKT nand2 A B Y VGND VNB VPB VPWR
XN1 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN1 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS
