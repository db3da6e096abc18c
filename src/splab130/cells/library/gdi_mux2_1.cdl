* splab130__gdi_mux2_1: X = S ? A1 : A0
* GDI multiplexer restored by a dual-rail latch, 14 transistors. Two GDI cells proper share the gate S:
* n1 = S ? A1 : A0 (P = A0, N = A1) and n1b = S ? a1b : a0b = !n1 (P = a0b, N = a1b, from two input
* inverters). For S = 0 both pass through their pfets (a strong 1 opposite a weak 0), for S = 1
* through their nfets (a strong 0 opposite a weak 1); the cross-coupled inverters on n1 / n1b (long
* gates, so the GDI pairs can flip them) pull the weak node to its rail. Output inverter n1b -> X.
* Hand-written schematic: LVS compares the extracted layout against this file. Bodies: nfet on VNB, pfet on VPB.
.SUBCKT splab130__gdi_mux2_1 A0 A1 S VGND VNB VPB VPWR X
*.PININFO A0:I A1:I S:I VGND:I VNB:I VPB:I VPWR:I X:O
* input inverters
XNI0 a0b A0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPI0 a0b A0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNI1 a1b A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPI1 a1b A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* GDI cell proper on the data: n1 = S ? A1 : A0
XPG n1 S A0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.8 l=0.15
XNG n1 S A1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* GDI cell proper on the inverted data: n1b = S ? a1b : a0b
XPH n1b S a0b VPB sky130_fd_pr__pfet_01v8_hvt w=0.8 l=0.15
XNH n1b S a1b VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* restoring latch: n1 -> n1b and n1b -> n1
XNK n1b n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XPK n1b n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.8 l=0.5
XNL n1 n1b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XPL n1 n1b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.8 l=0.5
* output inverter
XNO X n1b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPO X n1b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.8 l=0.15
.ENDS
