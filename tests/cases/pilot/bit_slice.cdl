* ----------------------------------------------------------------------------
* bit_slice.cdl  one bit of a bank: the reference flop without its clock inverters
* ----------------------------------------------------------------------------
.SUBCKT bit_slice CLKN CLKP D VGND VNB VPB VPWR Q
*.PININFO CLKN:I CLKP:I D:I VGND:I VNB:I VPB:I VPWR:I Q:O

* input inverter
XN_DIN db D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP_DIN db D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* master
XN_MTG db CLKN m1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XP_MTG db CLKP m1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN_MINV m2 m1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP_MINV m2 m1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN_MFB mf m2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP_MFB mf m2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN_MFTG mf CLKP m1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XP_MFTG mf CLKN m1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* slave
XN_STG m2 CLKP s1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XP_STG m2 CLKN s1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN_SINV s2 s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP_SINV s2 s1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN_SFB sf s2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP_SFB sf s2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN_SFTG sf CLKN s1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XP_SFTG sf CLKP s1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* output
XN_Q Q s2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP_Q Q s2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
.ENDS
