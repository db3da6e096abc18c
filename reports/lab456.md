# Labs 4 to 6: GDI AND2 / OR2, GDI MUX2, pass-transistor XOR2 / XNOR2

Written by `python -m splab130.cells.lab23_report --labs 4 5 6` from the gdstk path's GDS; kit areas from the kit LEF and kit contact counts from the kit GDS, read when this report was written.

| cell | size (um) | area (um2) | licon | mcon | nearest kit cell | kit area (um2) | kit licon | kit mcon |
|---|---|---|---|---|---|---|---|---|
| splab130__gdi_and2_1 | 2.76 x 2.72 | 7.51 | 20 | 18 | sky130_fd_sc_hd__and2_1 | 6.26 | 12 | 10 |
| splab130__gdi_or2_1 | 3.68 x 2.72 | 10.01 | 26 | 16 | sky130_fd_sc_hd__or2_1 | 6.26 | 13 | 10 |
| splab130__gdi_mux2_1 | 6.44 x 2.72 | 17.52 | 36 | 38 | sky130_fd_sc_hd__mux2_1 | 11.26 | 23 | 18 |
| splab130__xnor2_1 | 3.22 x 2.72 | 8.76 | 16 | 22 | sky130_fd_sc_hd__xnor2_1 | 8.76 | 21 | 14 |
| splab130__xor2_1 | 3.22 x 2.72 | 8.76 | 16 | 22 | sky130_fd_sc_hd__xor2_1 | 8.76 | 23 | 14 |

## Checks

- splab130__gdi_and2_1: magic_drc ok, klayout_drc ok, lvs ok, sim_tt ok, sim_ss ok, sim_ff ok, yield ok, template ok, kit_xor ok
- splab130__gdi_or2_1: magic_drc ok, klayout_drc ok, lvs ok, sim_tt ok, sim_ss ok, sim_ff ok, yield ok, template ok, kit_xor ok
- splab130__gdi_mux2_1: magic_drc ok, klayout_drc ok, lvs ok, sim_tt ok, sim_ss ok, sim_ff ok, yield ok, template ok, kit_xor ok
- splab130__xnor2_1: magic_drc ok, klayout_drc ok, lvs ok, sim_tt ok, sim_ss ok, sim_ff ok, yield ok, template ok, kit_xor ok
- splab130__xor2_1: magic_drc ok, klayout_drc ok, lvs ok, sim_tt ok, sim_ss ok, sim_ff ok, yield ok, template ok, kit_xor ok

## Reduced-swing nodes (R+C extraction; tt 1.8 V 25 C; ss 1.6 V 100 C; ff 1.95 V -40 C)

`worst 0` / `worst 1` are the worst levels over the vectors where the node should be 0 / 1 (as the truth-table check measures them); their difference is the logic swing, which the check holds against the stated min_swing.

| cell | node | corner | worst 0 (V) | worst 1 (V) | logic swing (V) | min_swing (V) |
|---|---|---|---:|---:|---:|---:|
| splab130__gdi_and2_1 | n1 | tt | 0.000 | 1.800 | 1.800 | 1.5 |
| splab130__gdi_and2_1 | n1 | ss | 0.000 | 1.600 | 1.600 | 1.5 |
| splab130__gdi_and2_1 | n1 | ff | 0.000 | 1.950 | 1.950 | 1.5 |
| splab130__gdi_or2_1 | n1 | tt | 0.000 | 1.100 | 1.100 | 0.9 |
| splab130__gdi_or2_1 | n1 | ss | 0.000 | 0.912 | 0.912 | 0.9 |
| splab130__gdi_or2_1 | n1 | ff | 0.000 | 1.246 | 1.246 | 0.9 |
| splab130__gdi_mux2_1 | n1 | tt | 0.000 | 1.800 | 1.800 | 1.3 |
| splab130__gdi_mux2_1 | n1 | ss | 0.099 | 1.600 | 1.500 | 1.3 |
| splab130__gdi_mux2_1 | n1 | ff | 0.000 | 1.950 | 1.950 | 1.3 |
| splab130__gdi_mux2_1 | n1b | tt | 0.000 | 1.799 | 1.799 | 1.3 |
| splab130__gdi_mux2_1 | n1b | ss | 0.000 | 1.439 | 1.439 | 1.3 |
| splab130__gdi_mux2_1 | n1b | ff | 0.000 | 1.950 | 1.950 | 1.3 |
| splab130__xnor2_1 | m | tt | 0.000 | 1.800 | 1.800 | 1.5 |
| splab130__xnor2_1 | m | ss | 0.000 | 1.600 | 1.600 | 1.5 |
| splab130__xnor2_1 | m | ff | 0.000 | 1.950 | 1.950 | 1.5 |
| splab130__xor2_1 | m | tt | 0.000 | 1.800 | 1.800 | 1.5 |
| splab130__xor2_1 | m | ss | 0.000 | 1.600 | 1.600 | 1.5 |
| splab130__xor2_1 | m | ff | 0.000 | 1.950 | 1.950 | 1.5 |

