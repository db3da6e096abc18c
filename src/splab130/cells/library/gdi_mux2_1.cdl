* splab130__gdi_mux2_1: X = S ? A1 : A0
* GDI cell proper (gate G = S, P = A0, N = A1) gives n1 = S ? A1 : A0 in two transistors; its high
* level passed by the nfet and its low level passed by the pfet each lose a threshold. The
* restoring inverter (n1 -> n2) brings it back to full swing and the output inverter (n2 -> X)
* restores the polarity and drives X.
* Hand-written schematic: LVS compares the extracted layout against this file. Bodies: nfet on VNB, pfet on VPB.
.SUBCKT splab130__gdi_mux2_1 A0 A1 S VGND VNB VPB VPWR X
*.PININFO A0:I A1:I S:I VGND:I VNB:I VPB:I VPWR:I X:O
* GDI cell proper
XPG n1 S A0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNG n1 S A1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* restoring inverter
XNR n2 n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPR n2 n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* output inverter
XNO X n2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPO X n2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ENDS
