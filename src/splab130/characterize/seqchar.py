"""Characterize a flop or latch on its R+C extraction: clock-to-Q tables, setup/hold, recovery/
removal and minimum pulse width by bisection, the clear arc, input capacitance and leakage.

Every measurement is a copy of the cell in one netlist with its own supply and waveforms
(templates/seqchar.sp.j2); one ngspice run measures all copies. The fixed copies (clock-to-Q,
clear, input charge) run once; each constraint is a bisection over the time between the
constrained pin's 50 % point and the clock's, all constraints of a cell advancing together, one
run per halving (characterize.toml [sequential]: the criteria, the bracket and the step count).
Times in ns, loads in pF, as the Liberty.
"""
from __future__ import annotations

import time
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import InputError, ToolError
from ..verify import models
from .engine import CONFIG, Result, _env, _g, corner_cfg, monotone_in_load, run_bench, subckt_ports

S = CONFIG["sequential"]
FRAC = (CONFIG["library"]["slew_upper_pct"] - CONFIG["library"]["slew_lower_pct"]) / 100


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
    # switch: Q reaches v within the push-out of tref; hold: Q ends at v and never crosses 50 % the
    # other way after tref; glitch: Q ends at v and never strays more than the push-out (a fraction
    # of the supply) from it after tref; none: not judged (an input-charge copy)
    mode: str = "switch"
    transition: bool = False
    leak: bool = False
    charge: str = ""                             # the input whose source charge is integrated
    id: int = 0


def _wave(c: Copy, pin: str, vdd: float) -> str:
    lv = c.start[pin]
    pts = [(0.0, lv * vdd)]
    for t, v, r in sorted(c.edges.get(pin, [])):
        pts += [(t, lv * vdd), (t + r, v * vdd)]
        lv = v
    if pin in c.pulses:          # a pulse of `width` between 50 % points; a triangle if narrower than its ramp
        t0, w, r, to = c.pulses[pin]
        base = lv
        if w >= r:
            pts += [(t0, base * vdd), (t0 + r, to * vdd), (t0 + w, to * vdd), (t0 + w + r, base * vdd)]
        else:
            peak = base + (to - base) * (w + r) / (2 * r)
            pts += [(t0, base * vdd), (t0 + (w + r) / 2, peak * vdd), (t0 + w + r, base * vdd)]
    return " ".join(f"{_g(t)}n {_g(v)}" for t, v in pts)


class Bench:
    """The copies of one cell, their netlist and their verdicts."""

    def __init__(self, cell, netlist: Path, subckt: str, corner: str, workdir: Path):
        self.cell, self.netlist, self.subckt, self.corner, self.workdir = cell, netlist, subckt, corner, workdir
        c = corner_cfg(corner)
        self.vdd, self.temp, self.section = c["voltage"], c["temperature"], c["model_section"]
        self.seq = cell.sequential
        self.ports = subckt_ports(netlist, subckt)
        self.ins = [p for p in self.ports if p in cell.inputs]
        self.runs = 0

    def conns(self, cid: int) -> list[str]:
        out = []
        for p in self.ports:
            if p in ("VPWR", "VPB"):
                out.append(f"vp{cid}")
            elif p in ("VGND", "VNB"):
                out.append("0")
            elif p in self.ins:
                out.append(f"{p.lower()}{cid}")
            elif p == self.seq["output"]:
                out.append(f"q{cid}")
            else:
                raise InputError(f"{self.cell.name}: port {p} is neither a supply, an input nor the output")
        return out

    def meas(self, c: Copy) -> list[str]:
        vm = self.vdd * CONFIG["library"]["delay_threshold_pct"] / 100
        tf = S["t_stop"] - 0.1
        m, q = f"c{c.id}", f"v(q{c.id})"
        d = "rise" if c.v else "fall"
        out = [f"{m}_f find {q} at={_g(tf)}n"]
        if c.mode == "switch":
            out.append(f"{m}_d when {q}={_g(vm)} {d}=1 td={_g(c.tref)}n")
        if c.mode in ("hold", "glitch"):
            out.append(f"{m}_x {'min' if c.v else 'max'} {q} from={_g(c.tref)}n to={_g(tf)}n")
        if c.transition:
            lo = self.vdd * CONFIG["library"]["slew_lower_pct"] / 100
            hi = self.vdd * CONFIG["library"]["slew_upper_pct"] / 100
            a, b = (lo, hi) if c.v else (hi, lo)
            out.append(f"{m}_t trig {q} val={_g(a)} {d}=1 td={_g(c.tref)}n targ {q} val={_g(b)} {d}=1 td={_g(c.tref)}n")
        if c.leak:
            out.append(f"{m}_i avg i(vdd{c.id}) from={_g(S['t_stop'] - 1.0)}n to={_g(S['t_stop'])}n")
        if c.charge:
            src = f"i(v{c.charge.lower()}{c.id})"
            out.append(f"{m}_qr integ {src} from={_g(S['t_set'])}n to={_g(S['t_edge'])}n")
            out.append(f"{m}_qf integ {src} from={_g(S['t_edge'])}n to={_g(S['t_stop'])}n")
        return out

    def run(self, copies: list[Copy]) -> dict[str, float]:
        """Each copy in an ngspice run of its own, its deck the same text wherever it stands in the
        batch: a transient shares its time steps among everything in one netlist, so a copy run
        beside others moved in the fourth digit with what else was in the batch (0.1-0.3 % on a
        flop's clock-to-Q). Alone, a copy gives the same figures in any batch. Its measures come
        back under its own number (c<id>_...)."""
        vals: dict[str, float] = {}
        for i, c in enumerate(copies):
            c.id = i
            local = Copy(**{**c.__dict__, "id": 0})
            item = dict(id=0, what=c.what, conns=self.conns(0), load=_g(c.load), meas=self.meas(local),
                        pwl={p: _wave(c, p, self.vdd) for p in self.ins})
            deck = _env.get_template("seqchar.sp.j2").render(
                cell=self.cell.name, corner=self.corner, vdd=self.vdd, temp=self.temp,
                models=models.lib_for([Path(self.netlist)]), section=self.section,
                netlist=Path(self.netlist).resolve(), subckt=self.subckt, copies=[item],
                step=_g(S["step_ns"]), stop=_g(S["t_stop"]), sim_options=CONFIG["sim"]["options"])
            got = run_bench(deck, self.workdir, f"{self.cell.name}_{self.corner}_seq{self.runs}_{i}")
            vals.update({f"c{i}_" + k[3:]: v for k, v in got.items() if k.startswith("c0_")})
        self.runs += 1
        return vals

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
        if c.mode in ("hold", "glitch"):
            x = vals.get(f"c{c.id}_x")
            frac = CONFIG["library"]["delay_threshold_pct"] / 100 if c.mode == "hold" else S["push_out"]
            return x is not None and (x > (1 - frac) * self.vdd if c.v else x < frac * self.vdd)
        return c.mode == "none"


# ------------------------------------------------------------------------------------ copies
# Each builder returns a Copy; x is the bisected time (ns) where there is one.

def _pins(cell) -> dict:
    s = cell.sequential
    return dict(ck=s["clock"], d=s["data"], en=s.get("enable"), rb=s.get("reset_b"), latch=s["kind"] == "latch")


def _base(cell, v: int) -> Copy:
    """Q set to !v by an edge at t_init (a flop's rising clock, a latch's gate pulse) with D = !v."""
    p = _pins(cell)
    start = {p["ck"]: 0, p["d"]: 1 - v}
    if p["en"]:
        start[p["en"]] = 1
    if p["rb"]:
        start[p["rb"]] = 1
    r0 = ramp(S["init_slew"])
    c = Copy("", start, v=v)
    c.edges[p["ck"]] = [(S["t_init"], 1, r0), (S["t_back"], 0, r0)]
    return c


def clk_q(cell, v: int, slew: float, load: float) -> Copy:
    """Q from !v to v at the measured rising clock (a latch's opening gate), D long settled."""
    p, r = _pins(cell), ramp(slew)
    c = _base(cell, v)
    c.what, c.load, c.transition = f"clock-to-Q {v} slew {slew} load {load}", load, True
    c.edges[p["d"]] = [(S["t_set"], v, ramp(S["init_slew"]))]
    c.edges[p["ck"]].append((S["t_edge"], 1, r))
    c.tref = S["t_edge"] + r / 2
    return c


def d_to_q(cell, v: int) -> Copy:
    """A latch's D-to-Q: the gate open from t_init, D moves to v at t_set (at the constrained slew)."""
    p, rd = _pins(cell), ramp(S["constrained_slew"])
    c = _base(cell, v)
    c.edges[p["ck"]] = [(S["t_init"], 1, ramp(S["init_slew"]))]
    c.edges[p["d"]] = [(S["t_set"], v, rd)]
    c.tref = S["t_set"] + rd / 2
    c.what = f"D-to-Q {v}"
    return c


def setup(cell, v: int, sc: float, sd: float, x: float) -> Copy:
    """D moves to v x before the clock edge (a latch's closing gate), which must capture it: a
    flop's clock-to-Q within the push-out of its clock-to-Q; a latch's D-to-Q within the
    push-out of its D-to-Q with the gate open (d_to_q)."""
    p, rc, rd = _pins(cell), ramp(sc), ramp(sd)
    c = _base(cell, v)
    t_clock = S["t_edge"] + rc / 2
    if p["latch"]:      # the gate open from t_init, closing at t_edge: D moves x before it
        c.edges[p["ck"]] = [(S["t_init"], 1, ramp(S["init_slew"])), (S["t_edge"], 0, rc)]
        c.tref = t_clock - x
    else:
        c.edges[p["ck"]].append((S["t_edge"], 1, rc))
        c.tref = t_clock
    c.edges[p["d"]] = [(t_clock - x - rd / 2, v, rd)]
    c.what = f"setup D={v} clock {sc} D {sd} at {x:.4f}"
    return c


def hold(cell, v: int, sc: float, sd: float, x: float) -> Copy:
    """D, long at v, moves to !v x after the clock edge (a latch's closing gate), which must still
    capture v: a flop's clock-to-Q within the push-out; a latch's Q never straying more than the
    push-out (a fraction of the supply) from v after the gate closes."""
    p, rc, rd = _pins(cell), ramp(sc), ramp(sd)
    c = _base(cell, v)
    if p["latch"]:
        c.edges[p["ck"]] = [(S["t_init"], 1, ramp(S["init_slew"])), (S["t_edge"], 0, rc)]
        c.mode = "glitch"
    else:
        c.edges[p["ck"]].append((S["t_edge"], 1, rc))
    c.tref = S["t_edge"] + rc / 2
    c.edges[p["d"]] = [(S["t_set"], v, ramp(S["init_slew"])), (c.tref + x - rd / 2, 1 - v, rd)]
    c.what = f"hold D={v} clock {sc} D {sd} at {x:.4f}"
    return c


def pulse_width(cell, high: bool, sc: float, x: float) -> Copy:
    """high: a clock (gate) pulse of width x with D = v settled; low: a low pulse of width x
    before the measured rising edge, D = v given while the master held !v."""
    p, rc = _pins(cell), ramp(sc)
    c = _base(cell, 1)
    c.edges[p["d"]] = [(S["t_set"], 1, ramp(S["init_slew"]))]
    if high:
        c.pulses[p["ck"]] = (S["t_edge"], x, rc, 1)
        c.tref = S["t_edge"] + rc / 2
    else:   # clock high from t_init until the low pulse; D moves while the master holds
        c.edges[p["ck"]] = [(S["t_init"], 1, ramp(S["init_slew"]))]
        c.pulses[p["ck"]] = (S["t_edge"] - x, x, rc, 0)
        c.tref = S["t_edge"] + rc / 2
    c.what = f"min pulse width {'high' if high else 'low'} clock {sc} at {x:.4f}"
    return c


def recovery(cell, sc: float, sr: float, x: float) -> Copy:
    """Reset held from t = 0, released x before the clock edge, which must capture D = 1."""
    p, rc, rr = _pins(cell), ramp(sc), ramp(sr)
    c = _base(cell, 1)
    c.start[p["rb"]], c.start[p["d"]] = 0, 1
    c.edges[p["ck"]].append((S["t_edge"], 1, rc))
    c.tref = S["t_edge"] + rc / 2
    c.edges[p["rb"]] = [(c.tref - x - rr / 2, 1, rr)]
    c.what = f"recovery clock {sc} RESET_B {sr} at {x:.4f}"
    return c


