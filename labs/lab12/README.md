# Lab 12: transmission-gate flip-flops and latches

The first cells with state. Everything so far was a function of its inputs; a latch and a flip-flop
remember. Both are built here from the parts of labs 2 and 9: transmission gates (an nfet and a
pfet side by side, gates on complementary signals) and inverters.

## The latch: a transmission gate and a loop
A positive-level latch passes D to Q while its clock (GATE) is 1 and holds Q while it is 0:

    D --TGin-- n1 --inv-- nb --inv-- Q
               |                     |
               +--------TGfb---------+

- An inverter makes gn = !GATE, so each transmission gate has both polarities: TGin conducts while
  GATE = 1 (nfet on GATE, pfet on gn), TGfb while GATE = 0 (nfet on gn, pfet on GATE).
- While GATE = 1 the input gate drives the storage node n1 and the loop is open: Q follows D
  through two inverters.
- While GATE = 0 the input gate is open and the feedback gate closes the loop n1 -> nb -> Q -> n1:
  two inverters in a ring hold whichever level n1 had. This is a *switched* feedback: the loop
  is never closed while the input drives n1, so the input never fights it and no transistor needs
  to be weak (a ratioed keeper would).
- Without the feedback gate n1 would be a dynamic node: it holds its charge for a while, then
  leaks to whatever the nearest open device pulls it to.

## The flip-flop: two latches on opposite phases (master-slave)
An edge-triggered D flip-flop is a master latch transparent while CLK = 0 followed by a slave latch
transparent while CLK = 1:

    D --TG1-- m1 --inv-- m2 --TG3-- s1 --inv-- Q
              |           |         |          |
              +-TG2- m3 <-inv       +-TG4- s3 <-inv

- While CLK = 0 the master follows D (TG1 on, TG2 off) and the slave holds Q (TG3 off, TG4 on).
- At the rising edge the master closes on the D it had (TG1 off, TG2 on: m1 held by m2 -> m3) and
  the slave opens onto the master (TG3 on, TG4 off): Q takes that D, one inverter after s1.
- While CLK = 1 the master ignores D and the slave just shows the master's held value; the next
  change of Q is at the next rising edge.

### Clock phases
The two latches must never be transparent together, or D runs straight through both (a race).
The cell makes its own phases: an inverter CLK -> ckb and a second one ckb -> ckd. The master is
steered by CLK and ckb (TG1: nfet ckb, pfet CLK), the slave by ckb and ckd (TG3: nfet ckd, pfet
ckb), one inverter later. At the rising edge the master's gates start to close as CLK rises, while
the slave's open only once ckb has fallen and ckd risen: the master is shut before the slave
opens. The same holds for the falling edge the other way round. Swap the phases of the slave (its
input gate on the master's phase) and the two latches are transparent together: that is one of
the mistakes the grader holds (below).

### Reset and enable
- dfrtp_1 clears Q while RESET_B = 0, at once, whatever the clock does. Two inverters become NAND2s
  with RESET_B: the master's m1 -> m2 (RESET_B = 0 forces m2 = 1, which the slave passes while
  CLK = 1) and the slave's feedback Q -> s3 (RESET_B = 0 forces s3 = 1, which TG4 puts on s1 while
  CLK = 0). In either phase s1 = 1 and Q = 0; when RESET_B rises the master holds m1 = 0, so Q stays
  0 until a rising edge. A reset that reaches only the master clears Q only while CLK = 1.
- edfxtp_1 takes D only while DE = 1. A transmission-gate 2:1 mux (lab 2's, steered by DE and its
  inverse deb) feeds the master D while DE = 1 and Q itself while DE = 0, so a rising edge with
  DE = 0 captures Q and Q holds.

## Cells to draw
| cell | function | structure |
|---|---|---|
| splab130__dlxtp_1 | Q follows D while GATE = 1, holds while GATE = 0 | inverter GATE -> gn; TGin D -> n1 (nfet GATE, pfet gn); inverter n1 -> nb; output inverter nb -> Q; TGfb Q -> n1 (nfet gn, pfet GATE). 10 transistors |
| splab130__dfxtp_1 | Q takes D at each rising CLK edge | inverters CLK -> ckb -> ckd; master TG1 D -> m1 (nfet ckb, pfet CLK), inverter m1 -> m2, inverter m2 -> m3, TG2 m3 -> m1 (nfet CLK, pfet ckb); slave TG3 m2 -> s1 (nfet ckd, pfet ckb), output inverter s1 -> Q, inverter Q -> s3, TG4 s3 -> s1 (nfet ckb, pfet ckd). 20 transistors |
| splab130__dfrtp_1 | as dfxtp_1; RESET_B = 0 clears Q asynchronously | as dfxtp_1 with m2 = NAND(m1, RESET_B) and s3 = NAND(Q, RESET_B) (each NAND: series nfets, the RESET_B one on the output side; parallel pfets). 24 transistors, double height |
| splab130__edfxtp_1 | Q takes D at a rising CLK edge while DE = 1, holds while DE = 0 | inverter DE -> deb; mux D -> dm (nfet DE, pfet deb) and Q -> dm (nfet deb, pfet DE); then dfxtp_1 with dm for D. 26 transistors, double height |

Device sizes: 0.42/0.15 um for every transistor except the output inverter (nfet 0.69/0.15, pfet
0.82/0.15) and, in dfrtp_1, the master NAND's two pfets (0.82/0.15: the reset reaches Q through
them while CLK = 1). Bodies on VPB / VNB. Pins as the kit's cells of the same names: D, GATE, CLK,
RESET_B, DE in; Q out; VGND, VNB, VPB, VPWR.

