# Lab 1 cells

Drawn by the project's generators (`python -m splab130 cells`); kit areas read from `sky130_fd_sc_hd.lef` when this report was written. Devices: W/L in um per finger.

| cell | size (um) | area (um2) | nearest kit cell | kit area (um2) | ratio | devices |
|---|---|---|---|---|---|---|
| splab130__buf_2 | 1.84 x 2.72 | 5.00 | sky130_fd_sc_hd__buf_2 | 5.00 | 1.00 | nfet 0.65/0.15, pfet 1.00/0.15, nfet_out 0.65/0.15 x2, pfet_out 1.00/0.15 x2 |
| splab130__conb_1 | 1.38 x 2.72 | 3.75 | sky130_fd_sc_hd__conb_1 | 3.75 | 1.00 | nfet 0.65/0.15, nfet_diode 0.65/0.15, pfet 1.00/0.15, pfet_diode 1.00/0.15 |
| splab130__fill_1 | 0.46 x 2.72 | 1.25 | sky130_fd_sc_hd__fill_1 | 1.25 | 1.00 | none |
| splab130__fill_2 | 0.92 x 2.72 | 2.50 | sky130_fd_sc_hd__fill_2 | 2.50 | 1.00 | none |
| splab130__inv_1 | 1.38 x 2.72 | 3.75 | sky130_fd_sc_hd__inv_1 | 3.75 | 1.00 | nfet 0.65/0.15, pfet 1.00/0.15 |
| splab130__inv_2 | 1.38 x 2.72 | 3.75 | sky130_fd_sc_hd__inv_2 | 3.75 | 1.00 | nfet 0.65/0.15 x2, pfet 1.00/0.15 x2 |
| splab130__tap | 0.46 x 2.72 | 1.25 | sky130_fd_sc_hd__tapvpwrvgnd_1 | 1.25 | 1.00 | none |

Pictures: `reports/png/<path>/<cell>.png` (`python -m splab130 cells --png`).
