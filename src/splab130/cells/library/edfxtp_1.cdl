* splab130__edfxtp_1: positive-edge D flip-flop with data enable, TG master-slave.
* As dfxtp_1 (clock inverters CLK -> ckb -> ckd, master TG1 -> m1 while CLK = 0 steered by CLK and ckb, slave TG3 m2 -> s1
* while CLK = 1, each latch held by a feedback TG), with a transmission-gate 2:1 mux in front of the
* master: an inverter makes deb = !DE; the mux passes D onto dm while DE = 1 and Q while DE = 0, so a
* rising edge with DE = 0 captures Q itself and Q holds. 26 transistors.
* Hand-written schematic: LVS compares the extracted layout against this file. Bodies: nfet on VNB, pfet on VPB.
.SUBCKT splab130__edfxtp_1 CLK D DE VGND VNB VPB VPWR Q
*.PININFO CLK:I D:I DE:I VGND:I VNB:I VPB:I VPWR:I Q:O
* clock inverters CLK -> ckb -> ckd
XNC1 ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPC1 ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNC2 ckd ckb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPC2 ckd ckb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* enable inverter DE -> deb
XNE deb DE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPE deb DE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* input mux: D -> dm while DE = 1, Q -> dm while DE = 0
XNA dm DE D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPA dm deb D VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNB dm deb Q VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPB dm DE Q VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* master: TG1 dm -> m1 while CLK = 0
XN1 m1 ckb dm VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 m1 CLK dm VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* master inverter m1 -> m2
XNM m2 m1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPM m2 m1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* master feedback inverter m2 -> m3
XNMF m3 m2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPMF m3 m2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* master feedback TG2 m3 -> m1 while CLK = 1
XN2 m1 CLK m3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 m1 ckb m3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* slave: TG3 m2 -> s1 while CLK = 1
XN3 s1 ckd m2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP3 s1 ckb m2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output inverter s1 -> Q
XNO Q s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.69 l=0.15
XPO Q s1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.82 l=0.15
* slave feedback inverter Q -> s3
XNSF s3 Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPSF s3 Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* slave feedback TG4 s3 -> s1 while CLK = 0
XN4 s1 ckb s3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP4 s1 ckd s3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS
