# Lab 9: a double-height pass-transistor full adder ("CPL full adder")

The third double-height cell (5.44 um, two rows of the lab 1 template, the top one mirrored; VPWR
shared in the middle, VGND on both outer edges; see lab 7). A full adder whose logic is done by
pass devices and whose two outputs are restored to the rails by inverters.

The lab is named after complementary pass-transistor logic (CPL): nMOS pass networks on
complementary rails (A / Ab, B / Bb, C / Cb) make SUM / SUMb and COUT / COUTb, whose 1s are a
threshold short (at ss, 1.60 V, an nfet-passed 1 is well under 1 V), so a CPL adder needs a
cross-coupled pMOS pair on every complementary pair of nodes and output inverters: 28
transistors, 17 of them nfets that each need their own poly contact. That circuit is written out in
[`fa_cpl_1.cdl`](fa_cpl_1.cdl) (hand-written) and simulated on its schematic with every ordered pair of
input vectors: SUMb, sp, COUTb and cp swing 0.00 / 1.80 V at tt and 0.00 / 1.60 V at ss; with the
pull-up of SUMb taken out, SUMb stops at 1.08 V at tt and 0.85 V at ss and the adder fails 14 of
its 65 vectors at ss. A draft layout (`src/splab130/cells/cpl.py`: each stage's pass chain in one
row and its pull-up pair straight across the middle rail in the other, the outputs as li1 columns
through the rail) matches that schematic in LVS and passes the bench at tt, but takes 29 sites
(13.34 um): three such cells between two taps leave the middle one's diffusion more than 15 um from
a tap (LU.2 / LU.3), and two vectors are still too slow at ss. Until it is drawn in about 21 sites
or fewer, the reference draws the transmission-gate form below (22 transistors, every internal node
full swing), which fits 12 sites: 5.52 x 5.44 um, 1.5 times the kit cell's area.

Signals change rows where the middle li1 rail is left open: an li1 wire may run across the middle
line under the met1 VPWR rail (no mcon there), and poly may run under both. met1 may not cross the
VPWR rail. Width on the 0.46 um site grid; pins on li1; no taps.

## Cell to draw
| cell | function | structure |
|---|---|---|
| splab130__fa_1 | COUT = A & B \| CIN & (A ^ B), SUM = A ^ B ^ CIN | inverter A -> Ab; XOR m = A ^ B: a transmission gate (nfet Ab, pfet A) passes B while A = 0, a B-gated pair (pfet to A, nfet to Ab) drives !B while A = 1; inverters m -> mb and CIN -> cinb; transmission gates steered by m pass CIN (m = 1) or cinb (m = 0) onto sx = !SUM, and cinb (m = 1) or Ab (m = 0) onto cx = !COUT; output inverters sx -> SUM, cx -> COUT. 22 transistors |

Label the nodes `sx` and `cx` on li1: the function check measures their swing (at least 1.5 V;
sx is the inverse of SUM, cx of COUT). Device sizes: 0.42/0.15 um for every transistor. Bodies on
VPB / VNB.

The function check drives all 8 input combinations, every ordered pair of them (both outputs
follow the functions above).

A layout that fits 12 sites: bottom row the XOR on A (lab 7's core with its second gate column
B-gated and its last column split: nfet Ab, pfet A, B's gate contact between the two) | lab 7's core
on m (m -> mb, transmission gates Ab, cinb -> cx); top row inverters cx -> COUT, sx -> SUM,
CIN -> cinb | transmission gates cinb, CIN -> sx straight above the bottom pair. Both pairs are
steered by m, so their pfet gate pieces can run on through the middle rail from one row into the
other: the top pair then needs only one gate contact (mb's, on mb's bar crossing up).

## Start
`make starter LAB=9` writes the empty double-height frame (`.gds` and Magic `.mag`) into
`build/starter/lab9/`, with the pins A, B, CIN, COUT and SUM on li1; `pins.md` lists every pin box.

## Hand in
A folder with `splab130__fa_1.gds` (or `.mag`), top cell named as the file. Check it:
`make grade LAB=9 SUB=path/to/folder`.
What every folder must respect (flat or not, units, labels, what is refused): [../HANDIN.md](../HANDIN.md).

## Criteria and points
A criterion scores its points when every check it names passes, otherwise zero.

| criterion | checks | fa_1 |
|---|---|---|
| DRC clean | Magic full DRC (alone, between stacked taps, two double rows abutted, also to its left-right mirror image) and the KLayout deck | 3 |
| LVS match | netgen against the hand-written schematic, pins by name | 3 |
| Function | ngspice with parasitics: truth table (8 vectors, both outputs) and sx, cx swing at tt and ss | 3 |
| Yield rules | doubled contacts, wider spacing where there is room | 1 |
| Template | 5.44 um height, width on the site grid, rails VGND / VPWR / VGND, areaid, pins on li1 | 1 |
| Own drawing | not a copy of the nearest kit cell | 1 |
| **total** | | 12 |

DRC also places each cell alone (there only the tap rules LU.2, LU.3 and nwell.4 may fire) and beside the kit's own cells (sky130_fd_sc_hd tapvpwrvgnd_1, fill_1, inv_1, dfxtp_1, both sides, rows flipped): a cell clean only beside our cells loses its DRC points (edges: labs/HANDIN.md).

Lab total: 12 points (data: `labs/lab9/criteria.toml`).

**What the starter scores as handed out:** 0. A cell holding no shape beyond the frame's layers
scores nothing on any criterion, however clean the empty frame is.

Typical mistakes the grader catches (its test suite holds them as seed mutants): A and B labels
swapped (LVS lost; the function holds, the adder being symmetric in A and B, and DRC is kept); the
contacts of the node sx left out (LVS and function lost).
