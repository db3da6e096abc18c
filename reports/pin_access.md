# Pin access: splab130 beside sky130_fd_sc_hd

Written by `python -m splab130 pin-access` (`src/splab130/pnr/pin_access.py`) from OpenROAD's own count: its detailed router's pin_access stage, as the router runs it, on a block of every cell and of the kit cell of the same function (the cell's nearest_kit, pins matched by kit_pins), each cell alone, placed once as drawn (R0) and once flipped (MX), with the platform's tracks (make_tracks.tcl), the tech LEF's vias and block.toml's routing layers. Every cell's origin sits on a site and on a track origin (columns 7.82 um apart).

- access: the points the router finds on the pin, on the grid (x on an li1 track, 0.23 + k 0.46 um; y on a met1 track, 0.17 + k 0.34 um: a via with no jog) and in all (its first pass takes every point on the grid, then off-grid kinds only until a pin has a few, so the total is no measure of ease), as drawn / flipped.
- tracks h / v: the met1 tracks (horizontal) and li1 tracks (vertical) whose centre line runs through the pin's shape; area: the pin's shape on its layer.
- met1 share: the cell's met1 obstructions (LEF OBS) over its area.

Gates (`src/splab130/unmet/targets.toml` [pins]): each pin at least as many access points on the grid as the kit cell's pin of the same role, as drawn and flipped (a cell the kit has no cell of the function for: at least 2); met1 share at most the kit cell's. A miss is a row of reports/unmet.md; bold marks it here.

| cell | pin | on grid | all | area um2 | tracks h / v | kit cell, pin | kit on grid | kit all | kit area um2 | kit tracks h / v | met1 share | kit met1 share |
|---|---|---:|---:|---:|---:|---|---:|---:|---:|---:|---:|---:|
| splab130__buf_2 | A | **0 / 0** | 5 / 5 | 0.068 | 1 / 1 | sky130_fd_sc_hd__buf_2 A | 1 / 1 | 4 / 4 | 0.131 | 1 / 1 | **15.8 %** | 0.0 % |
|  | X | **1 / 1** | 5 / 5 | 0.377 | 6 / 1 | X | 3 / 3 | 3 / 3 | 0.501 | 6 / 1 |  |  |
| splab130__conb_1 | HI | **2 / 2** | 8 / 8 | 0.203 | 3 / 1 | sky130_fd_sc_hd__conb_1 HI | 4 / 4 | 4 / 4 | 0.772 | 4 / 1 | 0.0 % | 0.0 % |
|  | LO | **1 / 1** | 5 / 5 | 0.175 | 1 / 1 | LO | 4 / 4 | 4 / 4 | 0.806 | 4 / 1 |  |  |
| splab130__inv_1 | A | 1 / 1 | 5 / 5 | 0.108 | 1 / 1 | sky130_fd_sc_hd__inv_1 A | 0 / 0 | 16 / 16 | 0.079 | 1 / 0 | 0.0 % | 0.0 % |
|  | Y | 6 / 6 | 6 / 6 | 0.963 | 5 / 1 | Y | 0 / 0 | 6 / 6 | 0.669 | 6 / 0 |  |  |
| splab130__inv_2 | A | 1 / 1 | 10 / 10 | 0.106 | 1 / 1 | sky130_fd_sc_hd__inv_2 A | 1 / 1 | 16 / 16 | 0.083 | 1 / 1 | 0.0 % | 0.0 % |
|  | Y | 7 / 7 | 7 / 7 | 0.454 | 6 / 2 | Y | 6 / 6 | 6 / 6 | 0.681 | 6 / 1 |  |  |
| splab130__mux2_1 | A0 | **2 / 2** | 8 / 8 | 0.394 | 6 / 1 | sky130_fd_sc_hd__mux2_1 A0 | 3 / 3 | 3 / 3 | 0.319 | 3 / 1 | **6.3 %** | 0.0 % |
|  | A1 | 4 / 4 | 4 / 4 | 0.566 | 6 / 2 | A1 | 4 / 4 | 4 / 4 | 0.566 | 4 / 2 |  |  |
|  | S | 3 / 3 | 3 / 3 | 0.194 | 3 / 1 | S | 2 / 2 | 3 / 3 | 0.830 | 4 / 6 |  |  |
|  | X | 6 / 6 | 6 / 6 | 0.518 | 6 / 1 | X | 3 / 3 | 3 / 3 | 0.584 | 6 / 1 |  |  |
| splab130__mux2i_1 | A0 | 2 / 2 | 8 / 8 | 0.394 | 6 / 1 | sky130_fd_sc_hd__mux2i_1 A0 | 1 / 1 | 16 / 16 | 0.075 | 1 / 1 | **7.1 %** | 0.0 % |
|  | A1 | 3 / 3 | 3 / 3 | 0.493 | 6 / 2 | A1 | 2 / 2 | 9 / 9 | 0.223 | 3 / 1 |  |  |
|  | S | 3 / 3 | 3 / 3 | 0.194 | 3 / 1 | S | 3 / 3 | 3 / 3 | 0.288 | 3 / 1 |  |  |
|  | Y | **3 / 3** | 3 / 3 | 0.606 | 6 / 3 | Y | 4 / 4 | 4 / 4 | 0.331 | 4 / 1 |  |  |
| splab130__gdi_f1 | A | **1 / 1** | 9 / 9 | 0.117 | 1 / 1 | sky130_fd_sc_hd__and2b_1 B | 2 / 2 | 3 / 3 | 0.215 | 1 / 2 | 0.0 % | 0.0 % |
|  | B | 3 / 3 | 3 / 3 | 0.212 | 3 / 1 | A_N | 3 / 3 | 3 / 3 | 0.255 | 3 / 1 |  |  |
|  | Y | 5 / 5 | 5 / 5 | 0.683 | 6 / 3 | X | 4 / 4 | 4 / 4 | 0.505 | 6 / 1 |  |  |
| splab130__gdi_f2 | A | 1 / 1 | 9 / 9 | 0.117 | 1 / 1 | sky130_fd_sc_hd__or2b_1 B_N | 1 / 1 | 16 / 16 | 0.084 | 1 / 1 | 0.0 % | 0.0 % |
|  | B | 3 / 3 | 3 / 3 | 0.212 | 3 / 1 | A | 3 / 3 | 3 / 3 | 0.394 | 1 / 3 |  |  |
|  | Y | 6 / 6 | 6 / 6 | 0.648 | 6 / 1 | X | 4 / 4 | 4 / 4 | 0.480 | 6 / 1 |  |  |
| splab130__gdi_and2_1 | A | 3 / 3 | 3 / 3 | 0.174 | 3 / 1 | sky130_fd_sc_hd__and2_1 A | 3 / 3 | 3 / 3 | 0.264 | 2 / 2 | **13.5 %** | 0.0 % |
|  | B | 2 / 2 | 7 / 7 | 0.117 | 2 / 1 | B | 1 / 1 | 16 / 16 | 0.085 | 1 / 1 |  |  |
|  | X | **1 / 1** | 5 / 5 | 0.184 | 3 / 1 | X | 6 / 6 | 6 / 6 | 0.758 | 6 / 1 |  |  |
| splab130__gdi_or2_1 | A | **1 / 1** | 5 / 5 | 0.106 | 1 / 1 | sky130_fd_sc_hd__or2_1 A | 2 / 2 | 8 / 8 | 0.148 | 2 / 1 | 0.0 % | 0.0 % |
|  | B | 3 / 3 | 3 / 3 | 0.229 | 3 / 1 | B | 2 / 2 | 4 / 4 | 0.199 | 2 / 1 |  |  |
|  | X | 6 / 6 | 6 / 6 | 0.604 | 6 / 1 | X | 6 / 6 | 6 / 6 | 1.004 | 6 / 2 |  |  |
| splab130__gdi_mux2_1 | A0 | **0 / 0** | 2 / 2 | 0.118 | 2 / 1 | sky130_fd_sc_hd__mux2_1 A0 | 3 / 3 | 3 / 3 | 0.319 | 3 / 1 | **17.7 %** | 0.0 % |
|  | A1 | **2 / 2** | 4 / 4 | 0.209 | 4 / 1 | A1 | 4 / 4 | 4 / 4 | 0.566 | 4 / 2 |  |  |
|  | S | **0 / 0** | 1 / 1 | 0.129 | 0 / 1 | S | 2 / 2 | 3 / 3 | 0.830 | 4 / 6 |  |  |
|  | X | 7 / 7 | 7 / 7 | 1.234 | 6 / 2 | X | 3 / 3 | 3 / 3 | 0.584 | 6 / 1 |  |  |
| splab130__xnor2_1 | A | 1 / 1 | 4 / 4 | 0.175 | 2 / 1 | sky130_fd_sc_hd__xnor2_1 A | 1 / 1 | 3 / 3 | 0.139 | 1 / 2 | **17.8 %** | 0.0 % |
|  | B | **0 / 0** | 2 / 2 | 0.360 | 6 / 0 | B | 3 / 3 | 3 / 3 | 0.508 | 2 / 4 |  |  |
|  | Y | 4 / 4 | 4 / 4 | 0.424 | 6 / 1 | Y | 3 / 3 | 3 / 3 | 0.537 | 6 / 2 |  |  |
| splab130__xor2_1 | A | 1 / 1 | 4 / 4 | 0.175 | 2 / 1 | sky130_fd_sc_hd__xor2_1 A | 1 / 1 | 4 / 4 | 0.110 | 1 / 1 | **17.8 %** | 0.0 % |
|  | B | **0 / 0** | 2 / 2 | 0.360 | 6 / 0 | B | 3 / 3 | 3 / 3 | 0.430 | 2 / 3 |  |  |
|  | X | 4 / 4 | 4 / 4 | 0.424 | 6 / 1 | X | 3 / 3 | 3 / 3 | 0.717 | 6 / 3 |  |  |
| splab130__mux4_1 | A0 | 2 / 2 | 8 / 8 | 0.394 | 6 / 1 | sky130_fd_sc_hd__mux4_1 A0 | 2 / 2 | 4 / 4 | 0.270 | 2 / 1 | **15.5 %** | 8.6 % |
|  | A1 | 4 / 4 | 4 / 4 | 0.566 | 6 / 2 | A1 | 2 / 2 | 4 / 4 | 0.214 | 2 / 1 |  |  |
|  | A2 | 4 / 4 | 4 / 4 | 0.551 | 6 / 3 | A2 | 0 / 0 | 4 / 4 | 0.205 | 2 / 1 |  |  |
|  | A3 | 4 / 4 | 4 / 4 | 0.566 | 6 / 2 | A3 | 2 / 2 | 4 / 4 | 0.152 | 2 / 1 |  |  |
|  | S0 | 3 / 3 | 3 / 3 | 0.194 | 3 / 1 | S0 | 2 / 2 | 8 / 8 | 0.300 | 3 / 1 |  |  |
|  | S1 | 2 / 2 | 6 / 6 | 0.152 | 2 / 1 | S1 | 2 / 2 | 8 / 8 | 0.197 | 2 / 1 |  |  |
|  | X | 9 / 9 | 9 / 9 | 0.823 | 6 / 4 | X | 6 / 6 | 6 / 6 | 0.575 | 6 / 1 |  |  |
| splab130__xor3_1 | A | 1 / 1 | 4 / 4 | 0.120 | 1 / 1 | sky130_fd_sc_hd__xor3_1 A | 1 / 1 | 3 / 3 | 0.102 | 1 / 1 | **17.4 %** | 5.9 % |
|  | B | 1 / 1 | 4 / 4 | 0.386 | 6 / 1 | B | 1 / 1 | 4 / 4 | 0.175 | 2 / 1 |  |  |
|  | C | 6 / 6 | 6 / 6 | 0.660 | 3 / 2 | C | 1 / 1 | 3 / 3 | 0.209 | 1 / 1 |  |  |
|  | X | **4 / 4** | 4 / 4 | 0.465 | 6 / 1 | X | 6 / 6 | 6 / 6 | 0.991 | 6 / 1 |  |  |
| splab130__fa_1 | A | **1 / 1** | 6 / 6 | 0.362 | 4 / 1 | sky130_fd_sc_hd__fa_1 A | 8 / 8 | 8 / 8 | 0.856 (met1) | 1 / 12 | **23.2 %** | 3.0 % |
|  | B | **1 / 1** | 3 / 3 | 0.376 | 6 / 1 | B | 10 / 10 | 10 / 10 | 0.701 (met1) | 1 / 10 |  |  |
|  | CIN | 3 / 3 | 3 / 3 | 0.863 | 6 / 2 | CIN | 1 / 1 | 4 / 4 | 1.081 | 3 / 8 |  |  |
|  | COUT | **2 / 2** | 6 / 6 | 0.357 | 6 / 1 | COUT | 3 / 3 | 3 / 3 | 0.519 | 6 / 1 |  |  |
|  | SUM | **1 / 1** | 4 / 4 | 0.357 | 6 / 1 | SUM | 6 / 6 | 6 / 6 | 0.837 | 6 / 1 |  |  |
| splab130__fa_cpl_1 | A | **1 / 1** | 3 / 3 | 0.223 | 4 / 1 | sky130_fd_sc_hd__fa_1 A | 8 / 8 | 8 / 8 | 0.856 (met1) | 1 / 12 | **30.9 %** | 3.0 % |
|  | B | **2 / 2** | 7 / 7 | 0.298 | 4 / 1 | B | 10 / 10 | 10 / 10 | 0.701 (met1) | 1 / 10 |  |  |
|  | CIN | 2 / 2 | 7 / 7 | 0.298 | 4 / 1 | CIN | 1 / 1 | 4 / 4 | 1.081 | 3 / 8 |  |  |
|  | COUT | **0 / 0** | 3 / 3 | 0.354 | 6 / 0 | COUT | 3 / 3 | 3 / 3 | 0.519 | 6 / 1 |  |  |
|  | SUM | **1 / 1** | 4 / 4 | 0.404 | 6 / 1 | SUM | 6 / 6 | 6 / 6 | 0.837 | 6 / 1 |  |  |
| splab130__diode_2 | DIODE | 12 / 12 | 12 / 12 | 1.610 | 6 / 2 | sky130_fd_sc_hd__diode_2 DIODE | 12 / 12 | 12 / 12 | 1.657 | 6 / 2 | 0.0 % | 0.0 % |
| splab130__dfrtp_1 | CLK | 4 / 4 | 4 / 4 | 0.583 | 4 / 2 | sky130_fd_sc_hd__dfrtp_1 CLK | 2 / 2 | 6 / 6 | 0.228 | 2 / 1 | **21.1 %** | 6.8 % |
|  | D | 2 / 2 | 8 / 8 | 0.372 | 6 / 1 | D | 2 / 2 | 8 / 8 | 0.738 | 5 / 1 |  |  |
|  | Q | **1 / 1** | 4 / 4 | 0.432 | 6 / 1 | Q | 4 / 4 | 4 / 4 | 0.496 | 6 / 1 |  |  |
|  | RESET_B | **2 / 2** | 3 / 3 | 0.305 | 4 / 2 | RESET_B | 7 / 7 | 7 / 7 | 0.734 (met1) | 2 / 9 |  |  |
| splab130__dfxtp_1 | CLK | 3 / 3 | 3 / 3 | 0.301 | 4 / 1 | sky130_fd_sc_hd__dfxtp_1 CLK | 2 / 2 | 7 / 7 | 0.228 | 2 / 1 | **16.6 %** | 6.3 % |
|  | D | 3 / 3 | 3 / 3 | 0.444 | 6 / 1 | D | 0 / 0 | 5 / 5 | 0.266 | 3 / 1 |  |  |
|  | Q | **2 / 2** | 4 / 4 | 0.544 | 6 / 1 | Q | 3 / 3 | 3 / 3 | 0.604 | 6 / 1 |  |  |
| splab130__dlxtp_1 | D | 2 / 2 | 3 / 3 | 0.435 | 6 / 2 | sky130_fd_sc_hd__dlxtp_1 D | 1 / 1 | 9 / 9 | 0.122 | 1 / 1 | **13.5 %** | 4.7 % |
|  | GATE | 3 / 3 | 3 / 3 | 0.301 | 4 / 1 | GATE | 2 / 2 | 9 / 9 | 0.154 | 2 / 1 |  |  |
|  | Q | 5 / 5 | 5 / 5 | 1.238 | 6 / 2 | Q | 3 / 3 | 3 / 3 | 0.475 | 6 / 1 |  |  |
| splab130__edfxtp_1 | CLK | **0 / 0** | 1 / 1 | 0.192 | 4 / 1 | sky130_fd_sc_hd__edfxtp_1 CLK | 2 / 2 | 7 / 7 | 0.228 | 2 / 1 | **23.0 %** | 12.6 % |
|  | D | 2 / 2 | 3 / 3 | 0.441 | 6 / 2 | D | 0 / 0 | 7 / 7 | 0.210 | 3 / 0 |  |  |
|  | DE | 1 / 1 | 2 / 2 | 0.204 | 4 / 1 | DE | 0 / 0 | 4 / 4 | 0.231 | 2 / 1 |  |  |
|  | Q | 1 / 1 | 4 / 4 | 0.432 | 6 / 1 | Q | 0 / 0 | 6 / 6 | 0.698 | 6 / 0 |  |  |
| splab130__a21oi_1 | A1 | **1 / 1** | 10 / 10 | 0.106 | 1 / 1 | sky130_fd_sc_hd__a21oi_1 A1 | 3 / 3 | 3 / 3 | 0.280 | 3 / 1 | **12.3 %** | 0.0 % |
|  | A2 | 1 / 1 | 5 / 5 | 0.226 | 3 / 1 | A2 | 1 / 1 | 16 / 16 | 0.097 | 1 / 1 |  |  |
|  | B1 | **1 / 1** | 6 / 6 | 0.072 | 1 / 1 | B1 | 2 / 2 | 9 / 9 | 0.156 | 2 / 1 |  |  |
|  | Y | **1 / 1** | 5 / 5 | 0.304 | 3 / 1 | Y | 2 / 2 | 6 / 6 | 0.585 | 6 / 2 |  |  |
| splab130__buf_1 | A | **0 / 0** | 5 / 5 | 0.068 | 1 / 1 | sky130_fd_sc_hd__buf_1 A | 1 / 1 | 10 / 10 | 0.126 | 1 / 1 | **15.8 %** | 0.0 % |
|  | X | **2 / 2** | 3 / 3 | 0.454 | 6 / 2 | X | 3 / 3 | 3 / 3 | 0.520 | 6 / 1 |  |  |
| splab130__buf_4 | A | **0 / 0** | 5 / 5 | 0.068 | 1 / 1 | sky130_fd_sc_hd__buf_4 A | 1 / 1 | 4 / 4 | 0.091 | 1 / 1 | **15.7 %** | 0.0 % |
|  | X | **1 / 1** | 5 / 5 | 0.867 | 6 / 3 | X | 4 / 4 | 4 / 4 | 1.063 | 6 / 2 |  |  |
| splab130__buf_8 | A | **1 / 1** | 10 / 10 | 0.106 | 1 / 1 | sky130_fd_sc_hd__buf_8 A | 3 / 3 | 3 / 3 | 0.220 | 1 / 3 | **13.4 %** | 0.0 % |
|  | X | **1 / 1** | 7 / 7 | 1.850 | 6 / 6 | X | 8 / 8 | 8 / 8 | 1.957 | 6 / 6 |  |  |
| splab130__clkbuf_4 | A | 3 / 3 | 3 / 3 | 0.203 | 3 / 1 | sky130_fd_sc_hd__clkbuf_4 A | 2 / 2 | 4 / 4 | 0.200 | 2 / 1 | **14.1 %** | 0.0 % |
|  | X | **1 / 1** | 6 / 6 | 0.870 | 6 / 2 | X | 9 / 9 | 9 / 9 | 1.327 | 6 / 4 |  |  |
| splab130__inv_4 | A | **1 / 1** | 10 / 10 | 0.106 | 1 / 1 | sky130_fd_sc_hd__inv_4 A | 4 / 4 | 4 / 4 | 0.407 | 1 / 4 | 0.0 % | 0.0 % |
|  | Y | **4 / 4** | 4 / 4 | 0.974 | 6 / 4 | Y | 9 / 9 | 9 / 9 | 1.565 | 6 / 4 |  |  |
| splab130__nand2_1 | A | 1 / 1 | 10 / 10 | 0.106 | 1 / 1 | sky130_fd_sc_hd__nand2_1 A | 1 / 1 | 16 / 16 | 0.084 | 1 / 1 | 0.0 % | 0.0 % |
|  | B | 1 / 1 | 10 / 10 | 0.106 | 1 / 1 | B | 1 / 1 | 6 / 6 | 0.090 | 1 / 1 |  |  |
|  | Y | 7 / 7 | 7 / 7 | 0.594 | 6 / 2 | Y | 6 / 6 | 6 / 6 | 0.863 | 6 / 2 |  |  |
| splab130__nor2_1 | A | 1 / 1 | 10 / 10 | 0.106 | 1 / 1 | sky130_fd_sc_hd__nor2_1 A | 1 / 1 | 4 / 4 | 0.087 | 1 / 1 | 0.0 % | 0.0 % |
|  | B | 1 / 1 | 10 / 10 | 0.106 | 1 / 1 | B | 1 / 1 | 4 / 4 | 0.087 | 1 / 1 |  |  |
|  | Y | 8 / 8 | 8 / 8 | 0.708 | 6 / 2 | Y | 6 / 6 | 6 / 6 | 0.688 | 6 / 2 |  |  |
| splab130__o21ai_1 | A1 | 1 / 1 | 10 / 10 | 0.106 | 1 / 1 | sky130_fd_sc_hd__o21ai_1 A1 | 1 / 1 | 14 / 14 | 0.086 | 1 / 1 | **12.0 %** | 0.0 % |
|  | A2 | **1 / 1** | 6 / 6 | 0.285 | 4 / 1 | A2 | 4 / 4 | 4 / 4 | 0.332 | 4 / 1 |  |  |
|  | B1 | **0 / 0** | 2 / 2 | 0.087 | 1 / 1 | B1 | 1 / 1 | 10 / 10 | 0.088 | 1 / 1 |  |  |
|  | Y | **0 / 0** | 2 / 2 | 0.170 | 3 / 1 | Y | 4 / 4 | 4 / 4 | 0.571 | 6 / 2 |  |  |

44 misses:

- splab130__buf_2: on-grid access points (OpenROAD pin_access): A R0 0 < 1; A MX 0 < 1; X R0 1 < 3; X MX 1 < 3 (target >= sky130_fd_sc_hd__buf_2's per pin)
- splab130__buf_2: met1 obstruction share / sky130_fd_sc_hd__buf_2: 15.8 % (target <= 0.0 %)
- splab130__conb_1: on-grid access points (OpenROAD pin_access): HI R0 2 < 4; HI MX 2 < 4; LO R0 1 < 4; LO MX 1 < 4 (target >= sky130_fd_sc_hd__conb_1's per pin)
- splab130__mux2_1: on-grid access points (OpenROAD pin_access): A0 R0 2 < 3; A0 MX 2 < 3 (target >= sky130_fd_sc_hd__mux2_1's per pin)
- splab130__mux2_1: met1 obstruction share / sky130_fd_sc_hd__mux2_1: 6.3 % (target <= 0.0 %)
- splab130__mux2i_1: on-grid access points (OpenROAD pin_access): Y R0 3 < 4; Y MX 3 < 4 (target >= sky130_fd_sc_hd__mux2i_1's per pin)
- splab130__mux2i_1: met1 obstruction share / sky130_fd_sc_hd__mux2i_1: 7.1 % (target <= 0.0 %)
- splab130__gdi_f1: on-grid access points (OpenROAD pin_access): A R0 1 < 2; A MX 1 < 2 (target >= sky130_fd_sc_hd__and2b_1's per pin)
- splab130__gdi_and2_1: on-grid access points (OpenROAD pin_access): X R0 1 < 6; X MX 1 < 6 (target >= sky130_fd_sc_hd__and2_1's per pin)
- splab130__gdi_and2_1: met1 obstruction share / sky130_fd_sc_hd__and2_1: 13.5 % (target <= 0.0 %)
- splab130__gdi_or2_1: on-grid access points (OpenROAD pin_access): A R0 1 < 2; A MX 1 < 2 (target >= sky130_fd_sc_hd__or2_1's per pin)
- splab130__gdi_mux2_1: on-grid access points (OpenROAD pin_access): A0 R0 0 < 3; A0 MX 0 < 3; A1 R0 2 < 4; A1 MX 2 < 4; S R0 0 < 2; S MX 0 < 2 (target >= sky130_fd_sc_hd__mux2_1's per pin)
- splab130__gdi_mux2_1: met1 obstruction share / sky130_fd_sc_hd__mux2_1: 17.7 % (target <= 0.0 %)
- splab130__xnor2_1: on-grid access points (OpenROAD pin_access): B R0 0 < 3; B MX 0 < 3 (target >= sky130_fd_sc_hd__xnor2_1's per pin)
- splab130__xnor2_1: met1 obstruction share / sky130_fd_sc_hd__xnor2_1: 17.8 % (target <= 0.0 %)
- splab130__xor2_1: on-grid access points (OpenROAD pin_access): B R0 0 < 3; B MX 0 < 3 (target >= sky130_fd_sc_hd__xor2_1's per pin)
- splab130__xor2_1: met1 obstruction share / sky130_fd_sc_hd__xor2_1: 17.8 % (target <= 0.0 %)
- splab130__mux4_1: met1 obstruction share / sky130_fd_sc_hd__mux4_1: 15.5 % (target <= 8.6 %)
- splab130__xor3_1: on-grid access points (OpenROAD pin_access): X R0 4 < 6; X MX 4 < 6 (target >= sky130_fd_sc_hd__xor3_1's per pin)
- splab130__xor3_1: met1 obstruction share / sky130_fd_sc_hd__xor3_1: 17.4 % (target <= 5.9 %)
- splab130__fa_1: on-grid access points (OpenROAD pin_access): A R0 1 < 8; A MX 1 < 8; B R0 1 < 10; B MX 1 < 10; COUT R0 2 < 3; COUT MX 2 < 3; SUM R0 1 < 6; SUM MX 1 < 6 (target >= sky130_fd_sc_hd__fa_1's per pin)
- splab130__fa_1: met1 obstruction share / sky130_fd_sc_hd__fa_1: 23.2 % (target <= 3.0 %)
- splab130__fa_cpl_1: on-grid access points (OpenROAD pin_access): A R0 1 < 8; A MX 1 < 8; B R0 2 < 10; B MX 2 < 10; COUT R0 0 < 3; COUT MX 0 < 3; SUM R0 1 < 6; SUM MX 1 < 6 (target >= sky130_fd_sc_hd__fa_1's per pin)
- splab130__fa_cpl_1: met1 obstruction share / sky130_fd_sc_hd__fa_1: 30.9 % (target <= 3.0 %)
- splab130__dfrtp_1: on-grid access points (OpenROAD pin_access): Q R0 1 < 4; Q MX 1 < 4; RESET_B R0 2 < 7; RESET_B MX 2 < 7 (target >= sky130_fd_sc_hd__dfrtp_1's per pin)
- splab130__dfrtp_1: met1 obstruction share / sky130_fd_sc_hd__dfrtp_1: 21.1 % (target <= 6.8 %)
- splab130__dfxtp_1: on-grid access points (OpenROAD pin_access): Q R0 2 < 3; Q MX 2 < 3 (target >= sky130_fd_sc_hd__dfxtp_1's per pin)
- splab130__dfxtp_1: met1 obstruction share / sky130_fd_sc_hd__dfxtp_1: 16.6 % (target <= 6.3 %)
- splab130__dlxtp_1: met1 obstruction share / sky130_fd_sc_hd__dlxtp_1: 13.5 % (target <= 4.7 %)
- splab130__edfxtp_1: on-grid access points (OpenROAD pin_access): CLK R0 0 < 2; CLK MX 0 < 2 (target >= sky130_fd_sc_hd__edfxtp_1's per pin)
- splab130__edfxtp_1: met1 obstruction share / sky130_fd_sc_hd__edfxtp_1: 23.0 % (target <= 12.6 %)
- splab130__a21oi_1: on-grid access points (OpenROAD pin_access): A1 R0 1 < 3; A1 MX 1 < 3; B1 R0 1 < 2; B1 MX 1 < 2; Y R0 1 < 2; Y MX 1 < 2 (target >= sky130_fd_sc_hd__a21oi_1's per pin)
- splab130__a21oi_1: met1 obstruction share / sky130_fd_sc_hd__a21oi_1: 12.3 % (target <= 0.0 %)
- splab130__buf_1: on-grid access points (OpenROAD pin_access): A R0 0 < 1; A MX 0 < 1; X R0 2 < 3; X MX 2 < 3 (target >= sky130_fd_sc_hd__buf_1's per pin)
- splab130__buf_1: met1 obstruction share / sky130_fd_sc_hd__buf_1: 15.8 % (target <= 0.0 %)
- splab130__buf_4: on-grid access points (OpenROAD pin_access): A R0 0 < 1; A MX 0 < 1; X R0 1 < 4; X MX 1 < 4 (target >= sky130_fd_sc_hd__buf_4's per pin)
- splab130__buf_4: met1 obstruction share / sky130_fd_sc_hd__buf_4: 15.7 % (target <= 0.0 %)
- splab130__buf_8: on-grid access points (OpenROAD pin_access): A R0 1 < 3; A MX 1 < 3; X R0 1 < 8; X MX 1 < 8 (target >= sky130_fd_sc_hd__buf_8's per pin)
- splab130__buf_8: met1 obstruction share / sky130_fd_sc_hd__buf_8: 13.4 % (target <= 0.0 %)
- splab130__clkbuf_4: on-grid access points (OpenROAD pin_access): X R0 1 < 9; X MX 1 < 9 (target >= sky130_fd_sc_hd__clkbuf_4's per pin)
- splab130__clkbuf_4: met1 obstruction share / sky130_fd_sc_hd__clkbuf_4: 14.1 % (target <= 0.0 %)
- splab130__inv_4: on-grid access points (OpenROAD pin_access): A R0 1 < 4; A MX 1 < 4; Y R0 4 < 9; Y MX 4 < 9 (target >= sky130_fd_sc_hd__inv_4's per pin)
- splab130__o21ai_1: on-grid access points (OpenROAD pin_access): A2 R0 1 < 4; A2 MX 1 < 4; B1 R0 0 < 1; B1 MX 0 < 1; Y R0 0 < 4; Y MX 0 < 4 (target >= sky130_fd_sc_hd__o21ai_1's per pin)
- splab130__o21ai_1: met1 obstruction share / sky130_fd_sc_hd__o21ai_1: 12.0 % (target <= 0.0 %)
