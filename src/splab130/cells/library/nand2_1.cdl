* splab130__nand2_1: Y = !(A & B); nfets in series (A at VGND, B at Y), pfets in parallel
* Hand-written schematic: LVS compares the extracted layout against this file. Bodies: nfet on VNB, pfet on VPB.
.SUBCKT splab130__nand2_1 A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I Y:O
XN0 s1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1 Y B s1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ENDS
