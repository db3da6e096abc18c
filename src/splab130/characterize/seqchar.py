"""Characterize a flop or latch on its R+C extraction, in the kit's Liberty form: clock-to-Q (a
latch's GATE -> Q and D -> Q) and the clear arc as 7 x 7 tables on the kit cell's own index, with
the output's internal energy; setup, hold, recovery and removal as 3 x 3 tables over the clock's
and the constrained pin's transitions (the kit's vio_3_3_1), a rise and a fall table each; minimum
pulse widths; each input's capacitance and internal energy; leakage per state at rest.

Every measurement is one copy of the cell with its own supply and waveforms (templates/seqchar.sp.j2):
an item of an ngspice run that sets the waveforms' parameters, rebuilds the circuit and runs its own
transient, so a copy gives the same figures in any batch and the models load once a run. Constraints
are searches for the smallest passing time on a fixed grid (characterize.toml [sequential]: bracket
and steps, the grid a bisection of the whole bracket would walk); a table point's search starts
around a prediction from the points found before it, checks that its bracket's top passes and its
bottom fails, widening where one does not, and halves down to one grid step: the same grid point a
bisection of the whole bracket finds, in fewer runs. Leakage: DC operating points (`op`), one per state, the stored value selected by
nodesets taken from a transient that brought the cell into that state.
Times in ns, loads in pF, energies in pJ, as the Liberty.
"""
from __future__ import annotations

import itertools
import re
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..errors import ToolError
from ..verify import models, tools
from ..verify.sim import DONE, asked, measured, ngspice_cmd, ngspice_failed, ngspice_log, reported_failed
from .engine import CONFIG, Result, _env, _g, corner_cfg, kit_index, monotone_in_load, subckt_ports

S = CONFIG["sequential"]
LIB = CONFIG["library"]
FRAC = (LIB["slew_upper_pct"] - LIB["slew_lower_pct"]) / 100
NPTS = 12           # points of every input's piecewise-linear source (the deck's fixed shape)


def ramp(slew: float) -> float:
    """0-100 % ramp of a 20-80 % transition."""
    return slew / FRAC


@dataclass
class Copy:
    what: str
    start: dict[str, int]                        # pin -> level at t = 0
    edges: dict[str, list[tuple[float, int, float]]] = field(default_factory=dict)   # pin -> (start, level, ramp)
    pulses: dict[str, tuple[float, float, float, int]] = field(default_factory=dict)  # pin -> (t0, width, ramp, level)
    load: float = S["constraint_load"]
    tref: float = 0.0                            # ns, the reference edge's 50 % point
    v: int = 1                                   # the level Q must reach (or keep)
    # switch: Q reaches v within the push-out of a reference delay after tref, and ends at v;
    # glitch: Q ends at v and never strays more than push_out of the supply from it after tref;
    # hold: Q ends at v and never crosses 50 % the other way after tref; range: not judged, Q's
    # extremes after tref read (a toggle that must leave Q still); none: not judged
    mode: str = "switch"
    transition: bool = False
    windows: list[tuple[str, float, float | None]] = field(default_factory=list)      # energy from VPWR
    charges: list[tuple[str, str, float, float | None]] = field(default_factory=list)  # a pin's source charge
    probes: list[str] = field(default_factory=list)    # internal nodes read at the end
    id: int = 0

    def stop(self) -> float:
        """The end of the copy's transient: its last input event, then settle_ns and settle_kohm x load."""
        ends = [t + r for es in self.edges.values() for t, _, r in es]
        ends += [t0 + max(w, 0.0) + r for t0, w, r, _ in self.pulses.values()]
        return max(ends + [self.tref]) + S["settle_ns"] + S["settle_kohm"] * self.load


def _points(c: Copy, pin: str, stop: float) -> list[tuple[float, int | float]]:
    lv = c.start[pin]
    pts: list[tuple[float, float]] = [(0.0, lv)]
    for t, v, r in sorted(c.edges.get(pin, [])):
        pts += [(t, lv), (t + r, v)]
        lv = v
    if pin in c.pulses:          # a pulse of `width` between 50 % points; a triangle if narrower than its ramp
        t0, w, r, to = c.pulses[pin]
        if w >= r:
            pts += [(t0, lv), (t0 + r, to), (t0 + w, to), (t0 + w + r, lv)]
        else:
            pts += [(t0, lv), (t0 + (w + r) / 2, lv + (to - lv) * (w + r) / (2 * r)), (t0 + w + r, lv)]
    if len(pts) > NPTS or any(b[0] <= a[0] for a, b in zip(pts, pts[1:])):
        raise ToolError(f"{c.what}: {pin}'s waveform {pts} does not fit the deck's {NPTS} rising time points")
    last = pts[-1][1]
    return pts + [(max(stop, pts[-1][0]) + 1.0 + k, last) for k in range(NPTS - len(pts))]


def internal_nodes(netlist: Path, subckt: str) -> list[str]:
    """The nodes inside the cell's subcircuit (not its ports), as the R+C extraction names them."""
    text = Path(netlist).read_text().replace("\n+", " ")
    m = re.search(r"^\.subckt\s+%s\s+([^\n]*)\n(.*?)^\.ends" % re.escape(subckt), text, re.M | re.S | re.I)
    if m is None:
        raise ToolError(f"{netlist}: no .subckt {subckt}")
    ports = {p.lower() for p in m.group(1).split() if "=" not in p}
    nodes: set[str] = set()
    for line in m.group(2).splitlines():
        tok = line.split()
        if not tok or tok[0][0] in "*.":
            continue
        k = tok[0][0].lower()
        if k in "crl":
            nodes.update(tok[1:3])
        elif k == "x":
            nodes.update([t for t in tok[1:] if "=" not in t][:-1])
        elif k == "m":
            nodes.update(tok[1:5])
    return sorted(n.lower() for n in nodes if n.lower() not in ports and n != "0")


_PRINTED = re.compile(r"^\s*print\s+(\S+)\s*>>", re.M | re.I)


@tools.reads_output("a sequential bench's values file (name = number lines its deck prints) with ngspice's "
                    "log ('SPLAB done' and the measures it reports failed)")
def read_vals(deck: str, vals: str, log: str, what: str = "ngspice") -> dict[str, float]:
    """Every value the deck prints into its values file, each a number. The log must end with
    'SPLAB done'; a measure of a crossing (trig/targ, when) that ngspice reports failed in the log
    is left out (Q did not cross: the copy's verdict reads it so); any other value without a
    number (failed, garbled, missing) is refused, named."""
    tools.need_marker(log, DONE, "ngspice")
    names = list(dict.fromkeys(p.lower() for p in _PRINTED.findall(deck)))
    if not names:
        raise ToolError(f"{what}: the deck prints no value")
    crossing = {n for n, c in asked(deck).items() if c}
    got, _ = measured(vals, names, may_fail=crossing, what=what, failed=reported_failed(log))
    return got


class Bench:
    """The copies of one cell, their decks and their verdicts."""

    def __init__(self, cell, netlist: Path, subckt: str, corner: str, workdir: Path, jobs: int = 1):
        self.cell, self.netlist, self.subckt, self.corner, self.workdir = cell, netlist, subckt, corner, Path(workdir)
        c = corner_cfg(corner)
        self.vdd, self.temp, self.section = c["voltage"], c["temperature"], c["model_section"]
        self.seq = cell.sequential
        self.ports = subckt_ports(netlist, subckt)
        self.ins = [p for p in self.ports if p in cell.inputs]
        self.jobs = max(1, jobs)
        self.runs = 0           # ngspice runs
        self.rounds = 0         # calls of run()
        self.items = 0          # copies simulated

    def conns(self) -> list[str]:
        out = []
        for p in self.ports:
            if p in ("VPWR", "VPB"):
                out.append("vp")
            elif p in ("VGND", "VNB"):
                out.append("0")
            elif p in self.ins:
                out.append(f"{p.lower()}_n")
            elif p == self.seq["output"]:
                out.append("q")
            else:
                raise ToolError(f"{self.cell.name}: port {p} is neither a supply, an input nor the output")
        return out

    def meas(self, c: Copy, stop: float) -> list[str]:
        vm = self.vdd * LIB["delay_threshold_pct"] / 100
        tf = stop - 0.1
        m = f"c{c.id}"
        d = "rise" if c.v else "fall"
        out = [f"{m}_f find v(q) at={_g(tf)}n"]
        if c.mode == "switch" or c.transition:
            out.append(f"{m}_d when v(q)={_g(vm)} {d}=1 td={_g(c.tref)}n")
        if c.mode in ("hold", "glitch", "range"):
            out.append(f"{m}_lo min v(q) from={_g(c.tref)}n to={_g(tf)}n")
            out.append(f"{m}_hi max v(q) from={_g(c.tref)}n to={_g(tf)}n")
        if c.transition:
            lo, hi = self.vdd * LIB["slew_lower_pct"] / 100, self.vdd * LIB["slew_upper_pct"] / 100
            a, b = (lo, hi) if c.v else (hi, lo)
            out.append(f"{m}_t trig v(q) val={_g(a)} {d}=1 td={_g(c.tref)}n targ v(q) val={_g(b)} {d}=1 td={_g(c.tref)}n")
        for name, a, b in c.windows:
            out.append(f"{m}_e{name} integ i(vdd) from={_g(a)}n to={_g(stop if b is None else b)}n")
        for name, pin, a, b in c.charges:
            out.append(f"{m}_q{name} integ i(v{pin.lower()}) from={_g(a)}n to={_g(stop if b is None else b)}n")
        for k, n in enumerate(c.probes):
            out.append(f"{m}_n{k} find v(x0.{n}) at={_g(tf)}n")
        return out

    def params(self, c: Copy, stop: float) -> dict[str, str]:
        out = {}
        for pin in self.ins:
            for k, (t, v) in enumerate(_points(c, pin, stop)):
                out[f"{pin.lower()}_t{k}"] = _g(t * 1e-9)
                out[f"{pin.lower()}_v{k}"] = _g(v * self.vdd)
        out["cload"] = _g(c.load * 1e-12)
        return out

    def _deck(self, items: list[dict], first: dict, vals: str) -> str:
        return _env.get_template("seqchar.sp.j2").render(vals=vals,
            cell=self.cell.name, corner=self.corner, vdd=self.vdd, temp=self.temp,
            models=models.lib_for([Path(self.netlist)]), section=self.section,
            netlist=Path(self.netlist).resolve(), subckt=self.subckt, conns=self.conns(),
            pins=[p.lower() for p in self.ins], npts=NPTS, first=first, items=items,
            step=_g(S["step_ns"]), sim_options=CONFIG["sim"]["options"])

    def run(self, copies: list[Copy]) -> dict[str, float]:
        """The copies as items of ngspice runs of at most `batch` items (characterize.toml
        [sequential]), in parallel up to `jobs`; each copy's measures come back under its place in
        the list (c<i>_...). A copy's figures depend on nothing else in its run (its circuit is
        rebuilt before its transient), so neither the batch size nor the job count changes them."""
        items = []
        for i, c in enumerate(copies):
            c.id = i
            stop = c.stop()
            items.append(dict(id=i, what=c.what, params=self.params(c, stop), stop=_g(stop), meas=self.meas(c, stop)))
        chunks = [items[k:k + S["batch"]] for k in range(0, len(items), S["batch"])]
        tag = f"{self.cell.name}_{self.corner}_seq{self.rounds}"
        self.rounds += 1
        self.runs += len(chunks)
        self.items += len(items)

        def one(k: int) -> dict[str, float]:
            name = f"{tag}_{k}"
            return self._bench(self._deck(chunks[k], chunks[k][0]["params"], f"{name}.vals"), name)
        vals: dict[str, float] = {}
        if self.jobs > 1 and len(chunks) > 1:
            with ThreadPoolExecutor(max_workers=self.jobs) as ex:
                for got in ex.map(one, range(len(chunks))):
                    vals.update(got)
        else:
            for k in range(len(chunks)):
                vals.update(one(k))
        return vals

    def _bench(self, deck: str, name: str) -> dict[str, float]:
        """Run a deck; its measures read from the file it prints them into (name.vals, read_vals)."""
        out, log = self.workdir / f"{name}.vals", self.workdir / f"{name}.log"
        out.unlink(missing_ok=True)
        log.unlink(missing_ok=True)
        self.workdir.mkdir(parents=True, exist_ok=True)
        sp = self.workdir / f"{name}.sp"
        sp.write_text(deck)
        # one thread a run (the deck's num_threads), as engine.run_bench
        try:
            tools.run(ngspice_cmd(sp, log), self.workdir, CONFIG["sim"]["timeout_s"], tool="ngspice")
        except ToolError as e:
            raise ngspice_failed(e, log) from None
        return read_vals(deck, tools.need_output(out, "ngspice").read_text(errors="replace"), ngspice_log(log),
                         f"ngspice on {sp}")

    def op(self, levels: dict[str, int], nodeset: dict[str, float], name: str) -> dict[str, float]:
        """A DC operating point with the inputs at `levels` and nodesets (node -> V): the supply
        current and Q."""
        name = f"{self.cell.name}_{self.corner}_op_{name}"
        deck = _env.get_template("seqchar.sp.j2").render(vals=f"{name}.vals",
            cell=self.cell.name, corner=self.corner, vdd=self.vdd, temp=self.temp,
            models=models.lib_for([Path(self.netlist)]), section=self.section,
            netlist=Path(self.netlist).resolve(), subckt=self.subckt, conns=self.conns(),
            op=dict(levels={p.lower(): _g(levels[p] * self.vdd) for p in self.ins},
                    nodeset={n: _g(v) for n, v in nodeset.items()}),
            sim_options=CONFIG["sim"]["options"])
        self.runs += 1
        return self._bench(deck, name)

    def level_ok(self, vals: dict, c: Copy) -> bool:
        f = vals.get(f"c{c.id}_f")
        if f is None:
            return False
        return f > 0.8 * self.vdd if c.v else f < 0.2 * self.vdd

    def delay(self, vals: dict, c: Copy) -> float | None:
        t = vals.get(f"c{c.id}_d")
        return None if t is None else t * 1e9 - c.tref

    def passes(self, vals: dict, c: Copy, ref: float | None) -> bool:
        if not self.level_ok(vals, c):
            return False
        if c.mode == "switch":
            d = self.delay(vals, c)
            return d is not None and ref is not None and d <= (1 + S["push_out"]) * ref
        lo, hi = vals.get(f"c{c.id}_lo"), vals.get(f"c{c.id}_hi")
        if lo is None or hi is None:
            return False
        frac = LIB["delay_threshold_pct"] / 100 if c.mode == "hold" else S["push_out"]
        if c.mode in ("hold", "glitch"):
            return lo > (1 - frac) * self.vdd if c.v else hi < frac * self.vdd
        return c.mode == "none"

    def still(self, vals: dict, c: Copy) -> bool:
        """Q did not switch after tref (never crossed 50 % away from v): a toggle that left Q still.
        (edfxtp_1's Q dips 0.22 V at 0.5 fF when DE falls with D != Q: its mux shares Q's charge.)"""
        lo, hi = vals.get(f"c{c.id}_lo"), vals.get(f"c{c.id}_hi")
        vm = self.vdd * LIB["delay_threshold_pct"] / 100
        return lo is not None and hi is not None and (lo > vm if c.v else hi < vm)


# ------------------------------------------------------------------------------------ copies
# Each builder returns a Copy; x is the searched time (ns) where there is one. The time line
# (characterize.toml [sequential]): Q set by a capture at t_init (clock back at t_back), the data
# given at t_set, the measured edge at t_edge.

def _pins(cell) -> dict:
    s = cell.sequential
    return dict(ck=s["clock"], d=s["data"], en=s.get("enable"), rb=s.get("reset_b"), q=s["output"],
                latch=s["kind"] == "latch")


def _times(load: float) -> dict[str, float]:
    """The time line for a copy with this load on Q: after the first capture, everything waits
    settle_kohm x load longer, so that Q (whose feedback holds the slave) has reached its level
    before the clock falls back."""
    sh = S["settle_kohm"] * load
    return dict(t_init=S["t_init"], t_back=S["t_back"] + sh, t_set=S["t_set"] + sh, t_edge=S["t_edge"] + sh)


def _base(cell, v: int, T: dict[str, float]) -> Copy:
    """Q set to !v by a capture at t_init (a flop's rising clock, a latch's gate pulse) with D = !v,
    reset off, enable on."""
    p = _pins(cell)
    start = {p["ck"]: 0, p["d"]: 1 - v}
    if p["en"]:
        start[p["en"]] = 1
    if p["rb"]:
        start[p["rb"]] = 1
    r0 = ramp(S["init_slew"])
    c = Copy("", start, v=v)
    c.edges[p["ck"]] = [(T["t_init"], 1, r0), (T["t_back"], 0, r0)]
    return c


def clk_q(cell, v: int, slew: float, load: float) -> Copy:
    """Q from !v to v at the measured rising clock (a latch's opening gate), D long settled; the
    energy window from the edge to the end."""
    T = _times(load)
    p, r = _pins(cell), ramp(slew)
    c = _base(cell, v, T)
    c.what, c.load, c.transition = f"clock-to-Q {v} slew {slew} load {load}", load, True
    c.edges[p["d"]] = [(T["t_set"], v, ramp(S["init_slew"]))]
    c.edges[p["ck"]].append((T["t_edge"], 1, r))
    c.tref = T["t_edge"] + r / 2
    c.windows = [("w", T["t_edge"], None)]
    return c


def d_to_q(cell, v: int, slew: float, load: float) -> Copy:
    """A latch's D-to-Q: the gate open from t_init (Q = !v with D), D moves to v at t_edge."""
    T = _times(load)
    p, r = _pins(cell), ramp(slew)
    c = _base(cell, v, T)
    c.edges[p["ck"]] = [(T["t_init"], 1, ramp(S["init_slew"]))]
    c.edges[p["d"]] = [(T["t_edge"], v, r)]
    c.tref = T["t_edge"] + r / 2
    c.what, c.load, c.transition = f"D-to-Q {v} slew {slew} load {load}", load, True
    c.windows = [("w", T["t_edge"], None)]
    return c


def clear(cell, sr: float, load: float) -> Copy:
    """Q = 1, then RESET_B falls: the clear arc (RESET_B -> Q fall)."""
    T = _times(load)
    p, rr = _pins(cell), ramp(sr)
    c = _base(cell, 0, T)
    c.v, c.load, c.transition = 0, load, True
    c.edges[p["rb"]] = [(T["t_edge"], 0, rr)]
    c.tref = T["t_edge"] + rr / 2
    c.what = f"clear slew {sr} load {load}"
    c.windows = [("w", T["t_edge"], None)]
    return c


def setup(cell, v: int, sc: float, sd: float, x: float) -> Copy:
    """D moves to v x before the clock edge (a latch's closing gate), between 50 % points, and the
    edge must take it: Q reaches v within the push-out of the flop's clock-to-Q (D long settled) or
    of the latch's D-to-Q (gate open, D at the same slew), and ends at v."""
    T = _times(S["constraint_load"])
    p, rc, rd = _pins(cell), ramp(sc), ramp(sd)
    c = _base(cell, v, T)
    t_clock = T["t_edge"] + rc / 2
    if p["latch"]:      # the gate open from t_init, closing at t_edge: D's delay is timed from D
        c.edges[p["ck"]] = [(T["t_init"], 1, ramp(S["init_slew"])), (T["t_edge"], 0, rc)]
        c.tref = t_clock - x
    else:
        c.edges[p["ck"]].append((T["t_edge"], 1, rc))
        c.tref = t_clock
    c.edges[p["d"]] = [(t_clock - x - rd / 2, v, rd)]
    c.what = f"setup D={v} clock {sc} D {sd} at {x:.4f}"
    return c


def hold(cell, v: int, sc: float, sd: float, x: float) -> Copy:
    """D, long at v, moves to !v x after the clock edge (a latch's closing gate), which must keep
    v: a flop's Q reaches v within the push-out of its clock-to-Q and ends there; a latch's Q (at v,
    the gate open) never strays more than push_out of the supply from v after the gate closes."""
    T = _times(S["constraint_load"])
    p, rc, rd = _pins(cell), ramp(sc), ramp(sd)
    c = _base(cell, v, T)
    if p["latch"]:
        c.edges[p["ck"]] = [(T["t_init"], 1, ramp(S["init_slew"])), (T["t_edge"], 0, rc)]
        c.mode = "glitch"
    else:
        c.edges[p["ck"]].append((T["t_edge"], 1, rc))
    c.tref = T["t_edge"] + rc / 2
    c.edges[p["d"]] = [(T["t_set"], v, ramp(S["init_slew"])), (c.tref + x - rd / 2, 1 - v, rd)]
    c.what = f"hold D={v} clock {sc} D {sd} at {x:.4f}"
    return c


def pulse_width(cell, high: bool, sc: float, x: float) -> Copy:
    """high: a clock (gate) pulse of width x, D = 1 settled, must bring Q from 0 to 1 within the
    push-out of the clock-to-Q; low: a low clock pulse of width x before the measured rising edge,
    D = 1 given while the master held 0, likewise."""
    T = _times(S["constraint_load"])
    p, rc = _pins(cell), ramp(sc)
    c = _base(cell, 1, T)
    c.edges[p["d"]] = [(T["t_set"], 1, ramp(S["init_slew"]))]
    if high:
        c.pulses[p["ck"]] = (T["t_edge"], x, rc, 1)
        c.tref = T["t_edge"] + rc / 2
    else:   # clock high from t_init until the low pulse; D moves while the master holds
        c.edges[p["ck"]] = [(T["t_init"], 1, ramp(S["init_slew"]))]
        c.pulses[p["ck"]] = (T["t_edge"] - x, x, rc, 0)
        c.tref = T["t_edge"] + rc / 2
    c.what = f"min pulse width {'high' if high else 'low'} clock {sc} at {x:.4f}"
    return c


def reset_pulse(cell, sr: float, x: float) -> Copy:
    """Q = 1, then a low RESET_B pulse of width x: Q must fall within the push-out of the clear
    arc's delay (same slew, the constraint load) and stay cleared after the pulse."""
    T = _times(S["constraint_load"])
    p, rr = _pins(cell), ramp(sr)
    c = _base(cell, 0, T)
    c.v = 0
    c.pulses[p["rb"]] = (T["t_edge"], x, rr, 0)
    c.tref = T["t_edge"] + rr / 2
    c.what = f"min pulse width RESET_B low {sr} at {x:.4f}"
    return c


def recovery(cell, sc: float, sr: float, x: float) -> Copy:
    """Reset held from t = 0, released x before the clock edge, which must capture D = 1."""
    T = _times(S["constraint_load"])
    p, rc, rr = _pins(cell), ramp(sc), ramp(sr)
    c = _base(cell, 1, T)
    c.start[p["rb"]], c.start[p["d"]] = 0, 1
    c.edges[p["ck"]].append((T["t_edge"], 1, rc))
    c.tref = T["t_edge"] + rc / 2
    c.edges[p["rb"]] = [(c.tref - x - rr / 2, 1, rr)]
    c.what = f"recovery clock {sc} RESET_B {sr} at {x:.4f}"
    return c


def removal(cell, sc: float, sr: float, x: float) -> Copy:
    """Reset released x after the clock edge: the edge must capture nothing (Q stays 0)."""
    c = recovery(cell, sc, sr, -x)
    c.v, c.mode = 0, "hold"
    c.what = f"removal clock {sc} RESET_B {sr} at {x:.4f}"
    return c


def enable(cell, kind: str, edge: str, v: int, sc: float, se: float, x: float) -> Copy:
    """The enable's four moves around the clock edge, Q = !v and D = v so that taking D shows:
    setup rise: DE (low) rises x before the edge, which must take D (Q reaches v within the
    push-out of the clock-to-Q); setup fall: DE (high) falls x before the edge, which must keep Q
    (Q never strays more than push_out of the supply from !v); hold rise: DE (low) rises x after
    the edge, which must keep Q; hold fall: DE (high) falls x after the edge, which must take D."""
    T = _times(S["constraint_load"])
    p, rc, re_ = _pins(cell), ramp(sc), ramp(se)
    r0 = ramp(S["init_slew"])
    c = _base(cell, v, T)
    c.edges[p["ck"]].append((T["t_edge"], 1, rc))
    c.tref = T["t_edge"] + rc / 2
    rises = edge == "rise"
    t = c.tref - x - re_ / 2 if kind == "setup" else c.tref + x - re_ / 2
    if rises:       # DE low before its move: it falls at t_set, then D moves (the master keeps Q)
        c.edges[p["en"]] = [(T["t_set"], 0, r0), (t, 1, re_)]
        c.edges[p["d"]] = [(T["t_set"] + r0, v, r0)]
    else:
        c.edges[p["en"]] = [(t, 0, re_)]
        c.edges[p["d"]] = [(T["t_set"], v, r0)]
    takes = (kind == "setup") == rises
    if not takes:
        c.v, c.mode = 1 - v, "glitch"
    c.what = f"enable {kind} {edge} D={v} clock {sc} DE {se} at {x:.4f}"
    return c


