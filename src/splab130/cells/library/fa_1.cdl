* splab130__fa_1: COUT = A & B | CIN & (A ^ B), SUM = A ^ B ^ CIN
* Transmission-gate full adder, double height, 22 transistors. An inverter makes Ab; a six-transistor
* XOR makes m = A ^ B (a transmission gate passes B while A = 0; while A = 1 a B-gated pair
* between A and Ab drives !B); an inverter makes mb = !m and one makes cinb = !CIN.
* Transmission gates steered by m pass CIN (m = 1) or cinb (m = 0) onto sx = !SUM, and cinb
* (m = 1) or Ab (m = 0) onto cx = !COUT (COUT = m ? CIN : A); output inverters restore both.
* Hand-written schematic: LVS compares the extracted layout against this file. Bodies: nfet on VNB, pfet on VPB.
.SUBCKT splab130__fa_1 A B CIN VGND VNB VPB VPWR COUT SUM
*.PININFO A:I B:I CIN:I VGND:I VNB:I VPB:I VPWR:I COUT:O SUM:O
* input inverters
XNA Ab A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPA Ab A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNC cinb CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPC cinb CIN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* m = A ^ B: B -> m while A = 0; the B-gated pair drives m from A (pfet) or Ab (nfet) while A = 1
XNX0 m Ab B VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPX0 m A B VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNX1 m B Ab VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPX1 m B A VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* mb = !m
XNM mb m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPM mb m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* cx = m ? cinb : Ab = !COUT
XNC0 cx mb Ab VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPC0 cx m Ab VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNC1 cx m cinb VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPC1 cx mb cinb VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* sx = m ? CIN : cinb = !SUM
XNS0 sx mb cinb VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPS0 sx m cinb VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNS1 sx m CIN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPS1 sx mb CIN VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output inverters
XNO COUT cx VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPO COUT cx VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNY SUM sx VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPY SUM sx VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS
