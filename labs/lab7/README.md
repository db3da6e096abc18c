# Lab 7: a double-height transmission-gate 4:1 multiplexer

The first double-height cell: 5.44 um tall, two rows of the lab 1 template stacked the way a placer
stacks rows. The bottom row is an ordinary row (VGND at the bottom edge, VPWR at 2.72 um); the top
row is mirrored, so VPWR at 2.72 um is shared and VGND runs along the top edge too. One nwell spans
the middle (pfets of both rows sit next to the VPWR rail), nfets sit along both VGND edges. Width on
the 0.46 um site grid as before; pins on li1; no taps (the grader places a single-height tap twice,
mirrored, beside the cell, and an abutment array of two double rows sharing a VGND rail).

Signals change rows where the middle li1 rail is left open: an li1 wire may run across the middle
line under the met1 VPWR rail (no mcon there), and poly may run under both. met1 may not cross the
VPWR rail. Compare your area with the kit's single-height sky130_fd_sc_hd__mux4_1 (9.66 x 2.72 um).

## Cell to draw
| cell | function | structure |
|---|---|---|
| splab130__mux4_1 | X = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0) | select inverters S0 -> s0b, S1 -> s1b; first level: transmission gates A0 / A1 -> m0 and A2 / A3 -> m1 (steered by S0, s0b); second level: m0 / m1 -> mx (steered by S1, s1b); restoring inverter mx -> mb; output inverter mb -> X. 20 transistors |

Label the second-level node `mx` on li1: the function check measures its swing (at least 1.5 V).
Device sizes: 0.42/0.15 um for the select inverters and every pass gate; the restoring and output
inverters nfet 0.69/0.15, pfet 0.96/0.15. Bodies on VPB / VNB.

The function check drives all 64 input combinations (X follows the function above).

## Start
`make starter LAB=7` writes the empty double-height frame (`.gds` and Magic `.mag`) into
`build/starter/lab7/`, with the pins A0..A3, S0, S1 and X on li1; `pins.md` lists every pin box.

## Hand in
A folder with `splab130__mux4_1.gds` (or `.mag`), top cell named as the file. Check it:
`make grade LAB=7 SUB=path/to/folder`.
What every folder must respect (flat or not, units, labels, what is refused): [../HANDIN.md](../HANDIN.md).

## Criteria and points
A criterion scores its points when every check it names passes, otherwise zero.

| criterion | checks | mux4_1 |
|---|---|---|
| DRC clean | Magic full DRC (alone, between stacked taps, two double rows abutted, also to its left-right mirror image) and the KLayout deck | 3 |
| LVS match | netgen against the hand-written schematic, pins by name | 3 |
| Function | ngspice with parasitics: truth table (64 vectors) and mx swing at tt, ss and ff | 3 |
| Yield rules | doubled contacts, wider spacing where there is room | 1 |
| Template | 5.44 um height, width on the site grid, rails VGND / VPWR / VGND, areaid, pins on li1 | 1 |
| Own drawing | not a copy of the nearest kit cell (a copy scores 0 in every criterion of that cell) | 1 |
| **total** | | 12 |

DRC also places each cell alone (there only the tap rules LU.2, LU.3 and nwell.4 may fire) and beside the kit's own cells (sky130_fd_sc_hd tapvpwrvgnd_1, fill_1, inv_1, dfxtp_1, both sides, rows flipped): a cell clean only beside our cells loses its DRC points (edges: labs/HANDIN.md).

Lab total: 12 points (data: `labs/lab7/criteria.toml`).

**What the starter scores as handed out:** 0. A cell holding no shape beyond the frame's layers
scores nothing on any criterion, however clean the empty frame is.

Typical mistakes the grader catches (its test suite holds them as seed mutants): A0 and A3 labels
swapped (LVS and function lost, DRC kept); the contacts of the node mx left out (LVS and function lost).