def state_copy(cell, levels: dict[str, int], q: int, load: float = S["constraint_load"]) -> Copy:
    """The cell brought into a state: q captured at t_init (reset off, enable on, D = q), then the
    clock to its level at t_set, then the other inputs to theirs. A state the cell cannot hold (a
    latch open with D != q, the reset on with q = 1) ends with Q elsewhere."""
    T = _times(load)
    p = _pins(cell)
    r0 = ramp(S["init_slew"])
    c = _base(cell, 1 - q, T)
    c.v, c.mode, c.load = q, "none", load
    if levels[p["ck"]]:
        c.edges[p["ck"]].append((T["t_set"], 1, r0))
    for pin in (p["d"], p["en"], p["rb"]):
        if pin and levels[pin] != c.start[pin]:
            c.edges[pin] = [(T["t_set"] + 2 * r0, levels[pin], r0)]
    c.tref = T["t_set"] + 3 * r0
    c.what = f"state {levels} Q={q}"
    return c


def toggle(cell, pin: str, levels: dict[str, int], q: int, slew: float, load: float) -> Copy:
    """From a state, `pin` moves away from its level at t_edge and back after settle_ns; the energy
    from VPWR and the pin's source charge over each move's window (a: the first, b: the second)."""
    c = state_copy(cell, levels, q, load)
    T = _times(load)
    r = ramp(slew)
    lv = levels[pin]
    tb = T["t_edge"] + r + S["settle_ns"]
    c.edges[pin] = c.edges.get(pin, []) + [(T["t_edge"], 1 - lv, r), (tb, lv, r)]
    c.load, c.tref, c.mode = load, T["t_edge"], "range"
    c.windows = [("a", T["t_edge"], tb), ("b", tb, None)]
    c.charges = [("a", pin, T["t_edge"], tb), ("b", pin, tb, None)]
    c.what = f"toggle {pin} slew {slew} from {levels} Q={q}"
    return c


# ------------------------------------------------------------------------------------ states

def states(cell) -> list[tuple[dict[str, int], int]]:
    """Every assignment of the inputs with each stored value (those a cell cannot hold included)."""
    ins = list(cell.inputs)
    return [(dict(zip(ins, bits)), q) for bits in itertools.product((0, 1), repeat=len(ins)) for q in (0, 1)]


def state_key(cell, levels: dict[str, int], q: int) -> tuple[int, ...]:
    return tuple(levels[p] for p in cell.inputs) + (q,)


def when(cell, key: tuple[int, ...]) -> str:
    """A state as the kit's `when`: the inputs in the cell's order, then the output."""
    names = list(cell.inputs) + [cell.sequential["output"]]
    return "&".join(("" if b else "!") + n for n, b in zip(names, key))


def leakage(bench: Bench, log=print) -> dict[tuple[int, ...], float]:
    """Leakage (W) of every state the cell can hold, at rest: a transient brings the cell into the
    state and reads every node of it at the end; a DC operating point with those values as
    nodesets (the stored value so selected) gives the supply current. A state whose transient or
    operating point ends with Q elsewhere does not exist and is left out."""
    cell = bench.cell
    nodes = internal_nodes(bench.netlist, bench.subckt)
    todo = states(cell)
    copies = []
    for levels, q in todo:
        c = state_copy(cell, levels, q)
        c.probes = nodes
        copies.append(c)
    vals = bench.run(copies)
    out = {}
    for (levels, q), c in zip(todo, copies):
        if not bench.level_ok(vals, c):
            continue
        key = state_key(cell, levels, q)
        ns = {f"x0.{n}": vals[f"c{c.id}_n{k}"] for k, n in enumerate(nodes) if f"c{c.id}_n{k}" in vals}
        ns["q"] = vals[f"c{c.id}_f"]
        got = bench.op(levels, ns, "".join(map(str, key)))
        vq, i = got.get("v(q)"), got.get("i(vdd)")
        if vq is None or i is None:
            raise ToolError(f"{cell.name} {bench.corner}: no operating point for {when(cell, key)}")
        if (vq > bench.vdd / 2) != bool(q):
            continue
        out[key] = max(0.0, -i)
    if not out:
        raise ToolError(f"{cell.name} {bench.corner}: no state held at rest")
    return out


# ------------------------------------------------------------------------------------ searches

def mpw_bottom(slew: float) -> float:
    """The bottom of a minimum-pulse-width search at a slew: a pulse of -ramp is no pulse."""
    return -ramp(slew)


def bracket(kind: str, slew: float) -> tuple[float, float]:
    """The (bottom, top) of a constraint's grid (characterize.toml [sequential])."""
    return (mpw_bottom(slew), S["mpw_max"]) if kind == "mpw" else tuple(S["bracket"])


@dataclass
class Search:
    key: tuple                  # (kind, pin, edge, i, j, variant)
    build: object               # x -> Copy
    lo: float
    hi: float
    # the reference delay of the push-out: ("cq", v, i) a flop's clock-to-Q at the constraint
    # load; ("dq", v, j) a latch's D-to-Q; ("clr", j) the clear arc; None: not judged on a delay
    ref: tuple | None
    # the searches whose results predict this one's (its bracket starts around the prediction)
    needs: tuple = ()
    predict: object = None      # [their results] -> ns


    @property
    def step(self) -> float:
        return (self.hi - self.lo) / 2 ** S["steps"]


def searches(cell, points: list[tuple[int, int]] | None = None, kinds: tuple[str, ...] | None = None,
             pins: tuple[str, ...] | None = None) -> list[Search]:
    """Every constraint table entry (points: the (clock slew, constrained slew) indices, all by
    default; kinds: setup, hold, recovery, removal, mpw, all by default; pins: the constrained
    pins, all by default)."""
    p, sl = _pins(cell), S["slews"]
    n = len(sl)
    pts = sorted(points) if points is not None else [(i, j) for i in range(n) for j in range(n)]
    lo, hi = bracket("setup", 0.0)
    out: list[Search] = []
    want = set(kinds) if kinds else {"setup", "hold", "recovery", "removal", "mpw"}

    def grid(kind, pin, edge, variant, make, ref):
        for i, j in pts:
            out.append(Search((kind, pin, edge, i, j, variant), lambda x, i=i, j=j: make(sl[i], sl[j], x),
                              lo, hi, ref(i, j)))
    # The edge of a constraint is the constrained pin's own move (Liberty's rise_constraint is D
    # rising). Setup: D moves to `new` before the clock edge, which must capture it. Hold: D moves
    # to `new` after the clock edge, which must still capture the value D left (1 - new).
    for edge, new in (("rise", 1), ("fall", 0)):
        if "setup" in want:
            grid("setup", p["d"], edge, 0, lambda a, b, x, v=new: setup(cell, v, a, b, x),
                 lambda i, j, v=new: ("dq", v, j) if p["latch"] else ("cq", v, i))
        if "hold" in want:
            grid("hold", p["d"], edge, 0, lambda a, b, x, v=1 - new: hold(cell, v, a, b, x),
                 lambda i, j, v=1 - new: None if p["latch"] else ("cq", v, i))
    if p["en"]:
        for kind in ("setup", "hold"):
            if kind not in want:
                continue
            for edge in ("rise", "fall"):
                takes = (kind == "setup") == (edge == "rise")
                for v in (1, 0):        # the table: the worse of D = 1 and D = 0
                    grid(kind, p["en"], edge, v, lambda a, b, x, k=kind, e=edge, v=v: enable(cell, k, e, v, a, b, x),
                         lambda i, j, v=v, t=takes: ("cq", v, i) if t else None)
    if p["rb"]:
        if "recovery" in want:
            grid("recovery", p["rb"], "rise", 0, lambda a, b, x: recovery(cell, a, b, x), lambda i, j: ("cq", 1, i))
        if "removal" in want:
            grid("removal", p["rb"], "rise", 0, lambda a, b, x: removal(cell, a, b, x), lambda i, j: None)
    if "mpw" in want:
        # widths between 50 % points; below zero the pulse is a triangle that never reaches 50 %,
        # and at -ramp no pulse at all (the bottom, which never passes)
        for i in sorted({i for i, _ in pts}):
            a = sl[i]
            out.append(Search(("mpw", p["ck"], "high", i, 0, 0), lambda x, a=a: pulse_width(cell, True, a, x),
                              mpw_bottom(a), S["mpw_max"], ("cq", 1, i)))
            # a latch closed for a moment loses nothing (Q holds what the gate let in): no low width
            if not p["latch"]:
                out.append(Search(("mpw", p["ck"], "low", i, 0, 0), lambda x, a=a: pulse_width(cell, False, a, x),
                                  mpw_bottom(a), S["mpw_max"], ("cq", 1, i)))
            if p["rb"]:
                out.append(Search(("mpw", p["rb"], "low", i, 0, 0), lambda x, a=a: reset_pulse(cell, a, x),
                                  mpw_bottom(a), S["mpw_max"], ("clr", i)))
    if pins is not None:
        out = [s for s in out if s.key[1] in pins]
    # each table's points in order of i + j, each predicted from the points before it: bilinearly
    # from (i-1, j), (i, j-1) and (i-1, j-1); linearly in the transition from two points of its row
    # or column; else the one neighbour's figure
    sl = S["slews"]
    tables: dict[tuple, dict] = {}
    for s in out:
        tables.setdefault(s.key[:3] + s.key[5:], {})[s.key[3:5]] = s
    for chain, pts_ in tables.items():
        have: set = set()
        for i, j in sorted(pts_, key=lambda ij: (ij[0] + ij[1], ij[0])):
            s = pts_[(i, j)]
            k = lambda a, b: chain[:3] + (a, b) + chain[3:]     # noqa: E731
            if {(i - 1, j), (i, j - 1), (i - 1, j - 1)} <= have:
                s.needs = (k(i - 1, j), k(i, j - 1), k(i - 1, j - 1))
                s.predict = lambda f: f[0] + f[1] - f[2]
            elif {(i, j - 1), (i, j - 2)} <= have:
                s.needs = (k(i, j - 1), k(i, j - 2))
                s.predict = lambda f, r=(sl[j] - sl[j - 1]) / (sl[j - 1] - sl[j - 2]): f[0] + r * (f[0] - f[1])
            elif {(i - 1, j), (i - 2, j)} <= have:
                s.needs = (k(i - 1, j), k(i - 2, j))
                s.predict = lambda f, r=(sl[i] - sl[i - 1]) / (sl[i - 1] - sl[i - 2]): f[0] + r * (f[0] - f[1])
            elif (i, j - 1) in have or (i - 1, j) in have:
                s.needs = (k(i, j - 1) if (i, j - 1) in have else k(i - 1, j),)
                s.predict = lambda f: f[0]
            have.add((i, j))
    return out


def references(bench: Bench, keys: set) -> dict:
    """The push-out references the searches name, at the constraint load."""
    cell, sl, load = bench.cell, S["slews"], S["constraint_load"]

    def make(k):
        if k[0] == "dq":
            return d_to_q(cell, k[1], sl[k[2]], load)
        if k[0] == "clr":
            return clear(cell, sl[k[1]], load)
        return clk_q(cell, k[1], sl[k[2]], load)
    copies = {k: make(k) for k in sorted(keys, key=str)}
    vals = bench.run(list(copies.values()))
    out = {}
    for k, c in copies.items():
        d = bench.delay(vals, c)
        if d is None or not bench.level_ok(vals, c):
            raise ToolError(f"{bench.cell.name} {bench.corner}: Q does not switch in {c.what}")
        out[k] = d
    return out


def _walk(s: Search, guess: float | None):
    """The grid indices a search tests (it is sent each verdict); returns the smallest passing one.
    Index 0 is the bracket's bottom, taken as failing and never simulated; the top must pass."""
    top = 2 ** S["steps"]
    if guess is None:
        if not (yield top):
            raise ToolError(f"fails at the top of the bracket: {s.build(s.hi).what}")
        a, b = 0, top
    else:
        w = S["start_steps"]
        g = int(round((guess - s.lo) / s.step))
        a = min(max(0, g - w // 2), top - 1)
        b = min(top, a + w)
        while not (yield b):
            if b == top:
                raise ToolError(f"fails at the top of the bracket: {s.build(s.hi).what}")
            a, w = b, 2 * w
            b = min(top, b + w)
        while a > 0 and (yield a):
            b, w = a, 2 * w
            a = max(0, a - w)
    while b - a > 1:
        m = (a + b) // 2
        if (yield m):
            b = m
        else:
            a = m
    return b


def bisect(bench: Bench, todo: list[Search], log=print) -> dict:
    """Each search's smallest passing time on its grid; the searches advance together, one batch
    of copies a round."""
    refs = references(bench, {s.ref for s in todo if s.ref})
    found: dict[tuple, float] = {}
    waiting = list(todo)
    active: dict[tuple, tuple] = {}          # key -> (search, generator, grid index under test)
    keys = {s.key for s in todo}
    rounds = 0
    while waiting or active:
        for s in list(waiting):
            if all(k in found or k not in keys for k in s.needs):
                known = [found[k] for k in s.needs if k in found]
                g = _walk(s, s.predict(known) if s.needs and len(known) == len(s.needs) else None)
                active[s.key] = (s, g, next(g))
                waiting.remove(s)
        if not active:
            raise ToolError(f"{bench.cell.name}: searches wait on each other")
        order = sorted(active)
        copies = [active[k][0].build(active[k][0].lo + active[k][2] * active[k][0].step) for k in order]
        vals = bench.run(copies)
        for k, c in zip(order, copies):
            s, g, _ = active[k]
            ok = bench.passes(vals, c, refs[s.ref] if s.ref else None)
            try:
                active[k] = (s, g, g.send(ok))
            except StopIteration as e:
                found[k] = s.lo + e.value * s.step
                del active[k]
            except ToolError as e:
                raise ToolError(f"{bench.cell.name} {bench.corner}: {e}") from None
        rounds += 1
        log(f"[seqchar] {bench.cell.name} {bench.corner} search round {rounds}: {len(found)}/{len(todo)} done")
    return found


def constraint_tables(cell, found: dict, n: int) -> list[dict]:
    """The searches' results as tables: {kind, pin, related, rise/fall (n x n), high/low (n)}; a
    table over variants (the enable's D = 1 and D = 0) is the larger figure at each point; a
    minimum pulse width at least one full ramp of its transition."""
    tabs: dict[tuple, dict] = {}
    for (kind, pin, edge, i, j, _), x in found.items():
        t = tabs.setdefault((kind, pin), {})
        if kind == "mpw":
            # A pulse narrower than one full 0-100 % ramp of its own transition is a triangle that
            # never reaches the rail: no clock or reset of that transition a timer propagates
            # (each edge a full ramp) can be that pulse, so the width stated is at least one ramp.
            x = max(x, ramp(S["slews"][i]))
            arr = t.setdefault(edge, [float("nan")] * n)
            arr[i] = x if np.isnan(arr[i]) else max(arr[i], x)
        else:
            arr = t.setdefault(edge, [[float("nan")] * n for _ in range(n)])
            arr[i][j] = x if np.isnan(arr[i][j]) else max(arr[i][j], x)
    out = []
    for (kind, pin), t in sorted(tabs.items()):
        related = pin if kind == "mpw" else cell.sequential["clock"]
        out.append(dict(kind=kind, pin=pin, related=related, **{e: v for e, v in sorted(t.items())}))
    return out


# ------------------------------------------------------------------------------------ driver

def _energy(bench: Bench, vals: dict, c: Copy, name: str, after: tuple, leak: dict, half_cv2: float) -> float:
    """pJ drawn from VPWR over a window, less the leakage of the state after the edge over the
    window, less half C_load V^2 when Q switched in it."""
    e = vals.get(f"c{c.id}_e{name}")
    if e is None:
        raise ToolError(f"{bench.cell.name} {bench.corner}: no energy for {c.what}")
    if after not in leak:
        raise ToolError(f"{bench.cell.name} {bench.corner}: {when(bench.cell, after)} is not a state at rest")
    w = next(((b if b is not None else c.stop()) - a) for n, a, b in c.windows if n == name) * 1e-9
    return (-e * bench.vdd - leak[after] * w - half_cv2) * 1e12


def characterize(cell, netlist: Path, subckt: str, corner: str, workdir: Path, log=print, jobs: int = 1,
                 points: list[tuple[int, int]] | None = None,
                 constraint_points: list[tuple[int, int]] | None = None,
                 kinds: tuple[str, ...] | None = None, constraint_pins: tuple[str, ...] | None = None,
                 pins_power: bool = True) -> Result:
    """The whole Liberty view of a flop or latch at one corner. points: the (slew, load) points of
    the 7 x 7 tables to simulate (all by default; the rest NaN); constraint_points and kinds: the
    constraint entries (see searches; constraint_pins their pins); pins_power: the inputs'
    capacitance and internal energy."""
    t0 = time.monotonic()
    c = corner_cfg(corner)
    vdd = c["voltage"]
    bench = Bench(cell, netlist, subckt, corner, Path(workdir), jobs)
    p = _pins(cell)
    i1, i2 = kit_index(getattr(cell, "nearest_kit", None), corner)
    n1, n2 = len(i1), len(i2)
    pts = points if points is not None else [(i, j) for i in range(n1) for j in range(n2)]
    res = Result(cell.name, corner, vdd, c["temperature"], list(i1), list(i2))
    leak = leakage(bench, log)
    res.leakage = [dict(state=list(k), when=when(cell, k), nW=w * vdd * 1e9) for k, w in sorted(leak.items())]
    log(f"[seqchar] {cell.name} {corner}: {len(leak)} states at rest")

    def lv(**kw) -> dict[str, int]:
        base = {p["ck"]: 0, p["d"]: 0}
        if p["en"]:
            base[p["en"]] = 1
        if p["rb"]:
            base[p["rb"]] = 1
        return {**base, **{p[k]: v for k, v in kw.items()}}

    # ---- the 7 x 7 tables: clock-to-Q (both values), the clear, a latch's D -> Q
    fixed: dict[tuple, Copy] = {}
    for v in (1, 0):
        for i, j in pts:
            fixed[("ck", v, i, j)] = clk_q(cell, v, i1[i], i2[j])
            if p["latch"]:
                fixed[("d", v, i, j)] = d_to_q(cell, v, i1[i], i2[j])
    if p["rb"]:
        for i, j in pts:
            fixed[("rb", 0, i, j)] = clear(cell, i1[i], i2[j])
    after = {"ck": lambda v: state_key(cell, lv(ck=1, d=v), v),
             "d": lambda v: state_key(cell, lv(ck=1, d=v), v),
             "rb": lambda v: state_key(cell, lv(d=1, rb=0), 0)}
    vals = bench.run(list(fixed.values()))

    def tab(kind, v, get):
        t = np.full((n1, n2), np.nan)
        for i, j in pts:
            cp = fixed[(kind, v, i, j)]
            x = get(cp)
            if x is None or not bench.level_ok(vals, cp):
                raise ToolError(f"{cell.name} {corner}: Q does not switch in {cp.what}")
            t[i, j] = x
        return t

    def arc(kind, pin, sense, ttype, values=(1, 0)):
        a = dict(pin=pin, out=p["q"], sense=sense, side={}, timing_type=ttype)
        for v in values:
            e = "rise" if v else "fall"
            a[f"cell_{e}"] = monotone_in_load(tab(kind, v, lambda cp: bench.delay(vals, cp)))
            a[f"{e}_transition"] = monotone_in_load(
                tab(kind, v, lambda cp: None if vals.get(f"c{cp.id}_t") is None else vals[f"c{cp.id}_t"] * 1e9))
            a[f"{e}_energy"] = tab(kind, v, lambda cp: _energy(bench, vals, cp, "w", after[kind](v), leak,
                                                              0.5 * cp.load * 1e-12 * vdd ** 2)).tolist()
        return a
    res.arcs.append(arc("ck", p["ck"], "non_unate", "rising_edge"))
    if p["latch"]:
        res.arcs.append(arc("d", p["d"], "positive_unate", "combinational"))
    if p["rb"]:
        res.arcs.append(arc("rb", p["rb"], "positive_unate", "clear", values=(0,)))
    log(f"[seqchar] {cell.name} {corner}: delay tables done")

    # ---- inputs: capacitance (the largest over the states, at the cap point) and internal energy
    if pins_power:
        ci, cj = CONFIG["sim"]["cap_point"]
        cap_copies, pow_copies = [], []
        for pin in bench.ins:
            for key in sorted(leak):
                levels = dict(zip(cell.inputs, key[:-1]))
                if pin != p["rb"] and p["rb"] and not levels[p["rb"]]:
                    continue            # the reset off, but for its own pin
                cap_copies.append((pin, toggle(cell, pin, levels, key[-1], i1[ci], i2[cj])))
            # energy with Q still: the clock with D = Q; D with the clock still (a latch's gate
            # closed); the reset with Q = 0; the enable with D = !Q (its mux moves, Q does not)
            if pin == p["ck"]:
                starts = [(lv(d=q), q) for q in (0, 1)]
            elif pin == p["d"]:
                starts = [(lv(ck=k, d=q), q) for k in ((0,) if p["latch"] else (0, 1)) for q in (0, 1)]
            elif pin == p["rb"]:
                starts = [(lv(ck=k), 0) for k in (0, 1)]
            else:
                starts = [(lv(ck=k, d=1 - q), q) for k in (0, 1) for q in (0, 1)]
            for i, s in enumerate(i1):
                for levels, q in starts:
                    pow_copies.append((pin, i, levels, q, toggle(cell, pin, levels, q, s, i2[0])))
        vals = bench.run([cp for _, cp in cap_copies] + [t[-1] for t in pow_copies])
        caps: dict[str, dict[str, list[float]]] = {}
        for pin, cp in cap_copies:
            qa, qb = vals.get(f"c{cp.id}_qa"), vals.get(f"c{cp.id}_qb")
            if qa is None or qb is None:
                raise ToolError(f"{cell.name} {corner}: no input charge in {cp.what}")
            # i(v) is the current into the source's + terminal: negative while it charges the pin
            rise, fall = (-qa, qb) if cp.edges[pin][-2][1] == 1 else (-qb, qa)
            d = caps.setdefault(pin, {"rise": [], "fall": []})
            d["rise"].append(rise / vdd * 1e12)
            d["fall"].append(fall / vdd * 1e12)
        res.input_cap = {pin: {e: float(max(v)) for e, v in d.items()} for pin, d in caps.items()}
        power: dict[str, dict[str, list[list[float]]]] = {}
        for pin, i, levels, q, cp in pow_copies:
            if not bench.still(vals, cp):
                raise ToolError(f"{cell.name} {corner}: Q moved in {cp.what}")
            away = {**levels, pin: 1 - levels[pin]}
            ea = _energy(bench, vals, cp, "a", state_key(cell, away, q), leak, 0.0)
            eb = _energy(bench, vals, cp, "b", state_key(cell, levels, q), leak, 0.0)
            rise, fall = (ea, eb) if levels[pin] == 0 else (eb, ea)
            d = power.setdefault(pin, {"rise": [[] for _ in i1], "fall": [[] for _ in i1]})
            d["rise"][i].append(rise)
            d["fall"][i].append(fall)
        res.seq["power_index"] = list(i1)
        res.seq["power"] = {pin: {e: [float(np.mean(x)) for x in v] for e, v in d.items()} for pin, d in power.items()}
        log(f"[seqchar] {cell.name} {corner}: input pins done")

    # ---- constraints
    found = bisect(bench, searches(cell, constraint_points, kinds, constraint_pins), log=log)
    res.seq.update(index=list(S["slews"]), index_2=list(S["slews"]),
                   constraints=constraint_tables(cell, found, len(S["slews"])))
    res.seconds = time.monotonic() - t0
    log(f"[seqchar] {cell.name} {corner}: {bench.items} copies in {bench.runs} ngspice runs, {res.seconds:.0f} s")
    return res
