# Figures not yet met

Written by `python -m splab130 unmet` from the measured figures (reports/datasheet.md, reports/block.json, reports/ci.json, labs/) against `src/splab130/unmet/targets.toml`; do not edit by hand. CI prints it at the end of every run; `make release` refuses while it has a row.

109 rows.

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
| splab130__gdi_and2_1 | delay tt / sky130_fd_sc_hd__and2_1 through our flow | <= 1x | 1.80x (350 / 194) |
| splab130__gdi_and2_1 | delay ss / sky130_fd_sc_hd__and2_1 through our flow | <= 1x | 3.15x (909 / 289) |
| splab130__gdi_and2_1 | delay ff / sky130_fd_sc_hd__and2_1 through our flow | <= 1x | 1.32x (194 / 147) |
| splab130__gdi_and2_1 | energy tt / sky130_fd_sc_hd__and2_1 through our flow | <= 1x | 1.12x (20.2 / 18) |
| splab130__gdi_and2_1 | energy ss / sky130_fd_sc_hd__and2_1 through our flow | <= 1x | 1.22x (17.5 / 14.4) |
| splab130__gdi_and2_1 | energy ff / sky130_fd_sc_hd__and2_1 through our flow | <= 1x | 1.12x (23.3 / 20.8) |
| splab130__gdi_or2_1 | area / sky130_fd_sc_hd__or2_1 | <= 1x | 1.60x (10.01 / 6.26) |
| splab130__gdi_or2_1 | delay tt / sky130_fd_sc_hd__or2_1 through our flow | <= 1x | 1.03x (280 / 273) |
| splab130__gdi_or2_1 | delay ss / sky130_fd_sc_hd__or2_1 through our flow | <= 1x | 1.71x (759 / 443) |
| splab130__gdi_or2_1 | energy tt / sky130_fd_sc_hd__or2_1 through our flow | <= 1x | 1.28x (23 / 17.9) |
| splab130__gdi_or2_1 | energy ss / sky130_fd_sc_hd__or2_1 through our flow | <= 1x | 1.29x (18.6 / 14.4) |
| splab130__gdi_or2_1 | energy ff / sky130_fd_sc_hd__or2_1 through our flow | <= 1x | 1.27x (26.5 / 20.8) |
| splab130__gdi_mux2_1 | area / sky130_fd_sc_hd__mux2_1 | <= 1x | 1.56x (17.52 / 11.26) |
| splab130__gdi_mux2_1 | delay tt / sky130_fd_sc_hd__mux2_1 through our flow | <= 1x | 2.99x (1087 / 364) |
| splab130__gdi_mux2_1 | delay ss / sky130_fd_sc_hd__mux2_1 through our flow | <= 1x | 2.55x (1564 / 614) |
| splab130__gdi_mux2_1 | delay ff / sky130_fd_sc_hd__mux2_1 through our flow | <= 1x | 3.74x (913 / 244) |
| splab130__gdi_mux2_1 | energy tt / sky130_fd_sc_hd__mux2_1 through our flow | <= 1x | 2.30x (47.9 / 20.8) |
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
| splab130__gdi_and2_1 | Liberty tt X<-B positive_unate cell_rise (1.5 ns, 0.0005) | confirmed by the independent bench (tests/liberty_bench.py) | disputed: history-dependent GDI node: 0.2205 ns from the DC state (stated), 0.169 ns a few ns after B fell, 0.251 ns after A rose with B low |
| splab130__gdi_and2_1 | Liberty ss X<-B positive_unate cell_rise (5 ns, 0.0005) | confirmed by the independent bench (tests/liberty_bench.py) | disputed: history-dependent GDI node: 0.570 ns from the DC state (stated), 0.440 ns a few ns after B fell |
| splab130__gdi_and2_1 | Liberty ff X<-B positive_unate cell_rise (1.5 ns, 0.0005) | confirmed by the independent bench (tests/liberty_bench.py) | disputed: history-dependent GDI node: 0.0724 ns from the DC state (stated), 0.0399 ns a few ns after B fell |
| splab130__gdi_and2_1 | Liberty ss X<-B fall_power (0.223607 ns, 0.0129705) | confirmed by the independent bench (tests/liberty_bench.py) | disputed: energy depends on the window: a slowly settling GDI node draws a static current above the state's leakage after the edge (0.00625 stated, 0.00284 on the bench's window) |
| splab130__fa_1 | Liberty ss COUT<-CIN rise_power (5 ns, 0.341044) | confirmed by the independent bench (tests/liberty_bench.py) | disputed: the characterizer's window ends within 1 % of the rail but 5.5 fJ short on 0.34 pF (stated 0.000055 pJ, settled 0.0023) |
| block gcd | fmax tt / kit | >= 0.8x | 0.76x (186 / 247 MHz) |
| block gcd | fmax ff / kit | >= 0.8x | 0.64x (243 / 379 MHz) |
| block gcd splab130 | max slew violations ss/max | 0 (pnr/signoff.toml [limits]) | 51 |
| block gcd sky130_fd_sc_hd | max slew violations ss/max | 0 (pnr/signoff.toml [limits]) | 2 |
| CI | wall time of a fresh clone | <= 45 min on 2 cores | not measured (no reports/ci.json) |
