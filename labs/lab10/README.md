# Lab 10: antennas

## Why a long wire can break a gate
A wire is etched in a plasma. While it is being etched its sides collect charge, and until the
wire reaches a junction that charge has one way out: through the gate oxide of the transistors the
wire already touches. The thin oxide (a few nm) takes only so much charge per area before it is
damaged. So a fab bounds the **antenna ratio**: the area of the wire that collects charge over the
gate area it reaches.

SKY130 counts a wire by its side walls, the surface the etch exposes: perimeter x thickness. The
rule-criteria document gives the thicknesses to use ("LI1 thickness for antenna ratio
calculations" LiThick, "Metal 1 thickness ..." Met1Thick); the kit's Magic tech file gives the
limits (its `antenna` lines) and its own layer heights (its `height` lines). Where the two
thicknesses differ the check takes the larger one, the stricter (met1: 0.35 um in the document,
0.36 um in the kit). All of it is read from the two files, never typed: `make rules` writes
[reports/antenna_rules.md](../../reports/antenna_rules.md).

The ratio is **partial**: each layer on its own, counting only what reaches the gate through that
layer and the layers below. When li1 is etched, met1 does not exist yet, so a route that goes up
to met1 splits the li1 into pieces, and only the piece on the gate counts. Diffusion on the same
piece (a diode, a drain) drains the charge and raises the limit to ratio + const + slope x A,
where A is the diffusion's area. Cuts count by their surface.

<!-- antenna-figures: begin -->
| layer | tech file limit (no diode) | with diffusion A um2 | document thickness | kit height | used |
|---|---:|---|---|---:|---:|
| li1 | 75 | 75 + 0 + 450 x A | LiThick = 0.1 um | 0.1 um | 0.1 um |
| met1 | 400 | 400 + 2200 + 400 x A | Met1Thick = 0.35 um | 0.36 um | 0.36 um |

| layout | li1 ratio / limit | Magic li1 | met1 ratio / limit | Magic met1 |
|---|---:|---:|---:|---:|
| handed out: li1 run on the gate's stub, no diode | 107.6 / 75 **over** | 107.4 | 491.7 / 400 **over** | 491.7 |
| li1 run removed: the route jumps to met1 at the gate | 4.5 / 75 | under its limit | 491.7 / 400 **over** | 491.7 |
| and a diode of diode_2's kind on the met1 (the reference) | 4.5 / 75 | under its limit | 503.7 / 2779 | under its limit |
<!-- antenna-figures: end -->

(The tables above are written by `python -m splab130.cells.lab10_report --write` from the layouts
the project draws; a test regenerates them. Magic's `antennacheck` prints a ratio only where it
finds a violation; it counts a cut's area into the metal it lands on, as the project's check does.)

## Cells
| cell | what you do |
|---|---|
| splab130__diode_2 | draw the library's antenna diode (below) |
| splab130__antinv_1 | fix the handed-out layout: an inverter whose input A comes a long way |

### splab130__diode_2: the antenna diode cell
One `sky130_fd_pr__diode_pw2nd_05v5`: n+ diffusion in the p-substrate, marked with
`areaid.diode`, 0.65 x 0.69 um (area 0.4485 um2, perimeter 2.68 um: LVS compares both within 2 %),
its cathode on the li1 pin DIODE, its anode the substrate (VNB), two sites wide on the lab 1
template, no taps and no transistors. Contact it with as many licons as fit and give the li1 pin
room for a router's via. In operation the diode is reverse biased and only leaks; during etch it
drains the charge. Function: DIODE pulled through 100 kohm to VPWR and to VGND reaches each within
0.05 V; pulled to -VDD it stays above -1.0 V (the junction clamps it near -0.7 V); with every port
on its rail VPWR delivers under 1 uA. The LEF gives DIODE an ANTENNADIFFAREA equal to the diode's
area; every input of the library also states the side area of the cell's own li1
(ANTENNAPARTIALMETALSIDEAREA ... LAYER li1), so a router counts the li1 inside the cell.

### splab130__antinv_1: the route to fix
`make starter LAB=10` hands it out (`build/starter/lab10/`, `.gds` and `.mag`): 42 sites, an
inverter (minimum fets: 0.126 um2 of gate) at the right end, its input pin A on li1 at the bottom
right. From A the net climbs to met1 and runs a serpentine of six tracks out to the left and back
(14 um each), comes down to li1 beside the inverter and reaches its poly contact through a short
li1 stub; on that stub hangs a comb of six li1 tracks 10 um long. A tap column near the left end
holds the substrate and the nwell (the cell is wider than the latch-up reach); the diode's place at
the left end is free. Both ratios are over their limits (first row above).

Fix it the ways a designer does:
- **shorten the lower-layer run / jump to a higher layer**: the li1 comb goes; the route already
  comes down from met1 right at the gate, so the li1 the gate sees is only its stub;
- **an antenna diode**: the met1 serpentine alone is still over 400. Put a diode of diode_2's kind
  (0.65 x 0.69 um of n+ under `areaid.diode`, licons, li1) at the free left end and join its li1
  to the first met1 track with an mcon. Give it its own li1, not the gate's: on the gate's li1 it
  would raise the li1 limit too (to 75 + 450 x 0.4485 = 277) and hide a long li1 run.

Keep VNB, VPB, VGND and VPWR apart inside the cell (the tap column's li1 does not reach the rails),
and the function: Y = !A. LVS compares against `antinv_1.cdl`: the inverter and the diode on A.

## Hand in
A folder with `splab130__diode_2.gds` and `splab130__antinv_1.gds` (or `.mag`), top cells named as
the files. Check it: `make grade LAB=10 SUB=path/to/folder`.
What every folder must respect (flat or not, units, labels, what is refused): [../HANDIN.md](../HANDIN.md).

## Criteria and points
A criterion scores its points when every check it names passes, otherwise zero.

| criterion | checks | diode_2 | antinv_1 |
|---|---|---|---|
| DRC clean | Magic full DRC (alone, between taps, abutted in two rows, also to its left-right mirror image) and the KLayout deck | 3 | 2 |
| LVS match | netgen against the hand-written schematic | 3 | 2 |
| Function | ngspice on the extraction with parasitics at tt, ss and ff (diode_2: the DC test above; antinv_1: Y = !A) | 2 | 1 |
| Yield rules | doubled contacts, wider spacing where there is room | 1 | 1 |
| Template | height, width on the site grid, rails, areaid, pins on li1, only template devices | 1 | 1 |
| Own drawing | not a copy of the nearest kit cell (a copy scores 0 in every criterion of that cell) | 1 | 1 |
| Antenna li1 | every gate's net: li1 ratio within its limit, by the project's check and by Magic | - | 3 |
| Antenna met1 | every gate's net: met1 ratio within its limit, by the project's check and by Magic | - | 3 |
| **total** | | 11 | 14 |

DRC also places each cell alone (there only the tap rules LU.2, LU.3 and nwell.4 may fire) and beside the kit's own cells (sky130_fd_sc_hd tapvpwrvgnd_1, fill_1, inv_1, dfxtp_1, both sides, rows flipped): a cell clean only beside our cells loses its DRC points (edges: labs/HANDIN.md).

Lab total: 25 points (data: `labs/lab10/criteria.toml`).

**What the starter scores as handed out:** diode_2 0 (an empty frame scores nothing on any
criterion, however clean); antinv_1 loses LVS (no diode yet) and both antenna criteria: it scores
DRC, function, yield, template and own drawing, 6 of 14.

Typical mistakes the grader catches (its test suite holds them as seed mutants): the DIODE label
off its li1 (LVS, function and template lost); the diode's contacts left out (LVS and function
lost); antinv_1's diode removed again (LVS and antenna met1 lost); the li1 run put back on the
gate's stub (antenna li1 lost: the diode does not help, it reaches the gate only through met1).

## Where the measured figures come from

- The antenna tables: `python -m splab130.cells.lab10_report --write` (written with commit f9bff5b);
  `tests/test_cells_antenna.py` writes them again from the layouts of the commit under test and
  fails when they differ.
- The layers' limits and thicknesses also stand in `reports/antenna_rules.md` (`make rules`,
  committed in a741c78).
