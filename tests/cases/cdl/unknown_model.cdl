* unknown_model.cdl  nFET model the PDK does not have
.SUBCKT inv A Y VGND VNB VPB VPWR
XN1 Y A VGND VNB sky130_fd_pr__nokit_01v8 w=0.42 l=0.15
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS
