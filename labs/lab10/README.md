# Lab 10: an antenna diode cell

During plasma etch a long metal wire collects charge; if the only thing it reaches is a gate, the
charge goes through the gate oxide and can damage it. A router guards such a net by connecting a
junction diode to it: in operation the diode is reverse biased and only leaks, during etch it drains
the charge. The kit's standard antenna diode is `sky130_fd_pr__diode_pw2nd_05v5`: n+ diffusion in
the p-substrate, marked with `areaid.diode`. You draw the library's antenna cell on the lab 1 template.

## Cell to draw
| cell | function | structure |
|---|---|---|
| splab130__diode_2 | - (no logic output) | one `sky130_fd_pr__diode_pw2nd_05v5`, 0.65 x 0.69 um of n+ diffusion (nsdm) under `areaid.diode`, in the p-substrate below the nwell; its cathode on the li1 pin DIODE, its anode the substrate (VNB). Two sites, 2.72 um high |

Draw the diffusion rectangle exactly 0.65 um wide and 0.69 um high, with `areaid.diode` over it: LVS
compares the diode's area (0.4485 um2) and perimeter (2.68 um) with the schematic within 2 %.
Contact it with as many licons as fit (doubled contacts count for yield) and give the li1 pin room
for a router's via. Rails, nwell, implants and areaid.standardc as in lab 1; no taps and no
transistors. Compare with the kit's sky130_fd_sc_hd__diode_2 (0.92 x 2.72 um).

The function check is a DC test at tt and ss: DIODE pulled through 100 kohm to VPWR and to VGND must
reach each within 0.05 V (a reverse-biased diode passes picoamperes; a short or a forward path does
not hold); pulled the same way to -VDD it must stay above -1.0 V (the diode's forward junction to
the substrate clamps it near -0.7 V; a DIODE pin that reaches no diode follows the pull down); and
with every port on its rail VPWR delivers under 1 uA.

The LEF the library writes for this cell (`python -m splab130 views`) gives DIODE an
ANTENNADIFFAREA equal to the diode's area, computed from the drawing: that is what a router reads.

## Start
`make starter LAB=10` writes the empty frame (`.gds` and Magic `.mag`) into `build/starter/lab10/`,
with the pin DIODE on li1; `pins.md` gives its box.

## Hand in
A folder with `splab130__diode_2.gds` (or `.mag`), top cell named as the file. Check it:
`make grade LAB=10 SUB=path/to/folder`.
What every folder must respect (flat or not, units, labels, what is refused): [../HANDIN.md](../HANDIN.md).

## Criteria and points
A criterion scores its points when every check it names passes, otherwise zero.

| criterion | checks | diode_2 |
|---|---|---|
| DRC clean | Magic full DRC (alone, between taps, abutted in two rows, also to its left-right mirror image) and the KLayout deck | 3 |
| LVS match | netgen against the hand-written schematic: one pw2nd diode, area and perimeter within 2 % | 3 |
| Function | ngspice on the extraction with parasitics: the DC test above at tt and ss | 2 |
| Yield rules | doubled contacts, wider spacing where there is room | 1 |
| Template | height, width on the site grid, rails, areaid, pin on li1, only template devices | 1 |
| Own drawing | not a copy of the nearest kit cell | 1 |
| **total** | | 11 |

Lab total: 11 points (data: `labs/lab10/criteria.toml`).

**What the starter scores as handed out:** 0. A cell holding no shape beyond the frame's layers
scores nothing on any criterion, however clean the empty frame is.

Typical mistakes the grader catches (its test suite holds them as seed mutants): the DIODE label off
its li1 (LVS, function and template lost); the diode's contacts left out (LVS and function lost: the
pin no longer reaches the cathode, and nothing clamps it below VGND).
