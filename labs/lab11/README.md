# Lab 11: a thick-oxide transmission gate in the hv row

The 1.8 V devices of labs 1 to 10 tolerate 1.95 V across their gate oxide. For 3.3 V signals the kit
has the thick-oxide pair `sky130_fd_pr__nfet_g5v0d10v5` and `sky130_fd_pr__pfet_g5v0d10v5`: the
same diffusion and poly, but under the `hvi` marker (GDS 75/20), which grows the thick gate oxide.
Everything under hvi follows the 5 V ("MV" in Magic's deck) rules: gates at least 0.5 um long
(poly.13), diffusion 0.29 um wide and 0.30 um apart (diff/tap.14, .15a), 0.33 um of nwell around
p diffusion and n taps (diff/tap.17, .19), 0.76 um from any n-well diffusion to a p tap
(diff/tap.20), and an hv nwell 2.0 um from any other nwell (nwell.8). That last rule is why these
cells live in a row of their own: the hv row (template `[hv]` in `src/splab130/rules/template.toml`,
SITE `splab130_hv`, 0.46 um sites, 2.72 um = 8 tracks high), with its own tap cell. The hv cells
stay out of the 1.8 V OpenROAD block and the 1.8 V LEF/Liberty views (`row = "hv"` in their data).

## Cells to draw
| cell | function | structure |
|---|---|---|
| splab130__hv_tap | - (ties the wells) | one ptap (substrate to VGND) low and one ntap (hv nwell to VPWR) high, at least 0.76 um apart; two sites, 2.72 um high |
| splab130__hv_tg_1 | switch: A <-> Z while EN = 1, open while EN = 0 | an inverter EN -> ENB and the switch: nfet gated by EN, pfet gated by ENB, side by side between A and Z; four g5v0d10v5 devices, w 0.42 um, l 0.5 um; seven sites |

Rules for both: met1 rails VGND (bottom) and VPWR (top) of 0.48 um and pins on li1 as in lab 1;
hvi over the whole cell and over its nwell (the KLayout deck's nwell.9: an hv nwell lies inside
hvi), no hvtp (that is the 1.8 V high-Vt implant). The nwell starts 1.30 um above the VGND edge:
half the hv nwell spacing is not enough, because Magic generates the hv nfets' tip implant (hvntm)
from their diffusion grown 0.185 um and joins anything closer than 0.7 um, so the nfets keep
0.535 um off the VGND edge (else two rows mirrored across VGND join their hvntm into steps beside
a tap, hvntm.1). Compare with sky130_fd_sc_hd__ebufn_1 (the closest kit function: a tristate
driver) and sky130_fd_sc_hd__tapvpwrvgnd_1.

## The switch's function
The bench supplies the hv row's own voltage, stated in each cell's data (`[vdd]`: 3.3 V at tt,
3.0 V at ss, 100 C, 3.6 V at ff, -40 C) instead of the corners' 1.8 / 1.6 / 1.95 V. A switch has
no logic output of its own, so its truth table has a don't-care: it drives A and EN through every
pair of input combinations and reads Z (loaded with 5 fF). With EN = 1, Z must follow A to both
rails (above 0.8 VDD, below 0.2 VDD) at tt, ss and ff: an nfet alone would stop a threshold below
VDD, a pfet alone a threshold above VGND. With EN = 0 the switch is open and Z only keeps its
charge (an `"x"` in `[truth]`, not judged). The switch is symmetric (source and drain interchange),
so the bench checks A -> Z only.

## Start
`make starter LAB=11` writes the empty frames (`.gds` and Magic `.mag`) into `build/starter/lab11/`.

## Hand in
A folder with `splab130__hv_tap.gds` and `splab130__hv_tg_1.gds` (or `.mag`), top cells named as
the files. Check it: `make grade LAB=11 SUB=path/to/folder`.
What every folder must respect (flat or not, units, labels, what is refused): [../HANDIN.md](../HANDIN.md).

## Criteria and points
A criterion scores its points when every check it names passes, otherwise zero.

| criterion | checks | hv_tap | hv_tg_1 |
|---|---|---|---|
| DRC clean | Magic full DRC (alone, between hv taps, abutted in two rows, also to its left-right mirror image) and the KLayout deck | 3 | 3 |
| LVS match | netgen against the hand-written schematic (g5v0d10v5 devices) | 2 | 3 |
| Function | ngspice on the extraction with parasitics at tt, ss and ff: the tap's DC test, the switch's table above | 1 | 3 |
| Yield rules | doubled contacts, wider spacing where there is room | 1 | 1 |
| Template | hv row height, width on the site grid, rails, areaid, pins on li1, only thick-oxide devices, every gate under hvi, no hvtp | 1 | 1 |
| Own drawing | not a copy of a kit cell (a copy scores 0 in every criterion of that cell) | 1 | 1 |
| **total** | | 9 | 12 |

Lab total: 21 points (data: `labs/lab11/criteria.toml`).

Typical mistake the grader catches (its test suite holds it as a seed mutant): the ENB node's
contacts left out (LVS and function lost: only the nfet passes, and a 1 reaches Z a threshold short).
