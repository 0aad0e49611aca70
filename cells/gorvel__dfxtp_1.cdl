* ----------------------------------------------------------------------------
* gorvel__dfxtp_1.cdl  transmission-gate master-slave flip-flop, rising edge
* ----------------------------------------------------------------------------
.SUBCKT gorvel__dfxtp_1 CLK D VGND VNB VPB VPWR Q
*.PININFO CLK:I D:I VGND:I VNB:I VPB:I VPWR:I Q:O

* local clocks
XN_CLK1 clkn CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP_CLK1 clkn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN_CLK2 clkp clkn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP_CLK2 clkp clkn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* input inverter
XN_DIN db D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP_DIN db D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* master: open while CLK is low, held by clocked feedback while CLK is high
XN_MTG db clkn m1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XP_MTG db clkp m1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN_MINV m2 m1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP_MINV m2 m1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN_MFB mf m2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP_MFB mf m2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN_MFTG mf clkp m1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XP_MFTG mf clkn m1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* slave: open while CLK is high, held by clocked feedback while CLK is low
XN_STG m2 clkp s1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XP_STG m2 clkn s1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN_SINV s2 s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP_SINV s2 s1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN_SFB sf s2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP_SFB sf s2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN_SFTG sf clkn s1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XP_SFTG sf clkp s1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* output, at the kit's output widths
XN_Q Q s2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP_Q Q s2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
.ENDS
