* splab130__xor3_1: X = A ^ B ^ C
* Transmission-gate XOR3, double height: an inverter makes Bb; transmission gates steered by A
* pass B (A = 0) or Bb (A = 1) onto m0 = A ^ B; an inverter makes m1 = !m0; transmission gates
* steered by C pass m1 (C = 0) or m0 (C = 1) onto mx = !(A ^ B ^ C); the output inverter restores
* mx onto X. 18 transistors.
* Hand-written schematic: LVS compares the extracted layout against this file. Bodies: nfet on VNB, pfet on VPB.
.SUBCKT splab130__xor3_1 A B C VGND VNB VPB VPWR X
*.PININFO A:I B:I C:I VGND:I VNB:I VPB:I VPWR:I X:O
* input and select inverters
XNB Bb B VGND VNB sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XPB Bb B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.825 l=0.15
XNA Ab A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPA Ab A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNC Cb C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPC Cb C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* first level: B -> m0 while A = 0, Bb -> m0 while A = 1
XN00 m0 Ab B VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP00 m0 A B VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN01 m0 A Bb VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP01 m0 Ab Bb VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* m1 = !m0
XNM m1 m0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.48 l=0.15
XPM m1 m0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
* second level: m1 -> mx while C = 0, m0 -> mx while C = 1
XN10 mx Cb m1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP10 mx C m1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN11 mx C m0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP11 mx Cb m0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output inverter
XNO X mx VGND VNB sky130_fd_pr__nfet_01v8 w=0.69 l=0.15
XPO X mx VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.62 l=0.15
.ENDS
