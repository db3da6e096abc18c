# Figures not yet met

Written by `python -m splab130 unmet` from the measured figures (reports/datasheet.md, reports/block.json, labs/) against `src/splab130/unmet/targets.toml`; do not edit by hand. CI prints it at the end of every run; `make release` refuses while it has a row.

60 rows.

| what | figure | target | measured |
|---|---|---|---|
| lab 9 | offered and graded | grades splab130__fa_cpl_1 | offered without it (splab130__fa_1) |
| splab130__buf_2 | energy tt / sky130_fd_sc_hd__buf_2 through our flow | <= 1x | 1.05x (23.1 / 21.9) |
| splab130__buf_2 | energy ss / sky130_fd_sc_hd__buf_2 through our flow | <= 1x | 1.06x (18.7 / 17.6) |
| splab130__mux2i_1 | delay ss / sky130_fd_sc_hd__mux2i_1 through our flow | <= 1x | 1.03x (345 / 334) |
| splab130__gdi_f1 | delay ss / sky130_fd_sc_hd__and2b_1 through our flow | <= 1x | 2.03x (752 / 370) |
| splab130__gdi_f2 | delay tt / sky130_fd_sc_hd__or2b_1 through our flow | <= 1x | 1.06x (284 / 269) |
| splab130__gdi_f2 | delay ss / sky130_fd_sc_hd__or2b_1 through our flow | <= 1x | 1.74x (784 / 450) |
| splab130__gdi_f2 | energy tt / sky130_fd_sc_hd__or2b_1 through our flow | <= 1x | 1.15x (22 / 19.2) |
| splab130__gdi_f2 | energy ss / sky130_fd_sc_hd__or2b_1 through our flow | <= 1x | 1.16x (17.8 / 15.4) |
| splab130__gdi_and2_1 | delay tt / sky130_fd_sc_hd__and2_1 through our flow | <= 1x | 1.77x (343 / 194) |
| splab130__gdi_and2_1 | delay ss / sky130_fd_sc_hd__and2_1 through our flow | <= 1x | 2.93x (846 / 289) |
| splab130__gdi_and2_1 | energy tt / sky130_fd_sc_hd__and2_1 through our flow | <= 1x | 1.13x (20.4 / 18) |
| splab130__gdi_and2_1 | energy ss / sky130_fd_sc_hd__and2_1 through our flow | <= 1x | 1.20x (17.4 / 14.5) |
| splab130__gdi_or2_1 | area / sky130_fd_sc_hd__or2_1 | <= 1x | 1.60x (10.01 / 6.26) |
| splab130__gdi_or2_1 | delay ss / sky130_fd_sc_hd__or2_1 through our flow | <= 1x | 1.71x (757 / 443) |
| splab130__gdi_or2_1 | energy tt / sky130_fd_sc_hd__or2_1 through our flow | <= 1x | 1.38x (24.7 / 17.9) |
| splab130__gdi_or2_1 | energy ss / sky130_fd_sc_hd__or2_1 through our flow | <= 1x | 1.39x (20 / 14.4) |
| splab130__gdi_mux2_1 | area / sky130_fd_sc_hd__mux2_1 | <= 1x | 1.56x (17.52 / 11.26) |
| splab130__gdi_mux2_1 | delay tt / sky130_fd_sc_hd__mux2_1 through our flow | <= 1x | 2.97x (1082 / 364) |
| splab130__gdi_mux2_1 | delay ss / sky130_fd_sc_hd__mux2_1 through our flow | <= 1x | 2.52x (1548 / 614) |
| splab130__gdi_mux2_1 | energy tt / sky130_fd_sc_hd__mux2_1 through our flow | <= 1x | 2.31x (48 / 20.8) |
| splab130__gdi_mux2_1 | energy ss / sky130_fd_sc_hd__mux2_1 through our flow | <= 1x | 2.19x (36.4 / 16.6) |
| splab130__xnor2_1 | delay tt / sky130_fd_sc_hd__xnor2_1 through our flow | <= 1x | 1.32x (278 / 210) |
| splab130__xnor2_1 | delay ss / sky130_fd_sc_hd__xnor2_1 through our flow | <= 1x | 1.52x (439 / 289) |
| splab130__xor2_1 | delay tt / sky130_fd_sc_hd__xor2_1 through our flow | <= 1x | 1.81x (408 / 226) |
| splab130__xor2_1 | delay ss / sky130_fd_sc_hd__xor2_1 through our flow | <= 1x | 2.19x (681 / 311) |
| splab130__mux4_1 | area / sky130_fd_sc_hd__mux4_1 | <= 1x | 1.14x (30.03 / 26.28) |
| splab130__xor3_1 | area / sky130_fd_sc_hd__xor3_1 | <= 1x | 1.16x (27.53 / 23.77) |
| splab130__xor3_1 | delay tt / sky130_fd_sc_hd__xor3_1 through our flow | <= 1x | 1.19x (539 / 453) |
| splab130__xor3_1 | delay ss / sky130_fd_sc_hd__xor3_1 through our flow | <= 1x | 1.34x (979 / 733) |
| splab130__fa_1 | area / sky130_fd_sc_hd__fa_1 | <= 1x | 1.50x (30.03 / 20.02) |
| splab130__fa_1 | energy tt / sky130_fd_sc_hd__fa_1 through our flow | <= 1x | 1.07x (37.5 / 35.2) |
| splab130__fa_1 | energy ss / sky130_fd_sc_hd__fa_1 through our flow | <= 1x | 1.06x (29.5 / 27.7) |
| splab130__dfrtp_1 | area / sky130_fd_sc_hd__dfrtp_1 | <= 1x | 1.50x (37.54 / 25.02) |
| splab130__dfxtp_1 | area / sky130_fd_sc_hd__dfxtp_1 | <= 1x | 1.31x (26.28 / 20.02) |
| splab130__dfxtp_1 | clock-to-Q ss / sky130_fd_sc_hd__dfxtp_1 through our flow | <= 1x | 1.04x (533 / 512) |
| splab130__edfxtp_1 | area / sky130_fd_sc_hd__edfxtp_1 | <= 1x | 1.50x (45.04 / 30.03) |
| splab130__a21oi_1 | energy tt / sky130_fd_sc_hd__a21oi_1 through our flow | <= 1x | 1.01x (14.8 / 14.7) |
| splab130__a21oi_1 | energy ss / sky130_fd_sc_hd__a21oi_1 through our flow | <= 1x | 1.01x (11.9 / 11.8) |
| splab130__buf_1 | area / sky130_fd_sc_hd__buf_1 | <= 1x | 1.33x (5 / 3.75) |
| splab130__buf_1 | energy tt / sky130_fd_sc_hd__buf_1 through our flow | <= 1x | 1.12x (18.1 / 16.1) |
| splab130__buf_1 | energy ss / sky130_fd_sc_hd__buf_1 through our flow | <= 1x | 1.13x (14.7 / 13) |
| splab130__buf_4 | delay tt / sky130_fd_sc_hd__buf_4 through our flow | <= 1x | 1.01x (172 / 170) |
| splab130__buf_4 | delay ss / sky130_fd_sc_hd__buf_4 through our flow | <= 1x | 1.02x (233 / 229) |
| splab130__buf_4 | energy tt / sky130_fd_sc_hd__buf_4 through our flow | <= 1x | 1.03x (34.9 / 33.9) |
| splab130__buf_4 | energy ss / sky130_fd_sc_hd__buf_4 through our flow | <= 1x | 1.03x (27.9 / 27.1) |
| splab130__buf_8 | delay tt / sky130_fd_sc_hd__buf_8 through our flow | <= 1x | 1.19x (167 / 140) |
| splab130__buf_8 | delay ss / sky130_fd_sc_hd__buf_8 through our flow | <= 1x | 1.21x (223 / 185) |
| splab130__clkbuf_4 | area / sky130_fd_sc_hd__clkbuf_4 | <= 1x | 1.17x (8.76 / 7.51) |
| splab130__clkbuf_4 | energy tt / sky130_fd_sc_hd__clkbuf_4 through our flow | <= 1x | 1.09x (33.6 / 30.8) |
| splab130__clkbuf_4 | energy ss / sky130_fd_sc_hd__clkbuf_4 through our flow | <= 1x | 1.10x (27 / 24.5) |
| splab130__nor2_1 | delay tt / sky130_fd_sc_hd__nor2_1 through our flow | <= 1x | 1.01x (181 / 179) |
| splab130__nor2_1 | delay ss / sky130_fd_sc_hd__nor2_1 through our flow | <= 1x | 1.01x (248 / 246) |
| splab130__nor2_1 | energy tt / sky130_fd_sc_hd__nor2_1 through our flow | <= 1x | 1.01x (13.3 / 13.2) |
| splab130__o21ai_1 | delay tt / sky130_fd_sc_hd__o21ai_1 through our flow | <= 1x | 1.04x (217 / 209) |
| splab130__o21ai_1 | delay ss / sky130_fd_sc_hd__o21ai_1 through our flow | <= 1x | 1.04x (300 / 288) |
| splab130__o21ai_1 | energy tt / sky130_fd_sc_hd__o21ai_1 through our flow | <= 1x | 1.02x (14.5 / 14.2) |
| splab130__o21ai_1 | energy ss / sky130_fd_sc_hd__o21ai_1 through our flow | <= 1x | 1.03x (11.7 / 11.4) |
| block gcd | fmax tt / kit | >= 0.8x | 0.65x (180 / 276 MHz) |
| block gcd | fmax ss / kit | >= 0.8x | 0.74x (105 / 142 MHz) |
