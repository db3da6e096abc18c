# Interfaces between the concerns

## Cell data: `src/splab130/cells/library/<short>.toml` (+ `<short>.cdl`, `<short>.v` beside it)
One TOML per cell, short name without prefix (`inv_1.toml` describes `splab130__inv_1`).

```toml
name = "splab130__inv_1"
lab = 1
family = "template"              # module under cells/ that draws it: template, tg, gdi, ...
height = 2.72                    # um (5.44 for double height)
nearest_kit = "sky130_fd_sc_hd__inv_1"
ports = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]   # port order of the CDL .subckt (kit order)
inputs = ["A"]
outputs = ["Y"]
description = "inverter, drive 1"
[devices]                         # chosen sizes (um), as a designer states them
nfet = { w = 0.65, l = 0.15 }
pfet = { w = 1.00, l = 0.15 }
[truth]                           # input bits then output bits, rows in any order
columns = ["A", "Y"]
rows = [[0, 1], [1, 0]]
[[swing]]                         # internal reduced-swing nodes (labelled in the layout on li1)
node = "n1"
min_swing = 1.2                   # V: worst logic 1 minus worst logic 0, enforced by the truth-table check
follows = "Y"                     # the output whose logic value the node carries ("!Y" if inverted)
# sequential cells (lab 12): [sequential] instead of [truth], judged by the sequence check
# (verify/seq.py: a clocked stimulus on the R+C extraction, Q against the cell's Verilog model):
#   kind = "flop" (captures on the clock's rising edge) or "latch" (transparent while the clock is 1),
#   clock = "CLK", data = "D", output = "Q", and optionally enable = "DE" (Q holds while it is 0)
#   and reset_b = "RESET_B" (active low, asynchronous); every named pin is one of inputs / outputs
# cells without logic: [dc] instead of [truth], e.g. { HI = "VPWR", LO = "VGND", margin = 0.05 }
# an antenna diode's input: { float = ["DIODE"], margin = 0.05, clamp = -1.0 } (pulled to each rail
# it holds within margin; pulled to -VDD it stays above clamp V; verify/sim.py)
# lab 11's hv row: row = "hv" (template [hv]: its height, SITE and tap; out of the 1.8 V block and
# views), [vdd] = { tt = 3.3, ss = 3.0, ff = 3.6 } (the benches' supply instead of the corner's; one
# per corner, a missing one is an error), and "x" in
# a [truth] output column for a state that is not judged (a switch that is open)
# a lab's exercise layout (lab 10's antinv_1): exercise = true (out of the views, datasheet and
# block), [route] its route sizes; its family's STARTERS table draws the handed-out variant
# pin access (pnr/pin_access.py) compares each pin with the nearest kit cell's pin of its name;
# where the names differ, kit_pins = { A = "B", B = "A_N", Y = "X" } (our pin = the kit's pin of
# the same role); kit_same_function = false where nearest_kit is only near in size: the pins are
# then held to unmet/targets.toml [pins]'s floor
```
Bodies: every cell has the kit's VPB (nwell) and VNB (substrate) pins; pfet bodies are on VPB,
nfet bodies on VNB, and the tap cell ties VPB to VPWR and VNB to VGND in the row.

`from splab130.cells.library import load, all_cells` gives CellData objects (fields as above plus
`cdl` and `verilog` paths; exactly one of `truth`, `dc`, `sequential` is set).

## Manifest: `build/manifest.json` (written by `make cells`)
```json
{"cells": {"splab130__inv_1": {"lab": 1, "height": 2.72, "width": 1.38,
   "gds": {"gdstk": "build/cells/gdstk/splab130__inv_1.gds", "pdkmaster": "build/cells/pdkmaster/splab130__inv_1.gds"},
   "top": {"gdstk": "splab130__inv_1", "pdkmaster": "splab130__inv_1"},
   "cdl": "src/splab130/cells/library/inv_1.cdl", "verilog": "src/splab130/cells/library/inv_1.v"}}}
```

## Checks: `splab130.verify`
`check_cell(gds, cell, data, workdir, checks=None, jobs=4) -> list[CheckResult]` in `verify/runner.py`.
Check names: magic_drc, klayout_drc, lvs, sim_tt, sim_ss, sim_ff (one `sim_<corner>` per corner of
`verify/corners.toml`: tt 1.8 V 25 C, ss 1.6 V 100 C, ff 1.95 V -40 C), yield, template, kit_xor; run only when
named: antenna_li1, antenna_met1 (lab 10: one layer's antenna ratio by the project's check and by
Magic's antennacheck).
`verify/antenna.py: check_antenna(gds, cell, magic=False) -> CheckResult` (every net reaching a gate,
each layer's partial ratio against the tech file's limit with the diode term; `data["nets"]`),
`net_ratios(gds, cell)`, `pin_side_areas(gds, cell, pins)` (the LEF's li1 ANTENNAPARTIALMETALSIDEAREA).
Antenna rules: `rules/antenna_table.py: antenna_table()` (tech file `antenna`/`height` lines and the
document's thicknesses, tied in `rules/antenna_rules.toml`).
A cell with `[sequential]` gets the sequence check as its sim_tt / sim_ss / sim_ff (verify/seq.py): figure
"passed/judged samples"; the expected Q comes from the cell's `.v` run by iverilog.
`verify/extract.py: extract(gds, cell, cdl, workdir, rc=False) -> Path` (plain for LVS, R+C for simulation).
`verify/yield_check.py: check_yield(gds, cell) -> CheckResult`.
`magic_drc` and `klayout_drc` results carry `data.markers`: `[rule, context, x0, y0, x1, y1]` per
error place (um, in the cell's own coordinates, mapped back through the copy of the cell the error
sits on; at most 200), which the class report draws.
The contexts (`verify/context.py`, one flat GDS per cell): `tapped`, `array`, `staggered` (our tap),
and for a standard-row cell `alone`, `kit_taps` and `kit` (the kit's cells read from its GDS at run
time). Only Magic's LU.2, LU.3 and nwell.4 in `alone` are not errors (`context.ALLOWED_ALONE`).
`cells/kit_rows.toml`: the kit's row conventions measured from its GDS (`python -m
splab130.cells.kit_rows [--check]`), which `cells/frame.py` draws every cell's edges to.
`kit_xor` results carry `data.nearest` (kit cell) and `data.nearest_score` (0-1; `verify/kit_xor.toml`
holds the layers, tolerance and threshold).

## A grade: `report.json` (`make grade`, and each student of a class run)
`status` ("graded", or "incomplete" while a criterion is not graded), `points`, `max_points`,
`scratch` (the tools' folder for this submission: `build/grade/scratch/<labN|class-labN>/run<pid>-<n>/s0001`,
named by the project, never after the student's folder), `messages` (faults of the folder as a
whole), `notes` (what was done with the folder's other entries: cells one folder down, hidden
entries, archives, an upper-case `.GDS`), and `cells`: per cell `status`, `points`, `faults`,
`checks` (CheckResult dicts) and `scores`: per criterion `criterion`, `points`, `max_points`,
`reason`, `status` ("graded", or "not graded": a tool ran out of time, reason "not graded: the
machine was too slow (magic after 120 s), grade it again"). A cell Own drawing finds to be a kit
cell scores 0 in every criterion, reason "a copy of sky130_fd_sc_hd__inv_1 (score 1.00): this cell
earns no points". CheckResult's `timed_out` ("magic after 120 s") marks a tool that ran out of time.
`make grade` exits 3 when the grade is incomplete.

## Class run: `make grade-class LAB=n DIR=folder [OUT=folder]`
Every folder directly under DIR is a student (links are listed, not followed; an archive handed
in for a folder is listed, not unpacked; hidden entries are not students unless they hold the
lab's cells). Students are numbered in name order: the tools see `s0001`, `s0002`, ... only.
Output (default `build/grade/class/labN/<DIR name>/`):
- `grades.csv`: `student`, one column per cell and criterion (`mux2_1 DRC clean`, ...: points, or
  `not graded`), `total` (of what was graded), `max`, `status` (`graded` or `incomplete`), `note`
  (why a folder was not graded, what was done with its oddities). A name a spreadsheet would run
  (`=`, `+`, `-`, `@`) is written with a leading `'`.
- `<student>/report.md`, `report.json` (as `make grade`), `results.json` (Gradescope: `score`,
  `execution_time`, `output`, `extra_data` {`status`, `not_graded`}, `tests` of `name`, `score`,
  `max_score`, `output`, and for a criterion not graded `status` "failed" with `extra_data`
  {`status`: "not graded"}), `cells/<cell>.png` (the cell with its DRC error boxes in red).
- `class.md`, `class.json`: every student, its scratch id, status, score, notes, wall and CPU time.

## Block flow: `build/flow/<design>/<library>/` (written by `python -m splab130 flow`)
Folders as OpenROAD-flow-scripts lays them out: `results/` (1_synth.v, 1_synth.sdc (from
`pnr/signoff.toml`), 2_1_floorplan.odb ... 5_3_fillcell.odb, 6_final.{odb,def,v,sdc,gds},
6_final_<rc>.spef (one per RC corner: min, nom, max), 6_final_schematic.spice), `logs/` (one per step,
`[time] command seconds` lines for the heavy commands; `sta_<corner>.log`), `reports/`
(`sta_<corner>.sdc`: the SDC OpenSTA wrote back from what it held). `flow.json` is one row:
```json
{"library": "splab130", "key": "ours", "design": "gcd", "period": 1.1,
 "figures": {"cells": 0, "flops": 0, "diodes": 0, "design_area": 0.0, "utilization": 0.0, "core_area": 0.0},
 "sta": {"tt": {"rc": "nom", "wns": 0.0, "tns": 0.0, "hold": 0.0, "power": 0.0, "fmax_mhz": 0.0,
                "max_slew_violations": 0, "max_capacitance_violations": 0, "max_fanout_violations": 0,
                "probe_net": "_123_", "probe_cap": 0.0, "read_back": "reports/sta_tt.sdc",
                "constraints": ["what OpenSTA held that signoff.toml does not state"]}, "ss": {}, "ff": {}},
 "signoff": {"the signoff.toml the run used": 0},
 "steps": {"synth": 0.0, "floorplan": 0.0}, "total": 0.0, "results": [CheckResult.to_dict()], "gds": "..."}
```
Times in ns, capacitance in pF, power in W, areas in um². `build/flow/<design>/rows.json` holds the
rows of one run (what `reports/block.md` and `reports/block.json` are written from). A design is
`src/splab130/pnr/designs/<name>.toml` (RTL under `$FLOW_HOME`, top, utilisation, density); its clock
(port, name, period) and every sign-off constraint (clock edge and uncertainty, IO delays, derates,
limits, corner pairs, the router's threads) are `src/splab130/pnr/signoff.toml`'s; a library's roles
(tie, diode, clock buffers, buffer, dont_use) are in `src/splab130/pnr/flow.toml`.

## Kit cells through our flow: `build/kitflow/` (written by `make datasheet`, `characterize/kitflow.py`)
`<kit cell>/src/<kit cell>.{gds,cdl}`: the kit cell alone, read from the kit's GDS and CDL (build/
only); `<kit cell>/extract_rc/`: its Magic R+C extraction (verify/extract.py);
`<corner>/<kit cell>.json`: its `engine.Result` at the table points around the datasheet's point
(a flop: clock-to-Q only), `<corner>/<kit cell>.key`: the settings it was made with (a change
re-runs it). Corners: those of `verify/corners.toml`. The datasheet's "flow" columns read them.
