* splab130__gdi_and2_1: X = A & B
* Input inverter bb = !B; GDI cell proper (gate G = A, P = VPWR, N = bb) gives n1 = A ? !B : 1
* = !(A & B), whose high level passed by the nfet (A = 1, B = 0) is a threshold short; the output
* inverter restores it to full swing and inverts it to X = A & B. The GDI nfet is as wide as the band allows (0.63) so the
* reduced 1 gets within 2 ns to where the output inverter (switching point ~0.75 V at ss) reads it.
* Hand-written schematic: LVS compares the extracted layout against this file. Bodies: nfet on VNB, pfet on VPB.
.SUBCKT splab130__gdi_and2_1 A B VGND VNB VPB VPWR X
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I X:O
* input inverter
XNI bb B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPI bb B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.9 l=0.15
* GDI cell proper
XPG n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNG n1 A bb VNB sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
* output (restoring) inverter
XNO X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPO X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.9 l=0.15
.ENDS
