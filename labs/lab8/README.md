# Lab 8: a double-height pass-transistor XOR3

The second double-height cell (5.44 um, two rows of the lab 1 template, the top one mirrored; VPWR
shared in the middle, VGND on both outer edges; see lab 7). A three-input XOR built from the
transmission gates of labs 2 and 7: two levels of pass gates, each level's output re-driven by an
inverter, so no pass chain is longer than two gates and the output is restored to the rails.
Compare your area with the kit's single-height sky130_fd_sc_hd__xor3_1 (8.74 x 2.72 um).

Signals change rows where the middle li1 rail is left open: an li1 wire may run across the middle
line under the met1 VPWR rail (no mcon there), and poly may run under both. met1 may not cross the
VPWR rail. Width on the 0.46 um site grid; pins on li1; no taps.

## Cell to draw
| cell | function | structure |
|---|---|---|
| splab130__xor3_1 | X = A ^ B ^ C | inverters A -> Ab, B -> Bb, C -> Cb; first level: transmission gates steered by A (A, Ab) pass B (A = 0) or Bb (A = 1) onto m0 = A ^ B; inverter m0 -> m1; second level: transmission gates steered by C (C, Cb) pass m1 (C = 0) or m0 (C = 1) onto mx = !(A ^ B ^ C); output inverter mx -> X. 18 transistors |

Label the second-level node `mx` on li1: the function check measures its swing (at least 1.5 V;
mx is the inverse of X). Device sizes: 0.42/0.15 um for the A and C inverters and every pass
gate; the B inverter nfet 0.63/0.15 (its strip is at the left side, under the kit's n-implant level), pfet 0.825/0.15; the m1 inverter nfet 0.48/0.15, pfet
0.60/0.15; the output inverter nfet 0.69/0.15, pfet 0.62/0.15 (sized for speed: the reference's
TOML says why). Bodies on VPB / VNB.

The function check drives all 8 input combinations (X follows the function above).

A layout that fits 11 sites: bottom row B inverter | pass-gate core on A (lab 7's core: select
inverter and two transmission gates) | m1 inverter; top row core on C | output inverter. m0 needs
no met1 between the rows if the second core's m0 bar sits straight above the first core's.

## Start
`make starter LAB=8` writes the empty double-height frame (`.gds` and Magic `.mag`) into
`build/starter/lab8/`, with the pins A, B, C and X on li1; `pins.md` lists every pin box.

## Hand in
A folder with `splab130__xor3_1.gds` (or `.mag`), top cell named as the file. Check it:
`make grade LAB=8 SUB=path/to/folder`.
What every folder must respect (flat or not, units, labels, what is refused): [../HANDIN.md](../HANDIN.md).

## Criteria and points
A criterion scores its points when every check it names passes, otherwise zero.

| criterion | checks | xor3_1 |
|---|---|---|
| DRC clean | Magic full DRC (alone, between stacked taps, two double rows abutted, also to its left-right mirror image) and the KLayout deck | 3 |
| LVS match | netgen against the hand-written schematic, pins by name | 3 |
| Function | ngspice with parasitics: truth table (8 vectors) and mx swing at tt, ss and ff | 3 |
| Yield rules | doubled contacts, wider spacing where there is room | 1 |
| Template | 5.44 um height, width on the site grid, rails VGND / VPWR / VGND, areaid, pins on li1 | 1 |
| Own drawing | not a copy of the nearest kit cell (a copy scores 0 in every criterion of that cell) | 1 |
| **total** | | 12 |

DRC also places each cell alone (there only the tap rules LU.2, LU.3 and nwell.4 may fire) and beside the kit's own cells (sky130_fd_sc_hd tapvpwrvgnd_1, fill_1, inv_1, dfxtp_1, both sides, rows flipped): a cell clean only beside our cells loses its DRC points (edges: labs/HANDIN.md).

Lab total: 12 points (data: `labs/lab8/criteria.toml`).

**What the starter scores as handed out:** 0. A cell holding no shape beyond the frame's layers
scores nothing on any criterion, however clean the empty frame is.

Typical mistakes the grader catches (its test suite holds them as seed mutants): A and C labels
swapped (LVS lost; the function holds, XOR3 being symmetric in its inputs, and DRC is kept); the
contacts of the node mx left out (LVS and function lost).
