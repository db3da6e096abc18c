# Lab 13: drive strengths

You draw the cells a synthesis and place-and-route flow needs beside lab 1's: stronger inverters
and buffers, a clock buffer with balanced edges, the static CMOS NAND2, NOR2, AOI21 and OAI21, and
long fillers. Same template as lab 1 (see labs/lab1/README.md: 2.72 um rows, 0.46 um sites, met1
VPWR/VGND rails, pins on li1, nfet_01v8 pull-downs, pfet_01v8_hvt pull-ups under hvtp, no taps).

## Drive comes from fingers
Between the VGND rail and the nwell there is room for an nfet of at most 0.65 um; above it, for a
pfet of at most 1.00 um, and one row of poly contacts fits in the band between them. A cell drives
harder with more fingers on the same strips, not with wider devices: columns alternate between
sources (into the rails) and drains (the output), every gate between two contact columns, and a
drain column serves the fingers on both sides of it. Each column keeps two contacts (yield).

## Cells to draw
| cell | function | structure | width (sites) |
|---|---|---|---|
| splab130__inv_4 | Y = !A | four fingers per device, 0.65 / 1.00 um; the two Y columns joined by li1 in the band | 5 |
| splab130__buf_1 | X = A | inverter A -> n1, inverter n1 -> X, one finger each | 4 (kit: 3) |
| splab130__buf_4 | X = A | one-finger input inverter, four-finger output inverter | 6 |
| splab130__buf_8 | X = A | two-finger input inverter, eight-finger output inverter | 12 |
| splab130__clkbuf_4 | X = A | input stage of one nfet and two pfets, output of three nfets and four pfets; rise and fall delay agree | 7 (kit: 6) |
| splab130__nand2_1 | Y = !(A & B) | nfets in series (A at VGND, B at Y), pfets in parallel | 3 |
| splab130__nor2_1 | Y = !(A \| B) | pfets in series (A at VPWR, B at Y), nfets in parallel | 3 |
| splab130__a21oi_1 | Y = !((A1 & A2) \| B1) | pull-down A1-A2 in series beside B1; pull-up A1 \|\| A2 then B1 | 4 |
| splab130__o21ai_1 | Y = !((A1 \| A2) & B1) | pull-up A1-A2 in series beside B1; pull-down A1 \|\| A2 then B1 | 4 |
| splab130__fill_4 | - | four sites of frame | 4 |
| splab130__fill_8 | - | eight sites of frame | 8 |

Pin names and port order are the kit's (`A B VGND VNB VPB VPWR Y`, `A1 A2 B1 VGND VNB VPB VPWR Y`).
Every cell is held to the area of the sky130_fd_sc_hd cell of the same name, except buf_1 and
clkbuf_4 (one site more each, for the reasons below).

Truth tables (inputs, then outputs):

| A | B | Y (nand2_1) | Y (nor2_1) |
|---|---|---|---|
| 0 | 0 | 1 | 1 |
| 0 | 1 | 1 | 0 |
| 1 | 0 | 1 | 0 |
| 1 | 1 | 0 | 0 |

| A1 | A2 | B1 | Y (a21oi_1) | Y (o21ai_1) |
|---|---|---|---|---|
| 0 | 0 | 0 | 1 | 1 |
| 0 | 0 | 1 | 0 | 1 |
| 0 | 1 | 0 | 1 | 1 |
| 0 | 1 | 1 | 0 | 0 |
| 1 | 0 | 0 | 1 | 1 |
| 1 | 0 | 1 | 0 | 0 |
| 1 | 1 | 0 | 0 | 1 |
| 1 | 1 | 1 | 0 | 0 |

inv_4: Y = !A; buf_1, buf_4, buf_8, clkbuf_4: X = A.