def removal(cell, sc: float, sr: float, x: float) -> Copy:
    """Reset released x after the clock edge: the edge must capture nothing (Q stays 0)."""
    c = recovery(cell, sc, sr, -x)
    c.v, c.mode = 0, "hold"
    c.what = f"removal clock {sc} RESET_B {sr} at {x:.4f}"
    return c


def enable_setup(cell, sc: float, se: float, x: float) -> Copy:
    """DE low from t_set, rising x before the edge, which must then capture D = 1."""
    p, rc, re_ = _pins(cell), ramp(sc), ramp(se)
    c = _base(cell, 1)
    r0 = ramp(S["init_slew"])
    c.edges[p["ck"]].append((S["t_edge"], 1, rc))
    c.tref = S["t_edge"] + rc / 2
    c.edges[p["d"]] = [(S["t_set"], 1, r0)]
    c.edges[p["en"]] = [(S["t_set"], 0, r0), (c.tref - x - re_ / 2, 1, re_)]
    c.what = f"enable setup clock {sc} DE {se} at {x:.4f}"
    return c


def enable_hold(cell, sc: float, se: float, x: float) -> Copy:
    """DE high, falling x after the edge, which must still capture D = 1."""
    p, rc, re_ = _pins(cell), ramp(sc), ramp(se)
    c = _base(cell, 1)
    c.edges[p["ck"]].append((S["t_edge"], 1, rc))
    c.tref = S["t_edge"] + rc / 2
    c.edges[p["d"]] = [(S["t_set"], 1, ramp(S["init_slew"]))]
    c.edges[p["en"]] = [(c.tref + x - re_ / 2, 0, re_)]
    c.what = f"enable hold clock {sc} DE {se} at {x:.4f}"
    return c


def clear(cell, sr: float, load: float) -> Copy:
    """Q = 1, then RESET_B falls: the clear arc (RESET_B -> Q fall)."""
    p, rr = _pins(cell), ramp(sr)
    c = _base(cell, 0)
    c.v, c.load, c.transition = 0, load, True
    c.edges[p["rb"]] = [(S["t_edge"], 0, rr)]
    c.tref = S["t_edge"] + rr / 2
    c.what = f"clear slew {sr} load {load}"
    return c


def charge(cell, pin: str) -> Copy:
    """The pin alone rises at t_set and falls at t_edge (the clock low, reset off, enable on)."""
    p = _pins(cell)
    c = _base(cell, 1)
    c.edges = {}
    r = ramp(S["init_slew"])
    c.start[p["d"]] = 0
    c.edges[pin] = [(S["t_set"], 1, r), (S["t_edge"], 0, r)]
    if pin in (p["rb"], p["en"]):
        c.start[pin] = 1
        c.edges[pin] = [(S["t_set"], 0, r), (S["t_edge"], 1, r)]
    c.mode, c.v, c.charge = "none", 0, pin
    c.what = f"input charge {pin}"
    return c


# ------------------------------------------------------------------------------------ driver

def mpw_bottom(slew: float) -> float:
    """The bottom of a minimum-pulse-width search at a clock slew: a pulse of -ramp is no pulse."""
    return -ramp(slew)


def bracket(kind: str, slew: float) -> tuple[float, float]:
    """The (bottom, top) of a constraint's bisection (characterize.toml [sequential])."""
    return (mpw_bottom(slew), S["mpw_max"]) if kind == "mpw" else tuple(S["bracket"])


@dataclass
class Search:
    key: tuple                  # (kind, pin, edge, i, j)
    build: object               # x -> Copy
    lo: float
    hi: float
    # the reference delay of the push-out: the clock-to-Q (v, i) at the constraint load, a latch's
    # D-to-Q ("dq", v), or None (a search not judged on a delay)
    ref: tuple | None


def searches(cell) -> list[Search]:
    """Every constraint over the clock's slews, the constrained pin at constrained_slew."""
    p, sl = _pins(cell), S["slews"]
    lo, hi = bracket("setup", 0.0)
    out = []
    rng = [(i, a, 0, S["constrained_slew"]) for i, a in enumerate(sl)]
    # The edge of a constraint is the constrained pin's own move (Liberty's rise_constraint is D
    # rising). Setup: D moves to `new` before the clock edge, which must capture it. Hold: D moves
    # to `new` after the clock edge, which must still capture the value D left (1 - new).
    for edge, new in (("rise", 1), ("fall", 0)):
        for i, a, j, b in rng:
            out.append(Search(("setup", p["d"], edge, i, j), lambda x, v=new, a=a, b=b: setup(cell, v, a, b, x),
                              lo, hi, ("dq", new) if p["latch"] else (new, i)))
            out.append(Search(("hold", p["d"], edge, i, j), lambda x, v=1 - new, a=a, b=b: hold(cell, v, a, b, x),
                              lo, hi, None if p["latch"] else (1 - new, i)))
    for i, a in enumerate(sl):
        # widths between 50 % points; below zero the pulse is a triangle that never reaches 50 %,
        # and at -ramp no pulse at all (the bottom, which never captures): a slow clock's narrowest
        # working pulse can lie below zero, and a bracket starting at 0 clamped it there
        w0 = mpw_bottom(a)
        out.append(Search(("mpw", p["ck"], "high", i, 0), lambda x, a=a: pulse_width(cell, True, a, x), w0, S["mpw_max"], (1, i)))
        if not p["latch"]:
            out.append(Search(("mpw", p["ck"], "low", i, 0), lambda x, a=a: pulse_width(cell, False, a, x), w0, S["mpw_max"], (1, i)))
    if p["rb"]:
        for i, a, j, b in rng:
            out.append(Search(("recovery", p["rb"], "rise", i, j), lambda x, a=a, b=b: recovery(cell, a, b, x), lo, hi, (1, i)))
            out.append(Search(("removal", p["rb"], "rise", i, j), lambda x, a=a, b=b: removal(cell, a, b, x), lo, hi, None))
    if p["en"]:
        for i, a, j, b in rng:
            out.append(Search(("setup", p["en"], "rise", i, j), lambda x, a=a, b=b: enable_setup(cell, a, b, x), lo, hi, (1, i)))
            out.append(Search(("hold", p["en"], "fall", i, j), lambda x, a=a, b=b: enable_hold(cell, a, b, x), lo, hi, (1, i)))
    return out


def references(bench: Bench, keys: set) -> dict:
    """The push-out references the searches name: clock-to-Q (v, i) at the constraint load, a
    latch's D-to-Q ("dq", v). Each copy runs alone, so these are the same figures as the clock-to-Q
    table's own at that point."""
    copies = {k: d_to_q(bench.cell, k[1]) if k[0] == "dq" else clk_q(bench.cell, k[0], S["slews"][k[1]], S["constraint_load"])
              for k in sorted(keys, key=str)}
    vals = bench.run(list(copies.values()))
    out = {}
    for k, c in copies.items():
        d = bench.delay(vals, c)
        if d is None:
            raise ToolError(f"{bench.cell.name} {bench.corner}: Q does not switch in {c.what}")
        out[k] = d
    return out


def bisect(bench: Bench, todo: list[Search], log=print) -> dict:
    """Each search's smallest passing time: its top must pass, then `steps` halvings."""
    refs = references(bench, {s.ref for s in todo if s.ref})

    def ref(s: Search) -> float | None:
        return refs[s.ref] if s.ref else None
    first = [s.build(s.hi) for s in todo]
    vals = bench.run(first)
    bad = [c.what for s, c in zip(todo, first) if not bench.passes(vals, c, ref(s))]
    if bad:
        raise ToolError(f"{bench.cell.name} {bench.corner}: fails at the top of the bracket: {bad[0]}")
    lo = {s.key: s.lo for s in todo}
    hi = {s.key: s.hi for s in todo}
    for step in range(S["steps"]):
        copies = [s.build((lo[s.key] + hi[s.key]) / 2) for s in todo]
        got = bench.run(copies)
        for s, c in zip(todo, copies):
            mid = (lo[s.key] + hi[s.key]) / 2
            if bench.passes(got, c, ref(s)):
                hi[s.key] = mid
            else:
                lo[s.key] = mid
        log(f"[seqchar] {bench.cell.name} {bench.corner} halving {step + 1}/{S['steps']}")
    return hi


