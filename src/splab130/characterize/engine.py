"""Characterize one cell at one corner with ngspice on its R+C extracted netlist.

One ngspice run per (cell, corner): the bench (templates/char.sp.j2) instantiates one copy of the
cell per arc (switching input, output, side-input state) and one per input state for leakage,
then runs one transient per (slew, load) table point measuring every copy at once.

Conventions, as the kit's Liberty states them (characterize.toml): delays 50 % to 50 %,
transitions 20 % to 80 %, the input a linear ramp whose 20-80 % time is the table's slew.
Internal energy follows the kit's split model: energy drawn from the copy's VPWR over the edge's
window, less the leakage of the state after the edge, less half of C_load * V^2 (the share the
STA tool books as switching energy) - so a rising output of a pure inverter shows about
+C V^2 / 2 and a falling one about -C V^2 / 2, as in the kit's tables.
"""
from __future__ import annotations

import json
import os
import re
import tomllib
from dataclasses import asdict, dataclass, field
from importlib import resources
from pathlib import Path

import jinja2
import numpy as np

from ..errors import InputError, ToolError
from ..verify import models, tools
from ..verify.sim import model_units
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
    leakage and levels once, input capacitance the mean of the chunks that switched the pin."""
    res = Result(**{k: v for k, v in asdict(parts[0]).items()
                    if k not in ("arcs", "input_cap", "leakage", "levels")})
    caps: dict[str, list[dict]] = {}
    seen = set()
    for p in parts:
        res.arcs += p.arcs
        for pin, cap in p.input_cap.items():
            caps.setdefault(pin, []).append(cap)
        for lk in p.leakage:
            if tuple(lk["state"]) not in seen:
                seen.add(tuple(lk["state"]))
                res.leakage.append(lk)
        for node, lv in p.levels.items():
            res.levels.setdefault(node, {}).update(lv)
        res.seconds += p.seconds
    res.leakage.sort(key=lambda d: d["state"])
    res.input_cap = {pin: {e: float(np.mean([c[e] for c in cs])) for e in ("rise", "fall")}
                     for pin, cs in caps.items()}
    return res


def _state(cell, values: dict) -> tuple[int, ...]:
    return tuple(int(values[p]) for p in cell.inputs)


def n_chunks(cell) -> int:
    """How many ngspice runs a cell's arcs are split into (run in parallel, merged afterwards)."""
    n = len(logic.arcs(cell, CONFIG["sim"]["max_side_states"]))
    return max(1, -(-n // CONFIG["sim"]["max_arcs_per_run"]))


def copies_for(cell, ports: list[str], vdd: float, only=None, chunk: tuple[int, int] = (0, 1)) -> list[Copy]:
    """One copy per arc; then one per input state that no arc copy passes through (leakage).
    only: (pin, out, sense) to bench that arc group alone (its side states), without leakage copies.
    chunk (k, n): the k-th of n contiguous slices of the arcs; leakage-only copies go with k = 0."""
    s = CONFIG["library"]
    lo, hi = vdd * s["slew_lower_pct"] / 100, vdd * s["slew_upper_pct"] / 100
    out: list[Copy] = []
    every = logic.arcs(cell, CONFIG["sim"]["max_side_states"])
    k, n = chunk
    size = -(-len(every) // n) if every else 0
    mine = every[k * size:(k + 1) * size]
    covered = {_state(cell, {**dict(a.side), a.pin: v}) for a in every for v in (0, 1)}
    for arc in mine:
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
                        t2_from=hi if pos else lo, t2_to=lo if pos else hi, arc=arc,
                        states={"lo": _state(cell, {**dict(arc.side), arc.pin: 0}),
                                "hi": _state(cell, {**dict(arc.side), arc.pin: 1})}))
    states = list(logic.table_of(cell)) if cell.inputs else [()]
    for state in states:
        if state in covered or only is not None or k != 0:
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
    pts = []
    for i, slew in enumerate(index_1):
        for j, load in enumerate(index_2):
            ramp = slew / frac
            pw = stretch * (sim["settle_base_ns"] + sim["settle_k_ramp"] * ramp
                            + sim["settle_r_weak_kohm"] * load)
            t_r = sim["t_start_ns"]
            t_f = t_r + ramp + pw
            tstop = t_f + ramp + pw
            pts.append(dict(name=f"p{i}x{j}", i=i, j=j, slew=slew, load=_g(load), ramp=_g(ramp),
                            pw=_g(pw), t_r=_g(t_r), t_f=_g(t_f), tstop=_g(tstop),
                            period=_g(2 * tstop), tstep=_g(tstop / sim["points_per_run"]),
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
        vmid=_g(c["voltage"] * CONFIG["library"]["delay_threshold_pct"] / 100))


_VALUE = re.compile(r"^\s*(\S+)\s+=\s+([-+0-9.eE]+)", re.M)


def run_bench(deck: str, workdir: Path, name: str) -> dict[str, float]:
    workdir.mkdir(parents=True, exist_ok=True)
    # ngspice is built with OpenMP and would start a thread per core in every run; the runs are
    # already parallel (one per cell and corner), and on a 2-core CI runner the extra threads
    # only spin against each other (measured: 3.5x the CPU time). One thread per run.
    os.environ["OMP_NUM_THREADS"] = "1"
    sp = workdir / f"{name}.sp"
    sp.write_text(deck)
    out = tools.run_tool(["ngspice", "-b", sp.name], workdir, CONFIG["sim"]["timeout_s"],
                         log=workdir / f"{name}.log")
    if "SPLAB done" not in out:
        err = next((l for l in out.splitlines() if "rror" in l), "no 'done' mark")
        raise ToolError(f"ngspice on {sp} stopped: {err.strip()}")
    vals: dict[str, float] = {}
    # Static operating points print between the 'SPLAB op lo' / 'SPLAB op hi' marks; keys get
    # the section as a prefix ("lo:i(vdd3)"), transient measures keep their own names.
    section = ""
    for line in out.splitlines():
        if line.startswith("SPLAB op "):
            section = line.split()[2] + ":"
            continue
        m = _VALUE.match(line)
        if m:
            k = m.group(1).lower()
            vals[(section + k) if k.startswith(("i(", "v(")) else k] = float(m.group(2))
    return vals


# ---------------------------------------------------------------- results

MEASURES = ("d1", "t1", "d2", "t2", "e1", "e2", "q1", "q2")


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
    caps: dict[str, list[tuple[float, float]]] = {}
    ci, cj = CONFIG["sim"]["cap_point"]
    for cp in copies:
        if not cp.sw:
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
            e1 = -_need(vals, m + "e1", where) * vdd - leak_of[st_hi] * vdd * w1
            e2 = -_need(vals, m + "e2", where) * vdd - leak_of[st_lo] * vdd * w2
            t["e1"][p["i"], p["j"]] = (e1 - half_cv2) * 1e12
            t["e2"][p["i"], p["j"]] = (e2 - half_cv2) * 1e12
            if (p["i"], p["j"]) == (ci, cj):
                q1 = -_need(vals, m + "q1", where)
                q2 = _need(vals, m + "q2", where)
                caps.setdefault(arc.pin, []).append((q1 / vdd * 1e12, q2 / vdd * 1e12))
        pos = arc.sense == "positive_unate"
        # Input rising edge (window 1) gives the output's rise for a positive arc, fall otherwise.
        rise, fall = ("1", "2") if pos else ("2", "1")
        res.arcs.append(dict(pin=arc.pin, out=arc.out, sense=arc.sense, side=dict(arc.side),
                             cell_rise=monotone_in_load(t["d" + rise]), cell_fall=monotone_in_load(t["d" + fall]),
                             rise_transition=monotone_in_load(t["t" + rise]),
                             fall_transition=monotone_in_load(t["t" + fall]),
                             rise_energy=t["e" + rise].tolist(), fall_energy=t["e" + fall].tolist()))
    for pin, qs in caps.items():
        res.input_cap[pin] = dict(rise=float(np.mean([q[0] for q in qs])),
                                  fall=float(np.mean([q[1] for q in qs])))
    return res


def pin_charges(cell, netlist: Path, subckt: str, corner: str, workdir: Path) -> Result:
    """A cell with inputs and no logic (the antenna diode): each input's capacitance from the
    charge its source gives as it alone ramps up and down (templates/pincharge.sp.j2, one run a
    pin), at the cap_point slew; leakage from VPWR with the pin low."""
    c = corner_cfg(corner)
    vdd = c["voltage"]
    index_1, index_2 = kit_index(getattr(cell, "nearest_kit", None), corner)
    res = Result(cell.name, corner, vdd, c["temperature"], index_1, index_2)
    sim, s = CONFIG["sim"], CONFIG["library"]
    ramp = index_1[sim["cap_point"][0]] / ((s["slew_upper_pct"] - s["slew_lower_pct"]) / 100)
    ports = subckt_ports(netlist, subckt)
    netlist = model_units(netlist)      # the diode's area and perimeter in the models' units
    leak = []
    for pin in cell.inputs:
        conns = ["in" if p == pin else "vp" if p in ("VPWR", "VPB") else "0" for p in ports]
        t_r = sim["t_start_ns"]
        t_f = t_r + ramp + sim["settle_base_ns"]
        tstop = t_f + ramp + sim["settle_base_ns"]
        deck = _env.get_template("pincharge.sp.j2").render(
            cell=cell.name, pin=pin, corner=corner, vdd=vdd, temp=c["temperature"],
            models=models.lib_for([Path(netlist)]), section=c["model_section"],
            netlist=Path(netlist).resolve(), subckt=subckt, conns=conns, sim_options=sim["options"],
            t_r=_g(t_r), t_r_end=_g(t_r + ramp), t_f=_g(t_f), t_f_end=_g(t_f + ramp), tstop=_g(tstop),
            t_quiet=_g(t_r / 2), tstep=_g(tstop / sim["points_per_run"]))
        vals = run_bench(deck, Path(workdir), f"{cell.name}_{corner}_{pin}_charge")
        where = f"{cell.name} {corner} pin {pin}"
        # i(v) is the current into the source's + terminal: negative while it charges the pin
        res.input_cap[pin] = {"rise": -_need(vals, "qr", where) / vdd * 1e12,
                              "fall": _need(vals, "qf", where) / vdd * 1e12}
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
    if not any(cp.sw for cp in copies):
        points = []
    deck = render(cell, netlist, subckt, corner, points, copies)
    tag = f"{cell.name}_{corner}" + (f"_{chunk[0]}of{chunk[1]}" if chunk[1] > 1 else "")
    static = [cp for cp in copies if not cp.sw]
    if points and static:
        # leakage-only copies would ride along every transient (a 6-input mux has dozens):
        # their operating points come from a run of their own
        deck = render(cell, netlist, subckt, corner, points, [cp for cp in copies if cp.sw])
        vals = run_bench(render(cell, netlist, subckt, corner, [], static), Path(workdir), tag + "_static")
        vals.update(run_bench(deck, Path(workdir), tag))
    else:
        vals = run_bench(deck, Path(workdir), tag)
    windows: dict[tuple[str, int], dict] = {}     # (point, copy) simulated with longer windows
    # A weak node (a GDI output passing a level through a device near its threshold) can take
    # far longer than the normal window to flip the output: such points run again with longer
    # windows before the cell is declared not to switch.
    for stretch in CONFIG["sim"]["retry_stretch"]:
        late = {(p["name"], cp.id) for p in points for cp in copies if cp.sw
                for k in MEASURES if f"{p['name']}c{cp.id}_{k}" not in vals}
        if not late:
            break
        names = {n for n, _ in late}
        ids = {i for _, i in late}
        longer = [p for p in points_for(index_1, index_2, stretch) if p["name"] in names]
        deck = render(cell, netlist, subckt, corner, longer, [cp for cp in copies if cp.id in ids])
        again = run_bench(deck, Path(workdir), f"{tag}_x{stretch:g}")
        # only the late (point, copy) pairs take the stretched run's figures; the others keep
        # the finer time steps of the normal window
        vals.update({f"{n}c{i}_{k}": again[f"{n}c{i}_{k}"] for n, i in late for k in MEASURES
                     if f"{n}c{i}_{k}" in again})
        windows.update({(n, i): next(q for q in longer if q["name"] == n) for n, i in late})
    res = collect(cell, netlist, corner, copies, points, vals, index_1, index_2, windows)
    res.seconds = time.monotonic() - t0
    return res
