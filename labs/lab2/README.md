# Lab 2: transmission-gate multiplexers

You draw two 2:1 multiplexers built from transmission gates (an nfet and a pfet in parallel, driven
by complementary gates), on the template of lab 1 (see labs/lab1/README.md: 2.72 um rows, 0.46 um
sites, met1 VPWR/VGND rails, pins on li1, nfet_01v8 pull-downs, pfet_01v8_hvt pull-ups, no taps).

## Cells to draw
| cell | function | structure |
|---|---|---|
| splab130__mux2_1 | X = S ? A1 : A0 | select inverter (S -> sb); pass gate 0 (A0 -> mx while S = 0), pass gate 1 (A1 -> mx while S = 1); restoring inverter mx -> mb; output inverter mb -> X. 10 transistors |
| splab130__mux2i_1 | Y = !(S ? A1 : A0) | as mux2_1 with one output inverter mx -> Y. 8 transistors |

Label the transmission-gate node `mx` on li1: the function check measures its swing (at least 1.5 V).
Device sizes: 0.42/0.15 um for the select inverter, pass gates and restoring inverter; the output
inverter nfet 0.65/0.15, pfet 1.00/0.15.

Truth table (both cells; Y = !X):

| A0 | A1 | S | X | Y |
|---|---|---|---|---|
| 0 | 0 | 0 | 0 | 1 |
| 0 | 0 | 1 | 0 | 1 |
| 0 | 1 | 0 | 0 | 1 |
| 0 | 1 | 1 | 1 | 0 |
| 1 | 0 | 0 | 1 | 0 |
| 1 | 0 | 1 | 0 | 1 |
| 1 | 1 | 0 | 1 | 0 |
| 1 | 1 | 1 | 1 | 0 |

## Start
`make starter LAB=2` writes the empty frames (`.gds` and Magic `.mag`) into `build/starter/lab2/`,
with the pins A0, A1, S and X (or Y) on li1; `pins.md` there lists every pin box.

## Hand in
A folder with `splab130__mux2_1.gds` (or `.mag`) and `splab130__mux2i_1.gds` (or `.mag`), top cells
named as the files. Check it: `make grade LAB=2 SUB=path/to/folder`.
What every folder must respect (flat or not, units, labels, what is refused): [../HANDIN.md](../HANDIN.md).

## Criteria and points
A criterion scores its points when every check it names passes, otherwise zero.

| criterion | checks | mux2_1 | mux2i_1 |
|---|---|---|---|
| DRC clean | Magic full DRC (alone, between taps, abutted, also to its left-right mirror image) and the KLayout deck | 3 | 3 |
| LVS match | netgen against the hand-written schematic, pins by name | 3 | 3 |
| Function | ngspice with parasitics: truth table and mx swing at tt, ss and ff | 3 | 3 |
| Yield rules | doubled contacts, wider spacing where there is room | 1 | 1 |
| Template | height, width on the site grid, rails, nwell, areaid, pins on li1 | 1 | 1 |
| Own drawing | not a copy of the nearest kit cell (a copy scores 0 in every criterion of that cell) | 1 | 1 |
| **total** | | 12 | 12 |

DRC also places each cell alone (there only the tap rules LU.2, LU.3 and nwell.4 may fire) and beside the kit's own cells (sky130_fd_sc_hd tapvpwrvgnd_1, fill_1, inv_1, dfxtp_1, both sides, rows flipped): a cell clean only beside our cells loses its DRC points (edges: labs/HANDIN.md).

Lab total: 24 points (data: `labs/lab2/criteria.toml`).

**What the starter scores as handed out:** 0. A cell holding no shape beyond the frame's layers
scores nothing on any criterion, however clean the empty frame is.

Typical mistakes the grader catches (its test suite holds them as seed mutants): A0 and A1 labels
swapped (LVS and function lost, DRC kept); the contacts of the node mx left out (LVS and function lost).
