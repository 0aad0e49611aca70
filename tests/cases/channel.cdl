* ----------------------------------------------------------------------------
* channel.cdl  gate columns at the channel's limits, for the placer's cases
* ----------------------------------------------------------------------------

* one gate contact between a 0.65 um nFET and a 1.00 um pFET
.SUBCKT full_inv A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
.ENDS

* a cut column, 0.65 plus 0.42 um: two contacts fit
.SUBCKT cut_fits A G GB VGND VNB VPB VPWR Y
*.PININFO A:I G:I GB:I VGND:I VNB:I VPB:I VPWR:I Y:O
XN_TG A G m VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP_TG A GB m VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN_INV Y m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP_INV Y m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS

* a cut column, 0.65 plus 0.75 um: 0.85 um of channel, under the 1.075 um two contacts need
.SUBCKT cut_refused A G GB VGND VNB VPB VPWR Y
*.PININFO A:I G:I GB:I VGND:I VNB:I VPB:I VPWR:I Y:O
XN_TG A G m VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP_TG A GB m VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XN_INV Y m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP_INV Y m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS

* two inverters: the first one's output crosses the channel beside the second one's contacted gate
.SUBCKT inv_pair A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
XN1 mid A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 mid A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN2 Y mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP2 Y mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
.ENDS

* a 0.36 um pass gate chained through Y to a 0.42 um pull-down: a width step
.SUBCKT step_chain A G GB VGND VNB VPB VPWR Y
*.PININFO A:I G:I GB:I VGND:I VNB:I VPB:I VPWR:I Y:O
XN_TG Y G A VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XP_TG Y GB A VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN_PD Y GB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP_PD Y G VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS

* cut columns at the limit, 0.65 plus 0.525 um (1.075 um of channel), and just past it, 0.65 plus 0.53 um
.SUBCKT cut_at_limit A G GB VGND VNB VPB VPWR Y
*.PININFO A:I G:I GB:I VGND:I VNB:I VPB:I VPWR:I Y:O
XN_TG A G m VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP_TG A GB m VPB sky130_fd_pr__pfet_01v8_hvt w=0.525 l=0.15
XN_INV Y m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP_INV Y m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS

.SUBCKT cut_past_limit A G GB VGND VNB VPB VPWR Y
*.PININFO A:I G:I GB:I VGND:I VNB:I VPB:I VPWR:I Y:O
XN_TG A G m VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP_TG A GB m VPB sky130_fd_pr__pfet_01v8_hvt w=0.53 l=0.15
XN_INV Y m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP_INV Y m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS
