* splab130__antinv_1: Y = !A, with an antenna diode on A (lab 10's fixed layout).
* The diode is diode_2's: 0.65 x 0.69 um of n+ in the substrate, area 0.4485 um2 -> 4.485e+11,
* perim 2.68 um -> 2.68e+06 in the kit model's units.
* Hand-written schematic: LVS compares the extracted layout against this file. Bodies: nfet on VNB, pfet on VPB.
.SUBCKT splab130__antinv_1 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XD0 VNB A sky130_fd_pr__diode_pw2nd_05v5 perim=2.68e+06 area=4.485e+11
.ENDS
