* splab130__gdi_f2: Y = NOT A OR B
* GDI F2 cell proper (gate G = A, P = VPWR, N = B) gives n1 = !G | N = !A | B at reduced swing
* (an nfet passing B = 1 stops a threshold below the supply). The restoring inverter gives n2 = !n1;
* F2 is an OR, its inverse an AND, so no input inversion can make one inverter right: a second (output)
* inverter brings the polarity back and drives Y.
* Hand-written schematic: LVS compares the extracted layout against this file. Bodies: nfet on VNB, pfet on VPB.
.SUBCKT splab130__gdi_f2 A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I Y:O
* GDI F2 cell proper
XPG n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNG n1 A B VNB sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
* restoring inverter
XNR n2 n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPR n2 n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* output inverter
XNO Y n2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPO Y n2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ENDS
