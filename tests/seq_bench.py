"""An independent hold bench for the flops and the latch: its own deck, time line and bisection,
written from the criterion the Liberty header states and nothing of characterize/seqchar.py.

A hold point for the constrained pin's own edge ("rise": D rises after the clock edge, so the
edge must still take the 0 D held before): D is moved x after the clock's 50 % point (a latch's
closing gate) and x is bisected to the smallest value that still passes:
- a flop: Q switches to the old value, its clock-to-Q at most PUSH_OUT over the same bench with D
  never moving;
- a latch: after the gate closes, Q never strays more than PUSH_OUT of the supply from the old value.
"""
from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

from splab130.characterize.engine import CONFIG
from splab130.verify import models

PUSH_OUT = 0.10
D_SLEW = 0.1            # ns, 20-80 %: the constrained pin's slew the Liberty header states
LOAD_PF = 0.005
BRACKET = (-1.5, 1.0)   # ns: D moved this long before the edge is taken; this long after, kept
HALVINGS = 11           # 1.2 ps
T_SET, T_EDGE, T_STOP = 1.5, 4.0, 7.0

DECK = """* independent hold bench: {cell} at {corner}, D {edge} at x = {x}
.lib {models} {section}
.include {netlist}
.temp {temp}
.option nomod
.options num_threads=1
vdd vp 0 {vdd}
{sources}
x1 {conns} {subckt}
cq q 0 {load}p
.control
set noaskquit
tran 2p {t_stop}n
meas tran cross when v(q)={vmid} {qedge}=1 td={t_ref}n
meas tran lo min v(q) from={t_ref}n to={t_end}n
meas tran hi max v(q) from={t_ref}n to={t_end}n
meas tran last find v(q) at={t_end}n
echo "BENCH done"
.endc
.end
"""


def _pwl(points: list[tuple[float, float]]) -> str:
    return "pwl(" + " ".join(f"{t:.6g}n {v:.6g}" for t, v in points) + ")"


class HoldBench:
    def __init__(self, cell, netlist: Path, subckt: str, corner: str, workdir: Path):
        self.cell, self.netlist, self.subckt, self.corner = cell, Path(netlist), subckt, corner
        self.workdir = Path(workdir)
        self.workdir.mkdir(parents=True, exist_ok=True)
        c = CONFIG["corners"][corner]
        self.vdd, self.temp, self.section = c["voltage"], c["temperature"], c["model_section"]
        self.s = cell.sequential
        self.latch = self.s["kind"] == "latch"
        text = self.netlist.read_text().replace("\n+", " ")
        self.ports = re.search(r"^\.subckt\s+%s\s+(.*)$" % re.escape(subckt), text, re.M | re.I).group(1).split()
        self.runs = 0

    def _deck(self, edge: str, clock_slew: float, x: float | None) -> tuple[str, float]:
        """D, long at the old value, moves to the new one x after the measured clock edge (never
        when x is None). Before it Q holds the opposite of the old value (a flop) so the edge's
        clock-to-Q can be measured, or the gate is open (a latch) so Q already holds it."""
        vdd, s = self.vdd, self.s
        new = 1 if edge == "rise" else 0
        old = 1 - new
        # 0-100 % ramps of 20-80 % slews; the edges before the measured one are quick
        rc, rd, r0 = clock_slew / 0.6, D_SLEW / 0.6, 0.1 / 0.6
        if self.latch:      # gate open from 0.5 ns, closing at T_EDGE
            clk = [(0, 0), (0.5, 0), (0.5 + r0, vdd), (T_EDGE, vdd), (T_EDGE + rc, 0)]
            d = [(0, old * vdd)]
        else:               # a first edge at 0.5 ns takes !old; the measured edge at T_EDGE takes old
            clk = [(0, 0), (0.5, 0), (0.5 + r0, vdd), (2.5, vdd), (2.5 + r0, 0), (T_EDGE, 0), (T_EDGE + rc, vdd)]
            d = [(0, new * vdd), (T_SET, new * vdd), (T_SET + rd, old * vdd)]
        t_clock = T_EDGE + rc / 2
        if x is not None:
            t0 = t_clock + x - rd / 2
            d += [(t0, old * vdd), (t0 + rd, new * vdd)]
        level = {s["clock"]: _pwl(clk), s["data"]: _pwl(d)}
        for pin in (s.get("reset_b"), s.get("enable")):
            if pin:
                level[pin] = str(vdd)          # reset off, enable on
        conns, sources = [], []
        for p in self.ports:
            if p in ("VPWR", "VPB"):
                conns.append("vp")
            elif p in ("VGND", "VNB"):
                conns.append("0")
            elif p == s["output"]:
                conns.append("q")
            else:
                conns.append(f"n_{p.lower()}")
                sources.append(f"v_{p.lower()} n_{p.lower()} 0 {level[p]}")
        deck = DECK.format(cell=self.cell.name, corner=self.corner, edge=edge, x=x,
                           models=models.lib_for([self.netlist]), section=self.section,
                           netlist=self.netlist.resolve(), temp=self.temp, vdd=vdd,
                           sources="\n".join(sources), conns=" ".join(conns), subckt=self.subckt,
                           load=LOAD_PF, t_stop=T_STOP, vmid=vdd / 2, qedge="fall" if old == 0 else "rise",
                           t_ref=t_clock, t_end=T_STOP - 0.1)
        return deck, t_clock

    def _run(self, edge: str, clock_slew: float, x: float | None) -> tuple[dict, float]:
        deck, t_clock = self._deck(edge, clock_slew, x)
        self.runs += 1
        sp = self.workdir / f"hold_{self.runs}.sp"
        sp.write_text(deck)
        out = subprocess.run(["ngspice", "-b", sp.name], cwd=self.workdir, capture_output=True, text=True,
                             env={**os.environ, "OMP_NUM_THREADS": "1"}).stdout
        assert "BENCH done" in out, out[-2000:]
        vals = {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+)\s+=\s+([-+0-9.eE]+)", out, re.M)}
        return vals, t_clock

    def passes(self, edge: str, clock_slew: float, x: float, ref: float | None) -> bool:
        vals, t_clock = self._run(edge, clock_slew, x)
        old = 0 if edge == "rise" else 1
        vdd = self.vdd
        if "last" not in vals or (vals["last"] > vdd / 2) != bool(old):
            return False
        if self.latch:      # Q strays at most PUSH_OUT of the supply from the old value
            return vals["lo"] > (1 - PUSH_OUT) * vdd if old else vals["hi"] < PUSH_OUT * vdd
        return "cross" in vals and vals["cross"] * 1e9 - t_clock <= (1 + PUSH_OUT) * ref

    def hold(self, edge: str, clock_slew: float) -> float:
        """The smallest x (ns) that passes, to 1.2 ps."""
        ref = None
        if not self.latch:
            vals, t_clock = self._run(edge, clock_slew, None)
            ref = vals["cross"] * 1e9 - t_clock
        lo, hi = BRACKET
        assert self.passes(edge, clock_slew, hi, ref) and not self.passes(edge, clock_slew, lo, ref), \
            f"{self.cell.name} {self.corner} hold {edge}: the bracket {BRACKET} does not hold the figure"
        for _ in range(HALVINGS):
            mid = (lo + hi) / 2
            if self.passes(edge, clock_slew, mid, ref):
                hi = mid
            else:
                lo = mid
        return hi
