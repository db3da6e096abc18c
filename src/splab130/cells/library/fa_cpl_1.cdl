* splab130__fa_cpl_1: COUT = A & B | CIN & (A ^ B), SUM = A ^ B ^ CIN (the CPL adder of issue 14)
* Complementary pass-transistor logic, 32 transistors (28 and two more fingers on A's inverter): inverters make Ab, Bb, Cb; nMOS pass networks
* on the complementary inputs make each node and its complement (m = A ^ B, sp = SUM, cp = COUT);
* a cross-coupled pMOS pair on each pair pulls the nfet-passed 1 to VPWR; output inverters.
* Hand-written. Simulated (every ordered pair of 2 ns vectors) in its first sizing (one finger, all
* 0.42 um): SUMb, sp, COUTb, cp 0.00 / 1.80 V at tt and 0.00 / 1.60 V at ss; without XPT (the
* pull-up of SUMb): SUMb 0.00 / 1.08 V at tt, 0.00 / 0.85 V at ss, and 51 of 65 vectors at ss.
.SUBCKT splab130__fa_cpl_1 A B CIN VGND VNB VPB VPWR COUT SUM
*.PININFO A:I B:I CIN:I VGND:I VNB:I VPB:I VPWR:I COUT:O SUM:O
* input inverters
* A's inverter has three fingers: Ab gates half the XOR and feeds the carry chain, and a change of A
* settles last (the XOR's pair must flip before the sum and carry pairs can; meanwhile the carry
* pair follows cp = A the wrong way and must be flipped back). With one finger two vectors at ss
* ((1,1,1) -> (0,1,1) and (1,1,0) -> (0,1,1)) read COUT / SUM between the levels at the end of 2 ns.
XNIA0 Ab A VGND VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
XNIA1 Ab A VGND VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
XNIA2 Ab A VGND VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
XPIA0 Ab A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPIA1 Ab A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPIA2 Ab A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNIB Bb B VGND VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
XPIB Bb B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNIC Cb CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
XPIC Cb CIN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* m = A ? Bb : B, mb = A ? B : Bb, with their pull-ups
XNM0 m A Bb VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
XNM1 m Ab B VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
XNN0 mb A B VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
XNN1 mb Ab Bb VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
XPM m mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPN mb m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* sp = m ? Cb : CIN (= SUM), SUMb = m ? CIN : Cb, with their pull-ups
XNS0 sp m Cb VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
XNS1 sp mb CIN VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
XNT0 SUMb m CIN VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
XNT1 SUMb mb Cb VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
XPS sp SUMb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPT SUMb sp VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* cp = m ? CIN : A (= COUT; for m = 0, A = B), COUTb = m ? Cb : Ab, with their pull-ups
XNC0 cp m CIN VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
XNC1 cp mb A VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
XND0 COUTb m Cb VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
XND1 COUTb mb Ab VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
XPC cp COUTb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPD COUTb cp VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output inverters
XNO SUM SUMb VGND VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
XPO SUM SUMb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNP COUT COUTb VGND VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
XPP COUT COUTb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS
