* splab130__mux2_1: X = S ? A1 : A0
* Transmission-gate mux (two complementary pass gates steered by S and its inverse sb) onto node mx,
* restored by two inverters (mx -> mb -> X) so the output is buffered and non-inverting.
* Hand-written schematic: LVS compares the extracted layout against this file. Bodies: nfet on VNB, pfet on VPB.
.SUBCKT splab130__mux2_1 A0 A1 S VGND VNB VPB VPWR X
*.PININFO A0:I A1:I S:I VGND:I VNB:I VPB:I VPWR:I X:O
* select inverter
XNS sb S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPS sb S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* pass gate 0: A0 -> mx while S = 0
XN0 mx sb A0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 mx S A0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* pass gate 1: A1 -> mx while S = 1
XN1 mx S A1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 mx sb A1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* restoring inverter
XNR mb mx VGND VNB sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XPR mb mx VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
* output inverter
XNO X mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XPO X mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
.ENDS
