* splab130__dfrtp_1: positive-edge D flip-flop with active-low asynchronous reset, TG master-slave.
* As dfxtp_1 (clock inverters CLK -> ckb -> ckd; master TG1 D -> m1 while CLK = 0 steered by CLK and ckb, slave TG3 m2 -> s1
* while CLK = 1, each latch held by a feedback TG while its input TG is open), with two inverters
* made NANDs with RESET_B: the master's m1 -> m2 stage (RESET_B = 0 forces m2 = 1, which the slave
* passes while CLK = 1) and the slave's feedback stage Q -> s3 (RESET_B = 0 forces s3 = 1, which
* TG4 puts on s1 while CLK = 0). In either clock phase s1 = 1, so Q = 0; when RESET_B rises the
* master holds m1 = 0 (its feedback is m3 = !m2 = 0) so Q stays 0 until a rising edge. 24 transistors.
* Hand-written schematic: LVS compares the extracted layout against this file. Bodies: nfet on VNB, pfet on VPB.
.SUBCKT splab130__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
*.PININFO CLK:I D:I RESET_B:I VGND:I VNB:I VPB:I VPWR:I Q:O
* clock inverters CLK -> ckb -> ckd
XNC1 ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPC1 ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNC2 ckd ckb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPC2 ckd ckb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* master: TG1 D -> m1 while CLK = 0
XN1 m1 ckb D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 m1 CLK D VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* master NAND m2 = !(m1 & RESET_B): RESET_B = 0 forces m2 = 1
XNM mr m1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNMR m2 RESET_B mr VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPM m2 m1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.82 l=0.15
XPMR m2 RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.82 l=0.15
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
* slave feedback NAND s3 = !(Q & RESET_B): RESET_B = 0 forces s3 = 1
XNSF sr Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNSR s3 RESET_B sr VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPSF s3 Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPSR s3 RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* slave feedback TG4 s3 -> s1 while CLK = 0
XN4 s1 ckb s3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP4 s1 ckd s3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS
