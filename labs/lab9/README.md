# Lab 9: a double-height CPL full adder

The third double-height cell (5.44 um, two rows of the lab 1 template, the top one mirrored; VPWR
shared in the middle, VGND on both outer edges; see lab 7). A full adder whose logic is done by
pass devices and whose two outputs are restored to the rails by inverters.

The cell is a complementary pass-transistor logic (CPL) adder: nMOS pass networks on
complementary rails (A / Ab, B / Bb, C / Cb) make SUM / SUMb and COUT / COUTb, whose 1s are a
threshold short (at ss, 1.60 V, an nfet-passed 1 is well under 1 V), so every complementary pair of
nodes gets a cross-coupled pMOS pair that pulls its 1 to VPWR, and output inverters drive SUM and
COUT. The schematic is hand-written: [`fa_cpl_1.cdl`](../../src/splab130/cells/library/fa_cpl_1.cdl).
With the pull-up of SUMb taken out, SUMb stops at 1.08 V at tt and 0.85 V at ss.

What the reference (`src/splab130/cells/cpl.py`) had to solve, and what a student layout meets too:
- **Width and taps.** 28 transistors, 17 of them pass nfets that each need their own gate contact:
  the reference takes 29 sites (13.34 x 5.44 um = 72.6 um2, beside 20.02 um2 for the kit's
  sky130_fd_sc_hd__fa_1 and 30.03 um2 for the transmission-gate adder splab130__fa_1 below). A cell
  wider than about 21 sites, standing between two others in a tapped row, has diffusion more than
  15 um from the row's taps (LU.2 / LU.3): the cell carries its own tap column in both rows (the
  library's tap drawn in, its li1 stopping short of the rails, as lab 10's antinv_1). The cell
  must also fit between the taps of a routed block: OpenROAD's tapcell (distance 14 um, staggered
  between rows) leaves about 13.5 um between the taps a double-height cell spans, so 29 sites
  (13.34 um) is the most a placer can put there. The reference gets there by sharing: the sum
  chain goes on in the carry chains' diffusion from their common Cb column, the top row's spare
  left end takes SUM's inverter, and the tap column stands off the site grid.
- **Speed at ss.** A change of A settles last: Ab gates half the XOR, and until m arrives the carry
  pair follows cp = A the wrong way and must be flipped back against its own pull-up. With every
  device at the minimum, (1,1,1) -> (0,1,1) and (1,1,0) -> (0,1,1) read COUT / SUM between the levels
  at the end of the bench's 2 ns at ss. The reference gives A's inverter three fingers and the nfets
  0.45 um (the pull-ups stay at the minimum: they must lose to the pass nfets).
- **li1 minimum area.** Between crossings 0.68 um apart the middle li1 rail leaves pieces too small
  for li.6: leave them out.

The transmission-gate adder `splab130__fa_1` (22 transistors, every internal node full swing, 12
sites: 5.52 x 5.44 um) stays in the library; its structure is listed below for comparison and may be
drawn instead as an exercise, but the graded cell is the CPL adder.

iddle li1 rail is left open: an li1 wire may run across the middle
line under the met1 VPWR rail (no mcon there), and poly may run under both. met1 may not cross the
VPWR rail. Width on the 0.46 um site grid; pins on li1; no taps.

## Cell to draw
| cell | function | structure |
|---|---|---|
| splab130__fa_cpl_1 | COUT = A & B \| CIN & (A ^ B), SUM = A ^ B ^ CIN | inverters A -> Ab (three fingers), B -> Bb, CIN -> Cb; XOR pair m = A ? Bb : B, mb = A ? B : Bb (nfets gated by A, Ab); sum pair sp = m ? Cb : CIN, SUMb = m ? CIN : Cb and carry pair cp = m ? CIN : A, COUTb = m ? Cb : Ab (nfets gated by m, mb); a cross-coupled pMOS pair on m / mb, sp / SUMb, cp / COUTb; output inverters SUMb -> SUM, COUTb -> COUT. 32 transistors |

