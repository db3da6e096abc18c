# Lab 1: template cells (inverters, buffer, tap, fill, tie)

You draw seven standard cells of the splab130 library in SKY130 by hand, in Magic or KLayout, on the
fixed cell template. They are the cells every later lab stands on.

## The template
- Row height 2.72 um (8 tracks of 0.34 um); cell width a multiple of the 0.46 um site.
- met1 rails 0.48 um wide centred on the cell edges: VPWR on the top edge, VGND on the bottom edge.
- nwell over the upper half, running past the top edge; `areaid.standardc` over the whole cell
  (this lets an nfet be 0.36 um wide); prBoundary on the cell outline.
- Pull-downs `sky130_fd_pr__nfet_01v8`, pull-ups `sky130_fd_pr__pfet_01v8_hvt` (draw hvtp over them).
- Logic cells carry no taps: the tap cell ties the nwell (VPB) to VPWR and the substrate (VNB) to VGND.
- Signal pins on li1, labelled with the port name, at the positions the starter gives
  (`make starter LAB=1` writes `build/starter/lab1/pins.md` with every pin box).
- Top cell names carry the prefix `splab130__`.

## Cells to draw
| cell | function | notes |
|---|---|---|
| splab130__inv_1 | Y = !A | drive 1 |
| splab130__inv_2 | Y = !A | drive 2 (two fingers or wider devices) |
| splab130__buf_2 | X = A | two inverters, the second of drive 2 |
| splab130__tap | - | ntap to VPWR in the nwell, ptap to VGND: the row's well and substrate ties |
| splab130__fill_1 | - | one site of frame, nothing else |
| splab130__fill_2 | - | two sites of frame |
| splab130__conb_1 | HI = 1, LO = 0 | tie cell: HI through a pfet whose gate is LO, LO through an nfet whose gate is HI (no gate on a rail) |

Truth tables (inputs, then outputs):

| A | Y (inv_1, inv_2) | X (buf_2) |
|---|---|---|
| 0 | 1 | 0 |
| 1 | 0 | 1 |

The tie cell conb_1 is checked at DC: HI within 0.05 V of VPWR and LO within 0.05 V of VGND.

## Start
`make starter LAB=1` writes, for every cell, the empty frame as `build/starter/lab1/<cell>.gds` and
as a Magic `<cell>.mag` (open it with `magic -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc <cell>`).
The frame holds the boundary, areaid.standardc, nwell, the met1 rails (no mcon: joining your li1 to
the rails is part of the work) and the pins on li1.

## Hand in
One folder with one file per cell, `splab130__inv_1.gds` (top cell `splab130__inv_1`) or
`splab130__inv_1.mag`, and so on. Grade it yourself: `make grade LAB=1 SUB=path/to/folder`.
Only the cell files are read; nothing else in the folder is run or read.
What every folder must respect (flat or not, units, labels, what is refused): [../HANDIN.md](../HANDIN.md).

## Criteria and points
A criterion scores its points when every check it names passes, otherwise zero.

| criterion | checks | inv_1 | inv_2 | buf_2 | tap | fill_1 | fill_2 | conb_1 |
|---|---|---|---|---|---|---|---|---|
| DRC clean | Magic full DRC (alone, between taps, abutted in two rows, also to its left-right mirror image) and the kit's KLayout deck | 3 | 3 | 3 | 3 | 1 | 1 | 3 |
| LVS match | netgen: Magic extraction against the hand-written schematic | 3 | 3 | 3 | 2 | 1 | 1 | 2 |
| Function | ngspice on the extraction with parasitics, truth table at tt, ss and ff | 2 | 2 | 2 | - | - | - | 2 |
| Yield rules | doubled contacts, wider spacing where there is room | 1 | 1 | 1 | 1 | - | - | 1 |
| Template | height, width on the site grid, rails, nwell, areaid, pins on li1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| Own drawing | not a copy of the nearest kit cell (a copy scores 0 in every criterion of that cell) | 1 | 1 | 1 | 1 | - | - | 1 |
| **total** | | 11 | 11 | 11 | 8 | 3 | 3 | 10 |

DRC also places each cell alone (there only the tap rules LU.2, LU.3 and nwell.4 may fire) and beside the kit's own cells (sky130_fd_sc_hd tapvpwrvgnd_1, fill_1, inv_1, dfxtp_1, both sides, rows flipped): a cell clean only beside our cells loses its DRC points (edges: labs/HANDIN.md).

Lab total: 57 points. The points are data in `labs/lab1/criteria.toml`.

**What the starter scores as handed out.** A cell that needs drawing and holds no shape beyond the
frame's layers (boundary, areaid, nwell, met1, li1) scores nothing on any criterion, however clean the
empty frame is: 0 for inv_1, inv_2, buf_2, tap and conb_1. The fill cells are nothing but the frame, so the starter fill cells
already score their full 3 points each (6 of 57): that is honest, a fill cell is that simple.

## Bad input
A missing cell, a file that is not GDS, a wrong or second top cell, an empty cell, or a file over
20 MB scores zero for that cell, with a one-line reason in the report. Shapes on layers the kit does
not know, or off the 0.005 um grid, cost the DRC, template and yield points of that cell.
