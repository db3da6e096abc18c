* splab130__clkbuf_4: X = A; input inverter A -> n1 (one nfet, two pfets), output inverter n1 -> X (three nfets, four pfets)
* Hand-written schematic: LVS compares the extracted layout against this file. Bodies: nfet on VNB, pfet on VPB.
.SUBCKT splab130__clkbuf_4 A VGND VNB VPB VPWR X
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I X:O
* input stage
XN0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* output stage
XN1 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP2 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XN2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP3 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XN3 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP4 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP5 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ENDS