Label the nodes `SUMb` and `COUTb` on li1 (and `Ab`): the function check measures the swing of
SUMb and COUTb (at least 1.5 V; each the inverse of its output). Device sizes: nfets 0.45/0.15 um,
pfets 0.42/0.15 um. Bodies on VPB / VNB.

The function check drives all 8 input combinations, every ordered pair of them (both outputs
follow the functions above).

For comparison, the transmission-gate adder in the library:

| cell | function | structure |
|---|---|---|
| splab130__fa_1 (not graded) | the same | inverter A -> Ab; XOR m = A ^ B: a transmission gate (nfet Ab, pfet A) passes B while A = 0, a B-gated pair (pfet to A, nfet to Ab) drives !B while A = 1; inverters m -> mb and CIN -> cinb; transmission gates steered by m pass CIN (m = 1) or cinb (m = 0) onto sx = !SUM, and cinb (m = 1) or Ab (m = 0) onto cx = !COUT; output inverters sx -> SUM, cx -> COUT. 22 transistors |

The reference's layout: each CPL stage stands across the two rows, its pass chain (nfets only) in
one row's nfet band and its pull-up pair straight across the middle rail in the other row's pfet
band; the pair's nodes are li1 columns through the open middle rail. Bottom row: inverters B, A |
XOR chain | tap | carry chains and sum chain in one diffusion (Cb shared); top row: inverters CIN,
COUTb, SUMb | XOR pull-ups | tap | carry pull-ups | sum pull-ups.

## Start
`make starter LAB=9` writes the empty double-height frame (`.gds` and Magic `.mag`) into
`build/starter/lab9/`, with the pins A, B, CIN, COUT and SUM on li1; `pins.md` lists every pin box.

## Hand in
A folder with `splab130__fa_cpl_1.gds` (or `.mag`), top cell named as the file. Check it:
`make grade LAB=9 SUB=path/to/folder`.
What every folder must respect (flat or not, units, labels, what is refused): [../HANDIN.md](../HANDIN.md).

## Criteria and points
A criterion scores its points when every check it names passes, otherwise zero.

| criterion | checks | fa_cpl_1 |
|---|---|---|
| DRC clean | Magic full DRC (alone, between stacked taps, two double rows abutted, also to its left-right mirror image) and the KLayout deck | 3 |
| LVS match | netgen against the hand-written schematic, pins by name | 3 |
| Function | ngspice with parasitics: truth table (8 vectors, both outputs) and SUMb, COUTb swing at tt, ss and ff | 3 |
| Yield rules | doubled contacts, wider spacing where there is room | 1 |
| Template | 5.44 um height, width on the site grid, rails VGND / VPWR / VGND, areaid, pins on li1 | 1 |
| Own drawing | not a copy of the nearest kit cell (a copy scores 0 in every criterion of that cell) | 1 |
| **total** | | 12 |

DRC also places each cell alone (there only the tap rules LU.2, LU.3 and nwell.4 may fire) and beside the kit's own cells (sky130_fd_sc_hd tapvpwrvgnd_1, fill_1, inv_1, dfxtp_1, both sides, rows flipped): a cell clean only beside our cells loses its DRC points (edges: labs/HANDIN.md).

Lab total: 12 points (data: `labs/lab9/criteria.toml`).

**What the starter scores as handed out:** 0. A cell holding no shape beyond the frame's layers
scores nothing on any criterion, however clean the empty frame is.

Typical mistakes the grader catches (its test suite holds them as seed mutants): the complementary
input pair swapped (the A label on Ab's wire: LVS and function lost); one cross-coupled pMOS taken
out (COUTb's pull-up unpowered: COUTb's swing falls short at ss, LVS and function lost); SUM and
SUMb labels swapped (LVS and function lost).

## Where the measured figures come from

- SUMb without its pull-up (1.08 V at tt, 0.85 V at ss): a simulation of the schematic with that
  pull-up taken out (commit dbdd520, where the figures came in); no command of the project repeats it.
- The areas (72.57 um2 for splab130__fa_cpl_1, 30.03 um2 for splab130__fa_1, 20.02 um2 for the
  kit's fa_1): `make datasheet` (`reports/datasheet.md`, committed in 89bb2dc).
