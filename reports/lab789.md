# Labs 7 to 9: double-height cells (5.44 um)

Written by `python -m splab130.cells.lab23_report --labs 7 8 9` from the gdstk path's GDS; kit areas from the kit LEF and kit contact counts from the kit GDS, read when this report was written.

| cell | size (um) | area (um2) | licon | mcon | nearest kit cell | kit area (um2) | kit licon | kit mcon |
|---|---|---|---|---|---|---|---|---|
| splab130__mux4_1 | 5.52 x 5.44 | 30.03 | 49 | 45 | sky130_fd_sc_hd__mux4_1 | 26.28 | 48 | 51 |
| splab130__xor3_1 | 5.06 x 5.44 | 27.53 | 46 | 46 | sky130_fd_sc_hd__xor3_1 | 23.77 | 44 | 45 |
| splab130__fa_1 | 5.52 x 5.44 | 30.03 | 48 | 55 | sky130_fd_sc_hd__fa_1 | 20.02 | 41 | 41 |
| splab130__fa_cpl_1 | 13.34 x 5.44 | 72.57 | 76 | 113 | sky130_fd_sc_hd__fa_1 | 20.02 | 41 | 41 |

## Checks

- splab130__mux4_1: magic_drc ok, klayout_drc ok, lvs ok, sim_tt ok, sim_ss ok, yield ok, template ok, kit_xor ok
- splab130__xor3_1: magic_drc ok, klayout_drc ok, lvs ok, sim_tt ok, sim_ss ok, yield ok, template ok, kit_xor ok
- splab130__fa_1: magic_drc ok, klayout_drc ok, lvs ok, sim_tt ok, sim_ss ok, yield ok, template ok, kit_xor ok
- splab130__fa_cpl_1: magic_drc ok, klayout_drc ok, lvs ok, sim_tt ok, sim_ss ok, yield ok, template ok, kit_xor ok

## Reduced-swing nodes (R+C extraction; tt 1.8 V 25 C, ss 1.6 V 100 C)

`worst 0` / `worst 1` are the worst levels over the vectors where the node should be 0 / 1 (as the truth-table check measures them); their difference is the logic swing, which the check holds against the stated min_swing.

| cell | node | corner | worst 0 (V) | worst 1 (V) | logic swing (V) | min_swing (V) |
|---|---|---|---:|---:|---:|---:|
| splab130__mux4_1 | mx | tt | 0.000 | 1.800 | 1.800 | 1.5 |
| splab130__mux4_1 | mx | ss | 0.000 | 1.598 | 1.598 | 1.5 |
| splab130__xor3_1 | mx | tt | 0.000 | 1.797 | 1.797 | 1.5 |
| splab130__xor3_1 | mx | ss | 0.000 | 1.554 | 1.554 | 1.5 |
| splab130__fa_1 | sx | tt | 0.000 | 1.800 | 1.800 | 1.5 |
| splab130__fa_1 | sx | ss | 0.000 | 1.598 | 1.598 | 1.5 |
| splab130__fa_1 | cx | tt | 0.000 | 1.800 | 1.800 | 1.5 |
| splab130__fa_1 | cx | ss | 0.000 | 1.589 | 1.589 | 1.5 |
| splab130__fa_cpl_1 | SUMb | tt | 0.000 | 1.800 | 1.800 | 1.5 |
| splab130__fa_cpl_1 | SUMb | ss | 0.001 | 1.560 | 1.558 | 1.5 |
| splab130__fa_cpl_1 | COUTb | tt | 0.000 | 1.800 | 1.800 | 1.5 |
| splab130__fa_cpl_1 | COUTb | ss | 0.011 | 1.596 | 1.585 | 1.5 |

## Cells

- **splab130__mux4_1** (nfet 0.42/0.15, pfet 0.42/0.15, nfet_out 0.69/0.15, pfet_out 0.96/0.15): 4:1 mux X = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0), double height: two levels of transmission gates (S0 picks A0/A1 onto m0 and A2/A3 onto m1, S1 picks m0/m1 onto mx), restored by two inverters (mx -> mb -> X); 20 transistors. Nearest kit cell sky130_fd_sc_hd__mux4_1.
- **splab130__xor3_1** (nfet 0.42/0.15, pfet 0.42/0.15, nfet_out 0.69/0.15, pfet_out 0.96/0.15): 3-input XOR X = A ^ B ^ C, double height: transmission gates steered by A pass B or Bb onto m0 = A ^ B, an inverter makes m1 = !m0, transmission gates steered by C pass m1 or m0 onto mx = !(A ^ B ^ C), restored by the output inverter; 18 transistors. Nearest kit cell sky130_fd_sc_hd__xor3_1.
- **splab130__fa_1** (nfet 0.42/0.15, pfet 0.42/0.15): Full adder COUT = A & B | CIN & (A ^ B), SUM = A ^ B ^ CIN, double height, transmission-gate form (lab 9's graded CPL adder is splab130__fa_cpl_1, 29 sites; this form keeps every node full swing in 12): an inverter makes Ab; a six-transistor XOR makes m = A ^ B (a transmission gate passes B while A = 0, a B-gated pair from A and Ab drives !B while A = 1); inverters make mb = !m and cinb = !CIN; transmission gates steered by m pass CIN or cinb onto sx = !SUM and cinb or Ab onto cx = !COUT (COUT = m ? CIN : A); output inverters restore SUM and COUT; 22 transistors, 12 sites (5.52 x 5.44 um, 1.5 x the area of the kit single-height fa_1, 7.36 x 2.72 um). Nearest kit cell sky130_fd_sc_hd__fa_1.
- **splab130__fa_cpl_1** (nfet 0.45/0.15, pfet 0.42/0.15): Full adder COUT = A & B | CIN & (A ^ B), SUM = A ^ B ^ CIN, double height, complementary pass-transistor logic (CPL): inverters make Ab, Bb and Cb; nMOS pass networks on the complementary inputs make m = A ^ B and mb, sp = SUM and SUMb, cp = COUT and COUTb; a cross-coupled pMOS pair on each pair pulls the nfet-passed 1 to VPWR; output inverters SUM = !SUMb, COUT = !COUTb; 32 transistors (A's inverter in three fingers), its own tap column, 29 sites (13.34 x 5.44 um). Nearest kit cell sky130_fd_sc_hd__fa_1.

## Notes

- Double height (5.44 um): two rows, the top one mirrored, VPWR shared in the middle and VGND on both outer edges. The kit's mux4_1 is single height (2.72 um); areas are compared as they are. Signals change rows through li1 where the middle li1 rail is left open (and the S0 gate poly under it); met1 never crosses the VPWR rail.
