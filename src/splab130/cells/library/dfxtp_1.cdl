* splab130__dfxtp_1: positive-edge D flip-flop, transmission-gate master-slave.
* Two clock inverters make ckb = !CLK and ckd = !ckb. The master is steered by CLK and ckb, the slave
* by ckb and ckd (one inverter later), so at the rising edge the master closes before the slave opens.
* Master (transparent while CLK = 0): TG1 passes D onto m1 (nfet on ckb, pfet on CLK); m1 -> m2 by
* an inverter; the feedback inverter m2 -> m3 and TG2 (nfet on CLK, pfet on ckb) hold m1 while CLK = 1.
* Slave (transparent while CLK = 1): TG3 passes m2 onto s1 (nfet on ckd, pfet on ckb); the output
* inverter s1 -> Q; the feedback inverter Q -> s3 and TG4 (nfet on ckb, pfet on ckd) hold s1 while CLK = 0.
* At the rising edge the master closes and the slave opens onto the value the master holds. 20 transistors.
* Hand-written schematic: LVS compares the extracted layout against this file. Bodies: nfet on VNB, pfet on VPB.
.SUBCKT splab130__dfxtp_1 CLK D VGND VNB VPB VPWR Q
*.PININFO CLK:I D:I VGND:I VNB:I VPB:I VPWR:I Q:O
* clock inverters CLK -> ckb -> ckd
XNC1 ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPC1 ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNC2 ckd ckb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPC2 ckd ckb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* master: TG1 D -> m1 while CLK = 0
XN1 m1 ckb D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 m1 CLK D VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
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
