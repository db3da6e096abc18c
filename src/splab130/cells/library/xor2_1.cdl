* splab130__xor2_1: X = A ^ B
* Pass-transistor XOR2, 8 transistors: an inverter makes Ab; a transmission gate steered by A
* passes B onto m while A = 1; an inverter of B whose supplies are Ab (pfet) and A (nfet) drives
* m = !B while A = 0; so m = !(A ^ B), restored by the output inverter onto X.
* Hand-written schematic: LVS compares the extracted layout against this file. Bodies: nfet on VNB, pfet on VPB.
.SUBCKT splab130__xor2_1 A B VGND VNB VPB VPWR X
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I X:O
* A inverter
XNA Ab A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPA Ab A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* transmission gate: B -> m while A = 1
XN1 m A B VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 m Ab B VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* B inverter on the supplies Ab / A: m = !B while A = 0
XN2 m B A VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 m B Ab VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output inverter
XNO X m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPO X m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS
