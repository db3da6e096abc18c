# Lab 5: a GDI 2:1 multiplexer

A GDI cell (lab 3) with both outer diffusions on signals is a multiplexer in two transistors:
gate G = S, pfet source P = A0, nfet source N = A1 give n1 = S ? A1 : A0. The price is swing: the
nfet passes A1's 1 only up to about VDD - Vtn and the pfet passes A0's 0 only down to about |Vtp|,
so n1 loses a threshold at both ends. You restore it with a buffer. Compare with lab 2's
transmission-gate mux2_1 (10 transistors, full-swing node). Template as in lab 1
(labs/lab1/README.md).

## Cell to draw
| cell | function | structure |
|---|---|---|
| splab130__gdi_mux2_1 | X = S ? A1 : A0 | GDI pair (G = S, P = A0, N = A1) -> n1 (reduced swing); restoring inverter n1 -> n2; output inverter n2 -> X. 6 transistors |

Label the GDI node `n1` on li1: the function check measures its swing (at least 0.4 V, as the
cell data states: about 0.59 V at tt and 0.44 V at ss). Device sizes: 0.42/0.15 um for the GDI pair;
both inverters nfet 0.65/0.15, pfet 1.00/0.15. Bodies stay on VPB / VNB (no separate wells).

Truth table:

| A0 | A1 | S | X |
|---|---|---|---|
| 0 | 0 | 0 | 0 |
| 0 | 0 | 1 | 0 |
| 0 | 1 | 0 | 0 |
| 0 | 1 | 1 | 1 |
| 1 | 0 | 0 | 1 |
| 1 | 0 | 1 | 0 |
| 1 | 1 | 0 | 1 |
| 1 | 1 | 1 | 1 |

## Start
`make starter LAB=5` writes the empty frame (`.gds` and Magic `.mag`) into `build/starter/lab5/`
with the pins A0, A1, S and X on li1; `pins.md` there lists every pin box.

## Hand in
A folder with `splab130__gdi_mux2_1.gds` (or `.mag`), top cell named as the file. Check it:
`make grade LAB=5 SUB=path/to/folder`.

## Criteria and points
A criterion scores its points when every check it names passes, otherwise zero.

| criterion | checks | gdi_mux2_1 |
|---|---|---|
| DRC clean | Magic full DRC (alone, between taps, abutted) and the KLayout deck | 3 |
| LVS match | netgen against the hand-written schematic, pins by name | 3 |
| Function | ngspice with parasitics: truth table and n1 swing at tt and ss | 3 |
| Yield rules | doubled contacts, wider spacing where there is room | 1 |
| Template | height, width on the site grid, rails, nwell, areaid, pins on li1 | 1 |
| Own drawing | not a copy of the nearest kit cell | 1 |
| **total** | | 12 |

Lab total: 12 points (data: `labs/lab5/criteria.toml`).

**What the starter scores as handed out:** 0 (a cell holding no shape beyond the frame's layers
scores nothing on any criterion).

Typical mistakes the grader catches (its test suite holds them as seed mutants): A0 and A1 labels
swapped (LVS and function lost, DRC kept); the contacts of the node n1 left out (LVS and function lost).
