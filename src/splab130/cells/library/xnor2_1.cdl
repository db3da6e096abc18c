* splab130__xnor2_1: Y = !(A ^ B)
* Pass-transistor XNOR2, 8 transistors: an inverter makes Ab; a transmission gate steered by A
* passes B onto m while A = 0; an inverter of B whose supplies are A (pfet) and Ab (nfet) drives
* m = !B while A = 1; so m = A ^ B, restored by the output inverter onto Y.
* Hand-written schematic: LVS compares the extracted layout against this file. Bodies: nfet on VNB, pfet on VPB.
.SUBCKT splab130__xnor2_1 A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I Y:O
* A inverter
XNA Ab A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPA Ab A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* transmission gate: B -> m while A = 0
XN1 m Ab B VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 m A B VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* B inverter on the supplies A / Ab: m = !B while A = 1
XN2 m B Ab VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 m B A VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output inverter
XNO Y m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPO Y m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS
