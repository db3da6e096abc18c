# Lab 2 and lab 3 cells: transmission-gate muxes and GDI F1 / F2

Written by `python -m splab130.cells.lab23_report --labs 2 3` from the gdstk path's GDS; kit areas from the kit LEF and kit contact counts from the kit GDS, read when this report was written.

| cell | size (um) | area (um2) | licon | mcon | nearest kit cell | kit area (um2) | kit licon | kit mcon |
|---|---|---|---|---|---|---|---|---|
| splab130__mux2_1 | 4.14 x 2.72 | 11.26 | 28 | 22 | sky130_fd_sc_hd__mux2_1 | 11.26 | 23 | 18 |
| splab130__mux2i_1 | 3.68 x 2.72 | 10.01 | 24 | 20 | sky130_fd_sc_hd__mux2i_1 | 10.01 | 29 | 16 |
| splab130__gdi_f1 | 2.30 x 2.72 | 6.26 | 18 | 10 | sky130_fd_sc_hd__and2b_1 | 7.51 | 16 | 12 |
| splab130__gdi_f2 | 2.76 x 2.72 | 7.51 | 24 | 12 | sky130_fd_sc_hd__or2b_1 | 7.51 | 17 | 12 |

## Checks

- splab130__mux2_1: magic_drc ok, klayout_drc ok, lvs ok, sim_tt ok, sim_ss ok, yield ok, template ok, kit_xor ok
- splab130__mux2i_1: magic_drc ok, klayout_drc ok, lvs ok, sim_tt ok, sim_ss ok, yield ok, template ok, kit_xor ok
- splab130__gdi_f1: magic_drc ok, klayout_drc ok, lvs ok, sim_tt ok, sim_ss ok, yield ok, template ok, kit_xor ok
- splab130__gdi_f2: magic_drc ok, klayout_drc ok, lvs ok, sim_tt ok, sim_ss ok, yield ok, template ok, kit_xor ok

## Reduced-swing nodes (R+C extraction; tt 1.8 V 25 C, ss 1.6 V 100 C)

`worst 0` / `worst 1` are the worst levels over the vectors where the node should be 0 / 1 (as the truth-table check measures them); their difference is the logic swing, which the check holds against the stated min_swing.

| cell | node | corner | worst 0 (V) | worst 1 (V) | logic swing (V) | min_swing (V) |
|---|---|---|---:|---:|---:|---:|
| splab130__mux2_1 | mx | tt | 0.000 | 1.800 | 1.800 | 1.5 |
| splab130__mux2_1 | mx | ss | 0.000 | 1.600 | 1.600 | 1.5 |
| splab130__mux2i_1 | mx | tt | 0.000 | 1.800 | 1.800 | 1.5 |
| splab130__mux2i_1 | mx | ss | 0.000 | 1.600 | 1.600 | 1.5 |
| splab130__gdi_f1 | n1 | tt | 0.000 | 1.096 | 1.096 | 0.85 |
| splab130__gdi_f1 | n1 | ss | 0.000 | 0.889 | 0.889 | 0.85 |
| splab130__gdi_f2 | n1 | tt | 0.000 | 1.102 | 1.102 | 0.85 |
| splab130__gdi_f2 | n1 | ss | 0.000 | 0.912 | 0.912 | 0.85 |

## Cells

- **splab130__mux2_1** (nfet 0.42/0.15, pfet 0.42/0.15, nfet_out 0.69/0.15, pfet_out 0.96/0.15): 2:1 mux X = S ? A1 : A0: two transmission gates (steered by S and the inverted select sb) onto node mx, restored by two inverters (mx -> mb -> X) so X is buffered and non-inverting; 10 transistors. Nearest kit cell sky130_fd_sc_hd__mux2_1.
- **splab130__mux2i_1** (nfet 0.42/0.15, pfet 0.42/0.15, nfet_out 0.65/0.15, pfet_out 1.0/0.15): inverting 2:1 mux Y = !(S ? A1 : A0): two transmission gates (steered by S and the inverted select sb) onto node mx, restored and driven by one output inverter; 8 transistors. Nearest kit cell sky130_fd_sc_hd__mux2i_1.
- **splab130__gdi_f1** (nfet 0.69/0.15, pfet 0.42/0.15, nfet_out 0.65/0.15, pfet_out 1.0/0.15): Y = A & !B, realised as !(!A | B) with the input/output inversion needed: GDI cell proper with G = A, P = VPWR, N = B (the F2 core) gives n1 = !A | B = !Y, whose only reduced level is the 1 for A = 1, B = 1 passed by the nfet a threshold short (F1's own node G = B, P = A, N = VGND passes its 0 through the hvt pfet, which stops near 0.9 V after A falls and a restoring inverter misreads); one restoring inverter n1 -> Y gives full swing and the inversion; 4 transistors. Nearest kit cell sky130_fd_sc_hd__and2b_1.
- **splab130__gdi_f2** (nfet 0.69/0.15, pfet 0.42/0.15, nfet_out 0.65/0.15, pfet_out 1.0/0.15): Y = !A | B: GDI F2 cell proper (G = A, P = VPWR, N = B) gives n1 = !G | N = !A | B at reduced swing; restoring inverter n1 -> n2; output inversion: F2 is an OR and its complement an AND, so input inversion cannot fix the restoring inverter's polarity, a second inverter n2 -> Y does; 6 transistors. Nearest kit cell sky130_fd_sc_hd__or2b_1.

## Notes

- GDI F1 and F2 have no exact kit neighbour: the kit builds no cell around a GDI node. F1 (Y = A & !B) is the function of and2b (X = !A_N & B with A_N = B, B = A) and F2 (Y = !A | B) that of or2b (X = A | !B_N with A = B, B_N = A); both kit cells are static CMOS with an input inverter and an output stage (8 transistors, 6 sites); F2 is a GDI pair plus two inverters (6 transistors, 6 sites), F1 the same GDI node (G = A, P = VPWR, N = B) plus one inverter (4 transistors, 5 sites): Y = A & !B = !(!A | B).
- Why F1 is not built on F1's own node (G = B, P = A, N = VGND): its 0 is passed by the hvt pfet, which stops near 0.9 V when A falls with B = 0, above the restoring inverter's switching point (low with the hvt pfet); the truth-table check, which drives every ordered pair of vectors, read Y = 1 there. An nfet-passed 1 (about VDD - Vt) is read correctly.
- Bodies: every nfet on VNB and every pfet on VPB (not the GDI paper's body-to-source tie): a standard-cell row has one well per type, tied by the tap cells.