dlxtp_1 and dfxtp_1 are single height (2.72 um). dfrtp_1 and edfxtp_1 are double height (5.44 um,
as labs 7 to 9: VPWR shared in the middle, VGND on both outer edges; signals change rows where the
middle li1 rail is left open): drawn in one row they come out wider than 10 um, and a cell that
wide, in the middle of three abutted copies between two taps, has diffusion more than 15 um from
any tap (Magic's LU.2 / LU.3 latch-up rules). A double-height cell may take at most 1.5 times the
area of the kit's single-height cell of the same name.

A layout that works: each latch is lab 9's block (a select inverter and a pair of transmission
gates on one shared node: the select signal steers the pair in poly, its inverse through a
contact on each side of the pair), and each inverter a strip of its own. The pair's two gates
are a latch's input and feedback gates; since they conduct on opposite phases, one pair per latch
does it. The master's block is CLK -> ckb with the pair D / m3 -> m1, the slave's ckb -> ckd with
m2 / s3 -> s1. Nets between strips run in met1 on five rows (one above the VGND rail, one on each
contact row, one midway, one below the VPWR rail).

## The function check: a clocked sequence
For these cells the function check is a sequence, not a truth table. On the extraction with
parasitics, at tt, ss and ff, with 5 fF on Q, it drives a clock and Q is read just before each clock
edge and each reset release, against the cell's Verilog model run on the same stimulus (times
from `src/splab130/verify/corners.toml` [seq]; today a 6 ns period):
- D settles 1.5 ns before each capturing edge; every value is captured after each value;
- D changes 0.3 ns after each edge: it must not be captured (hold), and Q must hold through the
  other phase;
- each phase is once stalled for 500 ns with D at the other value (a storage node without its
  feedback may lose its level there);
- two cycles have clock edges as slow as 2.5 ns (both phases overlap longer: the feedback must
  restore the stored level);
- edfxtp_1: DE low with D at the other value, holding a 1 and a 0;
- dfrtp_1: RESET_B pulsed low inside each phase with Q = 1 (about 1.1 ns), and once across an
  edge.

## Start
`make starter LAB=12` writes the empty frames (`.gds` and Magic `.mag`, dfrtp_1 and edfxtp_1
double height) into `build/starter/lab12/`, with the pins on li1; `pins.md` lists every pin box.

## Hand in
A folder with `splab130__dlxtp_1.gds`, `splab130__dfxtp_1.gds`, `splab130__dfrtp_1.gds` and
`splab130__edfxtp_1.gds` (or `.mag`), top cells named as the files. Check it:
`make grade LAB=12 SUB=path/to/folder`.
What every folder must respect (flat or not, units, labels, what is refused): [../HANDIN.md](../HANDIN.md).

## Criteria and points
A criterion scores its points when every check it names passes, otherwise zero.

| criterion | checks | dlxtp_1 | dfxtp_1 | dfrtp_1 | edfxtp_1 |
|---|---|---|---|---|---|
| DRC clean | Magic full DRC (alone, between taps, abutted) and the KLayout deck | 3 | 3 | 3 | 3 |
| LVS match | netgen against the hand-written schematic, pins by name | 3 | 3 | 3 | 3 |
| Function | ngspice with parasitics: the clocked sequence above, against the Verilog model, at tt, ss and ff | 3 | 3 | 3 | 3 |
| Yield rules | doubled contacts, wider spacing where there is room | 1 | 1 | 1 | 1 |
| Template | height (2.72 or 5.44 um), width on the site grid, rails, areaid, pins on li1 | 1 | 1 | 1 | 1 |
| Own drawing | not a copy of the nearest kit cell (a copy scores 0 in every criterion of that cell) | 1 | 1 | 1 | 1 |
| **total** | | 12 | 12 | 12 | 12 |

DRC also places each cell alone (there only the tap rules LU.2, LU.3 and nwell.4 may fire) and beside the kit's own cells (sky130_fd_sc_hd tapvpwrvgnd_1, fill_1, inv_1, dfxtp_1, both sides, rows flipped): a cell clean only beside our cells loses its DRC points (edges: labs/HANDIN.md).

Lab total: 48 points (data: `labs/lab12/criteria.toml`).

**What the starter scores as handed out:** 0. A cell holding no shape beyond the frame's layers
scores nothing on any criterion, however clean the empty frame is.

Typical mistakes the grader catches (its test suite holds them as seed mutants; the wiring faults
are patches in `labs/lab12/mutants/`, applied to a copy of the generator, which then draws the cell):
- the slave's phases swapped (its input gate on m2 steered like the master's, its feedback gate
  like the master's feedback): both latches transparent while CLK = 0, so Q follows D and changes
  on the falling edge (LVS and function lost);
- the slave's feedback loop open (s3's contacts left out): s1 is then a dynamic node while
  CLK = 0. It holds its charge for far longer than the check's 500 ns stalls, so the sequence
  still passes: only LVS sees it. A cell that relies on such charge fails in a slow design;
- RESET_B not reaching the slave's NAND (its input tied to VPWR): a reset while CLK = 0 leaves
  Q at 1 (LVS and function lost);
- ckb's met1 widened into a trunk over the pfets (dfxtp_1): LVS still matches, but ckb's 1.8 fF
  more delays ckd on a slow falling clock edge while the master already passes the new D. s1 dips
  and is restored at tt and ss; at ff it reaches 0 and Q flips (function lost at ff only).

## Where the measured figures come from

- "ckb's 1.8 fF more" (the ckb_trunk mutant): the extraction of that mutant when it was made (commit
  4b26af4); no report keeps the figure. The times of the sequence check (6 ns period, 1.5 ns, 0.3
  ns, 500 ns, 2.5 ns) are settings of `src/splab130/verify/corners.toml` [seq], not measurements.
