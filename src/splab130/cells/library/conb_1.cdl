* splab130__conb_1: HI = 1, LO = 0. Diode-connected Dn holds nlo at VGND and Dp holds nhi at
* VPWR; P (gate nlo) pulls HI to VPWR, N (gate nhi) pulls LO to VGND. No gate hangs on a rail.
* Hand-written schematic: LVS compares the extracted layout against this file. Bodies: nfet on VNB, pfet on VPB.
.SUBCKT splab130__conb_1 VGND VNB VPB VPWR HI LO
*.PININFO VGND:I VNB:I VPB:I VPWR:I HI:O LO:O
XD0 nlo nlo VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XD1 nhi nhi VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP0 HI nlo VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XN0 LO nhi VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ENDS
