* continuation_pininfo.cdl  '+' continuations joined, directions from *.PININFO
.SUBCKT tg_latch CLK D VGND VNB
+ VPB VPWR Q
*.PININFO CLK:I D:I VGND:G VPWR:P Q:O

XN_CLK clkn CLK VGND VNB sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.15
XP_CLK clkn CLK VPWR VPB
+ sky130_fd_pr__pfet_01v8_hvt
+ w=0.42
+ l=0.15
XN_TG D CLK Q VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XP_TG D clkn Q VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS
