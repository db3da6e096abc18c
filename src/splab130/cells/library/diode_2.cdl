* splab130__diode_2: antenna diode. One n+ diffusion in the p-substrate: anode the substrate (VNB),
* cathode the pin DIODE. area and perim of the 0.65 x 0.69 um diffusion (diode_2.toml), in the
* kit model's units, as Magic extracts them and the kit's own spice/ netlists state them:
* area 0.4485 um2 -> 4.485e+11, perim 2.68 um -> 2.68e+06 (netgen compares both within 2 %).
* Hand-written schematic: LVS compares the extracted layout against this file.
.SUBCKT splab130__diode_2 DIODE VGND VNB VPB VPWR
*.PININFO DIODE:I VGND:I VNB:I VPB:I VPWR:I
XD0 VNB DIODE sky130_fd_pr__diode_pw2nd_05v5 perim=2.68e+06 area=4.485e+11
.ENDS
