# Lab 13 cells

Drawn by the project's generators (`python -m splab130 cells`); kit areas read from `sky130_fd_sc_hd.lef` when this report was written. Devices: W/L in um per finger.

| cell | size (um) | area (um2) | nearest kit cell | kit area (um2) | ratio | devices |
|---|---|---|---|---|---|---|
| splab130__a21oi_1 | 1.84 x 2.72 | 5.00 | sky130_fd_sc_hd__a21oi_1 | 5.00 | 1.00 | nfet 0.65/0.15 x3, pfet 1.00/0.15 x3 |
| splab130__buf_1 | 1.84 x 2.72 | 5.00 | sky130_fd_sc_hd__buf_1 | 3.75 | 1.33 | nfet 0.65/0.15, pfet 1.00/0.15, nfet_out 0.65/0.15, pfet_out 1.00/0.15 |
| splab130__buf_4 | 2.76 x 2.72 | 7.51 | sky130_fd_sc_hd__buf_4 | 7.51 | 1.00 | nfet 0.65/0.15, pfet 1.00/0.15, nfet_out 0.65/0.15 x4, pfet_out 1.00/0.15 x4 |
| splab130__buf_8 | 5.52 x 2.72 | 15.01 | sky130_fd_sc_hd__buf_8 | 15.01 | 1.00 | nfet 0.65/0.15 x2, pfet 1.00/0.15 x2, nfet_out 0.65/0.15 x8, pfet_out 1.00/0.15 x8 |
| splab130__clkbuf_4 | 3.22 x 2.72 | 8.76 | sky130_fd_sc_hd__clkbuf_4 | 7.51 | 1.17 | nfet 0.65/0.15, pfet 1.00/0.15 x2, nfet_out 0.65/0.15 x3, pfet_out 1.00/0.15 x4 |
| splab130__fill_4 | 1.84 x 2.72 | 5.00 | sky130_fd_sc_hd__fill_4 | 5.00 | 1.00 | none |
| splab130__fill_8 | 3.68 x 2.72 | 10.01 | sky130_fd_sc_hd__fill_8 | 10.01 | 1.00 | none |
| splab130__inv_4 | 2.30 x 2.72 | 6.26 | sky130_fd_sc_hd__inv_4 | 6.26 | 1.00 | nfet 0.65/0.15 x4, pfet 1.00/0.15 x4 |
| splab130__nand2_1 | 1.38 x 2.72 | 3.75 | sky130_fd_sc_hd__nand2_1 | 3.75 | 1.00 | nfet 0.65/0.15 x2, pfet 1.00/0.15 x2 |
| splab130__nor2_1 | 1.38 x 2.72 | 3.75 | sky130_fd_sc_hd__nor2_1 | 3.75 | 1.00 | nfet 0.65/0.15 x2, pfet 1.00/0.15 x2 |
| splab130__o21ai_1 | 1.84 x 2.72 | 5.00 | sky130_fd_sc_hd__o21ai_1 | 5.00 | 1.00 | nfet 0.65/0.15 x3, pfet 0.98/0.15 x3 |

Pictures: `reports/png/<path>/<cell>.png` (`python -m splab130 cells --png`).
