* splab130__hv_tap: hv well tap. The ntap ties the hv nwell (VPB) to VPWR and the ptap the substrate
* (VNB) to VGND through contacts, not devices: the layout joins VPB with VPWR and VNB with VGND.
* Hand-written schematic: LVS compares the extracted layout against this file.
.SUBCKT splab130__hv_tap VGND VNB VPB VPWR
*.PININFO VGND:I VNB:I VPB:I VPWR:I
.ENDS
