# Lab 5: a GDI 2:1 multiplexer that restores its weak levels

The GDI cell proper (lab 3) with its gate on S, its pfet source P on A0 and its nfet source N on A1
is a multiplexer in two transistors: n1 = S ? A1 : A0. Both of its data paths are half a
transmission gate, so both levels can come out weak: while S = 0 the pfet passes A0, and a 0 it
passes stops about a threshold (with body effect) above VGND; while S = 1 the nfet passes A1, and a
1 stops as far below VPWR. Measured on the schematic with every ordered pair of vectors at ss
(1.6 V, 100 C): the pfet-passed 0 at 0.76-0.85 V, the nfet-passed 1 at 0.85-0.93 V. They overlap,
so no inverter, whatever its switching point, reads both; a keeper on n1 alone cannot help either,
since the pfet cannot take n1 below that point to flip it. The plain GDI mux therefore fails at ss
(this lab was withdrawn until a restoring stage was found). Template as in lab 1
(labs/lab1/README.md).

## The restoring stage: a dual-rail GDI pair into a latch
A second GDI cell on the same gate S and the inverted data (P = a0b = !A0, N = a1b = !A1, two input
inverters) gives n1b = S ? !A1 : !A0 = !n1. The two GDI cells always pass through the same device
kind: for S = 0 both through their pfets, so one of n1 / n1b is a strong 1 (a pfet passing a 1)
and the other a weak 0; for S = 1 both through their nfets, a strong 0 opposite a weak 1. A
cross-coupled inverter pair (a latch) on n1 / n1b turns the strong node into the restoration of
the weak one: the latch nfet gated by the strong 1 pulls the weak 0 to VGND, the latch pfet gated
by the strong 0 pulls the weak 1 to VPWR. The output inverter n1b -> X gives X = n1, buffered.

The cost of a latch is that the GDI pairs must be able to flip it: the pfet passing a 1 onto the
node the latch holds at 0 fights the latch nfet. So the latch is long (L = 0.5 um; 0.35 um failed
the all-pairs bench at tt, 0.4 um passed) and the GDI pfets are wide (0.80 um).

| cell | function | structure |
|---|---|---|
| splab130__gdi_mux2_1 | X = S ? A1 : A0 | inverters A0 -> a0b, A1 -> a1b; GDI pair (G = S, P = A0, N = A1) -> n1; GDI pair (G = S, P = a0b, N = a1b) -> n1b; cross-coupled inverters n1 <-> n1b (L = 0.5 um); output inverter n1b -> X. 14 transistors, 14 sites |

Label the GDI nodes `n1` and `n1b` on li1: the function check measures their swing with every
ordered pair of input vectors (at least 1.3 V each, as the cell data states; measured on the R+C
extraction: n1 0.00 / 1.80 V at tt and 0.10 / 1.60 V at ss, n1b 0.00 / 1.80 V at tt and 0.00 / 1.44 V
at ss, the latch still finishing one flip at the end of its 2 ns vector). Device sizes: GDI nfets
0.42/0.15, GDI pfets 0.80/0.15; latch nfets 0.42/0.50, pfets 0.80/0.50; input inverters 0.42/0.15
both; output inverter nfet 0.42/0.15, pfet 0.80/0.15. Bodies stay on VPB / VNB.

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

## What GDI buys and costs here
Measured on the R+C extraction (`make datasheet`: `reports/datasheet.md` as committed in 89bb2dc,
worst arc at the datasheet's slew and load; the kit's figures from its Liberty), beside the kit's
mux2_1 and lab 2's transmission-gate mux:

| | splab130__gdi_mux2_1 | splab130__mux2_1 (lab 2) | sky130_fd_sc_hd__mux2_1 |
|---|---|---|---|
| transistors | 14 | 10 | 12 |
| area (um2) | 17.52 (14 sites) | 11.26 (9 sites) | 11.26 (9 sites) |
| delay tt / ss (ps) | 1094 / 1575 | 262 / 391 | 341 / 740 |
| energy per transition tt / ss (fJ) | 48.5 / 37.0 | 19.2 / 15.4 | 18.3 / 15.0 |

What GDI buys: the selecting itself is two transistors per data polarity with no select inverter
(S drives both devices of each pair directly), and the GDI node is a pass node, so a mux tree of
GDI cells has few devices per level. What it costs here, with hvt pfets at 1.6 V: neither weak
level can be read, so the cell needs the inverted data (two inverters), a second GDI pair and a
latch that the pass devices must overpower. That makes it 1.6 times the kit cell's area, 3.2
times slower than the kit cell at tt and 2.1 times at ss, four times slower than lab 2's mux (each
change of X waits for the pass devices to win the fight with the latch), and 2.5 to 2.7 times the
energy (the table's quotients). The transmission-gate mux of lab 2, which never loses a threshold,
is smaller and faster than both. GDI pays off where its reduced levels can be read (lab 3's F2,
lab 4's AND2, where only the nfet passes a weak 1), not in a multiplexer at this supply.

A layout that fits 14 sites (the reference, `src/splab130/cells/gdimux.py`), one row of four
strips: input inverter A1 drawn mirrored (a1b bar, gate, supply column with A1's contact) | the
core `A1/A0 - S - n1 - n1b(L) - VGND/VPWR - n1(L) - n1b - S - a1b/a0b`, both GDI pairs and the latch
on one strip, S's contacts over the free middles of its two end columns | input inverter A0,
mirrored | output inverter. The latch gates are 0.5 um wide, so their contacts sit on the gates
themselves in the band between the rows, and two li1 rows cross-couple them without met1; met1
carries a1b, A1, A0, S and n1b along four rows.

## Start
`make starter LAB=5` writes the empty frame (`.gds` and Magic `.mag`) into `build/starter/lab5/`
with the pins A0, A1, S and X on li1; `pins.md` there lists every pin box.

## Hand in
A folder with `splab130__gdi_mux2_1.gds` (or `.mag`), top cell named as the file. Check it:
`make grade LAB=5 SUB=path/to/folder`.
What every folder must respect (flat or not, units, labels, what is refused): [../HANDIN.md](../HANDIN.md).

## Criteria and points
A criterion scores its points when every check it names passes, otherwise zero.

| criterion | checks | gdi_mux2_1 |
|---|---|---|
| DRC clean | Magic full DRC (alone, between taps, abutted) and the KLayout deck | 3 |
| LVS match | netgen against the hand-written schematic, pins by name | 3 |
| Function | ngspice with parasitics: truth table (every ordered pair of vectors) and n1, n1b swing at tt, ss and ff | 3 |
| Yield rules | doubled contacts, wider spacing where there is room | 1 |
| Template | height, width on the site grid, rails, nwell, areaid, pins on li1 | 1 |
| Own drawing | not a copy of the nearest kit cell (a copy scores 0 in every criterion of that cell) | 1 |
| **total** | | 12 |

DRC also places each cell alone (there only the tap rules LU.2, LU.3 and nwell.4 may fire) and beside the kit's own cells (sky130_fd_sc_hd tapvpwrvgnd_1, fill_1, inv_1, dfxtp_1, both sides, rows flipped): a cell clean only beside our cells loses its DRC points (edges: labs/HANDIN.md).

Lab total: 12 points (data: `labs/lab5/criteria.toml`).

**What the starter scores as handed out:** 0 (a cell holding no shape beyond the frame's layers
scores nothing on any criterion).

Typical mistakes the grader catches (its test suite holds them as seed mutants): S wired to a
diffusion terminal instead of the GDI gates (S and A0 swapped: LVS and function lost); the
restoring latch left without its supply contacts (LVS lost, and the function: at ss n1 and n1b
keep the pass devices' overlapping weak levels, their swing below zero, and X is misread); the
contacts of the node n1 left out (LVS and function lost).

## Where the measured figures come from

- The plain GDI mux's weak levels at ss (0.76-0.85 V and 0.85-0.93 V): a simulation of its
  schematic with every ordered pair of vectors (commit 2c57611, where the figures came in); the
  plain mux is not built, and no command of the project repeats it.
- n1 and n1b on the reference's R+C extraction: `reports/lab456.md` (`python -m
  splab130.cells.lab23_report --labs 4 5 6`, committed in a90d971).
- Area, delay and energy, and the ratios drawn from them: `make datasheet` (`reports/datasheet.md`,
  committed in 89bb2dc).
