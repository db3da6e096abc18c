# Handing in a lab (every lab)

The grader reads your folder as untrusted input. What it takes and what it refuses:

- **One file per cell**, named after the cell: `splab130__mux2_1.gds` (`.GDS` too, any letter case)
  or `splab130__mux2_1.mag` (Magic subcells as `.mag` files beside it, by plain name: a `use` line
  with a path is refused). If both a `.gds` and a `.mag` of a cell are there, the `.gds` is graded
  and the report says so. Links (symlinks) are not followed: a cell file that is a link is reported
  as one ("is a link; links are not followed: hand in the file itself"). Nothing else in the folder
  is read, and nothing in it is run; archives (`.zip`, `.tar.gz`) are not unpacked.
- **Name your folder as you like.** Spaces, accents and any other character are fine: the tools
  never see your folder's name (they work in a scratch folder the grader names, `s0001`, and the
  report maps it back). If your folder holds no cell file but exactly one folder inside it does
  (`Jane Doe/lab2/`), that folder is graded and the report says so; hidden entries (`.git/`) are
  passed over.
- **Flat or not, the same cell.** The grader flattens your top cell before any tool sees it, so a
  cell drawn as one instance of a subcell, or as a 1x1 array, is graded as what it draws. Nesting
  deeper than 16 levels, or more than 200 000 shapes, 1 000 000 vertices or 1 000 labels once
  arrays are expanded, scores zero.
- **Any database unit.** The GDS is read in micrometres whatever user unit it was saved in.
- **Stay near your boundary.** Every shape lies within 50 um of the origin, and at most 1 um outside
  the prBoundary (wells and implants reach a little past it); a shape farther out costs the Template
  and DRC points.
- **Labels are net names**: letters, digits and `_ . $ < > : # [ ] -`, at most 64 characters. Other
  labels are dropped (and the report says which), which usually costs LVS and Function.
- **A cell is its devices.** Until the layout holds what its schematic needs (a gate, poly across
  diffusion; a diode under its marker; a tap), it scores nothing but what a filler would: the
  starter, with or without stray shapes, scores 0.
- **Draw your own.** Own drawing compares each of your layers with every sky130_fd_sc_hd cell of
  your cell's size, in all four orientations and aligned at best: a kit cell moved a few nm,
  mirrored, with a few shapes added or removed or its gate redrawn in pieces is still that kit cell.
  **A copied cell earns nothing**: when Own drawing finds a copy, every criterion of that cell scores
  0, however clean its DRC, LVS and function, and the report says "a copy of
  sky130_fd_sc_hd__inv_1 (score 1.00): this cell earns no points".
- **Your score does not depend on the machine's speed.** The work is bounded by counts before any
  tool runs (at most 16 levels of nesting, 200 000 shapes, 1 000 000 vertices and 1 000 labels once
  flattened; a standard cell has a few hundred shapes). If a tool still runs out of time, the
  criteria it decides are reported "not graded: the machine was too slow (... after N s), grade it
  again", with a status of their own (`not graded` in report.json, results.json and grades.csv),
  never as 0 points you earned.
- **A class is graded in one run** (`make grade-class LAB=n DIR=...`): your folder is one folder
  directly under the class folder, named as you like; a link to a folder is not a folder and is not
  graded. Your report shows each cell drawn with its DRC errors framed in red, and the LVS
  mismatches, so you see where, not only how many.
- **Placers mirror cells.** DRC places your cell beside taps, beside copies of itself and beside a
  copy mirrored left-right (right edge against right edge), in rows mirrored up-down: a shape near
  any edge must be clean against its own mirror image.
- **Your cell must stand alone and abut the kit's cells.** DRC also places it alone (only the tap
  rules LU.2, LU.3 and nwell.4 may fire there), between the kit's tapvpwrvgnd_1 cells, and beside
  the kit's fill_1, inv_1 and dfxtp_1 on either side under a flipped kit row: a cell that is clean
  only beside our own cells loses its DRC points. Draw the edges as the kit does (measured from its
  GDS: `src/splab130/cells/kit_rows.toml`, which `tests/test_cells_edges.py` measures again from the
  kit's GDS at every test run): nwell from y = 1.305 um to 0.19 um past the top and
  0.19 um past both sides; nsdm up to 1.015 um and psdm from 1.355 um at the sides (nothing
  between), hvtp from 1.25 um to the top edge; npc that comes within 0.27 um of a side runs to it
  over 0.975 to 1.345 um.
- The reference cells are graded only by the instructor's command (`make grade LAB=n`, or
  `SUB=labs/labN/reference`); no file in a folder can ask for them.
