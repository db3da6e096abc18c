# splab130

Graded SKY130 layout labs on pass-transistor and gate-diffusion-input (GDI) logic. Each lab has
reference cells drawn by the project's own generators, a starter and a grader that scores a
student's submission with no instructor looking: Magic and KLayout DRC alone, beside the kit's cells, in a tapped row and an
abutment array, netgen LVS against hand-written CDL, ngspice on the R+C extraction at tt, ss and ff (every corner the library's own CI signs off),
a relaxed-rule yield check, the template check and an overlap score against every sky130_fd_sc_hd cell of the same size
(moved, mirrored or edited copies included): a copied cell earns nothing, in any criterion. The
tools never see a name a student chose (they work in the project's scratch folders `s0001`, ...),
the work is bounded by counts before any tool runs, and a tool that still runs out of time leaves
its criteria "not graded: the machine was too slow", to grade again, never a 0 the student earned.

## Set-up (two commands on a fresh machine)

```sh
make grade LAB=1                           # the main job: builds the venv, the cells, and grades lab 1's reference
make test                                  # what CI runs (.ci/run calls it)
```

Both make `.venv` with python3.11 (its venv module) and install the pinned packages of
`pyproject.toml`. The rule-criteria document is copied from `../shared/reference/` into
`tests/fixtures/` by `make fixtures` (a prerequisite of the targets that read it).

What the machine must have, listed in `.ci/tools` and checked by `.ci/check-tools` (which `.ci/run`
runs before `make test`: it names each one missing and stops, exit 1, before any test runs):

- the EDA tools on PATH: magic, netgen, ngspice, klayout, openroad, sta (OpenSTA), yosys, and
  iverilog with vvp (the cells' Verilog models, run against the sequence check);
- setarch (Magic runs with address randomization off), bash, make, git, md5sum, and python3.11
  with its venv and ensurepip modules;
- the kit: `$PDK_ROOT/sky130A` (PDK unset or sky130A), with its Magic, netgen, KLayout and ngspice
  set-up files and sky130_fd_sc_hd's GDS, LEF and tt Liberty;
- OpenROAD-flow-scripts: `$FLOW_HOME` (its sky130hd platform and gcd's RTL).

`.ci/install-tools`, the first step of `.ci/run`, installs from Debian (one `apt-get update`, only
when something is missing) the package of each listed program that is not on PATH, where Debian
serves one: bash, make, git, coreutils (md5sum), util-linux (setarch), iverilog (iverilog, vvp), ngspice,
yosys, klayout and opensta (sta). A program already on PATH is never replaced. Debian serves no
magic, netgen (its netgen-lvs installs as `netgen-lvs`), openroad or Python 3.11, nor the kit or
the flow: they come with the machine's kind (`/usr/local/bin`, pyenv, `PDK_ROOT=/opt/pdk`,
`FLOW_HOME=/opt/orfs/flow`). Debian 13's builds are older (ngspice 44.2, Yosys 0.52, KLayout
0.30.0, Icarus Verilog 12.0, an OpenSTA of 2019: `apt-cache policy`, December 2026) than those
every figure here was made with (Magic 8.3.629, netgen 1.5.321, ngspice-45, KLayout 0.30.8,
OpenROAD 26Q2, OpenSTA 3.1.0, Yosys 0.69, Icarus Verilog 13.0, as each prints its version).

ngspice loads a model library derived at run time from the kit's (`build/models/`, only the FETs a
netlist names: `src/splab130/verify/models.py`), which gives the kit's figures in a fifth of the CPU
time a run (measured when it came in, commit 23f70f1; the timing run itself is not kept).

## Labs

| lab | cells | what it teaches |
|---|---|---|
| 1 | inv_1, inv_2, buf_2, tap, fill_1, fill_2, conb_1 | the row template |
| 2 | mux2_1, mux2i_1 | transmission-gate multiplexers |
| 3 | gdi_f1, gdi_f2 | GDI F1 and F2, restored |
| 4 | gdi_and2_1, gdi_or2_1 | GDI AND2 / OR2 with input inverters |
| 5 | gdi_mux2_1 | GDI MUX2: two GDI pairs on true and inverted data into a restoring latch (a plain GDI mux cannot be restored at ss: `labs/lab5/README.md`) |
| 6 | xor2_1, xnor2_1 | pass-transistor XOR2 / XNOR2 |
| 7 | mux4_1 (double height) | TG mux4 |
| 8 | xor3_1 (double height) | pass-transistor XOR3 |
| 9 | fa_cpl_1 (double height); fa_1 | CPL full adder: nMOS pass networks on complementary inputs, cross-coupled pMOS restoring pairs, output inverters, its own tap column (29 sites, the widest that fits between a routed block's staggered taps); the transmission-gate adder fa_1 stays in the library for comparison |
| 10 | diode_2, antinv_1 (exercise) | phase 2, antennas: the antenna diode cell (sky130_fd_pr__diode_pw2nd_05v5), and a handed-out inverter reached by a long li1 and met1 route whose antenna ratios fail (thicknesses from the rule-criteria document: LiThick, Met1Thick), fixed with a diode, a jump to met1 and a shorter li1 run; scored per layer by the project's check and Magic's antennacheck |
| 11 | hv_tap, hv_tg_1 (hv row) | phase 2, thick oxide: a g5v0d10v5 transmission gate under hvi at 3.3 V, in a row of its own (template `[hv]`, 2.72 um, SITE splab130_hv) with its own tap; kept out of the 1.8 V block and views |
| 12 | dlxtp_1, dfxtp_1, dfrtp_1 (double height), edfxtp_1 (double height) | transmission-gate latch and master-slave flip-flops: clock phases, switched feedback, asynchronous reset, data enable; function is a clocked sequence against the Verilog model |
| 13 | inv_4, buf_1, buf_4, buf_8, clkbuf_4, nand2_1, nor2_1, a21oi_1, o21ai_1, fill_4, fill_8 | drive strengths: multi-finger inverters and buffers, a clock buffer with balanced edges, static NAND2 / NOR2 / AOI21 / OAI21 (series nodes without contacts), long fillers |

## Entry points

| target | what it does |
|---|---|
| `make test` | the test suite in parallel (pytest-xdist, one worker per core) |
| `make grade LAB=n SUB=dir` | grade a submission folder (one GDS or .mag per cell; rules in `labs/HANDIN.md`); without SUB, or with `SUB=labs/labN/reference`, the lab's reference cells; exit 3 when a criterion is not graded (a tool ran out of time: grade again) |
| `make grade-class LAB=n DIR=dir` | grade every student folder under DIR (named as students name them) in parallel: a report per student with a picture of each cell (DRC error boxes) and the LVS mismatches, Gradescope `results.json`, and a gradebook `grades.csv` with each student's status and what was done with the folder's oddities (cells one folder down, `.git/`, `.GDS`, an archive) (formats in `docs/interfaces.md`) |
| `make starter LAB=n` | the empty frames of a lab's cells, as GDS and Magic .mag, into `build/starter/` |
| `make cells` | every cell by both generator paths into `build/`, and `build/manifest.json` |
| `make rules` | `reports/yield_rules.md`: the relaxed yield table tied to the kit rules; `reports/antenna_rules.md`: the antenna rules (tech file) beside the document's thicknesses, and the one used |
| `make views` | `views/`: LEF, Liberty (tt, ss, ff) and Verilog of every library cell, re-simulating only what is not fresh in `build/characterize/` (a result is fresh when made from the same GDS by the same benches); a Liberty that breaks an invariant (`characterize/invariants.py`) is refused, one line a problem |
| `make datasheet` | `reports/datasheet.md`: every cell beside its sky130_fd_sc_hd neighbour, both as the kit's Liberty states it and as the kit cell comes out of our own extraction and engine (the ratio the unmet list holds) |
| `make block [DESIGN=gcd]` | a design (default the gcd of OpenROAD-flow-scripts; `DESIGN=dsp_core` the project's own) synthesized, placed, routed and signed off on our cells and, through the same scripts, on sky130_fd_sc_hd: `reports/block.md` and a PNG (gcd), and each design's routing effort (`reports/routing.json`, the routing table of `reports/block.md`) |
| `make block-sweep [DESIGN=gcd] [UTILS=40,50,60,70,80]` | the design placed and globally routed at each utilisation on both libraries: the highest that routes without congestion, into the routing table |
| `make pin-access` | `reports/pin_access.md` (and `.json`): OpenROAD's access points on every pin of every cell, on the grid and in all, with the pin's area and the tracks crossing it, and each cell's met1 obstruction share, beside the kit cell of the same function |
| `make bench` | how long each step takes, and the CPU time per cell of a class of 30 folders of lab 2 beside one grade |
| `make unmet` | `reports/unmet.md`: every figure not yet met (targets in `src/splab130/unmet/targets.toml`) and every Liberty entry the independent bench does not confirm yet (`src/splab130/unmet/disputes.toml`, each with its cause), and every planned cell, corner, view or check not built yet (`src/splab130/unmet/planned.toml`), printed at the end of every test run |
| `make release` | a version tag, refused while `reports/unmet.md` has a row |

## What CI checks

`.ci/run` on a clean clone installs what is missing and checks the tools, the kit and the flow
(Set-up, above), then runs `make test`; the test run ends with one line per stage (result and time)
and writes `build/test_stages.json`, which `make bench` tabulates. CI's time, as `make ci-time`
measured it (`.ci/measure`: `.ci/run` on a fresh clone held to 2 cores; `reports/ci.json`) at
commit 84aea7a on 2026-12-17: 52.9 min on 2 cores, 1295 tests, 0 failed, over the 45-minute
budget (`src/splab130/unmet/targets.toml` [ci], a row of the unmet list). Its longest stages, in
seconds summed over the workers: views (LEF, Liberty) 1922.1 s, grader 1611.2 s, cells (both
paths) 1227.0 s, synthesized block (gcd) 847.2 s. Of the gcd block, detailed routing on our cells
took 231.9 s wall and 302 CPU-s (`make block DESIGN=gcd`, `reports/routing.json`, committed in
604db56).

| stage (tests) | what must hold |
|---|---|
| rules and yield table (`test_rules.py`) | kit rules equal the tech file's; every yield row's pass shape passes and its fail shape (one grid step inside) fails; two cuts where they fit, counted per hop (a hop split over two overlaps) and judged on each conductor by its own enclosure of the cut (li1's of mcon from the tech file); the table follows an altered tech file; bad files give one line; the antenna table lists each document thickness with the kit height it meets and the one used, and follows an altered tech file |
| check engine (`test_verify_*.py`) | bad input and tool trouble are each named in one line (a tool's timeout names the tool, an unreadable GDS says so), so a missing or crashing tool fails these tests; each check catches its damaged twin: spacing cut (both DRCs), open contact (LVS, sim), swapped inputs (LVS, sim), label off its shape (template, LVS), on one cell of every family two ports swapped in the CDL's .subckt line and one transistor's W or L moved just past the kit netgen setup's tolerance, both signs (LVS alone; just inside passes: `test_verify_lvs_twins.py`), kit copy exact, moved 5 nm, mirrored or with an added li1 shape (Own drawing), a met1 shape a hair inside the right edge (both DRCs, in the mirrored neighbour), a hop split over two overlaps (yield), one mcon of a doubled hop removed from buf_8, clkbuf_4, diode_2, gdi_and2_1 and hv_tap (a 0.17 um li1 strip under a wider met1) and a 0.17 um li1 strip under wide met1 one grid step each side of room for two mcons (yield, `test_verify_yield.py`), tool timeout; the antenna check (`test_verify_antenna.py`) passes and fails one grid step each side of the li1, met1 and met2 limits, agreeing with Magic's antennacheck, and a diode brings a failing net back under its limit; a flop whose master clock comes through a resistive line passes tt and fails the sequence check at ff (a hold race); a corner naming a model section the kit lacks stops in one line; Magic's R+C extraction of a cell gives the same netlist byte for byte from any working folder and environment (`test_verify_extract_steady.py`: Magic runs with address randomization off, a fixed environment and a working folder of a fixed name length, as its sums follow where its heap lies) |
| cells (`test_cells_*.py`) | every cell rebuilt from source by both generator paths passes Magic full DRC and the KLayout deck in a tapped row, an abutment array mirrored up-down with a left-right mirrored copy in each row and a staggered row pair (diagonal neighbours across a rail), alone (only the tap rules LU.2, LU.3, nwell.4 allowed), between the kit's tapvpwrvgnd_1 cells and beside the kit's fill_1, inv_1 and dfxtp_1 on either side under a flipped kit row (double height: a different kit cell in each row); its side edges are the kit's row conventions measured from the kit GDS (`cells/kit_rows.toml`, re-measured by `test_cells_edges.py`), LVS against its hand-written CDL, the R+C extraction against its truth table (and stated swing) at tt, ss and ff (every corner of `verify/corners.toml`), yield, template and own drawing (no kit cell within the overlap threshold); the two paths agree in size, pins and netlist |
| grader (`test_grade_*.py`) | each lab's reference scores full marks (Function at tt, ss and ff: `test_grade_corners.py`), each seed mutant loses exactly its marked criteria (lab 12's ckb_trunk passes tt and ss and loses Function at ff alone), the starter scores only what it honestly meets, bad input and unsafe submissions are handled; a class of generated folders (reference, starter, mutant, broken, empty, link, hostile names) gets the gradebook the lab's data predicts, and a student crashing the grader costs only that student; the reference in folders named `a b`, `a;b`, `$(x)`, `[x]`, `` `x` ``, `José Núñez`, `-rf` and `..x` scores full marks in a grade and in a class (with the cells one folder down, as `.GDS`, beside a `.git/`, and a `.zip` for a folder, each said in its row), and every path the engine gets lies in folders the project named (`test_grade_names.py`); a kit cell as is, mirrored, moved 5 nm, with an added li1 shape or its gate poly in two pieces scores 0 in every criterion, the reference (0.80) keeps its points, and the overlap threshold is a gate one grid step each side (`test_grade_copies.py`); a tool past its timeout gives "not graded" (report.json, results.json, grades.csv), not 0, and a failing check beside it still decides, and the kill reaches every process the cell's checks started (tools run in sessions of their own: the grader kills the worker's whole descendant tree); cells are graded two at a time with `-j 2` and one at a time with `-j 1`, counted from the checks' start and end events, not timed; each count bound (nesting, shapes, vertices, labels) passes at its count and fails one below; a linked cell file is said to be a link |
| views, datasheet (`test_views_*.py`, `test_datasheet.py`) | committed LEF and Liberty (tt, ss and ff) equal the regenerated ones, each holding every cell (a ff Liberty missing a flop is caught); **every entry type of every cell at every corner re-simulated by an independent bench** (`tests/liberty_bench.py`: its own decks, waveforms measured in numpy, the Liberty read with liberty-parser; it shares only the extraction and the model library with the characterizer): cell_rise/cell_fall and transitions (the worst over every side state of a group without `when`), each timing_sense, internal power, leakage per `when` and cell_leakage_power (DC operating points), pin rise/fall capacitance, clock-to-Q, the clear arc, a latch's D -> Q, and setup, hold, recovery, removal and min_pulse_width bracketed at the stated value under the criterion the Liberty header states, at the four corners and the middle of each table (`test_views_resim.py`, tolerances and their reasons in the bench), an entry listed in `src/splab130/unmet/disputes.toml` (a row of the unmet list, with its cause) being the only one allowed to disagree, and a listed entry the bench confirms failing the test; the bench calibrated on the kit's own cells against the kit's Liberty (its bias stays in a stated band); twins from the committed Liberty fail it: an entry doubled, halved, rise and fall exchanged, sign flipped, index_1/index_2 transposed, a group holding its best side state, setup given as hold, a leakage exchanged between states, a sense flipped, while the entry moved just inside the tolerance passes; OpenSTA and Yosys read them; a moved LEF pin is caught; flops and latches have their ff/latch groups, clock pins and the kit's table shapes; a flop's clock-to-Q bench gives the same figures alone and in a batch, and the committed Liberty's to the printed digit; inv_1 characterized again equals its committed tables; every committed Liberty holds the invariants (`test_views_invariants.py`: pin capacitance > 0, tables non-decreasing in load, timing_sense derived from the function, setup + hold > 0 per edge and entry, no constraint at its bracket's end, leakage >= 0, every `when` a state of the cell), each with its twin one step past its limit and one inside, and `views` refuses a Liberty that breaks one; Yosys maps ORFS's gcd onto splab130 cells only (a Liberty without flops fails) |
| kit through our flow (`test_datasheet_kitflow.py`) | the datasheet's kit inv_1 tt delay through our flow is within 5 % of a fresh extraction and characterization in a tmp dir, and the kit cell extracted without parasitics is not; kit truth tables read from the kit Liberty's functions equal our hand-written ones; every flow ratio is its printed figures' quotient (an edited ratio is caught) |
| synthesized block (`test_pnr_flow.py`, `test_pnr_flow_signoff.py`) | gcd on our cells through Yosys and OpenROAD is DRC-clean in Magic and KLayout, matches in LVS, has no antenna violation and has timing at tt, ss and ff; the SDC the flow wrote, the one OpenROAD carried to the end and the one OpenSTA wrote back at each corner state `pnr/signoff.toml`'s values (read there with tomllib), each corner read its paired RC corner's SPEF, the limit counts are OpenSTA's (a 10 ps max transition gives violations on most nets), the router ran on the spec's threads and each step loaded the corners the spec repairs at; twins through OpenSTA: a period 1 ps off, early and late derates exchanged, a max transition 1 % looser and ss timed with the nom SPEF fail, a period inside the printed digits passes, and every value of the spec 1 ps (or 1 %) off on either side fails the comparison; a routed net cut fails LVS, the flops' LEF pins moved fail DRC or LVS, their setup halved in the Liberty changes the slack, their hold raised in the ff Liberty lowers the hold slack; RTL that does not parse, a missing top and a missing clock give one line; the logs of gcd on our cells and on the kit's (`test_pnr_flow_kit.py`) show timing-driven global placement and hold no resizer fallback, RSZ-0501 or crash; a synthesized block with the kit's tap and fill cells in its rows (`flow --kit-physical`) is clean in both DRCs |
| OpenROAD block (`test_pnr_*.py`) | a block of every cell, placed and routed with taps and fill, is clean in Magic and KLayout DRC (also with the kit's tap and fill cells in its rows: `block --kit-physical`), matches its netlist in LVS and has no antenna violation (OpenROAD's check_antennas on the LEF's gate areas), and OpenROAD's per-net ratios agree with the project's antenna check on the merged GDS (`test_pnr_antenna.py`); a cut net, a swapped netlist and gate areas stated too small are caught |
| pin access (`test_pnr_pin_access.py`, `test_cells_grid_reach.py`) | `reports/pin_access.json` is what OpenROAD counts now on the committed LEF and the kit's (so a cell added or redrawn is measured, its misses rows of the unmet list), every library cell and signal pin is in it, and pins are matched by role (`kit_pins`); the gates on planted figures: a pin at the kit's count passes and one short fails, alone, in each orientation and pin, a cell without a kit cell of its function is held to the floor, a met1 share at the kit's passes and one just above fails, a miss is an unmet row; OpenROAD's count on a probe cell: a pin with no point on the grid and one a point short of the floor fail, one at the floor passes (without OpenROAD these fail: the house rule); the generator's grid is the platform's make_tracks.tcl; a pin between the tracks gains li1 until vias fit, one hemmed in by other nets at one li1 space gains none, one that holds its points gains nothing; routing effort is read from the router's log (iterations of every kind, the first run, every run's CPU) and its wire length is what the routed DEF's paths add up to (`test_pnr_flow.py`) |
| readers of tool output (`test_house_parsers.py`, `test_*_garbled*.py`) | every function that reads a tool's output or a report a tool wrote is registered (`splab130.tools.reads_output`) and has three tests (`tests/garble.py`): its input removed, cut short, and one line garbled, each refused with the reason it names; every function that starts a tool through the runner is a reader or hands the output to one; only the runner starts a tool (`subprocess` in three modules, none of which starts an EDA tool) |
| CI damage suite (`test_ci_damage.py`) | damaged copies of built cells fail the library stage's own checks |
| house rules (`test_imports.py`, `test_repo_rules.py`, `test_kit.py`, `test_cells_lock.py`, `test_grade_atomic.py`, `test_house_negative_tests.py`, `test_house_ci_tools.py`, `test_repo_figures.py`) | every negative test asserts the reason it expects (`tests/verdicts.py`) and, run with its tool (magic, netgen, ngspice, klayout, openroad) taken off PATH, fails; a test's timeout guards only against a hang (`tests/hang.py`, an hour); no import circle in `src/splab130` (every import, top level or inside a function); `.gitignore` hides GDS, Magic and extraction output, `.spef`, `.def`, `.odb`, `.vcd` and `.log` and keeps sources, views and reports; a wrong kit (`PDK=nokit`, or a `PDK_ROOT` without sky130A) is one line, no traceback, from the library and the command line; one lock (`build/.cells.lock`) guards `build/cells` and `build/manifest.json`, and the manifest and every grade report are written whole (a temporary file renamed: a write that fails midway leaves the old report); with any program of `.ci/tools` off PATH, `PDK_ROOT` without sky130A, another `PDK` or `FLOW_HOME` unset or wrong, `.ci/check-tools` names it and stops, and `.ci/run` never reaches `make test` (a stand-in make), while here it passes with an empty HOME; `.ci/install-tools` asks Debian (a stand-in apt) only for what is missing, once, and never for what Debian does not serve; pytest's exit 5 fails `.ci/run`; the README's CI figures are `reports/ci.json`'s, lab 5's table and lab 9's areas the datasheet's, and every commit a document cites is in the repository (`test_repo_figures.py`) |

## A verdict that cannot run fails

Every tool the cell checks, the characterization, the grader and the block flow start runs through
one runner (`src/splab130/tools.py`): a tool not on PATH, a non-zero exit, a signal, a time-out and
an output file that is missing, empty or unfinished are each an error that names the tool and
quotes its last lines, and the check fails (a time-out in a grade is "not graded", never points
lost). Every reader of a tool's output requires the tool's completion line and the figure itself:

- Magic DRC ends with the script's `SPLAB done` and one count whose box lines add up to it; Magic
  extraction with `SPLAB done` and a netlist holding the cell's `.subckt` and `.ends`; Magic's
  antennacheck with its "antennacheck finished." line, every line between of a form Magic prints;
- the kit's KLayout deck runs inside `verify/templates/klayout_drc_wrapper.drc.j2`, which prints
  `SPLAB klayout_drc done` after the deck's last rule; the report is read only after exit 0 and
  that line, and only as a whole report database;
- netgen's report must hold its "Final result:" line and its JSON a record of every circuit;
- every ngspice run writes its log with `-o` (lines whole and in order) and its deck ends with
  `SPLAB done`; each measure a deck asks for must come back as a number (a failed, garbled or
  missing measure names itself); in the characterization a crossing that does not happen is taken
  again in longer windows, any other failed measure stops the run; a truth table with no vector
  judged fails; in the sequence check an x or z from the Verilog model after the first capturing
  edge or reset fails the sample, and the testbench is compiled afresh and must print
  `SPLAB seq done`;
- the yield check names a cut it cannot judge (on no piece, or on two) and fails a cell with none
  of its layers; the own-drawing check reads the kit's whole cell list (every LEF macro a kit GDS
  cell of its size) and says how many kit cells it compared; a grading criterion must list a
  check, or the lab is refused when loaded; the template check fails when it has no extraction to
  read the cell's devices from;
- in the block flow each OpenROAD step ends in `STEP_DONE`, OpenSTA in `STA done` (a design with
  no timed path, OpenSTA's infinite slack, fails), Magic DRC in `DRC_DONE`, the antenna count is
  followed by `ANTENNA_CHECKED`, the pin-access JSON carries `"complete": true` and every pin of
  the LEF, a DEF ends in `END DESIGN` with every component placed, a SPEF states its `*C_UNIT`,
  Yosys's stat gives the cell count and area, and the detailed router's every run its completion
  line, violation counts, CPU time, wire length and vias;
- `reports/unmet.md` drops nothing it cannot read: a report missing, cut short or garbled
  (`reports/datasheet.md`, `block.json`, `routing.json`, `pin_access.json`, `ci.json`, a committed
  Liberty) is a row `not measured: <file>: <why>`, and so is every figure that should be measured
  and is not (a cell's datasheet figure, a sign-off corner of `pnr/signoff.toml` for fmax, hold or
  the limits on either library, a routing figure, a kit figure of 0); each sign-off check a routed
  design failed is a row. The files that set the targets (`unmet/targets.toml`, `planned.toml`,
  `disputes.toml`, each ending in `[end]`, and `pnr/signoff.toml`) are required: one that cannot
  be read stops `python -m splab130 unmet` with one line naming it;
- `make bench` exits 1 when the flop characterized at tt takes more than
  `characterize.toml [sequential] cpu_minutes_max` CPU-minutes (at the limit passes).

## Flip-flops and latches (lab 12)

- The sequence check (`sim_tt`, `sim_ss`, `sim_ff` for a cell with `[sequential]`; `verify/seq.py`) drives a
  clocked pattern into the R+C extraction: every D value captured after each value, D moved just
  after each capturing edge (not captured), each phase stalled 0.5 us holding a 1 and a 0, two
  cycles with clock edges as slow as the Liberty's max_transition, the enable low holding Q, the
  reset pulsed inside each clock phase and across an edge. Q is read just before every clock edge
  and reset release and compared with the cell's own Verilog model run by iverilog on the same
  stimulus (corners.toml `[seq]`).
- Characterization (`characterize/seqchar.py`, characterize.toml `[sequential]`), in the kit's
  Liberty form: clock-to-Q (a latch's GATE -> Q and its D -> Q through the open gate) and the
  clear arc as 7 x 7 tables on the kit cell's own index, with Q's internal power; setup, hold,
  recovery and removal as 3 x 3 tables (clock transition x the constrained pin's, the kit's
  `vio_3_3_1`), rise and fall each (a constraint's edge is the constrained pin's own:
  `rise_constraint` is D rising), the enable's four included; min_pulse_width for both clock
  levels of a flop, a latch's gate high, and the reset's low pulse; each input's capacitance and
  internal power (`power_inputs_1`, the pin toggled with Q still); leakage per state at rest (a DC
  operating point each, the stored value selected by nodesets; `when` over the inputs and Q, as
  the kit's). Setup, hold and recovery are the smallest times for which Q takes the value with
  the clock-to-Q delay at most 10 % over its value with the input settled long before (the
  **10 % push-out criterion**, stated in the Liberty's header); removal the smallest for which the
  edge captures nothing; min_pulse_width the narrowest pulse (between 50 % points) after which Q
  still reaches its value within the same push-out; a latch's setup the same on its D-to-Q delay
  at the same D slew, its hold the smallest time after closing for which Q strays at most 10 % of
  the supply. Each search walks a 2.1 ps grid (a 4.4 ns bracket halved 11 times); the first
  point of a table bisects the whole bracket, the others start from a narrow bracket around a
  prediction from the points found, checked to pass at its top and fail at its bottom, and land
  on the same grid point. Each copy is its own transient on a rebuilt circuit, so a figure does
  not depend on what else is simulated, and `make datasheet` on a fresh clone gives the committed
  Liberty's numbers. One flop at one corner with every table takes at most 10 CPU-minutes
  (`[sequential] cpu_minutes_max`; `make bench` measures dfrtp_1).
- Combinational cells (`characterize/engine.py`): every side-input state of an arc is benched (a
  timing group without `when` holds the worst of all); internal energy is the kit's split model
  extended so that energy is conserved (the supply's energy over the edge's window, less the
  leakage, less C V^2 / 2 for every output that switched, shared among them); a pin's
  capacitance is the charge its own source gives over its edge at the `cap_point` slew, the
  largest over every state of the other inputs (a pass-gate or GDI input drives what its open
  gate connects); a point whose outputs have not settled at a window's end (each within
  `[sim] settled` of a rail, and one ending high with at most `settled_fJ` still to draw into its
  load) runs again with longer windows (`retry_stretch`), so the edge's whole energy is counted.
- Liberty attributes a flow reads (characterize.toml `[attributes]`): `cell_footprint` as the kit
  writes it (the name without its drive suffix, so each inverter and buffer family shares one);
  `dont_touch` and `dont_use` on fill, tap, diode and the tie cell; `is_filler_cell` and
  `is_tap_cell`, quoted as the kit quotes its booleans.

## Where things are

| folder | concern |
|---|---|
| `src/splab130/rules/` | the kit rule table (read from the Magic tech file), the template, the yield table |
| `src/splab130/cells/` | cell families (one module each), the two generator paths (`backends/`), cell data (`library/`: TOML, hand-written CDL, Verilog) |
| `src/splab130/verify/` | DRC, LVS, extraction, simulation, yield, template and kit-XOR checks |
| `src/splab130/characterize/` | LEF, Liberty, Verilog views and the datasheet |
| `src/splab130/grade/` | the grader |
| `src/splab130/pnr/` | the OpenROAD block that uses every cell; the synthesized block flow (`flow.py`, `scripts/`, `designs/`) |
| `labs/labN/` | handouts and criteria |
| `views/` | committed LEF and Liberty |
| `reports/` | short Markdown reports and pictures |
| `tests/` | tests; `tests/cases/` holds inputs the project generates, `tests/fixtures/` files taken from elsewhere |
| `docs/interfaces.md` | the data formats the concerns share |

## The synthesized block (`make block`)

`python -m splab130 flow --design gcd --libs ours,kit [--report]` reads the RTL where it lies
(`$FLOW_HOME/designs/src/gcd`), and runs one script a step, named and ordered as
OpenROAD-flow-scripts' (`src/splab130/pnr/scripts/`: synth, floorplan, tapcell, pdn, global_place,
resize, detail_place, cts, global_route, global_route_hold, detail_route, fillcell, final_report), each in its own
Yosys or OpenROAD process with its settings in the environment, as ORFS passes them. Results go to
`build/flow/<design>/<library>/{results,logs,reports}` under ORFS's file names.
Sign-off on the merged GDS: Magic full DRC, the kit's KLayout deck, netgen LVS of Magic's
hierarchical extraction (via cells flattened, no parasitics: seconds, not minutes) against the
routed netlist, OpenROAD's check_antennas, and OpenSTA at every sign-off corner.

**Sign-off constraints, stated once** (`src/splab130/pnr/signoff.toml`, the same for every design and both
libraries): each design's clock (gcd: 1.1 ns, as ORFS's constraint.sdc), the clock's source
transition, setup and hold uncertainty, IO delays, `set_timing_derate` early/late for cells and
nets, the limits (max_transition, max_capacitance, max_fanout), the corner pairs (tt with the kit's
nom OpenRCX rules, ss with max, ff with min: one SPEF per RC corner, `6_final_<rc>.spef`), the
corners the resizer repairs at and the detailed router's threads (fixed: a routed result does not
depend on the machine's cores). The flow writes the SDC from it alone; each corner's OpenSTA run
reads that corner's Liberty and its RC corner's SPEF, writes back the SDC it held
(`reports/sta_<corner>.sdc`) and counts the limit violations; a `constraints` check compares what
OpenSTA held, and which SPEF it read (one net's wire capacitance against each SPEF's), with the TOML.
Setup, hold and the limits are judged at every corner (`reports/block.md`; a negative hold slack or
a violated limit is a row of `reports/unmet.md`). Hold is repaired at every corner (the step
`global_route_hold` loads all three; hold repair may cost setup slack, as a hold violation fails at
any clock); placement, the clock tree, setup and design-rule repair work at tt: setup chased at ss,
at a clock no corner meets, filled the kit's rows past routing, and the limits repaired at ss took
53 buffers on our gcd, whose detailed routing then ran out of its 900 s (a `make block` run with
`[repair]` at ss, in the work committed as 59d7df6; its report is not kept; signoff.toml says so
where it sets `[repair]`). The limit values are the kit's own for sky130_fd_sc_hd (its
`libs.tech/openlane/sky130_fd_sc_hd/config.tcl`: 0.75 ns, 0.2 pF, 10).

Direct scripts, not ORFS's Makefile, because: ORFS's `make lvs` fails as installed and its DRC
is not the project's sign-off; its synthesis maps through the platform's adder, latch and
clock-gate files, which name kit cells; and a library enters ORFS only as a platform folder plus
ADDITIONAL_* variables, with the kit's cells still loaded. The same Tcl runs for both libraries:
only the environment (LEF, Liberty, tap, fill, tie, diode, clock buffers: `pnr/flow.toml`) differs.
`--from STEP` resumes a run at a step; `--rtl/--top/--clock/--period` override the design's TOML.
Global placement is timing driven and repair_timing buffers, sizes, swaps pins and clones, as
ORFS runs them (a negative input capacitance in our Liberty once crashed the resizer; the Liberty
invariants now refuse one, and the tests read every gcd log of both libraries for a crash or
RSZ-0501). Where the scripts part from ORFS's, both libraries take the same path: a tap closes
each row end, the clock tree is of one clkbuf_4, and every step but detailed routing runs on one
thread (on a busy machine threads mostly wait on each other).

## Pin access and routing effort

A library whose pins are hard to reach costs every block routing time. Two cell checks hold every
cell, and every cell added later, to the kit's cell of the same function (its TOML's `nearest_kit`,
pins matched by `kit_pins`), with the gates in `src/splab130/unmet/targets.toml` [pins]; a miss is
a row of `reports/unmet.md`:

- **access points on the grid** (`src/splab130/pnr/pin_access.py`): OpenROAD's own detailed-router
  pin_access stage, run on a block of every cell alone, placed as drawn and flipped, with the
  platform's tracks and vias; a point is on the grid when its x is on an li1 track and its y on a
  met1 track (the router's first choice: a via with no jog). The router's total is reported too,
  but it is no measure of ease: the router takes every grid point first and off-grid kinds only
  until a pin has a few, so a hard pin can show more points than an easy one.
- **met1 kept for the router**: the share of the cell's area its LEF obstructs on met1 (internal
  wiring on met1), at most the kit cell's.

The generator grows every signal pin onto the grid where its li1 can (`cells/grid_reach.py`, after
the family has drawn the cell, frame.toml [pins] says how many points): a widening over a track or a
tab to a grid point, an li1 space from every other net and the kit's keep-off at the sides, where the
router's via (mcon and its met1 pad) fits. It changes no net, and every cell stays DRC and LVS clean
on both paths (`test_cells_library.py`). Cells whose internal wiring runs on met1 (the buffers,
a21oi_1, o21ai_1, the pass-transistor XORs, the muxes, the adders, the flops) keep pins the met1
blocks: their rows in the unmet list say which, and redrawing them without met1 is the remedy.

The routing effort of each design on both libraries, the same scripts and utilisation, is the
routing table of `reports/block.md` (`reports/routing.json`): the detailed router's iterations and
the violations each left, its CPU time (what the routing costs, whatever else the machine runs) and
wall time, wire length and vias, and the highest utilisation at which the block global-routes
without congestion (`make block-sweep`). The designs are ORFS's gcd and the project's own
`dsp_core` (`src/splab130/pnr/designs/dsp_core/`: a 4-tap FIR with a 24-bit accumulator, LFSR
dither and saturation, a CRC-8 and two counters: 117 asynchronous-reset and 80 load-enable flops,
as `yosys -p "read_verilog dsp_core.v; synth -top dsp_core -flatten; stat"` counts them in the RTL
of commit 89bb2dc; routed at 51 % utilisation, 3,060 cells on the kit and 4,430 on ours, without
taps and fill, `make block DESIGN=dsp_core`, `reports/routing.json` as committed in 604db56),
whose clock is `signoff.toml`'s.

## Packages

All named packages are served and pinned in `pyproject.toml`: pdkmaster, c4m-flexcell,
c4m-pdk-sky130, pdkmaster-io-klayout (0.1.8: 0.1.7 does not work with KLayout 0.30), gdstk, klayout,
numpy, jinja2, matplotlib (datasheet plots), pytest, pytest-xdist; liberty-parser (with lark and
sympy) reads every Liberty the invariants check, a field parser beside the project's own reader.
