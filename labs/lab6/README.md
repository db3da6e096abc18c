# Lab 6: pass-transistor XOR2 and XNOR2

Two exclusive-OR cells from the transmission gate of lab 2, single height on the template of lab 1
(labs/lab1/README.md: 2.72 um rows, 0.46 um sites, met1 VPWR/VGND rails, pins on li1, nfet_01v8
pull-downs, pfet_01v8_hvt pull-ups, no taps), each with its output restored to the rails.

A transmission gate steered by A passes B onto a node m while A = 1. For A = 0 m must be !B: lab
8's first level makes Bb with an inverter and passes it through a second transmission gate (10
transistors with the A inverter). Here an inverter of B takes the job itself, supplied from Ab
(pfet source) and A (nfet source) instead of the rails: for A = 0 those are 1 and 0, so it is a
true inverter and drives m = !B; for A = 1 its supplies are swapped, it only ever pulls m towards
the B the gate is passing, and the gate drives m. Both levels of m are full in every state, so one
output inverter restores it; m = !(A ^ B) gives X = A ^ B. The XNOR is the same with A and Ab
swapped on the four middle devices. 8 transistors each.

## Cells to draw
| cell | function | structure |
|---|---|---|
| splab130__xor2_1 | X = A ^ B | inverter A -> Ab; transmission gate (nfet gate A, pfet gate Ab) B -> m; B inverter with pfet source Ab, nfet source A, output m; so m = !(A ^ B); output inverter m -> X. 8 transistors |
| splab130__xnor2_1 | Y = !(A ^ B) | inverter A -> Ab; transmission gate (nfet gate Ab, pfet gate A) B -> m; B inverter with pfet source A, nfet source Ab, output m; so m = A ^ B; output inverter m -> Y. 8 transistors |

Label the pass node `m` on li1 in both cells: the function check measures its swing (at least
1.5 V; m is the inverse of the output). Device sizes: every device 0.42/0.15 um. Bodies on VPB / VNB.
The output pins are named as the kit's: X on xor2_1, Y on xnor2_1.

Truth table:

| A | B | X (xor2_1) | Y (xnor2_1) |
|---|---|---|---|
| 0 | 0 | 0 | 1 |
| 0 | 1 | 1 | 0 |
| 1 | 0 | 1 | 0 |
| 1 | 1 | 0 | 1 |

Both cells fit the kit's xor2_1 / xnor2_1 width (7 sites, 3.22 um). A layout that does: one strip
per row for the output and A inverters sharing their supply column (X | gate m | VGND / VPWR |
gate A | Ab), a second one for the middle devices (B | gate A (nfet) / Ab (pfet) | m | gate B |
A (nfet) / Ab (pfet)); the gate contacts sit in the band between the rows, and the nets that
cross others (m back to its gate, A and Ab out to the last column, B to its gate) run in met1. The
XNOR is the XOR drawn upside down with nfets and pfets swapped.

## Start
`make starter LAB=6` writes the empty frames (`.gds` and Magic `.mag`) into `build/starter/lab6/`,
with the pins A, B and X (or Y) on li1; `pins.md` there lists every pin box.

## Hand in
A folder with `splab130__xor2_1.gds` (or `.mag`) and `splab130__xnor2_1.gds` (or `.mag`), top cells
named as the files. Check it: `make grade LAB=6 SUB=path/to/folder`.
What every folder must respect (flat or not, units, labels, what is refused): [../HANDIN.md](../HANDIN.md).

## Criteria and points
A criterion scores its points when every check it names passes, otherwise zero.

| criterion | checks | xor2_1 | xnor2_1 |
|---|---|---|---|
| DRC clean | Magic full DRC (alone, between taps, abutted, also to its left-right mirror image) and the KLayout deck | 3 | 3 |
| LVS match | netgen against the hand-written schematic, pins by name | 3 | 3 |
| Function | ngspice with parasitics: truth table and m swing at tt, ss and ff | 3 | 3 |
| Yield rules | doubled contacts, wider spacing where there is room | 1 | 1 |
| Template | height, width on the site grid, rails, nwell, areaid, pins on li1 | 1 | 1 |
| Own drawing | not a copy of the nearest kit cell (a copy scores 0 in every criterion of that cell) | 1 | 1 |
| **total** | | 12 | 12 |

DRC also places each cell alone (there only the tap rules LU.2, LU.3 and nwell.4 may fire) and beside the kit's own cells (sky130_fd_sc_hd tapvpwrvgnd_1, fill_1, inv_1, dfxtp_1, both sides, rows flipped): a cell clean only beside our cells loses its DRC points (edges: labs/HANDIN.md).

Lab total: 24 points (data: `labs/lab6/criteria.toml`).

**What the starter scores as handed out:** 0 (a cell holding no shape beyond the frame's layers
scores nothing on any criterion).

Typical mistakes the grader catches (its test suite holds them as seed mutants): A and B labels
swapped on the XNOR (LVS lost: the function is symmetric, so the truth table still holds, and DRC
is kept); the contacts of the XOR's node m left out (LVS and function lost).
