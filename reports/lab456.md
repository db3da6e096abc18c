# Labs 4 to 6: GDI AND2 / OR2, GDI MUX2, pass-transistor XOR2 / XNOR2

Written by `python -m splab130.cells.lab23_report --labs 4 5 6` from the gdstk path's GDS; kit areas from the kit LEF and kit contact counts from the kit GDS, read when this report was written.

| cell | size (um) | area (um2) | licon | mcon | nearest kit cell | kit area (um2) | kit licon | kit mcon |
|---|---|---|---|---|---|---|---|---|
| splab130__gdi_and2_1 | 2.30 x 2.72 | 6.26 | 20 | 14 | sky130_fd_sc_hd__and2_1 | 6.26 | 12 | 10 |
| splab130__gdi_mux2_1 | 2.76 x 2.72 | 7.51 | 22 | 12 | sky130_fd_sc_hd__mux2_1 | 11.26 | 23 | 18 |

## Checks

- splab130__gdi_and2_1: magic_drc ok, klayout_drc ok, lvs ok, sim_tt ok, sim_ss ok, yield ok, template ok, kit_xor ok
- splab130__gdi_mux2_1: magic_drc ok, klayout_drc ok, lvs ok, sim_tt ok, sim_ss ok, yield ok, template ok, kit_xor ok

## Reduced-swing nodes (R+C extraction; tt 1.8 V 25 C, ss 1.6 V 100 C)

`worst 0` / `worst 1` are the worst levels over the vectors where the node should be 0 / 1 (as the truth-table check measures them); their difference is the logic swing, which the check holds against the stated min_swing.

| cell | node | corner | worst 0 (V) | worst 1 (V) | logic swing (V) | min_swing (V) |
|---|---|---|---:|---:|---:|---:|
| splab130__gdi_and2_1 | n1 | tt | 0.000 | 1.691 | 1.691 | 1.2 |
| splab130__gdi_and2_1 | n1 | ss | 0.000 | 1.514 | 1.514 | 1.2 |
| splab130__gdi_mux2_1 | n1 | tt | 0.465 | 1.058 | 0.593 | 0.4 |
| splab130__gdi_mux2_1 | n1 | ss | 0.384 | 0.823 | 0.440 | 0.4 |

## Cells

- **splab130__gdi_and2_1** (nfet 0.42/0.15, pfet 0.42/0.15, nfet_inv 0.65/0.15, pfet_inv 1.0/0.15): X = A & B: input inverter bb = !B; GDI cell proper (G = A, P = VPWR, N = bb) gives n1 = A ? !B : 1 = !(A & B), its 1 for A = 1, B = 0 passed by the nfet a threshold short (its 1 for A = 0 comes through the pfet from VPWR, full); output inverter n1 -> X restores the level and the polarity; 6 transistors, 5 sites. Nearest kit cell sky130_fd_sc_hd__and2_1.
- **splab130__gdi_mux2_1** (nfet 0.42/0.15, pfet 0.42/0.15, nfet_out 0.65/0.15, pfet_out 1.0/0.15): 2:1 mux X = S ? A1 : A0: GDI cell proper (G = S, P = A0, N = A1) gives n1 = S ? A1 : A0 in two transistors, its 1 passed by the nfet and its 0 by the pfet, each a threshold short; output restoring by a buffer: restoring inverter n1 -> n2 (full swing) and output inverter n2 -> X (polarity and drive); 6 transistors, no select inverter. Nearest kit cell sky130_fd_sc_hd__mux2_1.

## Notes

- GDI AND2 against the kit's and2_1: the same six transistors and the same five sites, but a GDI pair (G = A, P = VPWR, N = bb) and an input inverter in place of the kit's static NAND2; n1's 1 for A = 1, B = 0 is passed by the nfet and stops a threshold short, the output inverter restores it. In the bench's vector order that vector follows A = 0, B = 1, where n1 is already 1 through the pfet, so the measured worst 1 stays near VDD.
- Layout: inverters (input and output, sharing the rail column) on the left, GDI pair on the right; bb reaches the GDI nfet's source in met1 (a bar a met1 space above VGND and an upright over the input inverter's drain column), since li1 has no way past B's contact and the X and n1 bars. Pins A, B, X keep room for a router's mcon clear of that met1.
- Unfinished: lab 4's OR2 and lab 6's XOR2 / XNOR2 have no layout in the library yet (their schematics simulate correctly; layouts at or under the kit widths are still to be drawn).
- GDI MUX2 against the kit's mux2_1: the GDI pair needs no select inverter and no second pass device per input (6 transistors against the transmission-gate mux's 10), at the price of an n1 that loses a threshold at both ends; the two-inverter buffer restores it. Its worst 0 is the level the pfet leaves A0's 0 at, its worst 1 the level the nfet leaves A1's 1 at.
- Bodies: every nfet on VNB and every pfet on VPB, as in lab 3.
