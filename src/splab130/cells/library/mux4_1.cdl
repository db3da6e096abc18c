* splab130__mux4_1: X = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0)
* Transmission-gate 4:1 mux, double height: two levels of complementary pass gates (S0 picks
* A0/A1 onto m0 and A2/A3 onto m1, S1 picks m0/m1 onto mx), restored by two inverters
* (mx -> mb -> X) so the output is buffered and non-inverting.
* Hand-written schematic: LVS compares the extracted layout against this file. Bodies: nfet on VNB, pfet on VPB.
.SUBCKT splab130__mux4_1 A0 A1 A2 A3 S0 S1 VGND VNB VPB VPWR X
*.PININFO A0:I A1:I A2:I A3:I S0:I S1:I VGND:I VNB:I VPB:I VPWR:I X:O
* select inverters
XNS0 s0b S0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPS0 s0b S0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNS1 s1b S1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPS1 s1b S1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* first level: A0 -> m0 while S0 = 0, A1 -> m0 while S0 = 1
XN00 m0 s0b A0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP00 m0 S0 A0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN01 m0 S0 A1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP01 m0 s0b A1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* first level: A2 -> m1 while S0 = 0, A3 -> m1 while S0 = 1
XN10 m1 s0b A2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP10 m1 S0 A2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN11 m1 S0 A3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP11 m1 s0b A3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* second level: m0 -> mx while S1 = 0, m1 -> mx while S1 = 1
XN20 mx s1b m0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP20 mx S1 m0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN21 mx S1 m1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP21 mx s1b m1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* restoring inverter
XNR mb mx VGND VNB sky130_fd_pr__nfet_01v8 w=0.69 l=0.15
XPR mb mx VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
* output inverter
XNO X mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.69 l=0.15
XPO X mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
.ENDS
