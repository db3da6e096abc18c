# Figures not yet met

Written by `python -m splab130 unmet` from the measured figures (reports/datasheet.md, reports/block.json, reports/ci.json, labs/) against `src/splab130/unmet/targets.toml`, and what `src/splab130/unmet/planned.toml` names that is not built yet; do not edit by hand. CI prints it at the end of every run; `make release` refuses while it has a row.

178 rows.

| what | figure | target | measured |
|---|---|---|---|
| splab130__buf_2 | energy tt / sky130_fd_sc_hd__buf_2 through our flow | <= 1x | 1.05x (23.1 / 21.9) |
| splab130__buf_2 | energy ss / sky130_fd_sc_hd__buf_2 through our flow | <= 1x | 1.06x (18.6 / 17.6) |
| splab130__buf_2 | energy ff / sky130_fd_sc_hd__buf_2 through our flow | <= 1x | 1.06x (26.8 / 25.4) |
| splab130__mux2i_1 | delay ss / sky130_fd_sc_hd__mux2i_1 through our flow | <= 1x | 1.04x (345 / 333) |
| splab130__mux2i_1 | delay ff / sky130_fd_sc_hd__mux2i_1 through our flow | <= 1x | kit cell not measured |
| splab130__mux2i_1 | energy ff / sky130_fd_sc_hd__mux2i_1 through our flow | <= 1x | kit cell not measured |
| splab130__gdi_f1 | delay tt / sky130_fd_sc_hd__and2b_1 through our flow | <= 1x | 1.05x (253 / 242) |
| splab130__gdi_f1 | delay ss / sky130_fd_sc_hd__and2b_1 through our flow | <= 1x | 2.14x (793 / 370) |
| splab130__gdi_f2 | delay tt / sky130_fd_sc_hd__or2b_1 through our flow | <= 1x | 1.09x (294 / 270) |
| splab130__gdi_f2 | delay ss / sky130_fd_sc_hd__or2b_1 through our flow | <= 1x | 1.83x (823 / 450) |
| splab130__gdi_f2 | delay ff / sky130_fd_sc_hd__or2b_1 through our flow | <= 1x | 1.03x (196 / 191) |
| splab130__gdi_f2 | energy tt / sky130_fd_sc_hd__or2b_1 through our flow | <= 1x | 1.13x (21.9 / 19.3) |
| splab130__gdi_f2 | energy ss / sky130_fd_sc_hd__or2b_1 through our flow | <= 1x | 1.15x (17.7 / 15.4) |
| splab130__gdi_f2 | energy ff / sky130_fd_sc_hd__or2b_1 through our flow | <= 1x | 1.13x (25.2 / 22.3) |
| splab130__gdi_and2_1 | area / sky130_fd_sc_hd__and2_1 | <= 1x | 1.20x (7.51 / 6.26) |
| splab130__gdi_and2_1 | delay tt / sky130_fd_sc_hd__and2_1 through our flow | <= 1x | 1.03x (200 / 194) |
| splab130__gdi_and2_1 | delay ss / sky130_fd_sc_hd__and2_1 through our flow | <= 1x | 1.05x (303 / 289) |
| splab130__gdi_and2_1 | delay ff / sky130_fd_sc_hd__and2_1 through our flow | <= 1x | 1.03x (151 / 147) |
| splab130__gdi_and2_1 | energy tt / sky130_fd_sc_hd__and2_1 through our flow | <= 1x | 1.17x (21.1 / 18) |
| splab130__gdi_and2_1 | energy ss / sky130_fd_sc_hd__and2_1 through our flow | <= 1x | 1.18x (17 / 14.4) |
| splab130__gdi_and2_1 | energy ff / sky130_fd_sc_hd__and2_1 through our flow | <= 1x | 1.17x (24.3 / 20.8) |
| splab130__gdi_or2_1 | area / sky130_fd_sc_hd__or2_1 | <= 1x | 1.60x (10.01 / 6.26) |
| splab130__gdi_or2_1 | delay tt / sky130_fd_sc_hd__or2_1 through our flow | <= 1x | 1.03x (280 / 273) |
| splab130__gdi_or2_1 | delay ss / sky130_fd_sc_hd__or2_1 through our flow | <= 1x | 1.71x (759 / 443) |
| splab130__gdi_or2_1 | energy tt / sky130_fd_sc_hd__or2_1 through our flow | <= 1x | 1.28x (23 / 17.9) |
| splab130__gdi_or2_1 | energy ss / sky130_fd_sc_hd__or2_1 through our flow | <= 1x | 1.29x (18.6 / 14.4) |
| splab130__gdi_or2_1 | energy ff / sky130_fd_sc_hd__or2_1 through our flow | <= 1x | 1.27x (26.5 / 20.8) |
| splab130__gdi_mux2_1 | area / sky130_fd_sc_hd__mux2_1 | <= 1x | 1.56x (17.52 / 11.26) |
| splab130__gdi_mux2_1 | delay tt / sky130_fd_sc_hd__mux2_1 through our flow | <= 1x | 2.99x (1087 / 364) |
| splab130__gdi_mux2_1 | delay ss / sky130_fd_sc_hd__mux2_1 through our flow | <= 1x | 2.55x (1566 / 614) |
| splab130__gdi_mux2_1 | delay ff / sky130_fd_sc_hd__mux2_1 through our flow | <= 1x | 3.74x (913 / 244) |
| splab130__gdi_mux2_1 | energy tt / sky130_fd_sc_hd__mux2_1 through our flow | <= 1x | 2.31x (48 / 20.8) |
| splab130__gdi_mux2_1 | energy ss / sky130_fd_sc_hd__mux2_1 through our flow | <= 1x | 2.20x (36.6 / 16.6) |
| splab130__gdi_mux2_1 | energy ff / sky130_fd_sc_hd__mux2_1 through our flow | <= 1x | 2.54x (61.1 / 24.1) |
| splab130__xnor2_1 | delay tt / sky130_fd_sc_hd__xnor2_1 through our flow | <= 1x | 1.32x (277 / 210) |
| splab130__xnor2_1 | delay ss / sky130_fd_sc_hd__xnor2_1 through our flow | <= 1x | 1.52x (439 / 289) |
| splab130__xnor2_1 | delay ff / sky130_fd_sc_hd__xnor2_1 through our flow | <= 1x | kit cell not measured |
| splab130__xnor2_1 | energy ff / sky130_fd_sc_hd__xnor2_1 through our flow | <= 1x | kit cell not measured |
| splab130__xor2_1 | delay tt / sky130_fd_sc_hd__xor2_1 through our flow | <= 1x | 1.81x (408 / 226) |
| splab130__xor2_1 | delay ss / sky130_fd_sc_hd__xor2_1 through our flow | <= 1x | 2.19x (682 / 311) |
| splab130__xor2_1 | delay ff / sky130_fd_sc_hd__xor2_1 through our flow | <= 1x | 1.53x (287 / 187) |
| splab130__mux4_1 | area / sky130_fd_sc_hd__mux4_1 | <= 1x | 1.14x (30.03 / 26.28) |
| splab130__xor3_1 | area / sky130_fd_sc_hd__xor3_1 | <= 1x | 1.16x (27.53 / 23.77) |
| splab130__fa_1 | area / sky130_fd_sc_hd__fa_1 | <= 1x | 1.50x (30.03 / 20.02) |
| splab130__fa_1 | energy tt / sky130_fd_sc_hd__fa_1 through our flow | <= 1x | 1.10x (23.3 / 21.1) |
| splab130__fa_1 | energy ss / sky130_fd_sc_hd__fa_1 through our flow | <= 1x | 1.11x (18.4 / 16.6) |
| splab130__fa_1 | energy ff / sky130_fd_sc_hd__fa_1 through our flow | <= 1x | 1.11x (27.2 / 24.6) |
| splab130__fa_cpl_1 | area / sky130_fd_sc_hd__fa_1 | <= 1x | 3.62x (72.57 / 20.02) |
| splab130__fa_cpl_1 | delay tt / sky130_fd_sc_hd__fa_1 through our flow | <= 1x | 1.46x (876 / 602) |
| splab130__fa_cpl_1 | delay ss / sky130_fd_sc_hd__fa_1 through our flow | <= 1x | 1.54x (1545 / 1005) |
| splab130__fa_cpl_1 | delay ff / sky130_fd_sc_hd__fa_1 through our flow | <= 1x | 1.36x (582 / 428) |
| splab130__fa_cpl_1 | energy tt / sky130_fd_sc_hd__fa_1 through our flow | <= 1x | 2.75x (58.1 / 21.1) |
| splab130__fa_cpl_1 | energy ss / sky130_fd_sc_hd__fa_1 through our flow | <= 1x | 2.78x (46.2 / 16.6) |
| splab130__fa_cpl_1 | energy ff / sky130_fd_sc_hd__fa_1 through our flow | <= 1x | 2.78x (68.3 / 24.6) |
| splab130__dfrtp_1 | area / sky130_fd_sc_hd__dfrtp_1 | <= 1x | 1.50x (37.54 / 25.02) |
| splab130__dfxtp_1 | area / sky130_fd_sc_hd__dfxtp_1 | <= 1x | 1.31x (26.28 / 20.02) |
| splab130__dfxtp_1 | clock-to-Q ss / sky130_fd_sc_hd__dfxtp_1 through our flow | <= 1x | 1.04x (532 / 512) |
| splab130__dfxtp_1 | data window tt / sky130_fd_sc_hd__dfxtp_1 through our flow | <= 1x | 1.32x (107 / 81) |
| splab130__dfxtp_1 | data window ss / sky130_fd_sc_hd__dfxtp_1 through our flow | <= 1x | 1.25x (204 / 163) |
| splab130__dfxtp_1 | data window ff / sky130_fd_sc_hd__dfxtp_1 through our flow | <= 1x | 1.33x (61 / 46) |
| splab130__dlxtp_1 | data window tt / sky130_fd_sc_hd__dlxtp_1 through our flow | <= 1x | 2.40x (36 / 15) |
| splab130__dlxtp_1 | data window ss / sky130_fd_sc_hd__dlxtp_1 through our flow | <= 1x | 1.40x (59 / 42) |
| splab130__dlxtp_1 | data window ff / sky130_fd_sc_hd__dlxtp_1 through our flow | <= 1x | 3.25x (26 / 8) |
| splab130__edfxtp_1 | area / sky130_fd_sc_hd__edfxtp_1 | <= 1x | 1.50x (45.04 / 30.03) |
| splab130__edfxtp_1 | clock-to-Q ff / sky130_fd_sc_hd__edfxtp_1 through our flow | <= 1x | 1.02x (263 / 258) |
| splab130__edfxtp_1 | data window tt / sky130_fd_sc_hd__edfxtp_1 through our flow | <= 1x | 1.40x (139 / 99) |
| splab130__edfxtp_1 | data window ss / sky130_fd_sc_hd__edfxtp_1 through our flow | <= 1x | 1.73x (276 / 160) |
| splab130__edfxtp_1 | data window ff / sky130_fd_sc_hd__edfxtp_1 through our flow | <= 1x | 1.45x (80 / 55) |
| splab130__a21oi_1 | energy tt / sky130_fd_sc_hd__a21oi_1 through our flow | <= 1x | 1.02x (15 / 14.7) |
| splab130__a21oi_1 | energy ss / sky130_fd_sc_hd__a21oi_1 through our flow | <= 1x | 1.02x (12 / 11.8) |
| splab130__a21oi_1 | energy ff / sky130_fd_sc_hd__a21oi_1 through our flow | <= 1x | 1.02x (17.3 / 16.9) |
| splab130__buf_1 | area / sky130_fd_sc_hd__buf_1 | <= 1x | 1.33x (5 / 3.75) |
| splab130__buf_1 | energy tt / sky130_fd_sc_hd__buf_1 through our flow | <= 1x | 1.12x (18.1 / 16.2) |
| splab130__buf_1 | energy ss / sky130_fd_sc_hd__buf_1 through our flow | <= 1x | 1.13x (14.7 / 13) |
| splab130__buf_1 | energy ff / sky130_fd_sc_hd__buf_1 through our flow | <= 1x | 1.12x (20.9 / 18.7) |
| splab130__buf_4 | delay tt / sky130_fd_sc_hd__buf_4 through our flow | <= 1x | 1.02x (173 / 170) |
| splab130__buf_4 | delay ss / sky130_fd_sc_hd__buf_4 through our flow | <= 1x | 1.02x (233 / 229) |
| splab130__buf_4 | delay ff / sky130_fd_sc_hd__buf_4 through our flow | <= 1x | 1.01x (145 / 143) |
| splab130__buf_4 | energy tt / sky130_fd_sc_hd__buf_4 through our flow | <= 1x | 1.03x (34.9 / 33.9) |
| splab130__buf_4 | energy ss / sky130_fd_sc_hd__buf_4 through our flow | <= 1x | 1.03x (27.9 / 27.1) |
| splab130__buf_4 | energy ff / sky130_fd_sc_hd__buf_4 through our flow | <= 1x | 1.03x (40.6 / 39.5) |
| splab130__buf_8 | delay tt / sky130_fd_sc_hd__buf_8 through our flow | <= 1x | 1.19x (167 / 140) |
| splab130__buf_8 | delay ss / sky130_fd_sc_hd__buf_8 through our flow | <= 1x | 1.21x (223 / 185) |
| splab130__buf_8 | delay ff / sky130_fd_sc_hd__buf_8 through our flow | <= 1x | 1.21x (141 / 117) |
| splab130__clkbuf_4 | area / sky130_fd_sc_hd__clkbuf_4 | <= 1x | 1.17x (8.76 / 7.51) |
| splab130__clkbuf_4 | energy tt / sky130_fd_sc_hd__clkbuf_4 through our flow | <= 1x | 1.09x (33.6 / 30.7) |
| splab130__clkbuf_4 | energy ss / sky130_fd_sc_hd__clkbuf_4 through our flow | <= 1x | 1.10x (27.1 / 24.6) |
| splab130__clkbuf_4 | energy ff / sky130_fd_sc_hd__clkbuf_4 through our flow | <= 1x | 1.09x (38.9 / 35.7) |
| splab130__nor2_1 | delay tt / sky130_fd_sc_hd__nor2_1 through our flow | <= 1x | 1.01x (181 / 179) |
| splab130__nor2_1 | delay ss / sky130_fd_sc_hd__nor2_1 through our flow | <= 1x | 1.01x (248 / 246) |
| splab130__nor2_1 | delay ff / sky130_fd_sc_hd__nor2_1 through our flow | <= 1x | 1.01x (152 / 150) |
| splab130__nor2_1 | energy tt / sky130_fd_sc_hd__nor2_1 through our flow | <= 1x | 1.02x (13.4 / 13.2) |
| splab130__nor2_1 | energy ss / sky130_fd_sc_hd__nor2_1 through our flow | <= 1x | 1.01x (10.8 / 10.7) |
| splab130__nor2_1 | energy ff / sky130_fd_sc_hd__nor2_1 through our flow | <= 1x | 1.01x (15.4 / 15.3) |
| splab130__o21ai_1 | delay tt / sky130_fd_sc_hd__o21ai_1 through our flow | <= 1x | 1.04x (217 / 209) |
| splab130__o21ai_1 | delay ss / sky130_fd_sc_hd__o21ai_1 through our flow | <= 1x | 1.04x (300 / 288) |
| splab130__o21ai_1 | delay ff / sky130_fd_sc_hd__o21ai_1 through our flow | <= 1x | kit cell not measured |
| splab130__o21ai_1 | energy tt / sky130_fd_sc_hd__o21ai_1 through our flow | <= 1x | 1.02x (14.7 / 14.4) |
| splab130__o21ai_1 | energy ss / sky130_fd_sc_hd__o21ai_1 through our flow | <= 1x | 1.02x (11.8 / 11.6) |
| splab130__o21ai_1 | energy ff / sky130_fd_sc_hd__o21ai_1 through our flow | <= 1x | kit cell not measured |
| block gcd | fmax tt / kit | >= 0.8x | 0.76x (186 / 247 MHz) |
| block gcd | fmax ff / kit | >= 0.8x | 0.64x (243 / 379 MHz) |
| block gcd splab130 | max slew violations ss/max | 0 (pnr/signoff.toml [limits]) | 51 |
| block gcd sky130_fd_sc_hd | max slew violations ss/max | 0 (pnr/signoff.toml [limits]) | 2 |
| CI | wall time of a fresh clone | <= 45 min on 2 cores | 59.0 min, 0 failed (a741c78) |
| splab130__nand2_2 | cell: the synthesis set, part 1: NAND, NOR, AND and OR in the drives a synthesizer reaches for | built | not built |
| splab130__nand2_4 | cell: the synthesis set, part 1: NAND, NOR, AND and OR in the drives a synthesizer reaches for | built | not built |
| splab130__nand3_1 | cell: the synthesis set, part 1: NAND, NOR, AND and OR in the drives a synthesizer reaches for | built | not built |
| splab130__nand3_2 | cell: the synthesis set, part 1: NAND, NOR, AND and OR in the drives a synthesizer reaches for | built | not built |
| splab130__nand4_1 | cell: the synthesis set, part 1: NAND, NOR, AND and OR in the drives a synthesizer reaches for | built | not built |
| splab130__nor2_2 | cell: the synthesis set, part 1: NAND, NOR, AND and OR in the drives a synthesizer reaches for | built | not built |
| splab130__nor2_4 | cell: the synthesis set, part 1: NAND, NOR, AND and OR in the drives a synthesizer reaches for | built | not built |
| splab130__nor3_1 | cell: the synthesis set, part 1: NAND, NOR, AND and OR in the drives a synthesizer reaches for | built | not built |
| splab130__nor3_2 | cell: the synthesis set, part 1: NAND, NOR, AND and OR in the drives a synthesizer reaches for | built | not built |
| splab130__nor4_1 | cell: the synthesis set, part 1: NAND, NOR, AND and OR in the drives a synthesizer reaches for | built | not built |
| splab130__and2_1 | cell: the synthesis set, part 1: NAND, NOR, AND and OR in the drives a synthesizer reaches for | built | not built |
| splab130__and2_2 | cell: the synthesis set, part 1: NAND, NOR, AND and OR in the drives a synthesizer reaches for | built | not built |
| splab130__and2_4 | cell: the synthesis set, part 1: NAND, NOR, AND and OR in the drives a synthesizer reaches for | built | not built |
| splab130__and3_1 | cell: the synthesis set, part 1: NAND, NOR, AND and OR in the drives a synthesizer reaches for | built | not built |
| splab130__and4_1 | cell: the synthesis set, part 1: NAND, NOR, AND and OR in the drives a synthesizer reaches for | built | not built |
| splab130__or2_1 | cell: the synthesis set, part 1: NAND, NOR, AND and OR in the drives a synthesizer reaches for | built | not built |
| splab130__or2_2 | cell: the synthesis set, part 1: NAND, NOR, AND and OR in the drives a synthesizer reaches for | built | not built |
| splab130__or2_4 | cell: the synthesis set, part 1: NAND, NOR, AND and OR in the drives a synthesizer reaches for | built | not built |
| splab130__or3_1 | cell: the synthesis set, part 1: NAND, NOR, AND and OR in the drives a synthesizer reaches for | built | not built |
| splab130__or4_1 | cell: the synthesis set, part 1: NAND, NOR, AND and OR in the drives a synthesizer reaches for | built | not built |
| splab130__dfxtp_2 | cell: the flip-flop family: drives, set, set and reset, scan, both outputs | built | not built |
| splab130__dfxtp_4 | cell: the flip-flop family: drives, set, set and reset, scan, both outputs | built | not built |
| splab130__dfrtp_2 | cell: the flip-flop family: drives, set, set and reset, scan, both outputs | built | not built |
| splab130__dfstp_1 | cell: the flip-flop family: drives, set, set and reset, scan, both outputs | built | not built |
| splab130__dfbbp_1 | cell: the flip-flop family: drives, set, set and reset, scan, both outputs | built | not built |
| splab130__sdfxtp_1 | cell: the flip-flop family: drives, set, set and reset, scan, both outputs | built | not built |
| splab130__dfxbp_1 | cell: the flip-flop family: drives, set, set and reset, scan, both outputs | built | not built |
| splab130__a21o_1 | cell: the synthesis set, part 2: complex gates, and muxes and XORs of drive 2 | built | not built |
| splab130__a21oi_2 | cell: the synthesis set, part 2: complex gates, and muxes and XORs of drive 2 | built | not built |
| splab130__a22o_1 | cell: the synthesis set, part 2: complex gates, and muxes and XORs of drive 2 | built | not built |
| splab130__a22oi_1 | cell: the synthesis set, part 2: complex gates, and muxes and XORs of drive 2 | built | not built |
| splab130__a22oi_2 | cell: the synthesis set, part 2: complex gates, and muxes and XORs of drive 2 | built | not built |
| splab130__a211oi_1 | cell: the synthesis set, part 2: complex gates, and muxes and XORs of drive 2 | built | not built |
| splab130__a31oi_1 | cell: the synthesis set, part 2: complex gates, and muxes and XORs of drive 2 | built | not built |
| splab130__a32oi_1 | cell: the synthesis set, part 2: complex gates, and muxes and XORs of drive 2 | built | not built |
| splab130__o21a_1 | cell: the synthesis set, part 2: complex gates, and muxes and XORs of drive 2 | built | not built |
| splab130__o21ai_2 | cell: the synthesis set, part 2: complex gates, and muxes and XORs of drive 2 | built | not built |
| splab130__o22a_1 | cell: the synthesis set, part 2: complex gates, and muxes and XORs of drive 2 | built | not built |
| splab130__o22ai_1 | cell: the synthesis set, part 2: complex gates, and muxes and XORs of drive 2 | built | not built |
| splab130__o211ai_1 | cell: the synthesis set, part 2: complex gates, and muxes and XORs of drive 2 | built | not built |
| splab130__o31ai_1 | cell: the synthesis set, part 2: complex gates, and muxes and XORs of drive 2 | built | not built |
| splab130__a221oi_1 | cell: the synthesis set, part 2: complex gates, and muxes and XORs of drive 2 | built | not built |
| splab130__o221ai_1 | cell: the synthesis set, part 2: complex gates, and muxes and XORs of drive 2 | built | not built |
| splab130__mux2_2 | cell: the synthesis set, part 2: complex gates, and muxes and XORs of drive 2 | built | not built |
| splab130__mux2i_2 | cell: the synthesis set, part 2: complex gates, and muxes and XORs of drive 2 | built | not built |
| splab130__xor2_2 | cell: the synthesis set, part 2: complex gates, and muxes and XORs of drive 2 | built | not built |
| splab130__xnor2_2 | cell: the synthesis set, part 2: complex gates, and muxes and XORs of drive 2 | built | not built |
| splab130__dlxtn_1 | cell: the cells an OpenROAD-flow-scripts platform maps: a latch transparent low, a clock gate, a half adder | built | not built |
| splab130__dlclkp_1 | cell: the cells an OpenROAD-flow-scripts platform maps: a latch transparent low, a clock gate, a half adder | built | not built |
| splab130__ha_1 | cell: the cells an OpenROAD-flow-scripts platform maps: a latch transparent low, a clock gate, a half adder | built | not built |
| splab130__clkbuf_1 | cell: clock, buffer, delay and decap cells for clock trees, hold repair and the power grid | built | not built |
| splab130__clkbuf_2 | cell: clock, buffer, delay and decap cells for clock trees, hold repair and the power grid | built | not built |
| splab130__clkbuf_8 | cell: clock, buffer, delay and decap cells for clock trees, hold repair and the power grid | built | not built |
| splab130__clkbuf_16 | cell: clock, buffer, delay and decap cells for clock trees, hold repair and the power grid | built | not built |
| splab130__clkinv_1 | cell: clock, buffer, delay and decap cells for clock trees, hold repair and the power grid | built | not built |
| splab130__clkinv_2 | cell: clock, buffer, delay and decap cells for clock trees, hold repair and the power grid | built | not built |
| splab130__clkinv_4 | cell: clock, buffer, delay and decap cells for clock trees, hold repair and the power grid | built | not built |
| splab130__inv_8 | cell: clock, buffer, delay and decap cells for clock trees, hold repair and the power grid | built | not built |
| splab130__inv_16 | cell: clock, buffer, delay and decap cells for clock trees, hold repair and the power grid | built | not built |
| splab130__buf_16 | cell: clock, buffer, delay and decap cells for clock trees, hold repair and the power grid | built | not built |
| splab130__dlygate4sd3_1 | cell: clock, buffer, delay and decap cells for clock trees, hold repair and the power grid | built | not built |
| splab130__decap_3 | cell: clock, buffer, delay and decap cells for clock trees, hold repair and the power grid | built | not built |
| splab130__decap_4 | cell: clock, buffer, delay and decap cells for clock trees, hold repair and the power grid | built | not built |
| splab130__decap_6 | cell: clock, buffer, delay and decap cells for clock trees, hold repair and the power grid | built | not built |
| splab130__decap_8 | cell: clock, buffer, delay and decap cells for clock trees, hold repair and the power grid | built | not built |
| splab130__decap_12 | cell: clock, buffer, delay and decap cells for clock trees, hold repair and the power grid | built | not built |
| corner ss_n40C_1v60 | Liberty of every cell: the corners a sign-off needs: temperature inversion, low voltage, hot fast, hot typical | built | not built |
| corner ff_100C_1v95 | Liberty of every cell: the corners a sign-off needs: temperature inversion, low voltage, hot fast, hot typical | built | not built |
| corner tt_100C_1v80 | Liberty of every cell: the corners a sign-off needs: temperature inversion, low voltage, hot fast, hot typical | built | not built |
| corner ss_n40C_1v44 | Liberty of every cell: the corners a sign-off needs: temperature inversion, low voltage, hot fast, hot typical | built | not built |
| corner ss_100C_1v40 | Liberty of every cell: the corners a sign-off needs: temperature inversion, low voltage, hot fast, hot typical | built | not built |
| pin-access report | reports/pin_access.md: pin access: the router's access points per pin and each cell's met1 obstruction share, beside the kit's | built | not built |
| ORFS platform | src/splab130/platform: splab130 as an OpenROAD-flow-scripts platform folder, generated from committed sources | built | not built |
