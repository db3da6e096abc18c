"""Characterize one cell at one corner with ngspice on its R+C extracted netlist.

One ngspice run per (cell, corner) and chunk of arcs: the bench (templates/char.sp.j2) instantiates
one copy of the cell per arc (switching input, output, side-input state: every side state, since a
timing group without `when` holds the worst over all of them), then runs one transient per (slew,
load) table point measuring every copy at once; every output of a copy carries the point's load.

Conventions, as the kit's Liberty states them (characterize.toml): delays 50 % to 50 %,
transitions 20 % to 80 %, the input a linear ramp whose 20-80 % time is the table's slew.

Internal energy: the kit's single-output convention extended so that energy is conserved. Every
output of the copy carries the table point's load. The energy of an input event is the energy drawn
from the copy's VPWR over the edge's window, less the leakage of the state after the edge times the
window, less 1/2 C_load V^2 for EVERY output that switched in the window (the switching energy a
timer books per net toggle; which outputs switched is read from each output's level at the window's
ends). When several outputs switch in one event, that internal energy is shared equally among them
(each output's table gets its share), so a power tool summing the outputs' tables counts it once.
A single-output inverter so shows about +C V^2 / 2 rising and -C V^2 / 2 falling, as the kit's tables.

Pin capacitance, as a timer uses it: the charge the input's own source delivers over its rising
edge (rise_capacitance) and takes back over its falling edge (fall_capacitance), divided by VDD, at
characterize.toml's cap_point slew with every output at the table's smallest load, taken over EVERY
state of the other inputs and reported as the largest (the load the driving cell sees at worst).
A diffusion input (pass gate, GDI) drives what its open gate connects, so the states in which no
output moves are benched too (capacitance copies, at that one point).
"""
from __future__ import annotations

import json
import os
import re
import tomllib
from dataclasses import asdict, dataclass, field
from importlib import resources
from itertools import product
from pathlib import Path

import jinja2
import numpy as np

from ..errors import InputError, ToolError, ToolTimeout
from ..verify import models, tools
from ..verify.sim import DONE, asked, measured, model_units, ngspice_cmd, ngspice_failed, ngspice_log
from . import libparse, logic

CONFIG = tomllib.loads(resources.files(__package__).joinpath("characterize.toml").read_text())
_env = jinja2.Environment(loader=jinja2.PackageLoader("splab130.characterize", "templates"),
                          undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                          trim_blocks=True, lstrip_blocks=True)


@dataclass
class Result:
    cell: str
    corner: str
    voltage: float
    temperature: float
    index_1: list[float] = field(default_factory=list)      # slew, ns
    index_2: list[float] = field(default_factory=list)      # load, pF
    arcs: list[dict] = field(default_factory=list)
    input_cap: dict[str, dict[str, float]] = field(default_factory=dict)   # pin -> rise/fall, pF
    leakage: list[dict] = field(default_factory=list)       # {state, when, nW}
    levels: dict[str, dict[str, float]] = field(default_factory=dict)     # swing node -> when -> V
    seconds: float = 0.0
    # flops and latches (seqchar.py): {"index": [slews], "constraints": [{kind, pin, rise/fall/high/low}]}
    seq: dict = field(default_factory=dict)

    def save(self, path: Path) -> Path:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(asdict(self), indent=1))
        return path

    @classmethod
    def load(cls, path: Path) -> "Result":
        try:
            return cls(**json.loads(Path(path).read_text()))
        except (OSError, ValueError, TypeError) as e:
            raise InputError(f"{path}: not a characterization result ({e})") from None


# ---------------------------------------------------------------- kit look-ups

def corner_cfg(name: str) -> dict:
    """A corner of characterize.toml, its model section checked against the kit's model library
    (a table naming a section the kit lacks stops here, in one line, not inside ngspice)."""
    if name not in CONFIG["corners"]:
        raise InputError(f"no corner {name!r} in characterize.toml (corners: {', '.join(CONFIG['corners'])})")
    c = CONFIG["corners"][name]
    models.check_section(c["model_section"], f"characterize.toml [corners.{name}] model_section")
    return c


def kit_lib(corner: str) -> Path:
    path = tools.kit(f"libs.ref/{CONFIG['library']['kit']}/lib/{CONFIG['corners'][corner]['kit_lib']}")
    if not path.is_file():
        raise InputError(f"characterize.toml [corners.{corner}] kit_lib: the kit has no {path}")
    return path


def kit_index(kit_cell: str | None, corner: str) -> tuple[list[float], list[float]]:
    """Slew and load indices of the kit cell's delay tables (the fallback cell's if it has none)."""
    path = str(kit_lib(corner))
    for name in (kit_cell, CONFIG["library"]["fallback_index_cell"]):
        cell = libparse.read_cell(path, name) if name else None
        for pin in (cell.find("pin") if cell else []):
            for tg in pin.find("timing"):
                t = tg.one("cell_rise")
                if t is not None:
                    tab = t.table()
                    return [float(x) for x in tab.index_1], [float(x) for x in tab.index_2]
    raise InputError(f"{path}: no delay table for {kit_cell} or the fallback cell")


# ---------------------------------------------------------------- netlist

def subckt_ports(netlist: Path, subckt: str) -> list[str]:
    text = Path(netlist).read_text().replace("\n+", " ")
    m = re.search(r"^\.subckt\s+%s\s+([^\n]*)$" % re.escape(subckt), text, re.M | re.I)
    if m is None:
        raise InputError(f"{netlist}: no .subckt {subckt}")
    return [p for p in m.group(1).split() if "=" not in p]


# ---------------------------------------------------------------- bench

@dataclass
class Copy:
    id: int
    what: str
    conns: list[str]
    loads: list[str]
    sw: bool = False
    out: str = ""
    edge1: str = "rise"
    edge2: str = "fall"
    t1_from: float = 0.0
    t1_to: float = 0.0
    t2_from: float = 0.0
    t2_to: float = 0.0
    arc: logic.Arc | None = None
    states: dict[str, tuple[int, ...]] = field(default_factory=dict)   # op "lo"/"hi" -> input state
    pin: str = ""           # the switching input (arc and capacitance copies)
    cap: bool = False       # a capacitance copy: the pin toggles at the cap point only, nothing timed


def _conns(cell, ports: list[str], cid: int, values: dict[str, int | str]) -> list[str]:
    """Node names of one copy's ports: supplies per copy, inputs from `values`, outputs loaded."""
    nodes = []
    for p in ports:
        if p in ("VPWR", "VPB"):
            nodes.append(f"vp{cid}")
        elif p in ("VGND", "VNB"):
            nodes.append("0")
        elif p in values:
            v = values[p]
            nodes.append(v if isinstance(v, str) else ("vhi" if v else "0"))
        elif p in cell.outputs:
            nodes.append(f"o{cid}_{p}")
        else:
            raise InputError(f"{cell.name}: port {p} of the netlist is neither a supply, input nor output")
    return nodes


def merge(parts: list[Result]) -> Result:
    """One cell's result from its chunks (in chunk order): arcs in order, each input state's
    leakage and levels once, input capacitance the largest of the chunks' (each chunk's is the
    largest over the states it toggled the pin in, see collect)."""
    res = Result(**{k: v for k, v in asdict(parts[0]).items()
                    if k not in ("arcs", "input_cap", "leakage", "levels")})
    seen = set()
    for p in parts:
        res.arcs += p.arcs
        for pin, cap in p.input_cap.items():
            have = res.input_cap.setdefault(pin, dict(cap))
            for e in ("rise", "fall"):
                have[e] = max(have[e], cap[e])
        for lk in p.leakage:
            if tuple(lk["state"]) not in seen:
                seen.add(tuple(lk["state"]))
                res.leakage.append(lk)
        for node, lv in p.levels.items():
            res.levels.setdefault(node, {}).update(lv)
        res.seconds += p.seconds
    res.leakage.sort(key=lambda d: d["state"])
    res.input_cap = dict(sorted(res.input_cap.items()))
    return res


def _state(cell, values: dict) -> tuple[int, ...]:
    return tuple(int(values[p]) for p in cell.inputs)


def cap_pairs(cell) -> list[tuple[str, tuple[tuple[str, int], ...]]]:
    """(pin, side state) pairs that no arc toggles: the pin's move leaves every output where it is.
    A pin's capacitance is the largest over EVERY state of the other inputs, and what a pass-gate
    or GDI input drives depends on what its open gate connects: these states are benched too."""
    timed = {(a.pin, a.side) for a in logic.arcs(cell)}
    pairs = []
    for pin in cell.inputs:
        others = [p for p in cell.inputs if p != pin]
        for side in product((0, 1), repeat=len(others)):
            if (pin, tuple(zip(others, side))) not in timed:
                pairs.append((pin, tuple(zip(others, side))))
    return pairs


def n_chunks(cell) -> int:
    """How many ngspice runs a cell's arcs are split into (run in parallel, merged afterwards)."""
    n = len(logic.arcs(cell))
    return max(1, -(-n // CONFIG["sim"]["max_arcs_per_run"]))


def _slice(items: list, chunk: tuple[int, int]) -> list:
    k, n = chunk
    size = -(-len(items) // n) if items else 0
    return items[k * size:(k + 1) * size]


def copies_for(cell, ports: list[str], vdd: float, only=None, chunk: tuple[int, int] = (0, 1)) -> list[Copy]:
    """One copy per arc (every side state: a timing group without `when` holds the worst over
    all of them); one capacitance copy per (pin, side state) that no arc toggles; then one per
    input state that no copy passes through (leakage: only a cell without inputs has one).
    only: (pin, out, sense) to bench that arc group alone (its side states), without the others.
    chunk (k, n): the k-th of n contiguous slices of the arcs and of the capacitance copies;
    leakage-only copies go with k = 0."""
    s = CONFIG["library"]
    lo, hi = vdd * s["slew_lower_pct"] / 100, vdd * s["slew_upper_pct"] / 100
    out: list[Copy] = []
    every = logic.arcs(cell)
    pairs = cap_pairs(cell)
    covered = {_state(cell, {**dict(side), pin: v}) for pin, side in
               [(a.pin, a.side) for a in every] + pairs for v in (0, 1)}
    for arc in _slice(every, chunk):
        if only is not None and (arc.pin, arc.out, arc.sense) != tuple(only):
            continue
        cid = len(out)
        values: dict[str, int | str] = dict(arc.side)
        values[arc.pin] = f"in{cid}"
        pos = arc.sense == "positive_unate"
        out.append(Copy(cid, f"arc {arc.key}", _conns(cell, ports, cid, values), list(cell.outputs),
                        sw=True, out=arc.out, edge1="rise" if pos else "fall",
                        edge2="fall" if pos else "rise",
                        t1_from=lo if pos else hi, t1_to=hi if pos else lo,
                        t2_from=hi if pos else lo, t2_to=lo if pos else hi, arc=arc, pin=arc.pin,
                        states={"lo": _state(cell, {**dict(arc.side), arc.pin: 0}),
                                "hi": _state(cell, {**dict(arc.side), arc.pin: 1})}))
    if only is not None:
        return out
    for pin, side in _slice(pairs, chunk):
        cid = len(out)
        values = {**dict(side), pin: f"in{cid}"}
        key = "".join(f"{n}{v}" for n, v in side)
        out.append(Copy(cid, f"capacitance {pin} {key}", _conns(cell, ports, cid, values),
                        list(cell.outputs), sw=True, pin=pin, cap=True,
                        states={"lo": _state(cell, {**dict(side), pin: 0}),
                                "hi": _state(cell, {**dict(side), pin: 1})}))
    states = list(logic.table_of(cell)) if cell.inputs else [()]
    for state in states:
        if state in covered or chunk[0] != 0:
            continue
        cid = len(out)
        out.append(Copy(cid, f"leakage {logic.when(cell, state) or 'static'}",
                        _conns(cell, ports, cid, dict(zip(cell.inputs, state))), list(cell.outputs),
                        states={"lo": state, "hi": state}))
    return out


def _probe(cell) -> list[str]:
    return [s["node"].lower() for s in (getattr(cell, "swing", None) or [])]


def probe_nodes(cell, netlist: Path) -> dict[str, str]:
    """Swing node -> the netlist node to read. The R+C extraction splits a net into pieces
    (n1.t0, n1.n2, ...); the bare label name is kept when the net has one, else the first piece."""
    names = set(re.findall(r"[^\s=]+", Path(netlist).read_text().lower()))
    found = {}
    for n in _probe(cell):
        if n in names:
            found[n] = n
            continue
        pieces = sorted(x for x in names if x.startswith(n + "."))
        if not pieces:
            raise InputError(f"{netlist}: swing node {n} of {cell.name} is not in the netlist (label it on li1)")
        found[n] = pieces[0]
    return found


def _g(x: float) -> str:
    return f"{x:.6g}"


def points_for(index_1: list[float], index_2: list[float], stretch: float = 1.0) -> list[dict]:
    """The table points with their stimulus timing; stretch lengthens the settling windows (for
    an output that has not switched within the normal window, see characterize)."""
    sim, s = CONFIG["sim"], CONFIG["library"]
    frac = (s["slew_upper_pct"] - s["slew_lower_pct"]) / 100
    if sim["cap_point"][1] != 0:
        raise InputError("characterize.toml [sim] cap_point: its load index must be 0 (a pin's capacitance "
                         "is measured with every output at the table's smallest load)")
    pts = []
    for i, slew in enumerate(index_1):
        for j, load in enumerate(index_2):
            ramp = slew / frac
            pw = stretch * (sim["settle_base_ns"] + sim["settle_k_ramp"] * ramp
                            + sim["settle_r_weak_kohm"] * load)
            t_r = sim["t_start_ns"]
            t_f = t_r + ramp + pw
            tstop = t_f + ramp + pw
            tmax = tstop / sim["points_per_run"]
            pts.append(dict(name=f"p{i}x{j}", i=i, j=j, slew=slew, load=_g(load), ramp=_g(ramp),
                            pw=_g(pw), t_r=_g(t_r), t_f=_g(t_f), tstop=_g(tstop),
                            period=_g(2 * tstop), tstep=_g(tmax), tmax=_g(tmax),
                            cap=[i, j] == list(sim["cap_point"]),
                            # the outputs' levels are read just inside each window's end (ngspice's
                            # find refuses a time at the run's very end)
                            t_l1=_g(t_f - pw / 100), t_l2=_g(tstop - pw / 100),
                            load_f=load, t_f_f=t_f, tstop_f=tstop, t_r_f=t_r))
    return pts


def render(cell, netlist: Path, subckt: str, corner: str, points: list[dict],
           copies: list[Copy]) -> str:
    c = corner_cfg(corner)
    return _env.get_template("char.sp.j2").render(
        cell=cell.name, corner=corner, vdd=c["voltage"], temp=c["temperature"],
        models=models.lib_for([Path(netlist)]), section=c["model_section"],
        netlist=Path(netlist).resolve(), subckt=subckt, copies=copies, points=points,
        probe=list(probe_nodes(cell, netlist).values()), sim_options=CONFIG["sim"]["options"],
        op_options=CONFIG["sim"]["op_options"],
        vmid=_g(c["voltage"] * CONFIG["library"]["delay_threshold_pct"] / 100))


class OpNotConverged(ToolError):
    """A DC operating point of a run did not converge; `vals` holds the run's other figures."""

    def __init__(self, message: str, vals: dict[str, float]):
        super().__init__(message)
        self.vals = vals


_OP_MARK = re.compile(r'^\s*echo\s+"SPLAB op (\w+)"\s*$', re.M)     # a deck's operating-point section
_PRINT = re.compile(r"^\s*print\s+(\S+)\s*$", re.M | re.I)


def op_failed(text: str) -> bool:
    """An operating point of the log whose gmin and source stepping both failed: ngspice then
    falls back to a pseudo-transient that can stop anywhere (o21ai_1 at ff, -40 C, A1 = A2 = 1,
    B1 = 0: 44 nW for a state at rest that leaks fA), or aborts the op. Each op's text precedes
    its 'SPLAB op' mark."""
    return any("source stepping failed" in part for part in text.split("SPLAB op ")[:-1])


@tools.reads_output("ngspice's log of a characterization bench: the values printed in its 'SPLAB op' "
                    "sections, every measure the deck asks for, and 'SPLAB done'")
def read_bench(text: str, deck: str, what: str = "ngspice") -> dict[str, float]:
    """The figures of a bench run: each operating-point section's printed values keyed with the
    section ("lo:i(vdd3)"), every measure under its own name. Refused (ToolError): a log cut short
    (no 'SPLAB done'), a value or measure whose line is garbled or missing, a measure ngspice
    reports failed but for a crossing (trig/targ, when: an output that did not switch in its
    window, left out of the figures for characterize to take again in longer windows).
    OpNotConverged: an operating point that did not converge (op_failed); its `vals` hold the
    run's measures, its operating points are to be taken again."""
    tools.need_marker(text, DONE, "ngspice")
    ask = asked(deck)
    if op_failed(text):
        # the run's measures, read as strictly; a failed one is left for characterize's checks
        vals, _ = measured(text, ask, may_fail=set(ask), what=what)
        raise OpNotConverged(f"{what}: a DC operating point did not converge (gmin and source stepping failed)", vals)
    vals, _ = measured(text, ask, may_fail={n for n, crossing in ask.items() if crossing}, what=what)
    # each section's prints, from the deck's text after its mark; in the log, after the same mark
    marks = list(_OP_MARK.finditer(deck))
    logged = dict(re.findall(r"^SPLAB op (\w+)\s*\n(.*?)(?=^SPLAB op |\Z)", text, re.M | re.S))
    for k, m in enumerate(marks):
        body = deck[m.end():marks[k + 1].start() if k + 1 < len(marks) else len(deck)]
        prints = [p.lower() for p in _PRINT.findall(body)]
        if not prints:
            continue
        label = m.group(1)
        if label not in logged:
            raise ToolError(f"{what}: no 'SPLAB op {label}' section in the log")
        got, _ = measured(logged[label], prints, what=f"{what} (operating point {label})")
        vals.update({f"{label}:{n}": v for n, v in got.items()})
    return vals


def run_bench(deck: str, workdir: Path, name: str) -> dict[str, float]:
    """Run a deck (char.sp.j2, pincharge.sp.j2); its figures (read_bench)."""
    workdir.mkdir(parents=True, exist_ok=True)
    # ngspice is built with OpenMP and would start a thread per core in every run; the runs are
    # already parallel (one per cell and corner), and on a 2-core CI runner the extra threads
    # only spin against each other (measured: 3.5x the CPU time). One thread per run.
    os.environ["OMP_NUM_THREADS"] = "1"
    sp, log = workdir / f"{name}.sp", workdir / f"{name}.log"
    sp.write_text(deck)
    log.unlink(missing_ok=True)          # a log of an earlier run is never read as this one's
    what = f"ngspice on {sp}"
    try:
        tools.run(ngspice_cmd(sp, log), workdir, CONFIG["sim"]["timeout_s"], tool="ngspice")
    except ToolError as e:
        # ngspice exits 1 when an analysis aborts. An operating point whose gmin stepping, source
        # stepping and pseudo-transient all failed aborts its `op` so (a pseudo-transient that
        # finishes exits 0): such a run is refused as OpNotConverged, and characterize takes each
        # copy's operating point again in a run of its own. Any other failure (a transient
        # aborted, a crash, a time-out) is refused as it is.
        text = "" if isinstance(e, ToolTimeout) or not log.is_file() else log.read_text(errors="replace")
        if op_failed(text) and "tran simulation(s) aborted" not in text:
            read_bench(text, deck, what)          # raises OpNotConverged with the run's measures
        raise ngspice_failed(e, log) from None
    return read_bench(ngspice_log(log), deck, what)


# ---------------------------------------------------------------- results

TIMED = ("d1", "t1", "d2", "t2", "e1", "e2")


def measures(cp: Copy, p: dict) -> list[str]:
    """The measure names (without the point and copy prefix) a copy gives at a point."""
    keys = list(TIMED) + [f"l{k}_{o.lower()}" for o in cp.loads for k in range(3)] if cp.out else []
    return keys + (["q1", "q2"] if p["cap"] else [])


def settled(vals: dict[str, float], prefix: str, cp: Copy, vdd: float, load_pf: float) -> bool:
    """Every output of a timed copy within [sim] settled of a rail at both windows' ends, and
    the energy an output ending high has still to draw from VPWR into its load,
    C V (V - v), at most [sim] settled_fJ (the window's energy is then whole)."""
    sim = CONFIG["sim"]
    tol, e_max = sim["settled"] * vdd, sim["settled_fJ"] * 1e-15
    for o in cp.loads:
        for k in (1, 2):
            v = vals.get(f"{prefix}l{k}_{o.lower()}")
            if v is None:
                continue
            if min(abs(v), abs(vdd - v)) > tol:
                return False
            if v > vdd / 2 and load_pf * 1e-12 * vdd * (vdd - v) > e_max:
                return False
    return True


def _need(vals: dict[str, float], key: str, where: str) -> float:
    if key not in vals:
        raise ToolError(f"{where}: ngspice gave no {key} (a node missing, or an output that did not switch through the thresholds)")
    return vals[key]


def monotone_in_load(table) -> list[list[float]]:
    """A delay or transition table (slew x load) as the Liberty states it: at each load the largest
    figure measured at that load or a lighter one, so more load is never faster for a timer. The
    measured figure can fall with load where the output's shape changes with it: a pass-transistor
    output that sags while a slow input ramps (fa_cpl_1's SUM at ss, 5 ns: 1.6 V -> 1.27 V before it
    switches) crosses 80 % in the sag at light load and after it at heavier load, so its 20-80 %
    transition measured 0.46 ns at 0.5 fF and 0.24 ns at 2.3 fF. Points not simulated stay NaN."""
    t = np.asarray(table, dtype=float)
    return np.where(np.isnan(t), np.nan, np.fmax.accumulate(t, axis=1)).tolist()


def collect(cell, netlist: Path | None, corner: str, copies: list[Copy], points: list[dict], vals: dict[str, float],
            index_1: list[float], index_2: list[float], windows: dict | None = None) -> Result:
    c = CONFIG["corners"][corner]
    vdd = c["voltage"]
    res = Result(cell.name, corner, vdd, c["temperature"], index_1, index_2)
    leak_of: dict[tuple[int, ...], float] = {}
    probe = probe_nodes(cell, netlist) if netlist else {}
    for cp in copies:
        for lvl, st in cp.states.items():
            if st in leak_of:
                continue
            # A cell with no conducting path (tie) reads a few 1e-18 A either sign: noise, not leakage.
            leak_of[st] = max(0.0, -_need(vals, f"{lvl}:i(vdd{cp.id})", cell.name))
            when = logic.when(cell, st) or "static"
            res.leakage.append(dict(state=list(st), when=when, nW=leak_of[st] * vdd * 1e9))
            for n, node in probe.items():
                res.levels.setdefault(n, {})[when] = _need(vals, f"{lvl}:v(x{cp.id}.{node})", cell.name)
    res.leakage.sort(key=lambda d: d["state"])
    n1, n2 = len(index_1), len(index_2)
    vmid = vdd * CONFIG["library"]["delay_threshold_pct"] / 100
    for cp in copies:
        if not cp.sw:
            continue
        for p in points:
            if p["cap"]:
                # the charge the pin's own source gives over its rising edge and takes back over
                # its falling one; the pin's figure is the largest over the states benched
                m = f"{p['name']}c{cp.id}_"
                where = f"{cell.name} {corner} pin {cp.pin} {cp.what}"
                q = (-_need(vals, m + "q1", where) / vdd * 1e12, _need(vals, m + "q2", where) / vdd * 1e12)
                have = res.input_cap.setdefault(cp.pin, dict(rise=q[0], fall=q[1]))
                have["rise"], have["fall"] = max(have["rise"], q[0]), max(have["fall"], q[1])
        if cp.cap:
            continue
        arc = cp.arc
        st_hi, st_lo = cp.states["hi"], cp.states["lo"]
        t = {k: np.full((n1, n2), np.nan) for k in ("d1", "t1", "d2", "t2", "e1", "e2")}
        for p in points:
            p = (windows or {}).get((p["name"], cp.id), p)   # the energy windows it ran with
            m = f"{p['name']}c{cp.id}_"
            where = f"{cell.name} {corner} {arc.key} slew {p['slew']} load {p['load']}"
            for k in ("d1", "t1", "d2", "t2"):
                t[k][p["i"], p["j"]] = _need(vals, m + k, where) * 1e9
            half_cv2 = 0.5 * p["load_f"] * 1e-12 * vdd ** 2
            w1 = (p["t_f_f"] - p["t_r_f"]) * 1e-9
            w2 = (p["tstop_f"] - p["t_f_f"]) * 1e-9
            high = [{o: _need(vals, f"{m}l{k}_{o.lower()}", where) > vmid for o in cp.loads} for k in range(3)]
            for k, w, after in ((1, w1, st_hi), (2, w2, st_lo)):
                # outputs that switched in the window (the arc's own output did: it was timed)
                moved = {o for o in cp.loads if high[k - 1][o] != high[k][o]} | {cp.out}
                internal = (-_need(vals, m + f"e{k}", where) * vdd - leak_of[after] * vdd * w
                            - len(moved) * half_cv2)
                t[f"e{k}"][p["i"], p["j"]] = internal / len(moved) * 1e12
        pos = arc.sense == "positive_unate"
        # Input rising edge (window 1) gives the output's rise for a positive arc, fall otherwise.
        rise, fall = ("1", "2") if pos else ("2", "1")
        res.arcs.append(dict(pin=arc.pin, out=arc.out, sense=arc.sense, side=dict(arc.side),
                             cell_rise=monotone_in_load(t["d" + rise]), cell_fall=monotone_in_load(t["d" + fall]),
                             rise_transition=monotone_in_load(t["t" + rise]),
                             fall_transition=monotone_in_load(t["t" + fall]),
                             rise_energy=t["e" + rise].tolist(), fall_energy=t["e" + fall].tolist()))
    res.input_cap = dict(sorted(res.input_cap.items()))
    return res


def pin_charges(cell, netlist: Path, subckt: str, corner: str, workdir: Path) -> Result:
    """A cell with inputs and no logic (the antenna diode): each input's capacitance as every
    other cell's (see collect): the charge its own source gives as it ramps up (rise) and takes
    back as it ramps down (fall), over VDD, at the cap_point slew, every output at the table's
    smallest load, the largest over every state of the other inputs (templates/pincharge.sp.j2,
    one run a pin and state); leakage from VPWR with the pin low."""
    c = corner_cfg(corner)
    vdd = c["voltage"]
    index_1, index_2 = kit_index(getattr(cell, "nearest_kit", None), corner)
    res = Result(cell.name, corner, vdd, c["temperature"], index_1, index_2)
    sim, s = CONFIG["sim"], CONFIG["library"]
    point = next(p for p in points_for(index_1, index_2) if p["cap"])
    ports = subckt_ports(netlist, subckt)
    netlist = model_units(netlist)      # the diode's area and perimeter in the models' units
    leak = []
    for pin in cell.inputs:
        others = [p for p in cell.inputs if p != pin]
        for side in product((0, 1), repeat=len(others)):
            values = dict(zip(others, side))
            conns = ["in" if p == pin else "vp" if p in ("VPWR", "VPB") else "0" if p in ("VGND", "VNB")
                     else ("vhi" if values[p] else "0") if p in values else f"o_{p}" for p in ports]
            outs = [p for p in ports if p in cell.outputs]
            ramp, t_r, t_f, tstop = (point[k] for k in ("ramp", "t_r", "t_f", "tstop"))
            deck = _env.get_template("pincharge.sp.j2").render(
                cell=cell.name, pin=pin, corner=corner, vdd=vdd, temp=c["temperature"],
                models=models.lib_for([Path(netlist)]), section=c["model_section"],
                netlist=Path(netlist).resolve(), subckt=subckt, conns=conns, sim_options=sim["options"],
                outs=outs, load=point["load"],
                t_r=t_r, t_r_end=_g(float(t_r) + float(ramp)), t_f=t_f, t_f_end=_g(float(t_f) + float(ramp)),
                tstop=tstop, t_quiet=_g(float(t_r) / 2), tstep=point["tstep"], tmax=point["tmax"])
            key = "".join(f"{n}{v}" for n, v in values.items())
            vals = run_bench(deck, Path(workdir), f"{cell.name}_{corner}_{pin}{key}_charge")
            where = f"{cell.name} {corner} pin {pin} {key}"
            # i(v) is the current into the source's + terminal: negative while it charges the pin
            q = {"rise": -_need(vals, "qr", where) / vdd * 1e12, "fall": _need(vals, "qf", where) / vdd * 1e12}
            have = res.input_cap.setdefault(pin, q)
            for e in ("rise", "fall"):
                have[e] = max(have[e], q[e])
            leak.append(max(0.0, -_need(vals, "ileak", where)))
    res.leakage = [dict(state=[], when="static", nW=float(np.mean(leak)) * vdd * 1e9 if leak else 0.0)]
    return res


def characterize(cell, netlist: Path | None, subckt: str, corner: str, workdir: Path,
                 points_subset: list[tuple[int, int]] | None = None, only=None,
                 chunk: tuple[int, int] = (0, 1)) -> Result:
    """Run the bench; points_subset limits the table points (the tests re-simulate one; the
    tables then hold NaN at the points not simulated); only: one arc group, see copies_for."""
    import time
    t0 = time.monotonic()
    c = CONFIG["corners"][corner]
    index_1, index_2 = kit_index(getattr(cell, "nearest_kit", None), corner)
    if netlist is None:     # no devices (tap, fill): nothing to simulate, no leakage path
        return Result(cell.name, corner, c["voltage"], c["temperature"], index_1, index_2,
                      leakage=[dict(state=[], when="", nW=0.0)])
    if not getattr(cell, "truth", None):
        res = pin_charges(cell, netlist, subckt, corner, workdir)
        res.seconds = time.monotonic() - t0
        return res
    ports = subckt_ports(netlist, subckt)
    copies = copies_for(cell, ports, c["voltage"], only, chunk)
    points = points_for(index_1, index_2)
    if points_subset is not None:
        points = [p for p in points if (p["i"], p["j"]) in set(points_subset)]
    timed = [cp for cp in copies if cp.sw and not cp.cap]
    rest = [cp for cp in copies if not cp.sw or cp.cap]
    tag = f"{cell.name}_{corner}" + (f"_{chunk[0]}of{chunk[1]}" if chunk[1] > 1 else "")

    def bench(points: list[dict], copies: list[Copy], name: str) -> dict[str, float]:
        """One ngspice run; where its operating points did not converge, each copy's again in a
        run of its own (a smaller matrix converged where the batch's did not: o21ai_1 at ff). A
        copy whose own operating point fails stops the cell (OpNotConverged)."""
        try:
            return run_bench(render(cell, netlist, subckt, corner, points, copies), Path(workdir), name)
        except OpNotConverged as e:
            vals = dict(e.vals)
            for cp in copies:
                vals.update(run_bench(render(cell, netlist, subckt, corner, [], [cp]), Path(workdir),
                                      f"{name}_op{cp.id}"))
            return vals

    vals: dict[str, float] = {}
    if timed:
        vals.update(bench(points, timed, tag))
    if rest:
        # capacitance copies run at the cap point alone (leakage-only copies, a cell without
        # inputs, at none): riding along every table point's transient they would only cost time
        cap = [p for p in points if p["cap"]] if any(cp.cap for cp in rest) else []
        vals.update(bench(cap, rest, tag + ("_cap" if timed else "")))
    windows: dict[tuple[str, int], dict] = {}     # (point, copy) simulated with longer windows
    # A weak node (a GDI output passing a level through a device near its threshold) can take
    # far longer than the normal window to flip the output, and a heavily loaded output's tail
    # (fa_1's COUT rising in 4 ns at 0.157 pF) can outlast it: such points run again with longer
    # windows before the cell is declared not to switch. A window whose outputs have not settled
    # at its end has not drawn the edge's whole energy.
    for stretch in CONFIG["sim"]["retry_stretch"]:
        late = {(p["name"], cp.id) for p in points for cp in timed
                if any(f"{p['name']}c{cp.id}_{k}" not in vals for k in measures(cp, p))
                or not settled(vals, f"{p['name']}c{cp.id}_", cp, c["voltage"], p["load_f"])}
        if not late:
            break
        names = {n for n, _ in late}
        ids = {i for _, i in late}
        longer = [p for p in points_for(index_1, index_2, stretch) if p["name"] in names]
        again = bench(longer, [cp for cp in timed if cp.id in ids], f"{tag}_x{stretch:g}")
        # only the late (point, copy) pairs take the stretched run's figures; the others keep
        # the finer time steps of the normal window
        for n, i in late:
            q = next(q for q in longer if q["name"] == n)
            cp = next(cp for cp in timed if cp.id == i)
            vals.update({f"{n}c{i}_{k}": again[f"{n}c{i}_{k}"] for k in measures(cp, q)
                         if f"{n}c{i}_{k}" in again})
            windows[(n, i)] = q
    res = collect(cell, netlist, corner, copies, points, vals, index_1, index_2, windows)
    res.seconds = time.monotonic() - t0
    return res
