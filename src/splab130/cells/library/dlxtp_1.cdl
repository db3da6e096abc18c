* splab130__dlxtp_1: positive-level latch, Q follows D while GATE = 1 and holds while GATE = 0.
* An inverter makes gn = !GATE; the input transmission gate (nfet on GATE, pfet on gn) passes D
* onto the storage node n1 while GATE = 1; n1 -> nb -> Q through two inverters; the feedback
* transmission gate (nfet on gn, pfet on GATE) closes the loop Q -> n1 while GATE = 0, so the two
* gates never both conduct and the loop never fights the input. 10 transistors.
* Hand-written schematic: LVS compares the extracted layout against this file. Bodies: nfet on VNB, pfet on VPB.
.SUBCKT splab130__dlxtp_1 D GATE VGND VNB VPB VPWR Q
*.PININFO D:I GATE:I VGND:I VNB:I VPB:I VPWR:I Q:O
* gate inverter
XNG gn GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPG gn GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* input transmission gate: D -> n1 while GATE = 1
XNI n1 GATE D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPI n1 gn D VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* storage inverter n1 -> nb
XNS nb n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPS nb n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output inverter nb -> Q
XNO Q nb VGND VNB sky130_fd_pr__nfet_01v8 w=0.69 l=0.15
XPO Q nb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.82 l=0.15
* feedback transmission gate: Q -> n1 while GATE = 0
XNF n1 gn Q VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPF n1 GATE Q VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS
