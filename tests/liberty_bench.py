"""An independent re-simulation bench for the Liberty views: it re-measures, with its own SPICE decks
and its own waveform arithmetic, what each Liberty entry states, and compares.

Independent of the characterizer (characterize/engine.py, seqchar.py, liberty.py, libparse.py,
logic.py, resim.py, invariants.py): nothing of theirs is imported. Shared with it are only the R+C
extraction of a cell (views.netlist_for, kitflow.netlist) and the kit's model library
(verify.models.lib_for) with a corner's model section name. Everything else comes from the Liberty
file under test, read with the liberty-parser package: the supply and temperature
(operating_conditions, nom_voltage), the thresholds (input/output_threshold_pct_*,
slew_lower/upper_threshold_pct_*), the functions (pin function, ff and latch groups) that say which
input states sensitize an arc, and the table indices that say where to simulate.

Conventions (implemented here from their statement, not from the characterizer's code):
- delays from the input's to the output's threshold crossing (Liberty header, 50 % / 50 %), the
  output's last crossing in its window; transitions between the slew thresholds (20 % / 80 %);
- an input is a linear ramp whose lower-to-upper threshold time is the table's slew;
- a timing group without `when` holds the WORST (largest) value over every side-input state that
  sensitizes it; all of them are simulated;
- internal energy of an input event = energy drawn from VPWR (VPB tied to it) over the event's
  window, less the leakage of the state after the event times the window, less 1/2 C_load VDD^2
  for every output that switched, shared equally among the outputs that switched (every output
  carries the table point's load); an event that switches no output is the input pin's own power;
- pin capacitance = charge the pin's own source delivers over its rising edge (rise) / takes back
  over its falling edge (fall), divided by VDD, at CAP_SLEW, outputs at the smallest table load,
  the largest over every state of the other inputs (and, for a flop or latch, the stored value);
- leakage at rest: a DC operating point per state (a flop's stored value set by .nodeset on Q);
- constraints are not bisected: the stated value is bracketed under the header's criterion
  (PUSH_OUT): at stated + tol (the easier side) the criterion must pass, at stated - tol fail.

Runs: one ngspice process per (cell, corner) with two circuits, a DC one (one copy of the cell per
leakage state) and a transient one (one copy per table load; every copy runs the same time line of
input events, so their steps coincide). A flop's bracket runs are more copies of the same deck.
"""
from __future__ import annotations

import itertools
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

# ------------------------------------------------------------------------------------------------
# Limits and tolerances (each with its reason; the kit calibration figures are in the report of
# test_views_resim.py::test_kit_calibration, which measures them again on every run)

# Pin capacitance is measured at this input slew (ns): the 4th entry of the kit's 7-point slew index.
CAP_SLEW = 0.1224745
# The constraints' push-out criterion, when the Liberty does not state violation_delay_degrade_pct.
PUSH_OUT = 0.10
# A latch's hold: Q may stray this fraction of the supply from its value.
LATCH_STRAY = 0.10
# A window is "settled" when every output lies within this fraction of the supply of a rail at its
# end: the 20-80 % and 50 % crossings are then inside the window and the energy's tail is below the
# comparison's floor.
SETTLED = 0.03
# ngspice: transient step ceiling (ns). Input ramps are linear and their corners are breakpoints;
# the output's curvature drives the step through the truncation-error control (trtol=1). Against a
# 1-2 ps ceiling: buf_2's and mux4_1's transitions at 1.5 ns, 0.5 fF moved by under 1 %.
TMAX_NS = 0.05
# ... for the flop copies (their idle stretches before the measured edge; edges set their own steps)
TMAX_SEQ_NS = 0.1
# ... and for the largest table load alone, whose output edges last 0.5-2 ns
TMAX_LARGE_NS = 0.2
# trtol=1 and reltol=1e-4: against a run at reltol=1e-5 and a 20 ps ceiling, fa_1's delays, transitions,
# energies and charges moved by under 0.3 %; ngspice's defaults (trtol=7, reltol=1e-3) moved a
# transition of a glitching output (fa_1 SUM) by 30 %, trtol=1 with reltol=1e-3 by 29 %.
SPICE_OPTIONS = "num_threads=1 klu trtol=1 reltol=1e-4 abstol=1e-13 chgtol=1e-17"
# a guard against a hung ngspice, not a limit on the work: the longest run measured here (a flop's
# copies at one corner) took about 100 CPU s
TIMEOUT_S = 1200
# Leakage: ngspice's default gmin (1e-12 S across every junction) adds pA at 1.8 V, more than a
# nand2's whole leakage (10 fA in a state). At 1e-15 nand2_1's smallest state moves 13 % from its
# 1e-18 figure (inside the leakage tolerance), and 1e-18 fails to converge at ff -40 C (gdi_f1 gave
# -16 nW after failed gmin stepping; 1e-15 to 1e-17 agree there within 1 % on its larger states).
DC_OPTIONS = ".options gmin=1e-15"

# Relative tolerance and absolute floor per entry kind. Relative: the bench's bias against the
# kit's Liberty on the kit's own cells (test_kit_calibration) reached 1.18-1.76x on rising edges
# (the kit's Liberty comes from another extraction and bench); on OUR Liberty, made from the same
# extraction and models, an honest characterizer lands within a few %. The tolerance must still
# catch a factor of 2 (and 1/2): a relative tolerance r catches x2 when 2 > 1 + r and x0.5 when
# 0.5 < 1 - r... i.e. r < 0.5. The floors cover values near zero (a delay of a few ps, a power
# that crosses zero, a constraint near 0).
TOL = {
    "delay": (0.20, 0.004),          # ns
    "transition": (0.20, 0.004),     # ns
    "power": (0.25, 0.0015),         # pJ
    "capacitance": (0.20, 0.0002),   # pF
    "leakage": (0.35, 1e-5),         # nW: leakage spans 1e-5..1 nW over states; the floor is 5 fA at 1.8 V
    "constraint": (0.0, 0.025),      # ns: a constraint is bracketed at stated +- this (see bracket)
}


def within(kind: str, stated: float, measured: float) -> bool:
    rel, floor = TOL[kind]
    return abs(stated - measured) <= rel * abs(measured) + floor


def tol_of(kind: str, measured: float) -> float:
    rel, floor = TOL[kind]
    return rel * abs(measured) + floor


# ------------------------------------------------------------------------------------------------
# Liberty boolean functions: ! and ' (not), & * and juxtaposition (and), ^ (xor), | + (or)

_TOK = re.compile(r"\s*([A-Za-z_][\w\[\]\.]*|[01]|[!'&*^|+()])")


def _tokens(text: str) -> list[str]:
    out, pos, text = [], 0, text.strip()
    while pos < len(text):
        m = _TOK.match(text, pos)
        if m is None:
            raise ValueError(f"function {text!r}: cannot read at {text[pos:]!r}")
        out.append(m.group(1))
        pos = m.end()
        while pos < len(text) and text[pos].isspace():
            pos += 1
    return out


class Expr:
    """A parsed Liberty function; evaluate with a {name: 0/1} mapping."""

    def __init__(self, text: str):
        self.text = text
        self.toks = _tokens(text)
        self.i = 0
        self.tree = self._or()
        if self.i != len(self.toks):
            raise ValueError(f"function {text!r}: trailing {self.toks[self.i:]}")

    def _peek(self):
        return self.toks[self.i] if self.i < len(self.toks) else None

    def _or(self):
        node = self._xor()
        while self._peek() in ("|", "+"):
            self.i += 1
            node = ("|", node, self._xor())
        return node

    def _xor(self):
        node = self._and()
        while self._peek() == "^":
            self.i += 1
            node = ("^", node, self._and())
        return node

    def _and(self):
        node = self._unary()
        while True:
            p = self._peek()
            if p in ("&", "*"):
                self.i += 1
                node = ("&", node, self._unary())
            elif p is not None and (p in ("!", "(", "0", "1") or re.match(r"[A-Za-z_]", p)):
                node = ("&", node, self._unary())        # juxtaposition
            else:
                return node

    def _unary(self):
        p = self._peek()
        if p == "!":
            self.i += 1
            node = ("!", self._unary())
        elif p == "(":
            self.i += 1
            node = self._or()
            if self._peek() != ")":
                raise ValueError(f"function {self.text!r}: missing )")
            self.i += 1
        elif p in ("0", "1"):
            self.i += 1
            node = ("c", int(p))
        elif p is not None and re.match(r"[A-Za-z_]", p):
            self.i += 1
            node = ("v", p)
        else:
            raise ValueError(f"function {self.text!r}: unexpected {p!r}")
        while self._peek() == "'":
            self.i += 1
            node = ("!", node)
        return node

    def names(self) -> set[str]:
        return set(t for t in self.toks if re.match(r"[A-Za-z_]", t))

    def __call__(self, v: dict[str, int]) -> int:
        def ev(n):
            k = n[0]
            if k == "c":
                return n[1]
            if k == "v":
                return int(v[n[1]])
            if k == "!":
                return 1 - ev(n[1])
            a, b = ev(n[1]), ev(n[2])
            return a & b if k == "&" else a | b if k == "|" else a ^ b
        return ev(self.tree)


# ------------------------------------------------------------------------------------------------
# Liberty reading (liberty-parser)

def _s(x) -> str:
    return str(x).strip().strip('"')


@dataclass
class Table:
    index_1: list[float]
    index_2: list[float] | None
    values: np.ndarray            # 2-D (len(index_1), len(index_2)) or 1-D

    def points(self) -> list[tuple[int, ...]]:
        """The checked points: a 2-D table's four corners and middle, a 1-D table's ends and middle."""
        n = len(self.index_1)
        if self.values.ndim == 2:
            m = self.values.shape[1]
            pts = [(0, 0), (0, m - 1), (n - 1, 0), (n - 1, m - 1), (n // 2, m // 2)]
        else:
            pts = [(0,), (n // 2,), (n - 1,)]
        return list(dict.fromkeys(pts))

    def at(self, p: tuple[int, ...]) -> float:
        return float(self.values[p])

    def x(self, p):
        return self.index_1[p[0]]

    def y(self, p):
        return self.index_2[p[1]] if self.index_2 is not None and len(p) > 1 else None


@dataclass
class Timing:
    pin: str                      # the pin the group is in
    related_pin: str
    timing_type: str
    timing_sense: str | None
    when: str | None
    tables: dict[str, Table]
    degrade_pct: float | None = None


@dataclass
class Power:
    pin: str
    related_pin: str | None
    when: str | None
    tables: dict[str, Table]


@dataclass
class CellView:
    name: str
    inputs: list[str]
    outputs: dict[str, str | None]        # output pin -> function text
    caps: dict[str, dict[str, float]]     # input pin -> {rise_capacitance, fall_capacitance, capacitance}
    timings: list[Timing]
    powers: list[Power]
    leakage: list[tuple[str | None, float]]
    cell_leakage: float | None
    seq: dict | None = None               # {"kind": "ff"|"latch", "names": (IQ, IQN), attrs...}
    clock_pins: list[str] = field(default_factory=list)


@dataclass
class LibView:
    path: Path
    voltage: float
    temperature: float
    thr: dict[str, float]                 # in_rise, in_fall, out_rise, out_fall, lo, hi (fractions)
    energy_scale: float                   # Liberty energy unit in J (V * capacitance unit)
    leak_scale: float                     # leakage unit in W
    cells: dict[str, CellView]
    header_comment: str = ""


def _table(g) -> Table:
    i1 = [float(v) for v in np.ravel(g.get_array("index_1"))] if g.get("index_1") is not None else []
    i2 = [float(v) for v in np.ravel(g.get_array("index_2"))] if g.get("index_2") is not None else None
    vals = np.array(g.get_array("values"), dtype=float)
    if i2 is None:
        vals = np.ravel(vals)
    else:
        vals = vals.reshape(len(i1), len(i2))
    return Table(i1, i2, vals)


_UNIT = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def _slice(text: str, cells: list[str]) -> str:
    """The library's header and only the named cells' groups (a kit Liberty is tens of MB)."""
    first = re.search(r"^\s*cell\s*\(", text, re.M)
    out = [text[:first.start()] if first else text]
    for name in cells:
        m = re.search(r"^\s*cell\s*\(\s*\"?%s\"?\s*\)\s*\{" % re.escape(name), text, re.M)
        if m is None:
            raise ValueError(f"no cell {name}")
        depth, i = 0, m.end() - 1
        while True:
            ch = text[i]
            depth += ch == "{"
            depth -= ch == "}"
            i += 1
            if depth == 0:
                break
        out.append(text[m.start():i])
    return "\n".join(out) + "\n}\n"


def read_library(path: Path, cells: list[str] | None = None) -> LibView:
    """The library (or, given `cells`, its header and those cells only)."""
    from liberty.parser import parse_liberty
    text = Path(path).read_text()
    if cells:
        text = _slice(text, cells)
    lib = parse_liberty(text)
    ocs = lib.get_groups("operating_conditions")
    oc = ocs[0] if ocs else None
    default = _s(lib.get("default_operating_conditions") or "")
    for g in ocs:
        if _s(g.args[0]) == default:
            oc = g
    voltage = float(oc["voltage"]) if oc is not None and oc.get("voltage") is not None else float(lib["nom_voltage"])
    temperature = float(oc["temperature"]) if oc is not None and oc.get("temperature") is not None \
        else float(lib["nom_temperature"])

    def pct(name, default):
        v = lib.get(name)
        return float(v) / 100.0 if v is not None else default
    thr = {"in_rise": pct("input_threshold_pct_rise", 0.5), "in_fall": pct("input_threshold_pct_fall", 0.5),
           "out_rise": pct("output_threshold_pct_rise", 0.5), "out_fall": pct("output_threshold_pct_fall", 0.5),
           "lo": pct("slew_lower_threshold_pct_rise", 0.2), "hi": pct("slew_upper_threshold_pct_rise", 0.8),
           "lo_fall": pct("slew_lower_threshold_pct_fall", 0.2), "hi_fall": pct("slew_upper_threshold_pct_fall", 0.8)}
    # units: the bench works in ns, pF, V; refuse a library stated otherwise
    tu = _s(lib.get("time_unit") or "1ns")
    if tu != "1ns":
        raise ValueError(f"{path}: time_unit {tu} (the bench reads 1ns)")
    m = re.search(r"capacitive_load_unit\s*\(\s*([\d.]+)\s*,\s*\"?(\w)f\"?", text)
    cap_scale = float(m.group(1)) * _UNIT[m.group(2).lower()] if m else 1e-12
    if abs(cap_scale - 1e-12) > 1e-18:
        raise ValueError(f"{path}: capacitive_load_unit is not 1 pF")
    lu = _s(lib.get("leakage_power_unit") or "1nW")
    m = re.fullmatch(r"([\d.]+)\s*([fpnum]?)W", lu)
    leak_scale = float(m.group(1)) * _UNIT[m.group(2)]
    energy_scale = 1e-12             # 1 V x 1 pF = 1 pJ (the kit's internal_power unit)
    comment = " ".join(re.findall(r"/\*(.*?)\*/", text[:5000], re.S))
    cells = {}
    for c in lib.get_groups("cell"):
        cells[_s(c.args[0])] = _cell(c)
    return LibView(Path(path), voltage, temperature, thr, energy_scale, leak_scale, cells, comment)


def _cell(c) -> CellView:
    name = _s(c.args[0])
    inputs, outputs, caps, timings, powers = [], {}, {}, [], []
    clocks = []
    for p in c.get_groups("pin"):
        pn = _s(p.args[0])
        d = _s(p.get("direction") or "")
        if d == "input":
            inputs.append(pn)
            caps[pn] = {k: float(p[k]) for k in ("capacitance", "rise_capacitance", "fall_capacitance")
                        if p.get(k) is not None}
            if _s(p.get("clock") or "") == "true":
                clocks.append(pn)
        elif d in ("output", "inout"):
            f = p.get("function")
            outputs[pn] = _s(f) if f is not None else None
        for t in p.get_groups("timing"):
            tabs = {g.group_name: _table(g) for g in t.groups
                    if g.group_name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                        "rise_constraint", "fall_constraint")}
            dg = t.get("violation_delay_degrade_pct")
            timings.append(Timing(pn, _s(t.get("related_pin") or ""), _s(t.get("timing_type") or "combinational"),
                                  _s(t["timing_sense"]) if t.get("timing_sense") is not None else None,
                                  _s(t["when"]) if t.get("when") is not None else None, tabs,
                                  float(dg) if dg is not None else None))
        for ip in p.get_groups("internal_power"):
            tabs = {g.group_name: _table(g) for g in ip.groups if g.group_name in ("rise_power", "fall_power")
                    and g.get("values") is not None and g.get("index_1") is not None}
            powers.append(Power(pn, _s(ip["related_pin"]) if ip.get("related_pin") is not None else None,
                                _s(ip["when"]) if ip.get("when") is not None else None, tabs))
    leak = [(_s(g["when"]) if g.get("when") is not None else None, float(g["value"]))
            for g in c.get_groups("leakage_power")]
    cl = c.get("cell_leakage_power")
    seq = None
    for kind in ("ff", "latch"):
        gs = c.get_groups(kind)
        if gs:
            g = gs[0]
            seq = {"kind": kind, "names": tuple(_s(a) for a in g.args)}
            for a in g.attributes:
                seq[a.name] = _s(a.value)
    return CellView(name, inputs, outputs, caps, timings, powers, leak, float(cl) if cl is not None else None,
                    seq, clocks)


# ------------------------------------------------------------------------------------------------
# ngspice

def ports_of(netlist: Path, subckt: str) -> list[str]:
    text = Path(netlist).read_text().replace("\n+", " ")
    m = re.search(r"^\.subckt\s+%s\s+(.*)$" % re.escape(subckt), text, re.M | re.I)
    if m is None:
        raise ValueError(f"{netlist}: no .subckt {subckt}")
    return [p for p in m.group(1).split() if "=" not in p]


def _pwl(points: list[tuple[float, float]]) -> str:
    """A PWL source text from (ns, V) points; consecutive duplicates dropped."""
    out, last_t = [], None
    for t, v in points:
        if last_t is not None and t <= last_t + 1e-7:
            t = last_t + 1e-6     # keep times strictly increasing (1 fs)
        out.append(f"{t:.6f}n {v:.6g}")
        last_t = t
    chunks = [" ".join(out[i:i + 6]) for i in range(0, len(out), 6)]
    return "PWL(" + "\n+ ".join(chunks) + ")"


def run_ngspice(workdir: Path, header: str, dc_body: list[str] | None, dc_probes: list[str],
                trans: list[tuple[list[str], list[str], float, float]], dc_cmd: str = "op") -> tuple[dict, list[dict], float]:
    """Run the DC circuit (op) and each transient circuit (body, probes, stop time in ns) in turn in
    one ngspice process (the models are read once a circuit). Returns the DC probes {name: value},
    per transient {name: array} with "time" in ns, and the CPU seconds used."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH: the re-simulation bench needs it")
    workdir.mkdir(parents=True, exist_ok=True)
    ctl = ["* liberty_bench driver", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12"]
    outs = []
    chunks = _dc_chunks(dc_body, dc_probes) if dc_body else []
    for n, (body, probes) in enumerate(chunks):
        cir, txt = workdir / f"dc{n}.cir", workdir / f"dc{n}.txt"
        cir.write_text("\n".join([header, *body, ".end"]) + "\n")
        ctl += [f"source {cir}", dc_cmd, _wrdata(txt, probes), "destroy all", "remcirc"]
        outs.append(txt)
    for n, (body, probes, tstop, tmax) in enumerate(trans):
        cir, txt = workdir / f"tran{n}.cir", workdir / f"tran{n}.txt"
        cir.write_text("\n".join([header, *body, ".end"]) + "\n")
        # remcirc: a circuit left loaded slows every later one (on the kit's dfxtp_1 the fifth
        # transient of 4 copies took 5x the first)
        ctl += [f"source {cir}", f"tran 1p {tstop:.6f}n 0 {tmax}n", _wrdata(txt, probes), "destroy all", "remcirc"]
        outs.append(txt)
    ctl += ["quit", ".endc", ".end"]
    drv = workdir / "driver.cir"
    drv.write_text("\n".join(ctl) + "\n")
    for f in outs:
        f.unlink(missing_ok=True)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    t0 = os.times()
    for attempt in range(2):
        # once, an edfxtp_1 deck stopped after its fourth transient with exit 0 and no message;
        # the same driver run again completed: one more try before the run counts as failed
        r = subprocess.run(["ngspice", "-b", str(drv)], cwd=workdir, env=env, capture_output=True, text=True,
                           timeout=TIMEOUT_S)
        if all(f.is_file() for f in outs):
            break
    t1 = os.times()
    cpu = (t1.children_user - t0.children_user) + (t1.children_system - t0.children_system)
    (workdir / "ngspice.log").write_text(r.stdout + r.stderr)
    missing = [f.name for f in outs if not f.is_file()]
    if missing:
        tail = "\n".join((r.stdout + r.stderr).splitlines()[-15:])
        raise RuntimeError(f"ngspice wrote no {missing} in {workdir} (exit {r.returncode}):\n{tail}")
    dc = _Vectors()
    for n in range(len(chunks)):
        names, data = _read_wrdata(workdir / f"dc{n}.txt")
        dc.update({nm: float(data[-1, i]) for i, nm in enumerate(names)})     # a sweep's last point
    trs = []
    for n in range(len(trans)):
        names, data = _read_wrdata(workdir / f"tran{n}.txt")
        tr = _Vectors({nm: data[:, i] for i, nm in enumerate(names)})
        tr["time"] = tr["time"] * 1e9
        trs.append(tr)
    return dc, trs, cpu


# DC copies per circuit: an operating point's cost grows faster than its size (64 copies of mux4_1
# took 46 s, 8 copies 1 s)
DC_CHUNK = 8


def _dc_chunks(body: list[str], probes: list[str]) -> list[tuple[list[str], list[str]]]:
    """The DC circuit split into circuits of DC_CHUNK copies; a line belongs to copy k when it
    names Vdd{k}, X{k}, Vi{k}_, Bi{k}_ or a node of copy k (x{k}. , o{k}_ , i{k}_ , d{k})."""
    common, by = [], {}
    pat = re.compile(r"^(?:Vdd|X|Vi|Bi)(\d+)\b|^(?:Vi|Bi)(\d+)_|^\.nodeset v\((?:x|o|i)(\d+)[._]", re.I)
    for line in body:
        m = pat.match(line)
        if m:
            k = int(next(g for g in m.groups() if g is not None))
            by.setdefault(k // DC_CHUNK, []).append(line)
        else:
            common.append(line)
    pby = {}
    for pr in probes:
        k = int(re.search(r"\((?:vdd|o)(\d+)", pr, re.I).group(1))
        pby.setdefault(k // DC_CHUNK, []).append(pr)
    return [(common + by[c], pby.get(c, [])) for c in sorted(by)]


class _Vectors(dict):
    """ngspice's vector names, looked up without regard to case."""

    def __getitem__(self, k):
        return super().__getitem__(k.lower())


def _wrdata(path: Path, probes: list[str]) -> str:
    return f"wrdata {path} " + " ".join(probes)


def _read_wrdata(path: Path) -> tuple[list[str], np.ndarray]:
    lines = path.read_text().splitlines()
    names = lines[0].split()
    data = np.loadtxt(lines[1:], ndmin=2)
    # wr_singlescale: one time column first, then one column per probe
    names = [n.lower() for n in names]
    if data.shape[1] != len(names):
        raise RuntimeError(f"{path}: {data.shape[1]} columns for {len(names)} names")
    return names, data


# ------------------------------------------------------------------------------------------------
# waveform arithmetic

def crossings(t: np.ndarray, v: np.ndarray, level: float, t0: float, t1: float, rising: bool) -> list[float]:
    """Times in [t0, t1] where v crosses level in the given direction (linear interpolation)."""
    i0, i1 = np.searchsorted(t, t0), np.searchsorted(t, t1, side="right")
    tt, vv = t[max(i0 - 1, 0):i1 + 1], v[max(i0 - 1, 0):i1 + 1]
    d = vv - level
    if rising:
        idx = np.nonzero((d[:-1] < 0) & (d[1:] >= 0))[0]
    else:
        idx = np.nonzero((d[:-1] > 0) & (d[1:] <= 0))[0]
    out = []
    for k in idx:
        tc = tt[k] + (tt[k + 1] - tt[k]) * (level - vv[k]) / (vv[k + 1] - vv[k])
        if t0 <= tc <= t1:
            out.append(float(tc))
    return out


def integral(t: np.ndarray, y: np.ndarray, t0: float, t1: float) -> float:
    """Trapezoid integral of y over [t0, t1] (t in ns; result in units of y * ns)."""
    grid = np.concatenate(([t0], t[(t > t0) & (t < t1)], [t1]))
    yy = np.interp(grid, t, y)
    return float(np.sum((yy[1:] + yy[:-1]) * np.diff(grid)) / 2)


def value_at(t, v, tq) -> float:
    return float(np.interp(tq, t, v))


# ------------------------------------------------------------------------------------------------
# results

@dataclass
class Finding:
    entry: str          # e.g. "Y<-A cell_rise (0.01 ns, 0.0005 pF)"
    stated: float | str
    measured: float | str | None
    ok: bool
    note: str = ""

    def line(self) -> str:
        def f(x):
            return "n/a" if x is None else x if isinstance(x, str) else f"{x:.5g}"
        return f"{self.entry}: stated {f(self.stated)}, measured {f(self.measured)}{' ' + self.note if self.note else ''}"


@dataclass
class Report:
    cell: str
    corner: str
    findings: list[Finding] = field(default_factory=list)
    cpu_s: float = 0.0
    measured: dict = field(default_factory=dict)    # raw measurements, reused by the twins

    @property
    def failures(self) -> list[Finding]:
        return [f for f in self.findings if not f.ok]

    def message(self) -> str:
        bad = self.failures
        return (f"{self.cell} {self.corner}: {len(bad)} of {len(self.findings)} entries off\n  " +
                "\n  ".join(f.line() for f in bad))


def _fmt_pt(tab: Table, p) -> str:
    y = tab.y(p)
    return f"({tab.x(p):g} ns" + (f", {y:g})" if y is not None else ")")


# ------------------------------------------------------------------------------------------------
# the input time line shared by every copy of a deck

SIDE_RAMP = 0.02        # ns, full swing of a side input's change between measured events (not measured)
T_FIRST = 0.3           # ns, first change after the DC start


def full_ramp(slew: float, thr: dict) -> float:
    """The 0-100 % time of a linear ramp whose lower-to-upper threshold time is `slew`."""
    return slew / (thr["hi"] - thr["lo"])


@dataclass
class Event:
    pin: str
    rising: bool
    slew: float
    t0: float               # ramp start (ns)
    ramp: float             # ramp duration (ns, 0-100 %)
    t_end: float            # window end
    before: dict            # every driven pin's value before the ramp
    after: dict
    tag: str = ""           # what the event is for (flop events)


class Timeline:
    """PWL waveforms of every driven pin, built event by event."""

    def __init__(self, pins: list[str], start: dict, vdd: float):
        self.vdd = vdd
        self.state = dict(start)
        self.points = {p: [(0.0, start[p] * vdd)] for p in pins}
        self.t = T_FIRST
        self.events: list[Event] = []

    def set(self, values: dict, settle: float, ramp: float = SIDE_RAMP):
        """Change pins (all at once, fast ramps), then wait `settle`."""
        changed = [p for p, v in values.items() if self.state[p] != v]
        for p in changed:
            self.points[p] += [(self.t, self.state[p] * self.vdd), (self.t + ramp, values[p] * self.vdd)]
            self.state[p] = values[p]
        if changed:
            self.t += ramp + settle

    def edge(self, pin: str, slew: float, ramp: float, window: float, tag: str = "", at: float | None = None) -> Event:
        """Ramp `pin` to its other value over `ramp` (its table slew `slew`) starting now (or at `at`);
        the event's window lasts `window` from the ramp's start."""
        t0 = self.t if at is None else at
        before = dict(self.state)
        new = 1 - self.state[pin]
        self.points[pin] += [(t0, self.state[pin] * self.vdd), (t0 + ramp, new * self.vdd)]
        self.state[pin] = new
        ev = Event(pin, bool(new), slew, t0, ramp, t0 + window, before, dict(self.state), tag)
        self.events.append(ev)
        self.t = max(self.t, t0 + window)
        return ev

    def pwl(self, pin: str) -> str:
        return _pwl(self.points[pin])


def _merge(values: list[float]) -> list[float]:
    out: list[float] = []
    for v in sorted(values):
        if not out or abs(v - out[-1]) > 1e-4 * max(abs(v), 1e-9):
            out.append(v)
    return out


def _same(a: float, b: float) -> bool:
    return abs(a - b) <= 1e-4 * max(abs(a), abs(b), 1e-9)


def _header(cell: str, corner: str, models: Path, section: str, netlist: Path, temp: float) -> str:
    return "\n".join([f"* liberty_bench {cell} {corner}", f'.lib "{models}" {section}',
                      f'.include "{netlist}"', f".temp {temp:g}", f".options {SPICE_OPTIONS}"])


# ------------------------------------------------------------------------------------------------
# combinational cells

def _table_at(tab: Table, slew: float, load: float | None) -> float:
    """The table's value at the nearest index point (used only to size windows)."""
    i = int(np.argmin([abs(s - slew) for s in tab.index_1]))
    if tab.values.ndim == 1:
        return float(tab.values[i])
    j = int(np.argmin([abs(c - load) for c in tab.index_2])) if load is not None else len(tab.index_2) - 1
    return float(tab.values[i, j])


def _span(cell: CellView, pin: str, slew: float, load: float | None = None) -> float:
    """The stated delay + transition of the slowest arc from `pin` at `slew` and the largest load
    (sizes the event windows only; a window too short for the truth is reported as not settled)."""
    worst = 0.0
    for t in cell.timings:
        if t.related_pin != pin:
            continue
        d = max([_table_at(t.tables[k], slew, load) for k in ("cell_rise", "cell_fall") if k in t.tables] or [0])
        s = max([_table_at(t.tables[k], slew, load) for k in ("rise_transition", "fall_transition")
                 if k in t.tables] or [0])
        worst = max(worst, d + s)
    return worst


def _window(cell: CellView, pin: str, slew: float, thr: dict, load: float | None = None) -> float:
    """An event's window: the ramp, then 2.5 x the stated delay + transition (an output's 97 %
    point lies within delay + 2 transitions of the input), at least 0.3 ns, and 0.1 ns."""
    return full_ramp(slew, thr) + max(0.3, 2.5 * _span(cell, pin, slew, load)) + 0.1


def _gray(names: list[str]):
    """Every assignment of `names`, one bit changing at a time."""
    n = len(names)
    for k in range(2 ** n):
        g = k ^ (k >> 1)
        yield {nm: (g >> i) & 1 for i, nm in enumerate(names)}


@dataclass
class Rec:
    ev: Event
    load: float
    out: dict           # output -> {"switched", "rising", "settled", "level_ok", "delay", "transition"}
    energy: float       # pJ: the event's internal energy, per switched output (or the input's own)
    nsw: int            # outputs switched
    cap: float          # pF: charge of the event pin's source / VDD


@dataclass
class CombMeasure:
    recs: list[Rec]
    leak: dict          # frozenset(state.items()) -> leakage (library units)
    cpu_s: float
    loads: list[float]


def _instance(k: int, ports: list[str], inputs: list[str], outputs, subckt: str) -> str:
    conn = []
    for p in ports:
        if p in inputs:
            conn.append(f"i{k}_{p}")
        elif p in outputs:
            conn.append(f"o{k}_{p}")
        elif p.upper() in ("VPWR", "VPB"):
            conn.append(f"d{k}")          # the n-well draws from the same rail: its leakage is the cell's
        elif p.upper() in ("VGND", "VNB"):
            conn.append("0")
        else:
            raise ValueError(f"{subckt}: port {p} is neither a Liberty pin nor a supply")
    return f"X{k} {' '.join(conn)} {subckt}"


def _measure_event(ev: Event, tr, k: int, load: float, cell: CellView, funcs: dict, lib: LibView,
                   leak: dict, exp_out: dict | None = None) -> Rec:
    """Delay, transition, settling of every output, internal energy and pin charge of one event
    in copy k. exp_out: the outputs' values before/after when not given by a function (a flop's Q)."""
    vdd, thr, t = lib.voltage, lib.thr, tr["time"]
    t_in = ev.t0 + ev.ramp * (thr["in_rise"] if ev.rising else thr["in_fall"])
    outs, nsw = {}, 0
    for o in cell.outputs:
        v = tr[f"v(o{k}_{o})"]
        if exp_out is not None and o in exp_out:
            b, a = exp_out[o]
        elif o in funcs:
            b, a = funcs[o](ev.before), funcs[o](ev.after)
        else:
            b = a = None
        v_end = value_at(t, v, ev.t_end)
        rec = {"switched": b is not None and a != b, "rising": a == 1,
               "settled": min(abs(v_end), abs(v_end - vdd)) <= SETTLED * vdd,
               "level_ok": a is None or abs(v_end - a * vdd) <= SETTLED * vdd, "delay": None, "transition": None}
        if rec["switched"]:
            nsw += 1
            r = a == 1
            xs = crossings(t, v, vdd * (thr["out_rise"] if r else thr["out_fall"]), ev.t0, ev.t_end, r)
            rec["delay"] = xs[-1] - t_in if xs else None
            lo = vdd * (thr["lo"] if r else thr["lo_fall"])
            hi = vdd * (thr["hi"] if r else thr["hi_fall"])
            xlo, xhi = crossings(t, v, lo, ev.t0, ev.t_end, r), crossings(t, v, hi, ev.t0, ev.t_end, r)
            if xlo and xhi:
                rec["transition"] = xhi[-1] - xlo[-1] if r else xlo[-1] - xhi[-1]
        outs[o] = rec
    w = ev.t_end - ev.t0
    e_supply = -integral(t, tr[f"i(vdd{k})"], ev.t0, ev.t_end) * vdd * 1e-9      # J
    e_leak = leak.get(frozenset(ev.after.items()), 0.0) * lib.leak_scale * w * 1e-9
    e_int = (e_supply - e_leak) / lib.energy_scale - 0.5 * load * vdd ** 2 * nsw
    q = -integral(t, tr[f"i(vi{k}_{ev.pin})"], ev.t0, ev.t_end) * 1e-9 / 1e-12        # pC delivered
    return Rec(ev, load, outs, e_int / nsw if nsw else e_int, nsw, (q if ev.rising else -q) / vdd)


def _checked_points(cell: CellView) -> list[tuple[float, float | None]]:
    pts = []
    for t in cell.timings:
        if t.timing_type == "combinational":
            for tab in t.tables.values():
                pts += [(tab.x(p), tab.y(p)) for p in tab.points()]
    for pw in cell.powers:
        for tab in pw.tables.values():
            pts += [(tab.x(p), tab.y(p)) for p in tab.points()]
    return pts


def simulate_comb(cell: CellView, lib: LibView, netlist: Path, subckt: str, models: Path, section: str,
                  corner: str, workdir: Path) -> CombMeasure:
    """One transient per table load, each running only the events its checked points need (every
    sensitizing state at the slews checked at that load); the smallest load also runs the
    capacitance events over every input state."""
    funcs = {o: Expr(f) for o, f in cell.outputs.items() if f is not None}
    ports = ports_of(netlist, subckt)
    inputs = list(cell.inputs)
    vdd, thr = lib.voltage, lib.thr
    pts = _checked_points(cell)
    loads = _merge([y for _, y in pts if y is not None]) or [0.0005]
    decks = [[L] for L in loads]
    trans, plans = [], []
    for dn, dl in enumerate(decks):
        need = {L: _merge([x for x, y in pts if y is not None and _same(y, L)]) for L in dl}
        slews = _merge([x for L in dl for x in need[L]])
        with_cap = dn == 0              # the smallest load: the capacitance events
        tl = Timeline(inputs, {p: 0 for p in inputs}, vdd)
        span = lambda pin, s: _window(cell, pin, s, thr, max(dl))     # noqa: E731
        settle_side = max([span(q, s) - full_ramp(s, thr) for q in inputs for s in slews + [CAP_SLEW]] or [0.4])
        for pin in inputs:
            others = [p for p in inputs if p != pin]
            for side in _gray(others):
                lo, hi = {**side, pin: 0}, {**side, pin: 1}
                sens = any(f(lo) != f(hi) for f in funcs.values())
                own = [tab.x(pt) for pw in cell.powers if pw.pin == pin
                       for tab in pw.tables.values() for pt in tab.points()]      # the input's own power
                run = _merge((slews if sens else own if with_cap else []) + ([CAP_SLEW] if with_cap else []))
                if not run:
                    continue
                tl.set(lo, settle_side if sens or not with_cap else 0.3)
                for s in run:
                    w = span(pin, s) if sens else full_ramp(s, thr) + 0.3
                    tl.edge(pin, s, full_ramp(s, thr), w)
                    tl.edge(pin, s, full_ramp(s, thr), w)
        body, probes = [], []
        for k, load in enumerate(dl):
            body += [f"Vdd{k} d{k} 0 {vdd}", _instance(k, ports, inputs, cell.outputs, subckt)]
            for p in inputs:
                body.append(f"Vi{k}_{p} i{k}_{p} 0 {tl.pwl(p)}")
                probes.append(f"i(vi{k}_{p})")
            for o in cell.outputs:
                body.append(f"C{k}_{o} o{k}_{o} 0 {load:.8g}p")
                probes.append(f"v(o{k}_{o})")
            probes.append(f"i(vdd{k})")
        trans.append((body, probes, tl.t + 0.2, TMAX_LARGE_NS if dn == len(decks) - 1 and dn else TMAX_NS))
        plans.append((dl, tl))
    # DC: one copy per input state
    states = [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]
    dcb, dcp = [DC_OPTIONS], []
    for k, st in enumerate(states):
        dcb += [f"Vdd{k} d{k} 0 {vdd}", _instance(k, ports, inputs, cell.outputs, subckt)]
        dcb += [f"Vi{k}_{p} i{k}_{p} 0 {st[p] * vdd}" for p in inputs]
        dcp.append(f"i(vdd{k})")
    header = _header(cell.name, corner, models, section, netlist, lib.temperature)
    dc, trs, cpu = run_ngspice(workdir, header, dcb, dcp, trans)
    leak = {frozenset(st.items()): -dc[f"i(vdd{k})"] * vdd / lib.leak_scale for k, st in enumerate(states)}
    recs = []
    for (dl, tl), tr in zip(plans, trs):
        for ev in tl.events:
            for k, load in enumerate(dl):
                recs.append(_measure_event(ev, tr, k, load, cell, funcs, lib, leak))
    return CombMeasure(recs, leak, cpu, loads)


def _when_ok(when: str | None, state: dict) -> bool:
    return when is None or bool(Expr(when)(state))


def compare_comb(cell: CellView, lib: LibView, m: CombMeasure, corner: str) -> list[Finding]:
    out: list[Finding] = []
    def events_for(pin, slew, load):
        for r in m.recs:
            if r.ev.pin == pin and _same(r.ev.slew, slew) and (load is None or _same(r.load, load)):
                yield r.ev, r

    # functions: every settled output ends where its function says
    bad_level = sorted({(r.ev.pin, o) for r in m.recs for o, x in r.out.items() if x["settled"] and not x["level_ok"]})
    for pin, o in bad_level:
        out.append(Finding(f"{o} function {cell.outputs[o]!r} (events of {pin})", "as stated", "differs", False))
    # timing tables and senses
    senses: dict[tuple[str, str], set] = {}
    for tg in cell.timings:
        if tg.timing_type != "combinational" or tg.pin not in cell.outputs:
            continue
        o, p = tg.pin, tg.related_pin
        st = {"positive_unate": {"pos"}, "negative_unate": {"neg"}}.get(tg.timing_sense, {"pos", "neg"})
        senses.setdefault((o, p), set()).update(st)
        for name, tab in tg.tables.items():
            kind = "delay" if name.startswith("cell_") else "transition"
            out_rise = name in ("cell_rise", "rise_transition")
            for pt in tab.points():
                slew, load = tab.x(pt), tab.y(pt)
                vals, unsettled = [], False
                for ev, rec in events_for(p, slew, load):
                    r = rec.out[o]
                    if not r["switched"] or r["rising"] != out_rise:
                        continue
                    same = ev.rising == out_rise
                    if (tg.timing_sense == "positive_unate" and not same) or \
                            (tg.timing_sense == "negative_unate" and same):
                        continue
                    if not _when_ok(tg.when, ev.before):
                        continue
                    if not r["settled"] or r[kind] is None:
                        unsettled = True
                        continue
                    vals.append(r[kind])
                label = f"{o}<-{p} {tg.timing_sense or ''}{' when ' + tg.when if tg.when else ''} {name} {_fmt_pt(tab, pt)}"
                stated = tab.at(pt)
                if unsettled:
                    out.append(Finding(label, stated, None, False, "(output not settled in its window: far slower)"))
                elif not vals:
                    out.append(Finding(label, stated, None, False, "(no input state gives this edge)"))
                else:
                    mv = max(vals)
                    out.append(Finding(label, stated, mv, within(kind, stated, mv),
                                       f"(tol {tol_of(kind, mv):.3g}, worst of {len(vals)} states)"))
    for (o, p), st in senses.items():
        seen = set()
        for rec in m.recs:
            r = rec.out[o]
            if rec.ev.pin == p and r["switched"] and r["settled"] and r["level_ok"]:
                seen.add("pos" if r["rising"] == rec.ev.rising else "neg")
        name = lambda s: "non_unate" if s == {"pos", "neg"} else ("positive_unate" if s == {"pos"} else  # noqa: E731
                                                                  "negative_unate" if s == {"neg"} else "none")
        out.append(Finding(f"{o}<-{p} timing_sense", name(st), name(seen), st == seen))
    # internal power
    for pw in cell.powers:
        for name, tab in pw.tables.items():
            rising = name == "rise_power"
            for pt in tab.points():
                slew, load = tab.x(pt), tab.y(pt)
                if pw.pin in cell.outputs:
                    o, p = pw.pin, pw.related_pin
                    vals = [rec.energy for ev, rec in events_for(p, slew, load)
                            if rec.out[o]["switched"] and rec.out[o]["rising"] == rising
                            and _when_ok(pw.when, ev.before)]
                    label = f"{o}<-{p} {name} {_fmt_pt(tab, pt)}"
                else:
                    p = pw.pin
                    vals = [rec.energy for ev, rec in events_for(p, slew, load)
                            if rec.nsw == 0 and ev.rising == rising and _when_ok(pw.when, ev.before)]
                    label = f"{p} {name} {_fmt_pt(tab, pt)}"
                out.append(_envelope(label, "power", tab.at(pt), vals))
    # pin capacitance
    lmin = min(m.loads)
    for p in cell.inputs:
        rise = [rec.cap for ev, rec in events_for(p, CAP_SLEW, lmin) if ev.rising]
        fall = [rec.cap for ev, rec in events_for(p, CAP_SLEW, lmin) if not ev.rising]
        meas = {"rise_capacitance": max(rise), "fall_capacitance": max(fall)}
        meas["capacitance"] = (meas["rise_capacitance"] + meas["fall_capacitance"]) / 2
        for key, stated in cell.caps.get(p, {}).items():
            out.append(Finding(f"{p} {key}", stated, meas[key], within("capacitance", stated, meas[key]),
                               f"(tol {tol_of('capacitance', meas[key]):.3g}, largest over {len(rise)} states)"))
    out += compare_leakage(cell, m.leak)
    return out


def _envelope(label: str, kind: str, stated: float, vals: list[float]) -> Finding:
    """A value the Liberty states for a group over several states (power): it must lie within the
    tolerance of the range the states span (an average over the states or any one of them passes)."""
    if not vals:
        return Finding(label, stated, None, False, "(no input state gives this event)")
    lo, hi = min(vals), max(vals)
    near = min(max(stated, lo), hi)
    ok = within(kind, stated, near)
    rng = f"{lo:.4g}..{hi:.4g}" if len(vals) > 1 else ""
    return Finding(label, stated, near, ok, f"(tol {tol_of(kind, near):.3g}{', states span ' + rng if rng else ''})")


def compare_leakage(cell: CellView, leak: dict) -> list[Finding]:
    out = []
    listed = []
    neg = [dict(st) for st, v in leak.items() if v < -TOL["leakage"][1]]
    if neg:      # current flowing into the supply at rest: the operating point did not converge
        out.append(Finding(f"leakage DC operating point {neg[0]}", "converged", "negative supply current", False))
    for when, stated in cell.leakage:
        vals = [v for st, v in leak.items() if _when_ok(when, dict(st))]
        listed += vals
        if not vals:
            out.append(Finding(f"leakage_power when {when}", stated, None, False, "(no state satisfies it)"))
            continue
        mv = float(np.mean(vals))
        out.append(Finding(f"leakage_power when {when}", stated, mv, within("leakage", stated, mv),
                           f"(tol {tol_of('leakage', mv):.3g})"))
    if cell.cell_leakage is not None:
        vals = listed or list(leak.values())
        mv = float(np.mean(vals)) if vals else 0.0
        out.append(Finding("cell_leakage_power", cell.cell_leakage, mv, within("leakage", cell.cell_leakage, mv),
                           f"(tol {tol_of('leakage', mv):.3g}, mean of {len(vals)} states)"))
    return out


# ------------------------------------------------------------------------------------------------
# flip-flops and latches

# Constraints and the clock-to-Q references of their criterion are measured with Q at this load
# (pF): the criterion is a relative push-out, which the load barely moves; 5 fF is the datasheet's.
CONSTRAINT_LOAD = 0.005
# The constrained pin's slew when a constraint table has no index_2 (a 1-D table over the clock):
# the value the Liberty's header states ("the constrained pin at X ns"), else this.
CONSTRAINED_SLEW = 0.1
# Copies per transient: every copy steps at every other copy's edges, and each transient reads the
# models again; on dfxtp_1 10 copies a run cost 54 s, 2 or 4 a run 36 s.
COPIES_PER_RUN = 4
# The time line of every flop copy (ns): an initializing clock pulse at T_INIT, the measured
# clock edge's 50 % point at T_EDGE.
T_INIT, T_EDGE = 0.2, 3.2
T_INIT_HIGH = 0.6       # the initializing pulse's width (ns)
INIT_SLEW = 0.1
# Q's tail after the initializing capture lasts about its load's RC: above the constraint load
# every later time of a copy waits this many kohm x (load - CONSTRAINT_LOAD) more, so that Q has
# reached its rail before the measured edge (else that edge's window books the tail of the
# initializing transition, or Q has not even arrived where the copy assumes it starts).
SETTLE_KOHM = 40.0
# A constrained move starts at least this long (ns) after its pin's preset has ended (_constraint_copy).
PRESET_GAP = 0.3
# D given this long (ns) after the initializing pulse's return: early enough that a constrained
# move of D at a 1.5 ns transition and a hold down to -0.75 ns starts after D's preset has ended.
T_D_PRESET = 0.2


def _shift(load: float) -> float:
    return SETTLE_KOHM * max(0.0, load - CONSTRAINT_LOAD)


# T_EDGE leaves this much (ns) of the measured edge's ramp before its threshold crossing after
# the initializing pulse and D's preset (half the 0-100 % ramp of a 1.5 ns 20-80 % transition,
# the constraint tables' slowest clock). A slower edge (the clock-to-Q tables reach 5 ns at ss)
# would otherwise start before D's preset, even before the initializing pulse, and turn that
# pulse back: the edge and everything after it move later by the excess.
EDGE_ROOM = 1.25


def _slow(slew: float, thr: dict, v: int) -> float:
    """How much later than T_EDGE a measured edge of this transition (to v) must be centred."""
    return max(0.0, full_ramp(slew, thr) * (thr["in_rise"] if v == 1 else thr["in_fall"]) - EDGE_ROOM)


@dataclass
class SeqPins:
    clock: str
    data: str
    kind: str                 # "ff" or "latch"
    clear: str | None         # the clear pin
    clear_active: int | None  # its active value
    quiet: dict               # side pins at values where Q follows data


def seq_pins(cell: CellView) -> SeqPins:
    s = cell.seq
    if s["kind"] == "ff":
        clock = Expr(s["clocked_on"]).names().pop()
        nxt = Expr(s["next_state"])
    else:
        clock = Expr(s["enable"]).names().pop()
        nxt = Expr(s["data_in"])
    iq = s["names"][0]
    cands = sorted(nxt.names() - {iq, clock})
    data = "D" if "D" in cands else cands[0]
    clear, active = None, None
    if s.get("clear"):
        ce = Expr(s["clear"])
        clear = ce.names().pop()
        active = 1 if ce({clear: 1}) else 0
    sides = [p for p in cell.inputs if p not in (clock, data, clear)]
    quiet = {}
    for bits in itertools.product((0, 1), repeat=len(sides)):
        a = dict(zip(sides, bits))
        if all(nxt({**a, data: d, iq: q}) == d for d in (0, 1) for q in (0, 1)):
            quiet = a
            break
    if clear:
        quiet[clear] = 1 - active
    return SeqPins(clock, data, s["kind"], clear, active, quiet)


class Wave:
    """PWL points of one pin of one copy."""

    def __init__(self, v0: int, vdd: float):
        self.v, self.vdd, self.pts = v0, vdd, [(0.0, v0 * vdd)]

    def to(self, t0: float, ramp: float, v: int):
        """Ramp to v starting at t0 at the slope of a full-swing ramp of `ramp`. A ramp that starts
        before the previous one ended turns it back where it has got to (a narrow pulse is a
        triangle that never reaches the rail)."""
        if v == self.v:
            return
        ts = [p[0] for p in self.pts]
        if t0 < ts[-1]:
            now = float(np.interp(t0, ts, [p[1] for p in self.pts]))
            self.pts = [p for p in self.pts if p[0] < t0] + [(t0, now)]
        else:
            now = self.v * self.vdd
            self.pts.append((t0, now))
        self.pts.append((t0 + ramp * abs(v * self.vdd - now) / self.vdd, v * self.vdd))
        self.v = v

    def at50(self, t50: float, slew: float, thr: dict, v: int, rising_thr: float | None = None):
        """A ramp of table slew `slew` whose threshold crossing is at t50."""
        r = full_ramp(slew, thr)
        f = thr["in_rise"] if v == 1 else thr["in_fall"]
        self.to(t50 - r * f, r, v)


@dataclass
class SeqCopy:
    tag: tuple                 # what it tests
    load: float
    waves: dict                # pin -> Wave
    t_ref: float               # the reference time (the measured edge's threshold crossing)
    q_from: int                # Q before the measured edge
    q_to: int | None           # Q expected after (None: Q must not move)
    t_end: float
    windows: list = field(default_factory=list)     # (label, t0, t1): energy and charge windows
    ev_pin: str | None = None
    # where Q's crossings are looked for from (None: 1 ns before t_ref); a latch's setup copy,
    # whose D moves up to the bracket's top before the gate's edge, looks from D's ramp start
    t_from: float | None = None


def _seq_base(cell: CellView, sp: SeqPins, vdd: float, thr: dict, q0: int, d_at_edge: int,
              clk_slew: float, d_change_at: float | None = None, d_slew: float = CONSTRAINED_SLEW,
              extra: dict | None = None, load: float = CONSTRAINT_LOAD, later: float = 0.0) -> tuple[dict, float]:
    """Waves of a copy: an initializing clock pulse sets Q = q0, then D goes to d_at_edge (its
    threshold crossing at d_change_at, or right after the pulse), then the measured clock edge at
    T_EDGE; with Q at a load above the constraint load the pulse's return and everything after it
    wait _shift(load) more, and a slow clock edge (only it) waits _slow more (the edge's time is
    returned).
    `later` delays only the measured edge and D's timed move (d_change_at is given against T_EDGE),
    not the initializing pulse and D's preset (_constraint_copy: a constrained move that starts
    early)."""
    w = {p: Wave(0, vdd) for p in cell.inputs}
    for p, v in sp.quiet.items():
        w[p] = Wave(v, vdd)
    w[sp.data] = Wave(q0, vdd)
    r0 = full_ramp(INIT_SLEW, thr)
    sh = _shift(load)
    later += _slow(clk_slew, thr, 1)    # the edge only: the initializing pulse keeps its time
    w[sp.clock].to(T_INIT, r0, 1)
    w[sp.clock].to(T_INIT + T_INIT_HIGH + sh, r0, 0)
    if d_change_at is not None:
        w[sp.data].at50(d_change_at + sh + later, d_slew, thr, d_at_edge)
    elif d_at_edge != q0:
        w[sp.data].to(T_INIT + T_INIT_HIGH + sh + T_D_PRESET, r0, d_at_edge)
    w[sp.clock].at50(T_EDGE + sh + later, clk_slew, thr, 1)
    return w, T_EDGE + sh + later


def _clear_copy(cell: CellView, sp: SeqPins, vdd: float, thr: dict, slew: float, load: float,
                width: float | None = None) -> tuple[dict, float]:
    """Q = 1 captured, then the clear pin turns active at T_EDGE (threshold crossing), for good or
    (width) for a pulse of that width between threshold crossings."""
    sh = _shift(load)
    late = _slow(slew, thr, sp.clear_active)      # a slow clear edge waits; the capture does not
    w = {p: Wave(0, vdd) for p in cell.inputs}
    for p, v in sp.quiet.items():
        w[p] = Wave(v, vdd)
    w[sp.data] = Wave(1, vdd)
    r0 = full_ramp(INIT_SLEW, thr)
    w[sp.clock].to(T_INIT, r0, 1)
    w[sp.clock].to(T_INIT + T_INIT_HIGH + sh, r0, 0)
    w[sp.clear].at50(T_EDGE + sh + late, slew, thr, sp.clear_active)
    if width is not None:
        w[sp.clear].at50(T_EDGE + sh + late + width, slew, thr, 1 - sp.clear_active)
    return w, T_EDGE + sh + late


def _clk_q_span(cell: CellView, clk_slew: float, load: float) -> float:
    worst = 0.3
    for t in cell.timings:
        if t.timing_type in ("rising_edge", "falling_edge", "clear", "preset", "combinational"):
            for k, tab in t.tables.items():
                if tab.index_1 and k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    worst = max(worst, _table_at(tab, clk_slew, load) if tab.values.ndim == 2 else 0)
    return worst


def _constrained_slew(lib: LibView) -> float:
    m = re.search(r"constrained pin at ([\d.]+)\s*ns", lib.header_comment)
    return float(m.group(1)) if m else CONSTRAINED_SLEW


def _tol_c(stated: float) -> float:
    rel, floor = TOL["constraint"]
    return floor + rel * abs(stated)


@dataclass
class SeqMeasure:
    copies: list[SeqCopy]
    res: list[dict]            # per copy: {"delay", "transition", "final", "stray", "energy", "cap"}
    leak: dict
    leak_bad: list
    cpu_s: float


def simulate_seq(cell: CellView, lib: LibView, netlist: Path, subckt: str, models: Path, section: str,
                 corner: str, workdir: Path) -> SeqMeasure:
    sp = seq_pins(cell)
    vdd, thr = lib.voltage, lib.thr
    q = next(iter(cell.outputs))
    cslew = _constrained_slew(lib)
    copies: list[SeqCopy] = []

    def cq_window(clk_slew, load):
        return full_ramp(clk_slew, thr) + 2.5 * _clk_q_span(cell, clk_slew, load) + 0.3

    def add(tag, load, waves, t_ref, q_from, q_to, win, ev_pin=None, windows=()):
        copies.append(SeqCopy(tag, load, waves, t_ref, q_from, q_to, t_ref + win, list(windows), ev_pin))

    def toggle(tag, waves, pin, slew, load, q_now):
        """The pin rises at T_EDGE and falls one window later: two energy/charge windows."""
        win = cq_window(slew, load)
        r = full_ramp(slew, thr)
        waves[pin].to(T_EDGE, r, 1)
        waves[pin].to(T_EDGE + win, r, 0)
        add(tag, load, waves, T_EDGE, q_now, None, 2 * win, pin,
            [("rise", T_EDGE, T_EDGE + win), ("fall", T_EDGE + win, T_EDGE + 2 * win)])

    refs, clear_refs, dq_slews = set(), set(), set()
    for tg in cell.timings:
        tt = tg.timing_type
        if tt in ("rising_edge", "falling_edge") and tg.pin == q:
            for name, tab in tg.tables.items():
                if name not in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    continue
                to = 1 if "rise" in name else 0
                for pt in tab.points():
                    key = ("cq", round(tab.x(pt), 7), round(tab.y(pt), 7), to)
                    if any(c.tag == key for c in copies):
                        continue
                    w, tr = _seq_base(cell, sp, vdd, thr, 1 - to, to, tab.x(pt), load=tab.y(pt))
                    win = cq_window(tab.x(pt), tab.y(pt))
                    t0 = tr - full_ramp(tab.x(pt), thr) * thr["in_rise"]
                    add(key, tab.y(pt), w, tr, 1 - to, to, win, sp.clock, [("cq", t0, tr + win)])
        elif tt in ("clear", "preset") and tg.pin == q:
            for name, tab in tg.tables.items():
                for pt in tab.points():
                    key = ("clear", round(tab.x(pt), 7), round(tab.y(pt), 7))
                    if any(c.tag == key for c in copies):
                        continue
                    w, tr = _clear_copy(cell, sp, vdd, thr, tab.x(pt), tab.y(pt))
                    win = cq_window(tab.x(pt), tab.y(pt))
                    t0 = tr - full_ramp(tab.x(pt), thr) * (thr["in_fall"] if sp.clear_active == 0 else thr["in_rise"])
                    add(key, tab.y(pt), w, tr, 1, 0, win, tg.related_pin, [("cq", t0, tr + win)])
        elif tt.startswith(("setup_", "hold_", "recovery_", "removal_")) or tt == "min_pulse_width":
            kind = tt.split("_")[0] if tt != "min_pulse_width" else "mpw"
            for name, tab in tg.tables.items():
                rising = name == "rise_constraint"
                for pt in tab.points():
                    c_slew = tab.x(pt)
                    d_slew = tab.y(pt) if tab.values.ndim == 2 else cslew
                    stated = tab.at(pt)
                    # an enable's constraint is the worse of D = 1 and D = 0 (the Liberty header):
                    # both are built; the stated value must pass both and fail at least one
                    enable = sp.kind == "ff" and kind in ("setup", "hold") and tg.pin != sp.data
                    for side, val in (("pass", stated + _tol_c(stated)), ("fail", stated - _tol_c(stated))):
                        key = (kind, tg.pin, name, round(c_slew, 7), round(d_slew, 7), side)
                        for d_val in ((1, 0) if enable else (1,)):
                            made = _constraint_copy(cell, sp, lib, kind, tg.pin, rising, c_slew, d_slew, val, d_val)
                            if made is None:
                                continue
                            w, q_from, q_to, win_extra = made[:4]
                            t_ref = made[4] if len(made) > 4 else T_EDGE
                            add(key + (val, d_val), CONSTRAINT_LOAD, w, t_ref, q_from, q_to,
                                cq_window(c_slew, CONSTRAINT_LOAD) + win_extra)
                            if kind == "setup" and sp.kind == "latch":
                                # Q follows D through the open gate: its crossing may lie more
                                # than 1 ns before the gate's edge (a setup above ~1 ns)
                                copies[-1].t_from = min(t_ref - 1.0, t_ref - val - full_ramp(d_slew, thr))
                            if kind == "mpw" and tg.pin == sp.clear:
                                clear_refs.add(round(c_slew, 7))
                            elif q_to is not None and kind != "removal":
                                refs.add((round(c_slew, 7), q_to, kind == "mpw" and sp.kind == "latch"))
                            if kind == "setup" and sp.kind == "latch":
                                dq_slews.add(round(d_slew, 7))
    for c_slew, to, _ in sorted(refs):
        w, tr = _seq_base(cell, sp, vdd, thr, 1 - to, to, c_slew)
        add(("ref", c_slew, to), CONSTRAINT_LOAD, w, tr, 1 - to, to, cq_window(c_slew, CONSTRAINT_LOAD))
    # a latch's Q <- D internal power: D moves through the open gate (its own event, not the
    # gate's opening), Q at the table's load
    for pw in cell.powers:
        if sp.kind == "latch" and pw.pin == q and pw.related_pin == sp.data:
            for name, tab in pw.tables.items():
                to = 1 if name == "rise_power" else 0
                for pt in tab.points():
                    key = ("dqpow", round(tab.x(pt), 7), round(tab.y(pt), 7), to)
                    if any(c.tag == key for c in copies):
                        continue
                    w = _latch_open(cell, sp, vdd, thr, 1 - to)
                    te = T_EDGE + _shift(tab.y(pt)) + _slow(tab.x(pt), thr, to)
                    w[sp.data].at50(te, tab.x(pt), thr, to)
                    win = cq_window(tab.x(pt), tab.y(pt))
                    t0 = te - full_ramp(tab.x(pt), thr) * (thr["in_rise"] if to else thr["in_fall"])
                    add(key, tab.y(pt), w, te, 1 - to, to, win, sp.data, [("cq", t0, te + win)])
    for c_slew in sorted(clear_refs):   # the clear delay: the reset pulse width's reference
        w, tr = _clear_copy(cell, sp, vdd, thr, c_slew, CONSTRAINT_LOAD)
        add(("clearref", c_slew), CONSTRAINT_LOAD, w, tr, 1, 0, cq_window(c_slew, CONSTRAINT_LOAD))
    if sp.kind == "latch":
        # D -> Q with the gate open at D's own transition: the latch setup's reference (the
        # header: "the same push-out of its D-to-Q delay (gate open, D at the same transition)")
        for d_slew in sorted(dq_slews | {round(cslew, 7)}):
            for to in (0, 1):
                w = _latch_open(cell, sp, vdd, thr, 1 - to)
                w[sp.data].at50(T_EDGE, d_slew, thr, to)
                add(("dq", d_slew, to), CONSTRAINT_LOAD, w, T_EDGE, 1 - to, to,
                    cq_window(d_slew, CONSTRAINT_LOAD))
    # input power (pins whose event leaves Q alone) and pin capacitance over every state
    loads_all = [c.load for c in copies] or [CONSTRAINT_LOAD]
    lmin = min([tab.index_2[0] for tg in cell.timings for tab in tg.tables.values() if tab.index_2] or [CONSTRAINT_LOAD])
    for pw in cell.powers:
        if pw.pin in cell.inputs:
            for name, tab in pw.tables.items():
                for pt in tab.points():
                    key = ("pinpow", pw.pin, round(tab.x(pt), 7))
                    if any(c.tag[:3] == key for c in copies):
                        continue
                    # the Liberty header's states for an input's power without `when`, each
                    # toggled from 0 (up, then back): the clock with D = Q; D with the clock low
                    # and high (a latch's gate closed), either stored value; the clear with Q = 0,
                    # clock low and high; a side input (an enable) with D = !Q, clock low and high
                    for st, qv in _power_states(cell, sp, pw.pin):
                        w = _seq_state(cell, sp, vdd, thr, st, qv, pw.pin)
                        toggle(key + (tuple(sorted(st.items())), qv), w, pw.pin, tab.x(pt), lmin, qv)
    for p in [x for x in cell.inputs if cell.caps.get(x)]:
        others = [x for x in cell.inputs if x != p]
        for bits in itertools.product((0, 1), repeat=len(others) + 1):
            st, qv = dict(zip(others, bits[:-1])), bits[-1]
            if sp.clear and st.get(sp.clear) == sp.clear_active and qv == 1:
                continue
            if sp.kind == "latch" and st.get(sp.clock) == 1 and st.get(sp.data) is not None and st[sp.data] != qv:
                continue
            w = _seq_state(cell, sp, vdd, thr, st, qv, p)
            toggle(("cap", p, tuple(sorted(st.items())), qv), w, p, CAP_SLEW, lmin, qv)
    # DC leakage per state of the inputs and Q (Q set by .nodeset)
    ports = ports_of(netlist, subckt)
    leak_states = []
    wants_leak = bool(cell.leakage) or cell.cell_leakage is not None
    for bits in (itertools.product((0, 1), repeat=len(cell.inputs) + 1) if wants_leak else []):
        st = dict(zip(cell.inputs, bits[:-1]))
        st[q] = bits[-1]
        if sp.clear and st[sp.clear] == sp.clear_active and st[q] == 1:
            continue
        if sp.kind == "latch" and st[sp.clock] == 1 and st[sp.data] != st[q]:
            continue
        leak_states.append(st)
    # Each state is written as a clock would write it, in a short transient (_seq_state: a clock
    # pulse with D = Q, then the other inputs to their values, the clock first); every node's
    # voltage at its end is then the .nodeset of a DC operating point (a stored bit's rest state:
    # floating-ish nodes settle on leakage time constants of ms, which no transient reaches).
    header = _header(cell.name, corner, models, section, netlist, lib.temperature)
    dcb, dcp = rest_state_dc(cell, sp, lib, leak_states, ports, subckt, header, workdir / "rest")
    # transients of COPIES_PER_RUN copies
    trans = []
    groups = [copies[i:i + COPIES_PER_RUN] for i in range(0, len(copies), COPIES_PER_RUN)]
    for grp in groups:
        body, probes = [], []
        for k, c in enumerate(grp):
            body += [f"Vdd{k} d{k} 0 {vdd}", _instance(k, ports, cell.inputs, cell.outputs, subckt)]
            for p in cell.inputs:
                body.append(f"Vi{k}_{p} i{k}_{p} 0 {_pwl(c.waves[p].pts)}")
            for o in cell.outputs:
                body.append(f"C{k}_{o} o{k}_{o} 0 {c.load:.8g}p")
            probes += [f"v(o{k}_{q})", f"i(vdd{k})"] + ([f"i(vi{k}_{c.ev_pin})"] if c.ev_pin else [])
        trans.append((body, probes, max(c.t_end for c in grp) + 0.2, TMAX_SEQ_NS))
    dc, trs, cpu = run_ngspice(workdir, header, dcb, dcp, trans)
    cpu += _rest_cpu.pop(str(workdir / "rest"), 0.0)
    leak, leak_bad = {}, []
    for k, st in enumerate(leak_states):
        if abs(dc[f"v(o{k}_{q})"] - st[q] * vdd) > 0.1 * vdd:
            leak_bad.append(st)
            continue
        leak[frozenset(st.items())] = -dc[f"i(vdd{k})"] * vdd / lib.leak_scale
    res = []
    for grp, tr in zip(groups, trs):
        t = tr["time"]
        for k, c in enumerate(grp):
            v = tr[f"v(o{k}_{q})"]
            r = {"final": value_at(t, v, c.t_end) / vdd}
            r["stray"] = float(np.max(np.abs(v[(t >= c.t_ref) & (t <= c.t_end)] / vdd - c.q_from))) \
                if np.any((t >= c.t_ref) & (t <= c.t_end)) else 0.0
            if c.q_to is not None and c.q_to != c.q_from:
                rising = c.q_to == 1
                t_from = c.t_ref - 1.0 if c.t_from is None else c.t_from
                xs = crossings(t, v, vdd * (thr["out_rise"] if rising else thr["out_fall"]), t_from, c.t_end, rising)
                r["delay"] = xs[-1] - c.t_ref if xs else None
                lo = vdd * (thr["lo"] if rising else thr["lo_fall"])
                hi = vdd * (thr["hi"] if rising else thr["hi_fall"])
                xl, xh = crossings(t, v, lo, t_from, c.t_end, rising), crossings(t, v, hi, t_from, c.t_end, rising)
                r["transition"] = ((xh[-1] - xl[-1]) if rising else (xl[-1] - xh[-1])) if xl and xh else None
            r["win"] = {}
            lk = float(np.mean(list(leak.values()))) if leak else 0.0
            for label, t0, t1 in c.windows:
                e = -integral(t, tr[f"i(vdd{k})"], t0, t1) * vdd * 1e-9
                e_int = (e - lk * lib.leak_scale * (t1 - t0) * 1e-9) / lib.energy_scale
                moved = abs(value_at(t, v, t1) - value_at(t, v, t0)) > 0.5 * vdd
                qc = -integral(t, tr[f"i(vi{k}_{c.ev_pin})"], t0, t1) * 1e-9 / 1e-12
                r["win"][label] = {"energy": e_int - (0.5 * c.load * vdd ** 2 if moved else 0.0), "moved": moved,
                                   "cap": (qc if label == "rise" else -qc) / vdd}
            res.append(r)
    return SeqMeasure(copies, res, leak, leak_bad, cpu)


def _power_states(cell: CellView, sp: SeqPins, pin: str) -> list[tuple[dict, int]]:
    """(other inputs' levels, Q) over which an input's internal power (no `when`) is averaged."""
    clocks = (0,) if sp.kind == "latch" else (0, 1)
    if pin == sp.clock:
        return [({sp.data: q}, q) for q in (0, 1)]
    if pin == sp.data:
        return [({sp.clock: k}, q) for k in clocks for q in (0, 1)]
    if pin == sp.clear:
        return [({sp.clock: k, sp.data: 0}, 0) for k in (0, 1)]
    return [({sp.clock: k, sp.data: 1 - q}, q) for k in (0, 1) for q in (0, 1)]


def _seq_state(cell: CellView, sp: SeqPins, vdd: float, thr: dict, st: dict, q_val: int, pin: str) -> dict:
    """Waves that set Q = q_val (a clock pulse with D = q_val), then the other inputs to st (the
    clock first, with D still equal to Q, so no edge captures anything new), `pin` at 0."""
    w = {p: Wave(0, vdd) for p in cell.inputs}
    for p, v in sp.quiet.items():
        w[p] = Wave(v, vdd)
    w[sp.data] = Wave(q_val, vdd)
    r0 = full_ramp(INIT_SLEW, thr)
    w[sp.clock].to(T_INIT, r0, 1)
    w[sp.clock].to(T_INIT + T_INIT_HIGH, r0, 0)
    t = T_INIT + T_INIT_HIGH + 0.5
    order = [sp.clock] + [p for p in st if p != sp.clock]
    for p in order:
        if p in st and p != pin:
            w[p].to(t, r0, st[p])
            t += 0.3
    if pin in w:
        w[pin].to(t, r0, 0)
    return w


def _constraint_copy(cell: CellView, sp: SeqPins, lib: LibView, kind: str, pin: str, rising: bool,
                     c_slew: float, d_slew: float, val: float, d_val: int = 1):
    """Waves of one bracket test: (waves, Q before, Q expected after (None: must stay), extra window[,
    the measured edge's time when not T_EDGE]).
    rising: the constrained pin's own edge rises (rise_constraint); for min_pulse_width rising is
    the high pulse. d_val: D at the edge, for an enable's tests (Q holds !d_val before it)."""
    vdd, thr = lib.voltage, lib.thr
    r0 = full_ramp(INIT_SLEW, thr)

    def late(lead: float, preset_end: float) -> float:
        """How much later than T_EDGE the measured edge must lie so that a constrained move whose
        ramp starts `lead` before the edge starts PRESET_GAP after the pin's preset has ended
        (preset_end): a slow move (1.5 ns) at a large setup, or a hold far below zero, would
        otherwise start during or before the preset; Wave.to then turns the preset back and the
        pin never takes the value the copy assumes before its tested move."""
        return max(0.0, preset_end + PRESET_GAP - (T_EDGE - lead))

    if kind in ("setup", "hold") and sp.kind == "ff":
        if pin != sp.data:
            # an enable: its value at the edge decides whether the edge captures D (which differs
            # from Q); setup: it arrives val before the edge; hold: it leaves val after the edge
            en = sp.quiet[pin]
            e_edge = (1 if rising else 0) if kind == "setup" else (0 if rising else 1)
            new = e_edge if kind == "setup" else 1 - e_edge
            off = -val if kind == "setup" else val
            lead = -off + full_ramp(d_slew, thr) * (thr["in_rise"] if new else thr["in_fall"])
            lt = late(lead, T_INIT + T_INIT_HIGH + 0.3 + r0)
            w, te = _seq_base(cell, sp, vdd, thr, 1 - d_val, d_val, c_slew, later=lt)
            # at its quiet value through the initializing pulse (which must write Q), then to its
            # value before the tested move
            w[pin] = Wave(en, vdd)
            w[pin].to(T_INIT + T_INIT_HIGH + 0.3, r0, 1 - e_edge if kind == "setup" else e_edge)
            w[pin].at50(te + off, d_slew, thr, new)
            return w, 1 - d_val, (d_val if e_edge == en else None), 0.0, te
        if kind == "setup":      # D moves val before the edge; Q must take the new value
            to = 1 if rising else 0
            # D holds 1 - to from the start: its move must start after the initializing pulse
            # has ended (a move while the clock is high would be captured by that pulse)
            lead = val + full_ramp(d_slew, thr) * (thr["in_rise"] if to else thr["in_fall"])
            lt = late(lead, T_INIT + T_INIT_HIGH + r0)
            w, te = _seq_base(cell, sp, vdd, thr, 1 - to, to, c_slew, T_EDGE - val, d_slew, later=lt)
            return w, 1 - to, to, 0.0, te
        cap_v = 0 if rising else 1     # D rises after the edge: 0 was captured
        lead = -val + full_ramp(d_slew, thr) * (thr["in_rise"] if cap_v == 0 else thr["in_fall"])
        lt = late(lead, T_INIT + T_INIT_HIGH + T_D_PRESET + r0)
        w, te = _seq_base(cell, sp, vdd, thr, 1 - cap_v, cap_v, c_slew, later=lt)
        w[sp.data].at50(te + val, d_slew, thr, 1 - cap_v)
        return w, 1 - cap_v, cap_v, 0.0, te
    if kind in ("setup", "hold") and sp.kind == "latch":
        # the gate closes (falls) at T_EDGE; D moves val before (setup) or after (hold)
        to = 1 if rising else 0
        w = _latch_open(cell, sp, vdd, thr, 1 - to)
        w[sp.clock].at50(T_EDGE, c_slew, thr, 0)
        if kind == "setup":
            w[sp.data].at50(T_EDGE - val, d_slew, thr, to)
            return w, 1 - to, to, 0.0
        w[sp.data] = Wave(1 - to, vdd)
        w[sp.data].at50(T_EDGE + val, d_slew, thr, to)
        return w, 1 - to, None, 0.0
    if kind == "recovery":       # clear released val before the edge: the edge must capture D = 1
        w, _ = _seq_base(cell, sp, vdd, thr, 0, 1, c_slew)
        w[sp.clear] = Wave(sp.clear_active, vdd)
        w[sp.clear].at50(T_EDGE - val, d_slew, thr, 1 - sp.clear_active)
        return w, 0, 1, 0.0
    if kind == "removal":        # clear released val after the edge: the edge must capture nothing
        w, _ = _seq_base(cell, sp, vdd, thr, 0, 1, c_slew)
        w[sp.clear] = Wave(sp.clear_active, vdd)
        w[sp.clear].at50(T_EDGE + val, d_slew, thr, 1 - sp.clear_active)
        return w, 0, None, 0.0
    if kind == "mpw":
        # A pulse narrower than one full 0-100 % ramp of its transition is a triangle that never
        # reaches the rail, which no edge a timer propagates makes: the Liberty header floors the
        # width there, so such a width fails by definition (and is not built).
        if val < full_ramp(c_slew, thr):
            return None
        if pin == sp.clear:            # the clear active for val: Q must clear within the push-out
            w, _ = _clear_copy(cell, sp, vdd, thr, c_slew, CONSTRAINT_LOAD, width=val)
            return w, 1, 0, val
        if sp.kind == "latch" and not rising:
            return None
        if rising:                     # clock (gate) high for val: the edge's capture must complete
            w, _ = _seq_base(cell, sp, vdd, thr, 0, 1, c_slew)
            w[sp.clock].at50(T_EDGE + val, c_slew, thr, 0)
            return w, 0, 1, val
        # clock low for val before the measured edge (high since the pulse that set Q); a wide
        # pulse at a slow transition moves the edge later, so that the clock's fall starts after
        # D's move has ended
        r = full_ramp(c_slew, thr)
        t_edge = max(T_EDGE, T_INIT + T_INIT_HIGH + full_ramp(INIT_SLEW, thr) + T_D_PRESET + val + r / 2)
        w = {p: Wave(0, vdd) for p in cell.inputs}
        for p, v in sp.quiet.items():
            w[p] = Wave(v, vdd)
        w[sp.data] = Wave(0, vdd)
        r0 = full_ramp(INIT_SLEW, thr)
        w[sp.clock].to(T_INIT, r0, 1)              # captures 0 and stays high
        w[sp.data].to(T_INIT + T_INIT_HIGH, r0, 1)   # D = 1 while the clock is high
        w[sp.clock].at50(t_edge - val, c_slew, thr, 0)
        w[sp.clock].at50(t_edge, c_slew, thr, 1)
        return w, 0, 1, 0.0, t_edge
    return None


def _latch_open(cell, sp, vdd, thr, q0):
    w = {p: Wave(0, vdd) for p in cell.inputs}
    for p, v in sp.quiet.items():
        w[p] = Wave(v, vdd)
    w[sp.data] = Wave(q0, vdd)
    w[sp.clock] = Wave(0, vdd)
    w[sp.clock].to(T_INIT, full_ramp(INIT_SLEW, thr), 1)      # open from here on
    return w


def _push_limit(tg: Timing) -> float:
    return (tg.degrade_pct / 100.0) if tg.degrade_pct is not None else PUSH_OUT


def compare_seq(cell: CellView, lib: LibView, m: SeqMeasure, corner: str) -> list[Finding]:
    out: list[Finding] = []
    sp = seq_pins(cell)
    q = next(iter(cell.outputs))
    by = {c.tag: (c, r) for c, r in zip(m.copies, m.res)}
    cslew = _constrained_slew(lib)

    def ok_copy(c, r, ref_delay, push, latch_hold=False):
        """The criterion at one bracket value."""
        if c.q_to is None:
            return r["stray"] <= (LATCH_STRAY if latch_hold else 0.5)
        if r.get("delay") is None or abs(r["final"] - c.q_to) > 0.5:
            return False
        return r["delay"] <= (1 + push) * ref_delay
    for tg in cell.timings:
        tt = tg.timing_type
        if tt in ("rising_edge", "falling_edge", "clear", "preset") and tg.pin == q:
            for name, tab in tg.tables.items():
                kind = "delay" if name.startswith("cell_") else "transition"
                for pt in tab.points():
                    key = ("cq", round(tab.x(pt), 7), round(tab.y(pt), 7), 1 if "rise" in name else 0) \
                        if tt.endswith("_edge") else ("clear", round(tab.x(pt), 7), round(tab.y(pt), 7))
                    label = f"{q}<-{tg.related_pin} {tt} {name} {_fmt_pt(tab, pt)}"
                    c, r = by[key]
                    mv = r.get(kind)
                    stated = tab.at(pt)
                    if mv is None or abs(r["final"] - c.q_to) > SETTLED * 3:
                        out.append(Finding(label, stated, mv, False, "(Q did not settle at its value)"))
                    else:
                        out.append(Finding(label, stated, mv, within(kind, stated, mv), f"(tol {tol_of(kind, mv):.3g})"))
        elif tt.startswith(("setup_", "hold_", "recovery_", "removal_")) or tt == "min_pulse_width":
            kind = tt.split("_")[0] if tt != "min_pulse_width" else "mpw"
            push = _push_limit(tg)
            for name, tab in tg.tables.items():
                for pt in tab.points():
                    c_slew = tab.x(pt)
                    d_slew = tab.y(pt) if tab.values.ndim == 2 else cslew
                    stated = tab.at(pt)
                    base = (kind, tg.pin, name, round(c_slew, 7), round(d_slew, 7))
                    got = {}
                    for side in ("pass", "fail"):
                        hit = [(c, r) for c, r in zip(m.copies, m.res) if c.tag[:6] == base + (side,)]
                        if not hit:
                            continue
                        oks = []        # one a D value of an enable's test, else one
                        for c, r in hit:
                            if sp.kind == "latch" and kind == "setup":
                                ref = by[("dq", round(d_slew, 7), c.q_to)][1]["delay"]
                                # D's move reaches Q within the push-out of its D-to-Q delay
                                t_d = c.tag[6]
                                oks.append(r.get("delay") is not None and abs(r["final"] - c.q_to) <= 0.5 and
                                           r["delay"] + t_d <= (1 + push) * ref)
                            elif kind == "mpw" and tg.pin == sp.clear:
                                ref = by[("clearref", round(c_slew, 7))][1].get("delay")
                                oks.append(ok_copy(c, r, ref, push))
                            else:
                                ref = by[("ref", round(c_slew, 7), c.q_to)][1].get("delay") if c.q_to is not None else None
                                # Q kept: a latch's hold and a flop's enable move that must keep Q
                                # allow the header's push-out of the supply, not a 50 % crossing
                                oks.append(ok_copy(c, r, ref, push, latch_hold=(kind in ("setup", "hold") and (
                                    sp.kind == "latch" and kind == "hold" or sp.kind == "ff" and tg.pin != sp.data))))
                        # the criterion holds at a value when it holds for every D value tested
                        got[side] = (hit[0][0].tag[6], all(oks))
                    label = f"{tg.pin}<-{tg.related_pin} {tt} {name} {_fmt_pt(tab, pt)}" + \
                        (f" [constrained {d_slew:g} ns]" if tab.values.ndim == 1 and kind != "mpw" else "")
                    if "pass" not in got:
                        out.append(Finding(label, stated, None, False, "(the bench cannot build this test)"))
                        continue
                    p_ok = got["pass"][1]
                    f_ok = not got["fail"][1] if "fail" in got else True
                    note = (f"(at {got['pass'][0]:.4g} the criterion {'holds' if p_ok else 'FAILS'}" +
                            (f", at {got['fail'][0]:.4g} it {'fails' if f_ok else 'HOLDS: the true value is smaller'})"
                             if "fail" in got else ", no lower bracket: a width below one full ramp)"))
                    out.append(Finding(label, stated, "bracketed" if p_ok and f_ok else "outside", p_ok and f_ok, note))
    # input pins' own power (events that leave Q alone)
    for pw in cell.powers:
        for name, tab in pw.tables.items():
            lab = "rise" if name == "rise_power" else "fall"
            for pt in tab.points():
                if pw.pin in cell.inputs:
                    key = ("pinpow", pw.pin, round(tab.x(pt), 7))
                    got = [(r["win"][lab]["energy"], r["win"][lab]["moved"]) for c, r in zip(m.copies, m.res)
                           if c.tag[:3] == key]
                    label = f"{pw.pin} {name} {_fmt_pt(tab, pt)}"
                    if not got or any(mv for _, mv in got):
                        out.append(Finding(label, tab.at(pt), None, False, "(Q moved in a state's toggle)"))
                        continue
                    mean = float(np.mean([e for e, _ in got]))
                    out.append(Finding(label, tab.at(pt), mean, within("power", tab.at(pt), mean),
                                       f"(tol {tol_of('power', mean):.3g}, the mean over {len(got)} states)"))
                elif pw.related_pin and tab.index_2 is not None:
                    x, y, to = round(tab.x(pt), 7), round(tab.y(pt), 7), 1 if lab == "rise" else 0
                    key = ("clear", x, y) if pw.related_pin == sp.clear else \
                        ("dqpow", x, y, to) if sp.kind == "latch" and pw.related_pin == sp.data else ("cq", x, y, to)
                    hit = by.get(key)
                    if hit is None:
                        out.append(Finding(f"{pw.pin}<-{pw.related_pin} {name} {_fmt_pt(tab, pt)}", tab.at(pt), None,
                                           False, "(no clock-to-Q table at this point to take the edge from)"))
                        continue
                    out.append(_envelope(f"{pw.pin}<-{pw.related_pin} {name} {_fmt_pt(tab, pt)}", "power",
                                         tab.at(pt), [hit[1]["win"]["cq"]["energy"]]))
    # pin capacitance: the largest over every state of the other inputs and the stored value
    for p in [x for x in cell.inputs if cell.caps.get(x)]:
        caps = {"rise": [], "fall": []}
        for c, r in zip(m.copies, m.res):
            if c.tag[0] == "cap" and c.tag[1] == p:
                caps["rise"].append(r["win"]["rise"]["cap"])
                caps["fall"].append(r["win"]["fall"]["cap"])
        meas = {"rise_capacitance": max(caps["rise"]), "fall_capacitance": max(caps["fall"])}
        meas["capacitance"] = (meas["rise_capacitance"] + meas["fall_capacitance"]) / 2
        for key, stated in cell.caps.get(p, {}).items():
            out.append(Finding(f"{p} {key}", stated, meas[key], within("capacitance", stated, meas[key]),
                               f"(tol {tol_of('capacitance', meas[key]):.3g}, largest over {len(caps['rise'])} states)"))
    for st in m.leak_bad:
        out.append(Finding(f"leakage state {st}", "held", "not held", False, "(.nodeset did not keep Q)"))
    out += compare_leakage(cell, m.leak)
    return out


_rest_cpu: dict = {}


def rest_state_dc(cell: CellView, sp: SeqPins, lib: LibView, states: list[dict], ports: list[str], subckt: str,
                  header: str, workdir: Path) -> tuple[list[str], list[str]]:
    """The DC circuit (body, probes) of one copy per state, every node .nodeset to where a
    transient that writes the state leaves it."""
    if not states:
        return [], []
    vdd, thr = lib.voltage, lib.thr
    q = next(iter(cell.outputs))
    body = []
    t_end = 0.0
    for k, st in enumerate(states):
        w = _seq_state(cell, sp, vdd, thr, {p: st[p] for p in cell.inputs}, st[q], "__none__")
        t_end = max(t_end, max(pt[0] for wv in w.values() for pt in wv.pts))
        body += [f"Vdd{k} d{k} 0 {vdd}", _instance(k, ports, cell.inputs, cell.outputs, subckt)]
        body += [f"Vi{k}_{p} i{k}_{p} 0 {_pwl(w[p].pts)}" for p in cell.inputs]
    t_stop = t_end + 1.0
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "rest.cir").write_text("\n".join([header, *body, ".end"]) + "\n")
    raw = workdir / "rest.raw"
    raw.unlink(missing_ok=True)
    drv = workdir / "driver.cir"
    drv.write_text("\n".join(["* rest states", ".control", "set filetype=ascii", f"source {workdir / 'rest.cir'}",
                               f"tran 10p {t_stop:.4f}n {t_stop - 0.02:.4f}n {TMAX_SEQ_NS}n", f"write {raw}",
                               "quit", ".endc", ".end"]) + "\n")
    t0 = os.times()
    r = subprocess.run(["ngspice", "-b", str(drv)], cwd=workdir, env=dict(os.environ, OMP_NUM_THREADS="1"),
                       capture_output=True, text=True, timeout=TIMEOUT_S)
    t1 = os.times()
    _rest_cpu[str(workdir)] = (t1.children_user - t0.children_user) + (t1.children_system - t0.children_system)
    if not raw.is_file():
        raise RuntimeError(f"ngspice wrote no {raw}:\n" + "\n".join((r.stdout + r.stderr).splitlines()[-10:]))
    names, last = _raw_last(raw)
    dcb, dcp = [DC_OPTIONS], []
    for k, st in enumerate(states):
        dcb += [f"Vdd{k} d{k} 0 {vdd}", _instance(k, ports, cell.inputs, cell.outputs, subckt)]
        dcb += [f"Vi{k}_{p} i{k}_{p} 0 {st[p] * vdd}" for p in cell.inputs]
        dcp += [f"i(vdd{k})", f"v(o{k}_{q})"]
    for n, v in zip(names, last):
        m = re.fullmatch(r"v\((.+)\)", n) or re.fullmatch(r"([^()]+)", n)
        if not m or n == "time" or "#branch" in n:
            continue
        node = m.group(1)
        if re.match(r"(i\d+_|d\d+$)", node) or "#" in node:   # sources' nodes; a device's own internals
            continue
        dcb.append(f".nodeset v({node})={v:.6g}")
    return dcb, dcp


def _raw_last(raw: Path) -> tuple[list[str], list[float]]:
    """Vector names and their last values from an ascii rawfile."""
    lines = raw.read_text(errors="replace").splitlines()
    nvar = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
    iv = lines.index(next(l for l in lines if l.startswith("Variables:")))
    names = [lines[iv + 1 + i].split()[1] for i in range(nvar)]
    ival = lines.index(next(l for l in lines if l.startswith("Values:")))
    vals = [l.strip() for l in lines[ival + 1:] if l.strip()]
    block = vals[-nvar:]
    block[0] = block[0].split()[-1]
    return names, [float(x.split()[-1]) for x in block]