## Hints from the reference
- **Series nodes need no contact.** The diffusion between two series gates (nand2's nfets,
  nor2's pfets, the A1-A2 pair of a21oi and o21ai) carries no licon; li1 may cross over it. The
  reference routes nand2's Y over it, and a21oi's and o21ai's A2 pin onto a leg of li1 above it,
  because the band between the strips is full of contacts.
- **Crossing nets in met1.** A21oi and o21ai join n2 (between the parallel pair and B1) and Y in
  met1 with an mcon at each end; keep a met1 space from where a router will drop its own mcon on
  your pins (the test suite checks that every signal pin keeps such a spot).
- **Buffers.** The output gates' poly contact sits right of the last output column; n1 reaches it
  in met1 (buf_2's C shape). In three sites buf_1's output contact has nowhere to go but over a
  column that crosses the band, hence four sites.
- **clkbuf_4.** Its edges are balanced stage by stage. With one input pfet (buf_4's layout) X
  falls 17 to 28 % later than it rises at tt (0.1 ns input slew, 5 fF), for any nfet width from
  0.36 to 0.65 um, because the hvt pfet lifts n1 slowly: a second input pfet finger, whose gate
  ends at the poly bar in the band over no nfet, fixes the input stage. In the output stage the
  last finger is a pfet alone (three nfets, four pfets), so the pull-up keeps pace as the load
  grows. Rise / fall of the reference (its R+C extraction characterized: the tt Liberty of
  `make views`, views/lib as committed in bdc3548, at 0.1 ns input slew, linear between the
  table's loads): 121 / 126 ps at 5 fF (-4 %), 154 / 150 ps at 20 fF (+3 %), 217 / 189 ps at
  50 fF (+15 %); at ss 167 / 165 ps at 5 fF.
- **o21ai_1** has two drain columns side by side on its nfet strip (n2, Y), the right one under
  B1's contact. Its pfets are 0.98 um so the contact row sits 20 nm higher and both columns keep
  two contacts.

## Start
`make starter LAB=13` writes, for every cell, the empty frame as `build/starter/lab13/<cell>.gds`
and as a Magic `<cell>.mag`, with the pins on li1; `pins.md` there lists every pin box.

## Hand in
One folder with one file per cell, `splab130__inv_4.gds` (top cell `splab130__inv_4`) or
`splab130__inv_4.mag`, and so on. Grade it yourself: `make grade LAB=13 SUB=path/to/folder`.
Only the cell files are read; nothing else in the folder is run or read.
What every folder must respect (flat or not, units, labels, what is refused): [../HANDIN.md](../HANDIN.md).

## Criteria and points
A criterion scores its points when every check it names passes, otherwise zero.

| criterion | checks | inv_4 | buf_1 | buf_4 | buf_8 | clkbuf_4 | nand2_1 | nor2_1 | a21oi_1 | o21ai_1 | fill_4 | fill_8 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| DRC clean | Magic full DRC (alone, between taps, abutted in two rows) and the kit's KLayout deck | 3 | 3 | 3 | 3 | 3 | 3 | 3 | 3 | 3 | 1 | 1 |
| LVS match | netgen: Magic extraction against the hand-written schematic | 3 | 3 | 3 | 3 | 3 | 3 | 3 | 3 | 3 | 1 | 1 |
| Function | ngspice on the extraction with parasitics, truth table at tt, ss and ff | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | - | - |
| Yield rules | doubled contacts, wider spacing where there is room | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | - | - |
| Template | height, width on the site grid, rails, nwell, areaid, pins on li1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| Own drawing | not a copy of the nearest kit cell (a copy scores 0 in every criterion of that cell) | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | - | - |
| **total** | | 11 | 11 | 11 | 11 | 11 | 11 | 11 | 11 | 11 | 3 | 3 |

DRC also places each cell alone (there only the tap rules LU.2, LU.3 and nwell.4 may fire) and beside the kit's own cells (sky130_fd_sc_hd tapvpwrvgnd_1, fill_1, inv_1, dfxtp_1, both sides, rows flipped): a cell clean only beside our cells loses its DRC points (edges: labs/HANDIN.md).

Lab total: 105 points. The points are data in `labs/lab13/criteria.toml`.

**What the starter scores as handed out.** A cell that needs drawing and holds no shape beyond the
frame's layers scores nothing on any criterion: 0 for the nine logic cells. The fill cells are
nothing but the frame, so the starter's fill_4 and fill_8 already score their 3 points each.

Typical mistakes the grader catches (its test suite holds them as seed mutants): a contact dropped
on nand2's series node under Y's li1, which shorts the B nfet out as if the pair were drawn in
parallel (LVS, function and yield lost, DRC kept); the nfet contacts of one of buf_4's output
columns left out (LVS lost: two fingers have no drain, yet the cell still switches); a21oi's A1
and B1 labels swapped (LVS and function lost).

## Bad input
As lab 1: a missing cell, a file that is not GDS, a wrong or second top cell, an empty cell, or a
file over 20 MB scores zero for that cell, with a one-line reason in the report.

## Where the measured figures come from

- clkbuf_4 with one input pfet, "17 to 28 % later": a sweep of that layout's nfet width (commit
  8a127e4, where the figure came in); the reference is not built that way, and no command of the
  project repeats it.
- clkbuf_4's rise and fall: the Liberty of `make views` (views/lib, committed in bdc3548), as said
  where they stand.
