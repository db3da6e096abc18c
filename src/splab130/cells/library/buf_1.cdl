* splab130__buf_1: X = A; input inverter A -> n1 (1 finger(s)), output inverter n1 -> X (1 finger(s))
* Hand-written schematic: LVS compares the extracted layout against this file. Bodies: nfet on VNB, pfet on VPB.
.SUBCKT splab130__buf_1 A VGND VNB VPB VPWR X
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I X:O
* input stage
XN0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* output stage
XN1 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ENDS
