# Lab 3: gate-diffusion-input (GDI) cells

A GDI cell is one nfet and one pfet with a common gate G whose outer diffusions are inputs too:
the pfet's source P and the nfet's source N. With P and N tied to signals or rails it computes
functions an inverter cannot, in two transistors, at a reduced swing that a restoring inverter
brings back. Template as in lab 1 (labs/lab1/README.md).

## Cells to draw
| cell | function | structure |
|---|---|---|
| splab130__gdi_f1 | Y = A AND NOT B | Y = !(!A OR B): GDI pair G = A, P = VPWR, N = B gives n1 = !A OR B = !Y (reduced 1 only); one restoring inverter n1 -> Y gives the input/output inversion needed. 4 transistors |
| splab130__gdi_f2 | Y = NOT A OR B | GDI F2: G = A, P = VPWR, N = B gives n1 = !A OR B (reduced swing); restoring inverter n1 -> n2; output inverter n2 -> Y |

Why gdi_f1 is not F1's own node (G = B, P = A, N = VGND): its 0 (A falling with B = 0) is passed
by the hvt pfet, which stops near 0.9 V, above the restoring inverter's switching point (low, with
the hvt pfet): the function check, which drives every ordered pair of input vectors, reads Y = 1.
An nfet-passed 1 (about VDD - Vt) is read correctly, so gdi_f1 uses the F2 node with an inverter.

Label the GDI node `n1` on li1: the function check measures its swing (at least 0.85 V in both,
as the cell data states). Device sizes: GDI nfet 0.69/0.15 (it passes n1's reduced 1: wide, so
n1 gets closer to VDD - Vt within a vector), GDI pfet 0.42/0.15; inverters nfet 0.65/0.15, pfet
1.00/0.15. The GDI pfet's body stays on VPB and the nfet's on VNB (no separate wells).

Truth tables:

| A | B | Y (gdi_f1) | Y (gdi_f2) |
|---|---|---|---|
| 0 | 0 | 0 | 1 |
| 0 | 1 | 0 | 1 |
| 1 | 0 | 1 | 0 |
| 1 | 1 | 0 | 1 |

## Start
`make starter LAB=3` writes the empty frames (`.gds` and Magic `.mag`) into `build/starter/lab3/`
with the pins A, B and Y on li1; `pins.md` there lists every pin box.

## Hand in
A folder with `splab130__gdi_f1.gds` (or `.mag`) and `splab130__gdi_f2.gds` (or `.mag`). Check it:
`make grade LAB=3 SUB=path/to/folder`.
What every folder must respect (flat or not, units, labels, what is refused): [../HANDIN.md](../HANDIN.md).

## Criteria and points
A criterion scores its points when every check it names passes, otherwise zero.

| criterion | checks | gdi_f1 | gdi_f2 |
|---|---|---|---|
| DRC clean | Magic full DRC (alone, between taps, abutted, also to its left-right mirror image) and the KLayout deck | 3 | 3 |
| LVS match | netgen against the hand-written schematic, pins by name | 3 | 3 |
| Function | ngspice with parasitics: truth table and n1 swing at tt, ss and ff | 3 | 3 |
| Yield rules | doubled contacts, wider spacing where there is room | 1 | 1 |
| Template | height, width on the site grid, rails, nwell, areaid, pins on li1 | 1 | 1 |
| Own drawing | not a copy of the nearest kit cell (a copy scores 0 in every criterion of that cell) | 1 | 1 |
| **total** | | 12 | 12 |

DRC also places each cell alone (there only the tap rules LU.2, LU.3 and nwell.4 may fire) and beside the kit's own cells (sky130_fd_sc_hd tapvpwrvgnd_1, fill_1, inv_1, dfxtp_1, both sides, rows flipped): a cell clean only beside our cells loses its DRC points (edges: labs/HANDIN.md).

Lab total: 24 points (data: `labs/lab3/criteria.toml`).

**What the starter scores as handed out:** 0 (a cell holding no shape beyond the frame's layers
scores nothing on any criterion).

A mistake the grader is tested on: A and B labels swapped in gdi_f1 (Y = B AND NOT A): LVS and
function lost, the rest kept.

## Where the measured figures come from

- "stops near 0.9 V" (F1's own node, its 0 passed by the hvt pfet): a simulation of that node, made
  while gdi_f1 was drawn (the figure came in with commit 36f0cfd); no command of the project
  repeats it, since the cell is not built that way.
- The swings the function check measures on the references' R+C extraction: `reports/lab23.md`
  (`python -m splab130.cells.lab23_report --labs 2 3`, committed in 36f0cfd). The 0.85 V above is
  the cell data's `min_swing`, a limit, not a measurement.
