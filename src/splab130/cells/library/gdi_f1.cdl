* splab130__gdi_f1: Y = A AND NOT B
* Realised as Y = !(!A | B): the GDI cell proper with gate G = A, P = VPWR, N = B gives
* n1 = !G | N = !A | B = !Y, whose high level (A = 1, B = 1) is passed by the nfet a threshold short;
* its low level comes through the nfet from B = 0 and its A = 0 high through the pfet from VPWR, both
* full. (F1's own node, G = B, P = A, N = VGND, passes its 0 through the hvt pfet, which stops near
* 0.9 V after A falls and the inverter reads as 1.) One restoring inverter n1 -> Y brings n1 back to
* full swing and gives the input/output inversion needed.
* Hand-written schematic: LVS compares the extracted layout against this file. Bodies: nfet on VNB, pfet on VPB.
.SUBCKT splab130__gdi_f1 A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I Y:O
* GDI cell proper
XPG n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNG n1 A B VNB sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
* restoring (output) inverter
XNO Y n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPO Y n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ENDS
