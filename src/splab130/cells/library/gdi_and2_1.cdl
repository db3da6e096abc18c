* splab130__gdi_and2_1: X = A & B
* Input inverter bb = !B; GDI cell proper (gate G = A, P = VPWR, N = bb) gives n1 = A ? !B : 1
* = !(A & B), whose 1 for A = 1, B = 0 the GDI nfet passes a threshold short; the restoring pfet
* (gate B, VPWR to n1) brings that 1 to the rail, so n1 sits at a rail in every state; the output
* inverter gives X = A & B.
* Hand-written schematic: LVS compares the extracted layout against this file. Bodies: nfet on VNB, pfet on VPB.
.SUBCKT splab130__gdi_and2_1 A B VGND VNB VPB VPWR X
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I X:O
* input inverter
XNI bb B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPI bb B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.9 l=0.15
* GDI cell proper
XPG n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNG n1 A bb VNB sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
* restoring pfet
XPB n1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output (restoring) inverter
XNO X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPO X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.9 l=0.15
.ENDS
