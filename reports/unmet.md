# Figures not yet met

Written by `python -m splab130 unmet` from the measured figures (reports/datasheet.md, reports/pin_access.json, reports/block.json, reports/routing.json, reports/ci.json, views/lib, labs/) against `src/splab130/unmet/targets.toml` and the sign-off corners of `src/splab130/pnr/signoff.toml`, and what `src/splab130/unmet/planned.toml` names that is not built yet; do not edit by hand. A figure that cannot be read is a row (`not measured`). CI prints it at the end of every run; `make release` refuses while it has a row.

232 rows.

| what | figure | target | measured |
|---|---|---|---|
| splab130__buf_2 | energy tt / sky130_fd_sc_hd__buf_2 through our flow | <= 1x | 1.05x (23.1 / 21.9) |
| splab130__buf_2 | energy ss / sky130_fd_sc_hd__buf_2 through our flow | <= 1x | 1.06x (18.6 / 17.6) |
| splab130__buf_2 | energy ff / sky130_fd_sc_hd__buf_2 through our flow | <= 1x | 1.06x (26.8 / 25.4) |
| splab130__inv_1 | delay tt / sky130_fd_sc_hd__inv_1 through our flow | <= 1x | 1.01x (107 / 106) |
| splab130__inv_1 | delay ss / sky130_fd_sc_hd__inv_1 through our flow | <= 1x | 1.01x (134 / 133) |
| splab130__inv_1 | delay ff / sky130_fd_sc_hd__inv_1 through our flow | <= 1x | 1.01x (95 / 94) |
| splab130__inv_1 | energy tt / sky130_fd_sc_hd__inv_1 through our flow | <= 1x | 1.01x (11.6 / 11.5) |
| splab130__inv_1 | energy ss / sky130_fd_sc_hd__inv_1 through our flow | <= 1x | 1.01x (9.4 / 9.3) |
| splab130__inv_1 | energy ff / sky130_fd_sc_hd__inv_1 through our flow | <= 1x | 1.02x (13.5 / 13.3) |
| splab130__mux2i_1 | delay tt / sky130_fd_sc_hd__mux2i_1 through our flow | <= 1x | 1.01x (235 / 233) |
| splab130__mux2i_1 | delay ss / sky130_fd_sc_hd__mux2i_1 through our flow | <= 1x | 1.05x (351 / 333) |
| splab130__mux2i_1 | delay ff / sky130_fd_sc_hd__mux2i_1 through our flow | <= 1x | kit cell not measured |
| splab130__mux2i_1 | energy ff / sky130_fd_sc_hd__mux2i_1 through our flow | <= 1x | kit cell not measured |
| splab130__gdi_f1 | delay tt / sky130_fd_sc_hd__and2b_1 through our flow | <= 1x | 1.08x (261 / 242) |
| splab130__gdi_f1 | delay ss / sky130_fd_sc_hd__and2b_1 through our flow | <= 1x | 2.22x (821 / 370) |
| splab130__gdi_f2 | delay tt / sky130_fd_sc_hd__or2b_1 through our flow | <= 1x | 1.09x (294 / 270) |
| splab130__gdi_f2 | delay ss / sky130_fd_sc_hd__or2b_1 through our flow | <= 1x | 1.83x (824 / 450) |
| splab130__gdi_f2 | delay ff / sky130_fd_sc_hd__or2b_1 through our flow | <= 1x | 1.03x (196 / 191) |
| splab130__gdi_f2 | energy tt / sky130_fd_sc_hd__or2b_1 through our flow | <= 1x | 1.14x (22 / 19.3) |
| splab130__gdi_f2 | energy ss / sky130_fd_sc_hd__or2b_1 through our flow | <= 1x | 1.16x (17.8 / 15.4) |
| splab130__gdi_f2 | energy ff / sky130_fd_sc_hd__or2b_1 through our flow | <= 1x | 1.13x (25.3 / 22.3) |
| splab130__gdi_and2_1 | area / sky130_fd_sc_hd__and2_1 | <= 1x | 1.20x (7.51 / 6.26) |
| splab130__gdi_and2_1 | delay tt / sky130_fd_sc_hd__and2_1 through our flow | <= 1x | 1.04x (202 / 194) |
| splab130__gdi_and2_1 | delay ss / sky130_fd_sc_hd__and2_1 through our flow | <= 1x | 1.06x (307 / 289) |
| splab130__gdi_and2_1 | delay ff / sky130_fd_sc_hd__and2_1 through our flow | <= 1x | 1.03x (152 / 147) |
| splab130__gdi_and2_1 | energy tt / sky130_fd_sc_hd__and2_1 through our flow | <= 1x | 1.18x (21.2 / 18) |
| splab130__gdi_and2_1 | energy ss / sky130_fd_sc_hd__and2_1 through our flow | <= 1x | 1.19x (17.2 / 14.4) |
| splab130__gdi_and2_1 | energy ff / sky130_fd_sc_hd__and2_1 through our flow | <= 1x | 1.18x (24.5 / 20.8) |
| splab130__gdi_or2_1 | area / sky130_fd_sc_hd__or2_1 | <= 1x | 1.60x (10.01 / 6.26) |
| splab130__gdi_or2_1 | delay tt / sky130_fd_sc_hd__or2_1 through our flow | <= 1x | 1.03x (280 / 273) |
| splab130__gdi_or2_1 | delay ss / sky130_fd_sc_hd__or2_1 through our flow | <= 1x | 1.72x (760 / 443) |
| splab130__gdi_or2_1 | energy tt / sky130_fd_sc_hd__or2_1 through our flow | <= 1x | 1.29x (23.1 / 17.9) |
| splab130__gdi_or2_1 | energy ss / sky130_fd_sc_hd__or2_1 through our flow | <= 1x | 1.30x (18.7 / 14.4) |
| splab130__gdi_or2_1 | energy ff / sky130_fd_sc_hd__or2_1 through our flow | <= 1x | 1.28x (26.6 / 20.8) |
| splab130__gdi_mux2_1 | area / sky130_fd_sc_hd__mux2_1 | <= 1x | 1.56x (17.52 / 11.26) |
| splab130__gdi_mux2_1 | delay tt / sky130_fd_sc_hd__mux2_1 through our flow | <= 1x | 3.01x (1094 / 364) |
| splab130__gdi_mux2_1 | delay ss / sky130_fd_sc_hd__mux2_1 through our flow | <= 1x | 2.57x (1575 / 614) |
| splab130__gdi_mux2_1 | delay ff / sky130_fd_sc_hd__mux2_1 through our flow | <= 1x | 3.76x (917 / 244) |
| splab130__gdi_mux2_1 | energy tt / sky130_fd_sc_hd__mux2_1 through our flow | <= 1x | 2.33x (48.5 / 20.8) |
| splab130__gdi_mux2_1 | energy ss / sky130_fd_sc_hd__mux2_1 through our flow | <= 1x | 2.23x (37 / 16.6) |
| splab130__gdi_mux2_1 | energy ff / sky130_fd_sc_hd__mux2_1 through our flow | <= 1x | 2.56x (61.8 / 24.1) |
| splab130__xnor2_1 | delay tt / sky130_fd_sc_hd__xnor2_1 through our flow | <= 1x | 1.32x (278 / 210) |
| splab130__xnor2_1 | delay ss / sky130_fd_sc_hd__xnor2_1 through our flow | <= 1x | 1.52x (439 / 289) |
| splab130__xnor2_1 | delay ff / sky130_fd_sc_hd__xnor2_1 through our flow | <= 1x | kit cell not measured |
| splab130__xnor2_1 | energy ff / sky130_fd_sc_hd__xnor2_1 through our flow | <= 1x | kit cell not measured |
| splab130__xor2_1 | delay tt / sky130_fd_sc_hd__xor2_1 through our flow | <= 1x | 1.81x (409 / 226) |
| splab130__xor2_1 | delay ss / sky130_fd_sc_hd__xor2_1 through our flow | <= 1x | 2.20x (683 / 311) |
| splab130__xor2_1 | delay ff / sky130_fd_sc_hd__xor2_1 through our flow | <= 1x | 1.53x (287 / 187) |
| splab130__mux4_1 | area / sky130_fd_sc_hd__mux4_1 | <= 1x | 1.14x (30.03 / 26.28) |
| splab130__xor3_1 | area / sky130_fd_sc_hd__xor3_1 | <= 1x | 1.16x (27.53 / 23.77) |
| splab130__fa_1 | area / sky130_fd_sc_hd__fa_1 | <= 1x | 1.50x (30.03 / 20.02) |
| splab130__fa_1 | energy tt / sky130_fd_sc_hd__fa_1 through our flow | <= 1x | 1.10x (23.3 / 21.1) |
| splab130__fa_1 | energy ss / sky130_fd_sc_hd__fa_1 through our flow | <= 1x | 1.11x (18.5 / 16.6) |
| splab130__fa_1 | energy ff / sky130_fd_sc_hd__fa_1 through our flow | <= 1x | 1.11x (27.2 / 24.6) |
| splab130__fa_cpl_1 | area / sky130_fd_sc_hd__fa_1 | <= 1x | 3.62x (72.57 / 20.02) |
| splab130__fa_cpl_1 | delay tt / sky130_fd_sc_hd__fa_1 through our flow | <= 1x | 1.46x (877 / 602) |
| splab130__fa_cpl_1 | delay ss / sky130_fd_sc_hd__fa_1 through our flow | <= 1x | 1.54x (1546 / 1005) |
| splab130__fa_cpl_1 | delay ff / sky130_fd_sc_hd__fa_1 through our flow | <= 1x | 1.36x (582 / 428) |
| splab130__fa_cpl_1 | energy tt / sky130_fd_sc_hd__fa_1 through our flow | <= 1x | 2.76x (58.2 / 21.1) |
| splab130__fa_cpl_1 | energy ss / sky130_fd_sc_hd__fa_1 through our flow | <= 1x | 2.79x (46.3 / 16.6) |
| splab130__fa_cpl_1 | energy ff / sky130_fd_sc_hd__fa_1 through our flow | <= 1x | 2.78x (68.4 / 24.6) |
| splab130__dfrtp_1 | area / sky130_fd_sc_hd__dfrtp_1 | <= 1x | 1.50x (37.54 / 25.02) |
| splab130__dfrtp_1 | data window ff / sky130_fd_sc_hd__dfrtp_1 through our flow | <= 1x | 1.03x (60 / 58) |
| splab130__dfxtp_1 | area / sky130_fd_sc_hd__dfxtp_1 | <= 1x | 1.31x (26.28 / 20.02) |
| splab130__dfxtp_1 | clock-to-Q ss / sky130_fd_sc_hd__dfxtp_1 through our flow | <= 1x | 1.04x (533 / 512) |
| splab130__dfxtp_1 | data window tt / sky130_fd_sc_hd__dfxtp_1 through our flow | <= 1x | 1.32x (107 / 81) |
| splab130__dfxtp_1 | data window ss / sky130_fd_sc_hd__dfxtp_1 through our flow | <= 1x | 1.25x (204 / 163) |
| splab130__dfxtp_1 | data window ff / sky130_fd_sc_hd__dfxtp_1 through our flow | <= 1x | 1.33x (61 / 46) |
| splab130__dlxtp_1 | data window tt / sky130_fd_sc_hd__dlxtp_1 through our flow | <= 1x | 2.40x (36 / 15) |
| splab130__dlxtp_1 | data window ss / sky130_fd_sc_hd__dlxtp_1 through our flow | <= 1x | 1.43x (60 / 42) |
| splab130__dlxtp_1 | data window ff / sky130_fd_sc_hd__dlxtp_1 through our flow | <= 1x | 3.38x (27 / 8) |
| splab130__edfxtp_1 | area / sky130_fd_sc_hd__edfxtp_1 | <= 1x | 1.50x (45.04 / 30.03) |
| splab130__edfxtp_1 | clock-to-Q ff / sky130_fd_sc_hd__edfxtp_1 through our flow | <= 1x | 1.02x (263 / 258) |
| splab130__edfxtp_1 | data window tt / sky130_fd_sc_hd__edfxtp_1 through our flow | <= 1x | 1.40x (139 / 99) |
| splab130__edfxtp_1 | data window ss / sky130_fd_sc_hd__edfxtp_1 through our flow | <= 1x | 1.73x (276 / 160) |
| splab130__edfxtp_1 | data window ff / sky130_fd_sc_hd__edfxtp_1 through our flow | <= 1x | 1.45x (80 / 55) |
| splab130__a21oi_1 | energy tt / sky130_fd_sc_hd__a21oi_1 through our flow | <= 1x | 1.02x (15 / 14.7) |
| splab130__a21oi_1 | energy ss / sky130_fd_sc_hd__a21oi_1 through our flow | <= 1x | 1.02x (12 / 11.8) |
| splab130__a21oi_1 | energy ff / sky130_fd_sc_hd__a21oi_1 through our flow | <= 1x | 1.02x (17.3 / 16.9) |
| splab130__buf_1 | area / sky130_fd_sc_hd__buf_1 | <= 1x | 1.33x (5 / 3.75) |
| splab130__buf_1 | energy tt / sky130_fd_sc_hd__buf_1 through our flow | <= 1x | 1.13x (18.3 / 16.2) |
| splab130__buf_1 | energy ss / sky130_fd_sc_hd__buf_1 through our flow | <= 1x | 1.14x (14.8 / 13) |
| splab130__buf_1 | energy ff / sky130_fd_sc_hd__buf_1 through our flow | <= 1x | 1.13x (21.1 / 18.7) |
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
| splab130__clkbuf_4 | energy tt / sky130_fd_sc_hd__clkbuf_4 through our flow | <= 1x | 1.10x (33.7 / 30.7) |
| splab130__clkbuf_4 | energy ss / sky130_fd_sc_hd__clkbuf_4 through our flow | <= 1x | 1.10x (27.1 / 24.6) |
| splab130__clkbuf_4 | energy ff / sky130_fd_sc_hd__clkbuf_4 through our flow | <= 1x | 1.09x (39 / 35.7) |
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
| splab130__a21oi_1 | on-grid access points (OpenROAD pin_access) | >= sky130_fd_sc_hd__a21oi_1's per pin | A1 R0 1 < 3; A1 MX 1 < 3; B1 R0 1 < 2; B1 MX 1 < 2; Y R0 1 < 2; Y MX 1 < 2 |
| splab130__a21oi_1 | met1 obstruction share / sky130_fd_sc_hd__a21oi_1 | <= 0.0 % | 12.3 % |
| splab130__buf_1 | on-grid access points (OpenROAD pin_access) | >= sky130_fd_sc_hd__buf_1's per pin | A R0 0 < 1; A MX 0 < 1; X R0 2 < 3; X MX 2 < 3 |
| splab130__buf_1 | met1 obstruction share / sky130_fd_sc_hd__buf_1 | <= 0.0 % | 15.8 % |
| splab130__buf_2 | on-grid access points (OpenROAD pin_access) | >= sky130_fd_sc_hd__buf_2's per pin | A R0 0 < 1; A MX 0 < 1; X R0 1 < 3; X MX 1 < 3 |
| splab130__buf_2 | met1 obstruction share / sky130_fd_sc_hd__buf_2 | <= 0.0 % | 15.8 % |
| splab130__buf_4 | on-grid access points (OpenROAD pin_access) | >= sky130_fd_sc_hd__buf_4's per pin | A R0 0 < 1; A MX 0 < 1; X R0 1 < 4; X MX 1 < 4 |
| splab130__buf_4 | met1 obstruction share / sky130_fd_sc_hd__buf_4 | <= 0.0 % | 15.7 % |
| splab130__buf_8 | on-grid access points (OpenROAD pin_access) | >= sky130_fd_sc_hd__buf_8's per pin | A R0 1 < 3; A MX 1 < 3; X R0 1 < 8; X MX 1 < 8 |
| splab130__buf_8 | met1 obstruction share / sky130_fd_sc_hd__buf_8 | <= 0.0 % | 13.4 % |
| splab130__clkbuf_4 | on-grid access points (OpenROAD pin_access) | >= sky130_fd_sc_hd__clkbuf_4's per pin | X R0 1 < 9; X MX 1 < 9 |
| splab130__clkbuf_4 | met1 obstruction share / sky130_fd_sc_hd__clkbuf_4 | <= 0.0 % | 14.1 % |
| splab130__conb_1 | on-grid access points (OpenROAD pin_access) | >= sky130_fd_sc_hd__conb_1's per pin | HI R0 2 < 4; HI MX 2 < 4; LO R0 1 < 4; LO MX 1 < 4 |
| splab130__dfrtp_1 | on-grid access points (OpenROAD pin_access) | >= sky130_fd_sc_hd__dfrtp_1's per pin | Q R0 1 < 4; Q MX 1 < 4; RESET_B R0 2 < 7; RESET_B MX 2 < 7 |
| splab130__dfrtp_1 | met1 obstruction share / sky130_fd_sc_hd__dfrtp_1 | <= 6.8 % | 21.1 % |
| splab130__dfxtp_1 | on-grid access points (OpenROAD pin_access) | >= sky130_fd_sc_hd__dfxtp_1's per pin | Q R0 2 < 3; Q MX 2 < 3 |
| splab130__dfxtp_1 | met1 obstruction share / sky130_fd_sc_hd__dfxtp_1 | <= 6.3 % | 16.6 % |
| splab130__dlxtp_1 | met1 obstruction share / sky130_fd_sc_hd__dlxtp_1 | <= 4.7 % | 13.5 % |
| splab130__edfxtp_1 | on-grid access points (OpenROAD pin_access) | >= sky130_fd_sc_hd__edfxtp_1's per pin | CLK R0 0 < 2; CLK MX 0 < 2 |
| splab130__edfxtp_1 | met1 obstruction share / sky130_fd_sc_hd__edfxtp_1 | <= 12.6 % | 23.0 % |
| splab130__fa_1 | on-grid access points (OpenROAD pin_access) | >= sky130_fd_sc_hd__fa_1's per pin | A R0 1 < 8; A MX 1 < 8; B R0 1 < 10; B MX 1 < 10; COUT R0 2 < 3; COUT MX 2 < 3; SUM R0 1 < 6; SUM MX 1 < 6 |
| splab130__fa_1 | met1 obstruction share / sky130_fd_sc_hd__fa_1 | <= 3.0 % | 23.2 % |
| splab130__fa_cpl_1 | on-grid access points (OpenROAD pin_access) | >= sky130_fd_sc_hd__fa_1's per pin | A R0 1 < 8; A MX 1 < 8; B R0 2 < 10; B MX 2 < 10; COUT R0 0 < 3; COUT MX 0 < 3; SUM R0 1 < 6; SUM MX 1 < 6 |
| splab130__fa_cpl_1 | met1 obstruction share / sky130_fd_sc_hd__fa_1 | <= 3.0 % | 30.9 % |
| splab130__gdi_and2_1 | on-grid access points (OpenROAD pin_access) | >= sky130_fd_sc_hd__and2_1's per pin | X R0 1 < 6; X MX 1 < 6 |
| splab130__gdi_and2_1 | met1 obstruction share / sky130_fd_sc_hd__and2_1 | <= 0.0 % | 13.5 % |
| splab130__gdi_f1 | on-grid access points (OpenROAD pin_access) | >= sky130_fd_sc_hd__and2b_1's per pin | A R0 1 < 2; A MX 1 < 2 |
| splab130__gdi_mux2_1 | on-grid access points (OpenROAD pin_access) | >= sky130_fd_sc_hd__mux2_1's per pin | A0 R0 0 < 3; A0 MX 0 < 3; A1 R0 2 < 4; A1 MX 2 < 4; S R0 0 < 2; S MX 0 < 2 |
| splab130__gdi_mux2_1 | met1 obstruction share / sky130_fd_sc_hd__mux2_1 | <= 0.0 % | 17.7 % |
| splab130__gdi_or2_1 | on-grid access points (OpenROAD pin_access) | >= sky130_fd_sc_hd__or2_1's per pin | A R0 1 < 2; A MX 1 < 2 |
| splab130__inv_4 | on-grid access points (OpenROAD pin_access) | >= sky130_fd_sc_hd__inv_4's per pin | A R0 1 < 4; A MX 1 < 4; Y R0 4 < 9; Y MX 4 < 9 |
| splab130__mux2_1 | on-grid access points (OpenROAD pin_access) | >= sky130_fd_sc_hd__mux2_1's per pin | A0 R0 2 < 3; A0 MX 2 < 3 |
| splab130__mux2_1 | met1 obstruction share / sky130_fd_sc_hd__mux2_1 | <= 0.0 % | 6.3 % |
| splab130__mux2i_1 | on-grid access points (OpenROAD pin_access) | >= sky130_fd_sc_hd__mux2i_1's per pin | Y R0 3 < 4; Y MX 3 < 4 |
| splab130__mux2i_1 | met1 obstruction share / sky130_fd_sc_hd__mux2i_1 | <= 0.0 % | 7.1 % |
| splab130__mux4_1 | met1 obstruction share / sky130_fd_sc_hd__mux4_1 | <= 8.6 % | 15.5 % |
| splab130__o21ai_1 | on-grid access points (OpenROAD pin_access) | >= sky130_fd_sc_hd__o21ai_1's per pin | A2 R0 1 < 4; A2 MX 1 < 4; B1 R0 0 < 1; B1 MX 0 < 1; Y R0 0 < 4; Y MX 0 < 4 |
| splab130__o21ai_1 | met1 obstruction share / sky130_fd_sc_hd__o21ai_1 | <= 0.0 % | 12.0 % |
| splab130__xnor2_1 | on-grid access points (OpenROAD pin_access) | >= sky130_fd_sc_hd__xnor2_1's per pin | B R0 0 < 3; B MX 0 < 3 |
| splab130__xnor2_1 | met1 obstruction share / sky130_fd_sc_hd__xnor2_1 | <= 0.0 % | 17.8 % |
| splab130__xor2_1 | on-grid access points (OpenROAD pin_access) | >= sky130_fd_sc_hd__xor2_1's per pin | B R0 0 < 3; B MX 0 < 3 |
| splab130__xor2_1 | met1 obstruction share / sky130_fd_sc_hd__xor2_1 | <= 0.0 % | 17.8 % |
| splab130__xor3_1 | on-grid access points (OpenROAD pin_access) | >= sky130_fd_sc_hd__xor3_1's per pin | X R0 4 < 6; X MX 4 < 6 |
| splab130__xor3_1 | met1 obstruction share / sky130_fd_sc_hd__xor3_1 | <= 5.9 % | 17.4 % |
| block gcd | fmax tt / kit | >= 0.8x | 0.73x (181 / 247 MHz) |
| block gcd | fmax ff / kit | >= 0.8x | 0.66x (252 / 379 MHz) |
| block gcd splab130 | hold slack ss/max | >= 0 ns | -0.046 ns |
| block gcd splab130 | max slew violations ss/max | 0 (pnr/signoff.toml [limits]) | 37 |
| block gcd sky130_fd_sc_hd | max slew violations ss/max | 0 (pnr/signoff.toml [limits]) | 2 |
| block dsp_core | detailed routing CPU time / kit | <= 1.2x | 7.05x (1833 / 260) |
| CI | wall time of a fresh clone | <= 45 min on 2 cores | 52.9 min, 0 failed (84aea7a) |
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
| ORFS platform | src/splab130/platform: splab130 as an OpenROAD-flow-scripts platform folder, generated from committed sources | built | not built |
| own-drawing check (verify/kit_xor.py) | a kit cell copied into a frame wider by a site or more scores as own work | mended | open: the overlap is measured only against kit cells of the same size, so a copy widened to another size is compared with none of the cells it came from (the kit's inv_1 with its boundary widened to 4 sites, check_kit_xor run on it: PASS, nearest of 16 kit cells 1.84x2.72 at 0.33); comparing every kit cell of the row's height at every offset is a redesign of the criterion, not made yet |
