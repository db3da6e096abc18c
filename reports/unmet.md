# Figures not yet met

Written by `python -m splab130 unmet` from the measured figures (reports/datasheet.md, reports/block.json, labs/) against `src/splab130/unmet/targets.toml`; do not edit by hand. CI prints it at the end of every run; `make release` refuses while it has a row.

82 rows.

| what | figure | target | measured |
|---|---|---|---|
| lab 9 | offered and graded | grades splab130__fa_cpl_1 | offered without it (splab130__fa_1) |
| splab130__buf_2 | energy tt / sky130_fd_sc_hd__buf_2 | <= 1x | 1.09x (23.1 / 21.1) |
| splab130__buf_2 | energy ss / sky130_fd_sc_hd__buf_2 | <= 1x | 1.07x (18.7 / 17.4) |
| splab130__inv_1 | delay tt / sky130_fd_sc_hd__inv_1 | <= 1x | 1.26x (106 / 84) |
| splab130__inv_1 | delay ss / sky130_fd_sc_hd__inv_1 | <= 1x | 1.20x (132 / 110) |
| splab130__inv_1 | energy tt / sky130_fd_sc_hd__inv_1 | <= 1x | 1.07x (11.4 / 10.7) |
| splab130__inv_1 | energy ss / sky130_fd_sc_hd__inv_1 | <= 1x | 1.03x (9.2 / 8.9) |
| splab130__inv_2 | delay tt / sky130_fd_sc_hd__inv_2 | <= 1x | 1.17x (81 / 69) |
| splab130__inv_2 | delay ss / sky130_fd_sc_hd__inv_2 | <= 1x | 1.08x (98 / 91) |
| splab130__inv_2 | energy tt / sky130_fd_sc_hd__inv_2 | <= 1x | 1.07x (12.7 / 11.9) |
| splab130__inv_2 | energy ss / sky130_fd_sc_hd__inv_2 | <= 1x | 1.06x (10.3 / 9.7) |
| splab130__mux2_1 | energy tt / sky130_fd_sc_hd__mux2_1 | <= 1x | 1.06x (19.4 / 18.3) |
| splab130__mux2_1 | energy ss / sky130_fd_sc_hd__mux2_1 | <= 1x | 1.04x (15.6 / 15) |
| splab130__mux2i_1 | delay tt / sky130_fd_sc_hd__mux2i_1 | <= 1x | 1.06x (231 / 217) |
| splab130__gdi_f1 | delay tt / sky130_fd_sc_hd__and2b_1 | <= 1x | 1.10x (243 / 221) |
| splab130__gdi_f1 | delay ss / sky130_fd_sc_hd__and2b_1 | <= 1x | 1.86x (752 / 404) |
| splab130__gdi_f2 | delay tt / sky130_fd_sc_hd__or2b_1 | <= 1x | 1.14x (284 / 249) |
| splab130__gdi_f2 | delay ss / sky130_fd_sc_hd__or2b_1 | <= 1x | 1.47x (784 / 532) |
| splab130__gdi_f2 | energy tt / sky130_fd_sc_hd__or2b_1 | <= 1x | 1.29x (22 / 17) |
| splab130__gdi_f2 | energy ss / sky130_fd_sc_hd__or2b_1 | <= 1x | 1.28x (17.8 / 13.9) |
| splab130__gdi_and2_1 | delay tt / sky130_fd_sc_hd__and2_1 | <= 1x | 1.84x (343 / 186) |
| splab130__gdi_and2_1 | delay ss / sky130_fd_sc_hd__and2_1 | <= 1x | 2.42x (846 / 349) |
| splab130__gdi_and2_1 | energy tt / sky130_fd_sc_hd__and2_1 | <= 1x | 1.15x (20.4 / 17.8) |
| splab130__gdi_and2_1 | energy ss / sky130_fd_sc_hd__and2_1 | <= 1x | 1.19x (17.4 / 14.6) |
| splab130__gdi_or2_1 | area / sky130_fd_sc_hd__or2_1 | <= 1x | 1.60x (10.01 / 6.26) |
| splab130__gdi_or2_1 | delay tt / sky130_fd_sc_hd__or2_1 | <= 1x | 1.05x (267 / 254) |
| splab130__gdi_or2_1 | delay ss / sky130_fd_sc_hd__or2_1 | <= 1x | 1.33x (709 / 535) |
| splab130__gdi_or2_1 | energy tt / sky130_fd_sc_hd__or2_1 | <= 1x | 1.37x (23.5 / 17.2) |
| splab130__gdi_or2_1 | energy ss / sky130_fd_sc_hd__or2_1 | <= 1x | 1.35x (19 / 14.1) |
| splab130__gdi_mux2_1 | area / sky130_fd_sc_hd__mux2_1 | <= 1x | 1.56x (17.52 / 11.26) |
| splab130__gdi_mux2_1 | delay tt / sky130_fd_sc_hd__mux2_1 | <= 1x | 3.17x (1082 / 341) |
| splab130__gdi_mux2_1 | delay ss / sky130_fd_sc_hd__mux2_1 | <= 1x | 2.09x (1548 / 740) |
| splab130__gdi_mux2_1 | energy tt / sky130_fd_sc_hd__mux2_1 | <= 1x | 2.62x (48 / 18.3) |
| splab130__gdi_mux2_1 | energy ss / sky130_fd_sc_hd__mux2_1 | <= 1x | 2.43x (36.4 / 15) |
| splab130__xnor2_1 | delay tt / sky130_fd_sc_hd__xnor2_1 | <= 1x | 1.39x (278 / 200) |
| splab130__xnor2_1 | delay ss / sky130_fd_sc_hd__xnor2_1 | <= 1x | 1.42x (439 / 309) |
| splab130__xor2_1 | delay tt / sky130_fd_sc_hd__xor2_1 | <= 1x | 2.10x (408 / 194) |
| splab130__xor2_1 | delay ss / sky130_fd_sc_hd__xor2_1 | <= 1x | 2.11x (681 / 323) |
| splab130__mux4_1 | area / sky130_fd_sc_hd__mux4_1 | <= 1x | 1.14x (30.03 / 26.28) |
| splab130__xor3_1 | area / sky130_fd_sc_hd__xor3_1 | <= 1x | 1.16x (27.53 / 23.77) |
| splab130__xor3_1 | delay tt / sky130_fd_sc_hd__xor3_1 | <= 1x | 1.01x (429 / 424) |
| splab130__fa_1 | area / sky130_fd_sc_hd__fa_1 | <= 1x | 1.50x (30.03 / 20.02) |
| splab130__fa_1 | energy tt / sky130_fd_sc_hd__fa_1 | <= 1x | 2.23x (37.5 / 16.8) |
| splab130__fa_1 | energy ss / sky130_fd_sc_hd__fa_1 | <= 1x | 2.48x (29.5 / 11.9) |
| splab130__dfrtp_1 | area / sky130_fd_sc_hd__dfrtp_1 | <= 1x | 1.50x (37.54 / 25.02) |
| splab130__dfxtp_1 | area / sky130_fd_sc_hd__dfxtp_1 | <= 1x | 1.31x (26.28 / 20.02) |
| splab130__edfxtp_1 | area / sky130_fd_sc_hd__edfxtp_1 | <= 1x | 1.50x (45.04 / 30.03) |
| splab130__a21oi_1 | delay tt / sky130_fd_sc_hd__a21oi_1 | <= 1x | 1.14x (216 / 189) |
| splab130__a21oi_1 | delay ss / sky130_fd_sc_hd__a21oi_1 | <= 1x | 1.02x (296 / 290) |
| splab130__a21oi_1 | energy tt / sky130_fd_sc_hd__a21oi_1 | <= 1x | 1.06x (14.8 / 14) |
| splab130__a21oi_1 | energy ss / sky130_fd_sc_hd__a21oi_1 | <= 1x | 1.05x (11.9 / 11.3) |
| splab130__buf_1 | area / sky130_fd_sc_hd__buf_1 | <= 1x | 1.33x (5 / 3.75) |
| splab130__buf_1 | delay tt / sky130_fd_sc_hd__buf_1 | <= 1x | 1.04x (127 / 122) |
| splab130__buf_1 | energy tt / sky130_fd_sc_hd__buf_1 | <= 1x | 1.13x (18.1 / 16) |
| splab130__buf_1 | energy ss / sky130_fd_sc_hd__buf_1 | <= 1x | 1.12x (14.7 / 13.1) |
| splab130__buf_4 | delay tt / sky130_fd_sc_hd__buf_4 | <= 1x | 1.12x (172 / 154) |
| splab130__buf_4 | energy tt / sky130_fd_sc_hd__buf_4 | <= 1x | 1.10x (34.9 / 31.7) |
| splab130__buf_4 | energy ss / sky130_fd_sc_hd__buf_4 | <= 1x | 1.06x (27.9 / 26.3) |
| splab130__buf_8 | delay tt / sky130_fd_sc_hd__buf_8 | <= 1x | 1.24x (167 / 135) |
| splab130__buf_8 | delay ss / sky130_fd_sc_hd__buf_8 | <= 1x | 1.05x (223 / 213) |
| splab130__buf_8 | energy tt / sky130_fd_sc_hd__buf_8 | <= 1x | 1.03x (60.3 / 58.5) |
| splab130__clkbuf_4 | area / sky130_fd_sc_hd__clkbuf_4 | <= 1x | 1.17x (8.76 / 7.51) |
| splab130__clkbuf_4 | energy tt / sky130_fd_sc_hd__clkbuf_4 | <= 1x | 1.12x (33.6 / 29.9) |
| splab130__clkbuf_4 | energy ss / sky130_fd_sc_hd__clkbuf_4 | <= 1x | 1.11x (27 / 24.4) |
| splab130__inv_4 | delay tt / sky130_fd_sc_hd__inv_4 | <= 1x | 1.11x (71 / 64) |
| splab130__inv_4 | delay ss / sky130_fd_sc_hd__inv_4 | <= 1x | 1.04x (86 / 83) |
| splab130__inv_4 | energy tt / sky130_fd_sc_hd__inv_4 | <= 1x | 1.09x (17.3 / 15.8) |
| splab130__inv_4 | energy ss / sky130_fd_sc_hd__inv_4 | <= 1x | 1.08x (14.1 / 13.1) |
| splab130__nand2_1 | delay tt / sky130_fd_sc_hd__nand2_1 | <= 1x | 1.21x (121 / 100) |
| splab130__nand2_1 | delay ss / sky130_fd_sc_hd__nand2_1 | <= 1x | 1.06x (152 / 143) |
| splab130__nand2_1 | energy tt / sky130_fd_sc_hd__nand2_1 | <= 1x | 1.13x (13.1 / 11.6) |
| splab130__nand2_1 | energy ss / sky130_fd_sc_hd__nand2_1 | <= 1x | 1.12x (10.6 / 9.5) |
| splab130__nor2_1 | delay tt / sky130_fd_sc_hd__nor2_1 | <= 1x | 1.26x (181 / 144) |
| splab130__nor2_1 | delay ss / sky130_fd_sc_hd__nor2_1 | <= 1x | 1.11x (248 / 224) |
| splab130__nor2_1 | energy tt / sky130_fd_sc_hd__nor2_1 | <= 1x | 1.10x (13.3 / 12.1) |
| splab130__nor2_1 | energy ss / sky130_fd_sc_hd__nor2_1 | <= 1x | 1.08x (10.7 / 9.9) |
| splab130__o21ai_1 | delay tt / sky130_fd_sc_hd__o21ai_1 | <= 1x | 1.25x (217 / 173) |
| splab130__o21ai_1 | delay ss / sky130_fd_sc_hd__o21ai_1 | <= 1x | 1.10x (300 / 273) |
| splab130__o21ai_1 | energy tt / sky130_fd_sc_hd__o21ai_1 | <= 1x | 1.07x (14.5 / 13.6) |
| splab130__o21ai_1 | energy ss / sky130_fd_sc_hd__o21ai_1 | <= 1x | 1.06x (11.7 / 11) |
| block gcd | fmax tt / kit | >= 0.8x | 0.65x (180 / 276 MHz) |
| block gcd | fmax ss / kit | >= 0.8x | 0.74x (105 / 142 MHz) |
