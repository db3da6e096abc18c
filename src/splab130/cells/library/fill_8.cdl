* splab130__fill_8: filler, no devices.
* Hand-written schematic: LVS compares the extracted layout against this file.
.SUBCKT splab130__fill_8 VGND VNB VPB VPWR
*.PININFO VGND:I VNB:I VPB:I VPWR:I
.ENDS