## Cells

- **splab130__gdi_and2_1** (nfet 0.63/0.15, pfet 0.42/0.15, nfet_inv 0.65/0.15, pfet_inv 0.9/0.15): X = A & B: input inverter bb = !B; GDI cell proper (G = A, P = VPWR, N = bb) gives n1 = A ? !B : 1 = !(A & B), its 1 for A = 1, B = 0 passed by the nfet a threshold short and brought to the rail by a restoring pfet (gate B, VPWR to n1), so n1 is at a rail in every state (its 1 for A = 0 comes through the GDI pfet); output inverter n1 -> X; 7 transistors, 6 sites. Nearest kit cell sky130_fd_sc_hd__and2_1.
- **splab130__gdi_or2_1** (nfet 0.63/0.15, pfet 0.42/0.15, nfet_in 0.63/0.15, pfet_in 0.9/0.15, nfet_out 0.65/0.15, pfet_out 0.7/0.15): X = A | B: input inverter ab = !A; GDI cell proper (G = ab, P = VPWR, N = B) gives n1 = ab ? B : 1 = A | B, its 1 for A = 0, B = 1 passed by the nfet a threshold short (its 1 for A = 1 comes through the pfet from VPWR, full; the pfet never passes a 0, which the hvt pfet would leave near 0.9 V at ss); restoring inverter n1 -> n2 and output inverter n2 -> X (gdi_f2's core behind an input inverter); 8 transistors, 8 sites. Nearest kit cell sky130_fd_sc_hd__or2_1.
- **splab130__gdi_mux2_1** (nfet 0.42/0.15, pfet 0.8/0.15, nfet_latch 0.42/0.5, pfet_latch 0.8/0.5, nfet_in 0.42/0.15, pfet_in 0.42/0.15, nfet_out 0.42/0.15, pfet_out 0.8/0.15): 2:1 mux X = S ? A1 : A0 on GDI cells restored by a dual-rail latch: the GDI cell proper (G = S, P = A0, N = A1) gives n1 = S ? A1 : A0 and a second one on the inverted data (P = a0b, N = a1b, two input inverters) gives n1b = !n1; for S = 0 both pass through their pfets (a strong 1 opposite a weak 0), for S = 1 through their nfets (a strong 0 opposite a weak 1), so a cross-coupled inverter pair on n1 / n1b restores the weak node from the strong one (long latch, wide GDI pfets, so the GDI pairs can flip it); output inverter n1b -> X; 14 transistors, 14 sites. Nearest kit cell sky130_fd_sc_hd__mux2_1.
- **splab130__xnor2_1** (nfet 0.42/0.15, pfet 0.42/0.15): 2-input XNOR Y = !(A ^ B), pass-transistor: an inverter makes Ab; a transmission gate steered by A passes B onto m while A = 0, and an inverter of B with supplies A (pfet) and Ab (nfet) drives m = !B while A = 1, so m = A ^ B at full swing; the output inverter restores m onto Y; 8 transistors, 7 sites (xor2_1's drawing mirrored top to bottom, device kinds swapped). Nearest kit cell sky130_fd_sc_hd__xnor2_1.
- **splab130__xor2_1** (nfet 0.42/0.15, pfet 0.42/0.15): 2-input XOR X = A ^ B, pass-transistor: an inverter makes Ab; a transmission gate steered by A passes B onto m while A = 1, and an inverter of B with supplies Ab (pfet) and A (nfet) drives m = !B while A = 0, so m = !(A ^ B) at full swing; the output inverter restores m onto X; 8 transistors, 7 sites. Nearest kit cell sky130_fd_sc_hd__xor2_1.

## Notes

- GDI AND2 against the kit's and2_1: the same six transistors and the same five sites, but a GDI pair (G = A, P = VPWR, N = bb) and an input inverter in place of the kit's static NAND2; n1's 1 for A = 1, B = 0 is passed by the nfet and stops a threshold short, the output inverter restores it. The bench drives every ordered pair of input vectors, so the worst 1 is that nfet-passed level after n1 was 0 (A = 1, B = 1 before); with a 0.42 um GDI nfet it reached 0.81 V at ss and X was misread, so the GDI nfet is 0.69 um (full band height).
- Layout: inverters (input and output, sharing the rail column) on the left, GDI pair on the right; gA runs straight from the GDI nfet into A's contact, n1's contact sits in the gap a poly space left of it and the X bar steps left round its li1; bb reaches the GDI nfet's source in met1 (a bar a met1 space above VGND and an upright over the input inverter's drain column), since li1 has no way past B's contact and the X and n1 bars. Pins A, B, X keep room for a router's mcon clear of that met1.
- GDI OR2: a pfet that is on must pass a 1, so the GDI gate is !A (an input inverter) and n1 = A | B, an OR that needs the restoring and the output inverter after it: 8 transistors. The GDI nfet (B and n1 on its sides, shared with no other device) needs a strip of its own and the three inverter nfets two more, so the nfet row holds three strips: 8 sites (max_sites in its data), against the kit or2_1's 6 transistors in 5 sites.
- The plain GDI MUX2 (G = S, P = A0, N = A1, two inverters) cannot be restored by an inverter: with every ordered pair of vectors its pfet-passed 0 stops at 0.76-0.85 V and its nfet-passed 1 at 0.85-0.93 V at ss (schematic, 2 ns vectors), so no switching point reads both; a keeper on n1 alone cannot help, since the pass pfet cannot take n1 below that point.
- gdi_mux2_1 restores both: a second GDI pair on the inverted data (P = a0b, N = a1b) gives n1b = !n1; both pairs pass through the same device kind for a given S, so one node always holds a full level (a strong 1 for S = 0, a strong 0 for S = 1), and a cross-coupled inverter pair on n1 / n1b restores the other from it. What it costs: two input inverters and the latch, 14 transistors against the kit mux2_1's 12, in 14 sites against 9; the latch must be long (L = 0.5 um: 0.35 um failed the all-pairs bench at tt, 0.4 um passed) and the GDI pfets wide (0.80 um) so the pass devices can flip it, which makes the cell slow.
- Tried first and dropped (schematic, all ordered pairs of 2 ns vectors): a differential cascode stage (nfets gated by n1 / n1b under cross-coupled pfets) failed at both corners, its nfet gated by the weak 1 too weak against the pfet; a reader inverter whose switching point S steers (a series pull-down enabled by S, a series pull-up by !S) failed, the pfet-passed 0 being near 0.9 V at tt as well.
- XOR2 / XNOR2 in 8 transistors and the kit's 7 sites: Ab = !A; a transmission gate steered by A passes B onto m while A = 1; an inverter of B whose supplies are Ab (pfet source) and A (nfet source) drives m = !B while A = 0 and only pulls the same way as the gate while A = 1; the output inverter restores m. XNOR2 swaps A and Ab on the four middle devices and is drawn as XOR2 mirrored with nfet and pfet rows exchanged.
