# Lab 4: a GDI AND2

A GDI cell (lab 3) whose nfet source is a signal and whose pfet source is VPWR computes
n1 = G ? N : 1. With G = A and N = bb = !B (an input inverter) that is n1 = !(A & B): a NAND in
two transistors plus the inverter. The price is one reduced level: for A = 1, B = 0 the 1 reaches
n1 through the nfet, a threshold short of VDD (for A = 0 it comes through the pfet from VPWR, full).
The output inverter n1 -> X restores the level and gives the AND. Template as in lab 1
(labs/lab1/README.md). The cell fits the kit's and2_1 width (5 sites).

## Cell to draw
| cell | function | structure |
|---|---|---|
| splab130__gdi_and2_1 | X = A & B | input inverter B -> bb; GDI pair (G = A, P = VPWR, N = bb) -> n1 = !(A & B) (reduced 1); output inverter n1 -> X. 6 transistors |

Label the GDI node `n1` on li1: the function check measures its swing (at least 0.85 V, as the
cell data states) with every ordered pair of input vectors. Device sizes: GDI nfet 0.69/0.15 (wide,
so the reduced 1 gets within a vector to where the output inverter, whose switching point is low
with the hvt pfet, reads it: with 0.42 it stops near 0.81 V at ss and X is misread), GDI pfet
0.42/0.15; both inverters nfet 0.65/0.15, pfet 0.90/0.15. Bodies stay on VPB / VNB (no separate wells).

Truth table:

| A | B | X |
|---|---|---|
| 0 | 0 | 0 |
| 0 | 1 | 0 |
| 1 | 0 | 0 |
| 1 | 1 | 1 |

## Start
`make starter LAB=4` writes the empty frame (`.gds` and Magic `.mag`) into `build/starter/lab4/`
with the pins A, B and X on li1; `pins.md` there lists every pin box.

## Hand in
A folder with `splab130__gdi_and2_1.gds` (or `.mag`), top cell named as the file. Check it:
`make grade LAB=4 SUB=path/to/folder`.

## Criteria and points
A criterion scores its points when every check it names passes, otherwise zero.

| criterion | checks | gdi_and2_1 |
|---|---|---|
| DRC clean | Magic full DRC (alone, between taps, abutted) and the KLayout deck | 3 |
| LVS match | netgen against the hand-written schematic, pins by name | 3 |
| Function | ngspice with parasitics: truth table and n1 swing at tt and ss | 3 |
| Yield rules | doubled contacts, wider spacing where there is room | 1 |
| Template | height, width on the site grid, rails, nwell, areaid, pins on li1 | 1 |
| Own drawing | not a copy of the nearest kit cell | 1 |
| **total** | | 12 |

Lab total: 12 points (data: `labs/lab4/criteria.toml`).

**What the starter scores as handed out:** 0 (a cell holding no shape beyond the frame's layers
scores nothing on any criterion).

Typical mistakes the grader catches (its test suite holds them as seed mutants): A and B labels
swapped (LVS lost: the function is symmetric, so the truth table still holds); the contacts of the
node n1 left out (LVS and function lost).
