* splab130__hv_tg_1: thick-oxide transmission gate, A <-> Z while EN = 1, open while EN = 0.
* An inverter makes ENB from EN; the switch is an nfet (gate EN) and a pfet (gate ENB) side by side.
* Hand-written schematic: LVS compares the extracted layout against this file. Bodies: nfet on VNB, pfet on VPB.
.SUBCKT splab130__hv_tg_1 A EN VGND VNB VPB VPWR Z
*.PININFO A:B EN:I VGND:I VNB:I VPB:I VPWR:I Z:B
* enable inverter
XNI ENB EN VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XPI ENB EN VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
* the switch
XNT Z EN A VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XPT Z ENB A VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
.ENDS