def characterize(cell, netlist: Path, subckt: str, corner: str, workdir: Path, log=print) -> Result:
    t0 = time.monotonic()
    c = CONFIG["corners"][corner]
    bench = Bench(cell, netlist, subckt, corner, Path(workdir))
    sl, loads, n = S["slews"], S["loads"], len(S["slews"])
    # the fixed copies: clock-to-Q tables (two at rest at the end give the leakage, holding 1 and
    # 0), the clear arc, each input's charge
    fixed = {(v, i, j): clk_q(cell, v, a, b) for v in (1, 0) for i, a in enumerate(sl) for j, b in enumerate(loads)}
    for v in (1, 0):
        fixed[(v, 0, 0)].leak = True
    extra = []
    if cell.sequential.get("reset_b"):
        extra += [("clear", i, j, clear(cell, a, b)) for i, a in enumerate(sl) for j, b in enumerate(loads)]
    extra += [("charge", pin, 0, charge(cell, pin)) for pin in bench.ins]
    vals = bench.run(list(fixed.values()) + [e[3] for e in extra])
    found = bisect(bench, searches(cell), log=log)
    res = Result(cell.name, corner, c["voltage"], c["temperature"], list(sl), list(loads))

    def table(get) -> list[list[float]]:
        return [[get(i, j) for j in range(len(loads))] for i in range(n)]

    def need(x, what):
        if x is None:
            raise ToolError(f"{cell.name} {corner}: no figure for {what}")
        return x

    out = cell.sequential["output"]
    ck = cell.sequential["clock"]
    arcs = {"cell_rise": table(lambda i, j: need(bench.delay(vals, fixed[(1, i, j)]), fixed[(1, i, j)].what)),
            "cell_fall": table(lambda i, j: need(bench.delay(vals, fixed[(0, i, j)]), fixed[(0, i, j)].what)),
            "rise_transition": table(lambda i, j: need(vals.get(f"c{fixed[(1, i, j)].id}_t"), "transition") * 1e9),
            "fall_transition": table(lambda i, j: need(vals.get(f"c{fixed[(0, i, j)].id}_t"), "transition") * 1e9)}
    arcs = {k: monotone_in_load(v) for k, v in arcs.items()}
    res.arcs.append(dict(pin=ck, out=out, sense="non_unate", side={}, timing_type="rising_edge", **arcs))
    clears = {(i, j): cp for kind, i, j, cp in extra if kind == "clear"}
    if clears:
        rb = cell.sequential["reset_b"]
        res.arcs.append(dict(pin=rb, out=out, sense="positive_unate", side={}, timing_type="clear",
                             cell_fall=monotone_in_load(table(lambda i, j: need(bench.delay(vals, clears[(i, j)]), "clear"))),
                             fall_transition=monotone_in_load(
                                 table(lambda i, j: need(vals.get(f"c{clears[(i, j)].id}_t"), "clear") * 1e9))))
    for kind, pin, _, cp in extra:
        if kind == "charge":
            qr, qf = vals.get(f"c{cp.id}_qr"), vals.get(f"c{cp.id}_qf")
            if qr is None or qf is None:
                raise ToolError(f"{cell.name} {corner}: no input charge for {pin}")
            # ngspice's i(v) is the current into the source's + terminal: negative while the source
            # charges the pin (its rise), positive while the pin discharges into it (its fall). A
            # pin idling low rises in the first window; one idling high (reset, enable) falls in it.
            rise, fall = (-qr, qf) if cp.start[pin] == 0 else (-qf, qr)
            res.input_cap[pin] = {"rise": rise / c["voltage"] * 1e12, "fall": fall / c["voltage"] * 1e12}
    leak = [-vals.get(f"c{cp.id}_i", 0.0) for cp in fixed.values() if cp.leak]
    constraints: dict = {}
    for (kind, pin, edge, i, j), x in found.items():
        constraints.setdefault((kind, pin), {}).setdefault(edge, [0.0] * n)[i] = x
    res.seq = {"constraints": [dict(kind=k, pin=p, **{e: v for e, v in sorted(t.items())})
                               for (k, p), t in sorted(constraints.items())],
               "index": list(sl)}
    # leakage: the mean of two copies at rest at the end, holding 1 and 0 (no per-state groups)
    res.leakage = [dict(state=[], when="static", nW=float(sum(leak) / len(leak)) * c["voltage"] * 1e9)]
    res.seconds = time.monotonic() - t0
    log(f"[seqchar] {cell.name} {corner}: {bench.runs} runs in {res.seconds:.0f} s")
    return res
