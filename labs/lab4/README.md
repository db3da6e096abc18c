# Lab 4: GDI AND2 and OR2

A GDI cell (lab 3) whose pfet source is VPWR computes n1 = G ? N : 1. Only the nfet may pass a
signal's 1 (it arrives a threshold short of VDD, which the restoring inverter, whose switching point
is low with the hvt pfet, still reads); a 0 passed by the hvt pfet stops near 0.9 V at ss and is
misread, so in both cells the pfet only ever passes VPWR. Template as in lab 1 (labs/lab1/README.md).

- AND2: with G = A and N = bb = !B (an input inverter) n1 = !(A & B): a NAND in two transistors
  plus the inverter. For A = 1, B = 0 the 1 reaches n1 through the nfet, reduced (for A = 0 it
  comes through the pfet from VPWR, full), and left alone it keeps creeping up for microseconds,
  so X's delay depends on how long ago B fell, and at ss the output inverter, its input near
  0.9 V, draws current the whole time. A restoring pfet gated by B, from VPWR to n1, brings that
  1 to the rail: n1 is at a rail in every state. The output inverter n1 -> X gives the AND.
  7 transistors in 6 sites: the kit's and2_1 width (5 sites) and one contacted pitch for the
  restoring pfet.
- OR2: with G = ab = !A (an input inverter) and N = B, n1 = ab ? B : 1 = A | B (reduced 1 for
  A = 0, B = 1). An OR's complement cannot come out of such a node (its pfet would have to pass a
  0), so as in gdi_f2 a restoring inverter n1 -> n2 and an output inverter n2 -> X follow.
  8 transistors: the GDI nfet needs a diffusion strip of its own and the three inverter nfets two
  more, so the cell is 8 sites wide (the kit's or2_1, 6 transistors, takes 5).

## Cells to draw
| cell | function | structure |
|---|---|---|
| splab130__gdi_and2_1 | X = A & B | input inverter B -> bb; GDI pair (G = A, P = VPWR, N = bb) -> n1 = !(A & B) (reduced 1); restoring pfet (gate B, VPWR -> n1); output inverter n1 -> X. 7 transistors, 6 sites |
| splab130__gdi_or2_1 | X = A \| B | input inverter A -> ab; GDI pair (G = ab, P = VPWR, N = B) -> n1 = A \| B (reduced 1); restoring inverter n1 -> n2; output inverter n2 -> X. 8 transistors, 8 sites |

Label the GDI node `n1` on li1 in both: the function check measures its swing with every ordered
pair of input vectors (at least 1.5 V in gdi_and2_1, whose restoring pfet brings n1 to the
rail; 0.90 V in gdi_or2_1; as the cell data states). Device sizes: GDI nfet 0.63/0.15 (wide, so the reduced 1 gets within a vector to where the
inverter after it reads it: with 0.42 it stops near 0.81 V at ss in the AND2 and X is misread), GDI
pfet 0.42/0.15. gdi_and2_1: restoring pfet 0.42/0.15 (on the GDI pfet's strip); both inverters nfet 0.65/0.15, pfet 0.90/0.15. gdi_or2_1: input
inverter nfet 0.63/0.15, pfet 0.90/0.15; restoring and output inverter nfet 0.65/0.15, pfet
0.70/0.15 (an nfet strip at a cell side stays under the kit's n-implant level there: 0.63, or 0.65
where it ends 0.17 um in). Bodies stay on VPB / VNB (no separate wells).

Truth tables:

| A | B | X (gdi_and2_1) | X (gdi_or2_1) |
|---|---|---|---|
| 0 | 0 | 0 | 0 |
| 0 | 1 | 0 | 1 |
| 1 | 0 | 0 | 1 |
| 1 | 1 | 1 | 1 |

## Start
`make starter LAB=4` writes the empty frames (`.gds` and Magic `.mag`) into `build/starter/lab4/`
with the pins A, B and X on li1; `pins.md` there lists every pin box.

## Hand in
A folder with `splab130__gdi_and2_1.gds` (or `.mag`) and `splab130__gdi_or2_1.gds` (or `.mag`),
top cells named as the files. Check it: `make grade LAB=4 SUB=path/to/folder`.
What every folder must respect (flat or not, units, labels, what is refused): [../HANDIN.md](../HANDIN.md).

## Criteria and points
A criterion scores its points when every check it names passes, otherwise zero.

| criterion | checks | gdi_and2_1 | gdi_or2_1 |
|---|---|---|---|
| DRC clean | Magic full DRC (alone, between taps, abutted, also to its left-right mirror image) and the KLayout deck | 3 | 3 |
| LVS match | netgen against the hand-written schematic, pins by name | 3 | 3 |
| Function | ngspice with parasitics: truth table and n1 swing at tt, ss and ff | 3 | 3 |
| Yield rules | doubled contacts, wider spacing where there is room | 1 | 1 |
| Template | height, width on the site grid, rails, nwell, areaid, pins on li1 | 1 | 1 |
| Own drawing | not a copy of the nearest kit cell (a copy scores 0 in every criterion of that cell) | 1 | 1 |
| **total** | | 12 | 12 |

DRC also places each cell alone (there only the tap rules LU.2, LU.3 and nwell.4 may fire) and beside the kit's own cells (sky130_fd_sc_hd tapvpwrvgnd_1, fill_1, inv_1, dfxtp_1, both sides, rows flipped): a cell clean only beside our cells loses its DRC points (edges: labs/HANDIN.md).

Lab total: 24 points (data: `labs/lab4/criteria.toml`).

**What the starter scores as handed out:** 0 (a cell holding no shape beyond the frame's layers
scores nothing on any criterion).

Typical mistakes the grader catches (its test suite holds them as seed mutants), in each cell: A
and B labels swapped (LVS lost: both functions are symmetric, so the truth table still holds); the
contacts of the node n1 left out (LVS and function lost).

## Where the measured figures come from

- "near 0.9 V at ss" (a 0 passed by the hvt pfet; commit fb9dc58) and "near 0.81 V at ss" (the AND2's
  GDI nfet at 0.42 um; commit 36f0cfd): simulations of layouts the references do not use, made
  while the cells were drawn; no command of the project repeats them.
- The swings the function check measures on the references' R+C extraction: `reports/lab456.md`
  (`python -m splab130.cells.lab23_report --labs 4 5 6`, committed in a90d971). The 1.5 V and
  0.90 V above are the cell data's `min_swing`, limits, not measurements.
