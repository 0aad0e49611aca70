* ----------------------------------------------------------------------------
* gorvel__mbdfxtp2_1.cdl  2-bit transmission-gate master-slave flip-flop, one clock
* ----------------------------------------------------------------------------
.SUBCKT gorvel__mbdfxtp2_1 CLK D0 D1 VGND VNB VPB VPWR Q0 Q1
*.PININFO CLK:I D0:I D1:I VGND:I VNB:I VPB:I VPWR:I Q0:O Q1:O

* local clocks, shared by every bit
XN_CLK1 clkn CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP_CLK1 clkn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN_CLK2 clkp clkn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP_CLK2 clkp clkn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* bit 0: input inverter
XN_DIN_0 db_0 D0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP_DIN_0 db_0 D0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* bit 0 master: open while CLK is low, held by clocked feedback while CLK is high
XN_MTG_0 db_0 clkn m1_0 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XP_MTG_0 db_0 clkp m1_0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN_MINV_0 m2_0 m1_0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP_MINV_0 m2_0 m1_0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN_MFB_0 mf_0 m2_0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP_MFB_0 mf_0 m2_0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN_MFTG_0 mf_0 clkp m1_0 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XP_MFTG_0 mf_0 clkn m1_0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* bit 0 slave: open while CLK is high, held by clocked feedback while CLK is low
XN_STG_0 m2_0 clkp s1_0 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XP_STG_0 m2_0 clkn s1_0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN_SINV_0 s2_0 s1_0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP_SINV_0 s2_0 s1_0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN_SFB_0 sf_0 s2_0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP_SFB_0 sf_0 s2_0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN_SFTG_0 sf_0 clkn s1_0 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XP_SFTG_0 sf_0 clkp s1_0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* bit 0 output, at the kit's output widths
XN_Q_0 Q0 s2_0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP_Q_0 Q0 s2_0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15

* bit 1: input inverter
XN_DIN_1 db_1 D1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP_DIN_1 db_1 D1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* bit 1 master: open while CLK is low, held by clocked feedback while CLK is high
XN_MTG_1 db_1 clkn m1_1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XP_MTG_1 db_1 clkp m1_1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN_MINV_1 m2_1 m1_1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP_MINV_1 m2_1 m1_1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN_MFB_1 mf_1 m2_1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP_MFB_1 mf_1 m2_1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN_MFTG_1 mf_1 clkp m1_1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XP_MFTG_1 mf_1 clkn m1_1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* bit 1 slave: open while CLK is high, held by clocked feedback while CLK is low
XN_STG_1 m2_1 clkp s1_1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XP_STG_1 m2_1 clkn s1_1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN_SINV_1 s2_1 s1_1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP_SINV_1 s2_1 s1_1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN_SFB_1 sf_1 s2_1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP_SFB_1 sf_1 s2_1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN_SFTG_1 sf_1 clkn s1_1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XP_SFTG_1 sf_1 clkp s1_1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* bit 1 output, at the kit's output widths
XN_Q_1 Q1 s2_1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP_Q_1 Q1 s2_1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
.ENDS
