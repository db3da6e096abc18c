* splab130__a21oi_1: Y = !((A1 & A2) | B1)
* pull-down: A1, A2 in series (A1 at VGND) parallel with B1; pull-up: A1 || A2 from VPWR to n2, then B1 to Y
* Hand-written schematic: LVS compares the extracted layout against this file. Bodies: nfet on VNB, pfet on VPB.
.SUBCKT splab130__a21oi_1 A1 A2 B1 VGND VNB VPB VPWR Y
*.PININFO A1:I A2:I B1:I VGND:I VNB:I VPB:I VPWR:I Y:O
XN0 s1 A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1 Y A2 s1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP0 n2 A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP1 n2 A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP2 Y B1 n2 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ENDS
