* splab130__gdi_or2_1: X = A | B
* Input inverter ab = !A; GDI cell proper (gate G = ab, P = VPWR, N = B) gives n1 = ab ? B : 1
* = A | B, whose high level passed by the nfet (A = 0, B = 1) is a threshold short; the pfet only
* ever passes VPWR (a pfet-passed 0 stops near 0.9 V at ss, above the restoring inverter's switching
* point). The restoring inverter gives n2 = !n1 at full swing, the output inverter X = !n2 = A | B.
* Hand-written schematic: LVS compares the extracted layout against this file. Bodies: nfet on VNB, pfet on VPB.
.SUBCKT splab130__gdi_or2_1 A B VGND VNB VPB VPWR X
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I X:O
* input inverter
XNI ab A VGND VNB sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XPI ab A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.9 l=0.15
* GDI cell proper
XPG n1 ab VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNG n1 ab B VNB sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
* restoring inverter
XNR n2 n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPR n2 n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.7 l=0.15
* output inverter
XNO X n2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPO X n2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.7 l=0.15
.ENDS
