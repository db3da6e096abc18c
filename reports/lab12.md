# Lab 12 cells

Drawn by the project's generators (`python -m splab130 cells`); kit areas read from `sky130_fd_sc_hd.lef` when this report was written. Devices: W/L in um per finger.

| cell | size (um) | area (um2) | nearest kit cell | kit area (um2) | ratio | devices |
|---|---|---|---|---|---|---|
| splab130__dfrtp_1 | 6.90 x 5.44 | 37.54 | sky130_fd_sc_hd__dfrtp_1 | 25.02 | 1.50 | nfet 0.42/0.15, pfet 0.42/0.15, nfet_out 0.69/0.15, pfet_out 0.82/0.15, pfet_nand 0.82/0.15 |
| splab130__dfxtp_1 | 9.66 x 2.72 | 26.28 | sky130_fd_sc_hd__dfxtp_1 | 20.02 | 1.31 | nfet 0.42/0.15, pfet 0.42/0.15, nfet_out 0.69/0.15, pfet_out 0.82/0.15 |
| splab130__dlxtp_1 | 5.06 x 2.72 | 13.76 | sky130_fd_sc_hd__dlxtp_1 | 15.01 | 0.92 | nfet 0.42/0.15, pfet 0.42/0.15, nfet_out 0.69/0.15, pfet_out 0.82/0.15 |
| splab130__edfxtp_1 | 8.28 x 5.44 | 45.04 | sky130_fd_sc_hd__edfxtp_1 | 30.03 | 1.50 | nfet 0.42/0.15, pfet 0.42/0.15, nfet_out 0.69/0.15, pfet_out 0.82/0.15 |

Pictures: `reports/png/<path>/<cell>.png` (`python -m splab130 cells --png`).
