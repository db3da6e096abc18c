"""Functional simulation of the R+C extraction with ngspice, one run per corner.

Logic cells: every input combination is driven (80 ps edges, a load on each output) and each
output level is read at the end of its vector and compared with the [truth] table: 1 must be
above levels.high*VDD, 0 below levels.low*VDD. [[swing]] nodes (internal, reduced-swing) are
read at the same instants; the worst logic 1 minus the worst logic 0 (the node's logic value is
the output it `follows`, e.g. "!Y") must reach min_swing.
Cells without logic state a [dc] test instead: each named port must sit within `margin` volts
of its named rail while pulled towards the other rail through pull_ohms (a real tie holds, a
floating or weak one does not), and with all ports on their rails VPWR may deliver at most
max_leak (no path VPWR->VGND). A tap's test is {VPB = "VPWR", VNB = "VGND"}: it ties the wells.
A port listed in `float` (an antenna diode's input) belongs to no rail: in two more copies of the
cell (every other port on its rail) it is pulled through pull_ohms to VPWR in one and to VGND in
the other, and must reach within `margin` of each, i.e. draw no more than margin / pull_ohms
(a reverse-biased diode only leaks; a short or a forward path does not hold). In a third copy it
is pulled to -VDD and must stay above `clamp` volts: the diode's forward junction to the substrate
clamps it (an open pin, or one that reaches no diode, follows the pull down).

Every measure a bench asks for must come back from ngspice as a number, and its log must end with
the bench's 'SPLAB done' line (read_measures): a measure ngspice reports failed, a garbled or a
missing line, or a run cut short fails the check, naming the measure. A [truth] table whose every
expected output is x judges no vector and fails.
"""
from __future__ import annotations

import itertools
import math
import re
from pathlib import Path

from ..errors import InputError, ToolError, ToolTimeout
from ..files import write_atomic
from ..tools import tail
from . import models, seq, tools
from .celldata import as_dict
from .common import guarded
# in corners.py, shared with seq.py (which sim drives); CORNERS also for sim's importers
from .corners import CORNERS, SETUP, corner_of, rail_net  # noqa: F401
from .extract import read_aliases
from .result import CheckResult

# The line every ngspice deck of the project echoes after its last measure: a log without it is
# of a run cut short.
DONE = "SPLAB done"
# what a deck asks for: a measure card (.measure) or control command (meas), its name, the rest
_ASK = re.compile(r"^\s*\.?meas(?:ure)?\s+\w+\s+(\S+)\s+(.*)$", re.I | re.M)
# what ngspice prints: "name = number", a trig/targ or integ measure followed by "key= number" pairs
_VALUE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)(.*)$")
_TRAILER = re.compile(r"^(?:\s+\w+=\s*[-+0-9.eE]+)*\s*$")
# how ngspice reports a measure it could not take (a card's or a control command's)
_FAILED = re.compile(r"^\s*\.?meas(?:ure)?\s+\w+\s+(\S+)\s.*\bfailed!\s*$", re.I | re.M)
# a measure of a crossing (trig/targ, when): where the crossing does not happen, ngspice reports
# the measure failed, which is a figure of its own for a caller that asks for it (may_fail)
_CROSSING = re.compile(r"\b(?:trig|when)\b", re.I)


def subckt_ports(netlist: Path, cell: str) -> list[str]:
    text = netlist.read_text()
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*(?:\n\+.*)*)", text, re.M | re.I)
    if not m:
        raise ToolError(f"{netlist.name} has no .subckt {cell}")
    return m.group(1).replace("\n+", " ").split()


DIODE_LINE = re.compile(r"^(X\S*\s.*\ssky130_fd_pr__diode_\w+\s.*)$", re.M)


def model_units(netlist: Path) -> Path:
    """The netlist with diode geometry in the units the kit's ngspice models take.

    Magic (the tech file's `a=area*1E12 p=perim*1E6`) writes a diode's area and perimeter as the
    kit's spice/ netlists do, e.g. area=4.485e+11 perim=2.68e+06 for 0.4485 um2 and 2.68 um; the
    combined ngspice library reads them as plain um2 and um (measured here: a 0.65 x 0.69 um
    pw2nd diode given 4.485e+11 passes 0.89 mA reversed at 1.8 V, given 0.4485 under 2 pA). So the
    bench loads a copy with both scaled back; a netlist without diodes is used as it is.
    """
    text = netlist.read_text()
    if not DIODE_LINE.search(text):
        return netlist

    def scale(m: re.Match) -> str:
        line = re.sub(r"\barea=([-+0-9.eE]+)", lambda a: f"area={float(a.group(1)) * 1e-12:.6g}", m.group(1))
        return re.sub(r"\bperim=([-+0-9.eE]+)", lambda p: f"perim={float(p.group(1)) * 1e-6:.6g}", line)
    out = netlist.with_name(netlist.stem + "_ngspice.spice")
    # whole or not at all: the corners' checks run side by side on the same extraction
    write_atomic(out, DIODE_LINE.sub(scale, text))
    return out


def vectors(data: dict) -> list[tuple[dict[str, int], dict[str, int]]]:
    """(inputs, expected outputs) for every input combination; the table must cover them all."""
    truth = data["truth"]
    ins, outs = list(data.get("inputs") or []), list(data.get("outputs") or [])
    cols = truth["columns"]
    if not ins or not outs or any(c not in cols for c in ins + outs):
        raise InputError(f"[truth] columns {cols} do not name every input {ins} and output {outs}")
    table = {}
    for row in truth["rows"]:
        r = dict(zip(cols, row))
        table[tuple(int(r[i]) for i in ins)] = {o: r[o] for o in outs}
    for bits in itertools.product((0, 1), repeat=len(ins)):
        if bits not in table:
            raise InputError(f"[truth] has no row for {dict(zip(ins, bits))}")
    return [(dict(zip(ins, bits)), table[bits]) for bits in drive_order(len(ins))]


def drive_order(n: int) -> list[tuple[int, ...]]:
    """The order the input combinations are driven in.

    Pass-transistor and GDI nodes are weakest on particular transitions (a pfet pulling a node
    down that a previous vector left high), so up to SETUP["bench"]["all_pairs_max_inputs"] inputs
    every ordered pair of combinations occurs once (an Euler circuit of the complete digraph);
    above that, counting order then Gray-code order (each input toggled from many states).
    """
    states = list(itertools.product((0, 1), repeat=n))
    if n > SETUP["bench"]["all_pairs_max_inputs"]:
        gray = [tuple((i ^ (i >> 1)) >> b & 1 for b in reversed(range(n))) for i in range(2 ** n)]
        return states + gray
    unused = {s: list(reversed(states)) for s in states}   # edges still to walk from each state
    stack, path = [states[0]], []
    while stack:                                            # Hierholzer
        v = stack[-1]
        if unused[v]:
            stack.append(unused[v].pop())
        else:
            path.append(stack.pop())
    return path[::-1]


def probe_node(netlist: Path, node: str) -> str:
    """The netlist's name for a labelled node: extresist may split it into node.t0, node.n1, ..."""
    names = set(re.findall(r"[^\s=]+", netlist.read_text()))
    if node in names:
        return node
    split = sorted(n for n in names if n.startswith(node + "."))
    if not split:
        raise ToolError(f"swing node {node} not in the extraction (is it labelled on li1?)")
    return split[0]


def _pwl(levels: list[int], vdd: float, period: float, slew: float) -> str:
    pts = [(0.0, levels[0] * vdd)]
    for k in range(1, len(levels)):
        t = k * period
        pts += [(t, levels[k - 1] * vdd), (t + slew, levels[k] * vdd)]
    return " ".join(f"{t:.4g} {v:.4g}" for t, v in pts)


def dont_care(v) -> bool:
    """A [truth] entry that is not judged: "x" (e.g. a switch's output while it is open)."""
    return isinstance(v, str) and v.lower() == "x"


def truth_bench(cell: str, ports: list[str], data: dict, netlist: Path, corner: str) -> tuple[str, list]:
    c, b = corner_of(data, corner), SETUP["bench"]
    vecs = vectors(data)
    ins, outs = list(data["inputs"]), list(data["outputs"])
    nets = []
    for p in ports:
        net = rail_net(p) or (p if p in ins + outs else None)
        if net is None:
            raise InputError(f"port {p} of {cell} is neither a rail, an input nor an output")
        nets.append(net)
    missing = [p for p in ins + outs if p not in ports]
    if missing:
        raise ToolError(f"extraction of {cell} has no port {', '.join(missing)}")
    drives = {i: _pwl([v[0][i] for v in vecs], c["vdd"], b["period"], b["slew"]) for i in ins}
    samples, expect = [], []
    swing = [(s["node"], probe_node(netlist, s["node"])) for s in data.get("swing", [])]
    for k, (_, want) in enumerate(vecs):
        at = (k + 1) * b["period"] - b["sample_before"]
        for o in outs:
            samples.append({"name": f"v{k}_{o}".lower(), "node": o, "at": f"{at:.4g}"})
            expect.append((f"v{k}_{o}".lower(), k, o, want[o]))
        for s, node in swing:
            samples.append({"name": f"v{k}_sw_{s}".lower(), "node": f"x1.{node}", "at": f"{at:.4g}"})
    text = tools.render("truth.sp.j2", kind="truth", cell=cell, corner=corner, vdd=c["vdd"], temp=c["temp"],
                        lib=c["lib"], models=models.lib_for([netlist]), netlist=netlist.resolve(), dut_nets=nets,
                        outputs=outs, load=b["load"], drives=drives, step=b["step"],
                        stop=f"{len(vecs) * b['period']:.4g}", samples=samples)
    return text, expect


def dc_bench(cell: str, ports: list[str], data: dict, netlist: Path, corner: str) -> tuple[str, dict]:
    """The DC bench and, for [dc] ports Magic merged into a rail, their fixed levels."""
    c, b, d = corner_of(data, corner), SETUP["bench"], SETUP["dc"]
    dc = {k: v for k, v in data["dc"].items() if k not in ("margin", "float", "clamp")}
    floats = list(data["dc"].get("float", []))
    merged = read_aliases(netlist)                 # e.g. a tap: VPWR merged into VPB
    names = {p: {p} | {a for a, k in merged.items() if k == p} for p in ports}
    for pin, rail in dc.items():
        if not any(pin in n for n in names.values()) or rail_net(rail) is None:
            raise InputError(f"[dc] {pin} = {rail}: {pin} must be a port and {rail} a rail")

    def net(p: str, supply: str = "vdd") -> str:
        # a port that is (or is merged with) a rail sits on it; a [dc] port alone is left to its pull
        rails = [rail_net(n, supply) for n in sorted(names[p]) if rail_net(n) and n not in dc]
        rails = rails or [rail_net(n, supply) for n in sorted(names[p]) if rail_net(n) and p not in dc]
        return rails[0] if rails else f"{p}_{supply}"
    nets = [net(p) if (net(p) in ("vdd", "0") or p not in dc) else p for p in ports]
    node_of = {n: nets[i] for i, p in enumerate(ports) for n in names[p]}
    pulls = {p: ("0" if rail_net(r) == "vdd" else "vdd") for p, r in dc.items() if node_of[p] == p}
    leak = [net(p, "vleak") for p in ports]
    opens = [n for n in nets + leak if n not in ("vdd", "vleak", "0") and n not in pulls]
    stop = f"{b['period']:.4g}"
    fixed = {p: (c["vdd"] if node_of[p] == "vdd" else 0.0) for p in dc if node_of[p] in ("vdd", "0")}
    samples = [{"name": f"dc_{p}".lower(), "node": p, "at": stop} for p in dc if p not in fixed]
    floating = []
    for f in floats:
        group = next((p for p in ports if f in names[p]), None)
        if group is None or rail_net(f) is not None:
            raise InputError(f"[dc] float {f}: must be a signal port of {cell}")
        tied = [rail_net(n) for n in sorted(names[group]) if rail_net(n)]
        if tied:
            # Magic merged the port into a rail: it sits on that rail whatever pulls it
            for tag in ("up", "dn", "neg"):
                fixed[f"{f}_{tag}"] = c["vdd"] if tied[0] == "vdd" else 0.0
            continue
        for tag, rail in (("up", "vdd"), ("dn", "0"), ("neg", "vneg")):
            node = f"{f}_{tag}"
            # every other port on its rail (an unused signal port on its own open net)
            inst = [node if p == group else (rail_net(p) or f"{p}_{tag}") for p in ports]
            opens += [n for n in inst if n not in ("vdd", "0", node)]
            floating.append({"nets": inst, "node": node, "rail": rail})
            samples.append({"name": f"dc_{node}".lower(), "node": node, "at": stop})
    text = tools.render("truth.sp.j2", kind="dc", cell=cell, corner=corner, vdd=c["vdd"], temp=c["temp"],
                        lib=c["lib"], models=models.lib_for([netlist]), netlist=netlist.resolve(), dut_nets=nets,
                        pulls=pulls, pull_ohms=d["pull_ohms"], leak_nets=leak, opens=sorted(set(opens)),
                        floating=floating,
                        samples=samples, step=b["step"], stop=stop)
    return text, fixed


def ngspice_cmd(deck: Path, log: Path) -> list[str]:
    """ngspice in batch mode on deck, everything it prints written to log (-o) in the order it
    printed it. On a pipe its terminal text is not that: stdout is buffered in blocks and stderr
    is not, so a measure's error (stderr) lands inside a half-flushed measure line (stdout)
    and cuts a number in two (measured: 3 of 600 lines of a deck with failing measures)."""
    return ["ngspice", "-b", "-o", str(Path(log).resolve()), str(Path(deck).resolve())]


def ngspice_log(log: Path) -> str:
    """The text of a log ngspice wrote with -o (need_output: present and not empty)."""
    return tools.need_output(log, "ngspice").read_text(errors="replace")


def ngspice_failed(e: ToolError, log: Path) -> ToolError:
    """e (ngspice exited non-zero or crashed) quoting the end of its log, where ngspice -o writes
    what it says (its terminal shows only its banner); e.output holds the log. A time-out is
    returned as it is."""
    if isinstance(e, ToolTimeout) or not log.is_file():
        return e
    text = log.read_text(errors="replace")
    said = tail(text)
    what = str(e).split("; its last lines:")[0].removesuffix(" and printed nothing")    # the runner's two forms
    err = ToolError(f"{what}; {log.name} ends: {said}" if said else str(e))
    err.output = text
    return err


def asked(deck: str) -> dict[str, bool]:
    """Every measure the deck asks for (lower case, as ngspice prints it) -> whether it times a
    crossing (trig/targ, when), which ngspice reports failed where the crossing does not happen."""
    return {m.group(1).lower(): bool(_CROSSING.search(m.group(2))) for m in _ASK.finditer(deck)}


def reported_failed(text: str) -> set[str]:
    """The measures (lower case) that ngspice's text reports it could not take."""
    return {m.group(1).lower() for m in _FAILED.finditer(text)}


def measured(text: str, names, may_fail=frozenset(), what: str = "ngspice",
             failed: set[str] | None = None) -> tuple[dict[str, float], set[str]]:
    """The number text gives for each of names ("name = number", lines of other names ignored),
    and those of may_fail that ngspice reports failed (in text, or the set `failed` read from its
    log). Every other name without a number is refused (ToolError) naming it and why: ngspice
    reported it failed, its line is garbled (no finite number, or trailing text that is not
    "key= number"), or text has no line for it."""
    names = [n.lower() for n in names]
    want = set(names)
    vals: dict[str, float] = {}
    garbled: dict[str, str] = {}
    for line in text.splitlines():
        m = _VALUE.match(line)
        if not m or m.group(1).lower() not in want:
            continue
        name = m.group(1).lower()
        try:
            v = float(m.group(2))
        except ValueError:
            v = math.nan
        if math.isfinite(v) and _TRAILER.match(m.group(3)):
            vals.setdefault(name, v)
        else:
            garbled[name] = line.strip()[:60]
    failed = (reported_failed(text) if failed is None else set(failed)) & want
    bad = []
    for n in names:
        if n in garbled:
            bad.append(f"{n} garbled ({garbled[n]!r})")
        elif n in vals:
            continue
        elif n in failed:
            if n not in may_fail:
                bad.append(f"{n} failed")
        else:
            bad.append(f"{n} missing (no line gives it)")
    if bad:
        more = f" and {len(bad) - 4} more" if len(bad) > 4 else ""
        raise ToolError(f"{what}: {len(bad)} of {len(names)} measures without a number: "
                        f"{'; '.join(bad[:4])}{more}")
    return vals, failed - set(vals)


@tools.reads_output("ngspice's log of a check's bench: every measure the deck asks for (name = number) and 'SPLAB done'")
def read_measures(text: str, deck: str) -> dict[str, float]:
    """Every measure deck asks for, each a number: a run cut short (no 'SPLAB done' after the last
    measure), a measure ngspice reports failed, a garbled or a missing line is refused."""
    names = asked(deck)
    if not names:
        raise ToolError("ngspice: the bench asks for no measure")
    tools.need_marker(text, DONE, "ngspice")
    return measured(text, names)[0]


def run_ngspice(bench: str, workdir: Path, name: str, timeout: float | None) -> dict[str, float]:
    """Run a bench (truth.sp.j2); its measures, every one a number (read_measures)."""
    workdir.mkdir(parents=True, exist_ok=True)
    path, log = workdir / f"{name}.sp", workdir / f"{name}.log"
    path.write_text(bench)
    log.unlink(missing_ok=True)          # a log of an earlier run is never read as this one's
    try:
        tools.run(ngspice_cmd(path, log), workdir, tools.timeout_for("ngspice", timeout), tool="ngspice")
    except ToolError as e:
        raise ngspice_failed(e, log) from None
    return read_measures(ngspice_log(log), bench)


def node_value(swing: dict, want_of: dict, k: int) -> int:
    """Logic value of a swing node in vector k, from the output it `follows` ("Y" or "!Y")."""
    f = swing.get("follows")
    if not f:
        raise InputError(f"swing node {swing['node']} states no `follows` output")
    inv = f.startswith("!")
    try:
        return want_of[(k, f.lstrip("!"))] ^ inv
    except KeyError:
        raise InputError(f"swing node {swing['node']} follows {f}, which is not an output") from None


def judge_truth(meas: dict, expect: list, data: dict, vdd: float) -> tuple[list[str], int, int, dict]:
    """Problems, vectors passed, vectors judged (those with an output not "x"), swing levels. A
    table that judges no vector (every expected output "x") decides nothing and fails."""
    lv = SETUP["levels"]
    bad, judged, failed_vecs = [], set(), set()
    for key, k, out, want in expect:
        if key not in meas:
            raise ToolError(f"ngspice did not measure {key}")
        v = meas[key]
        if dont_care(want):
            continue
        judged.add(k)
        good = v > lv["high"] * vdd if int(want) else v < lv["low"] * vdd
        if not good:
            failed_vecs.add(k)
            bad.append(f"vector {k}: {out} = {v:.3f} V, want {want}")
    if not judged:
        bad.append("no vector judged: every expected output of the [truth] table is x")
    want_of = {(k, out): int(want) for _, k, out, want in expect if not dont_care(want)}
    swings = {}
    for s in data.get("swing", []):
        node, hi, lo = s["node"], None, None
        for k in sorted({k for _, k, _, _ in expect}):
            key = f"v{k}_sw_{node}".lower()
            if key not in meas:
                raise ToolError(f"swing node {node} not measured (is it labelled?)")
            v, bit = meas[key], node_value(s, want_of, k)
            # the swing a reader can rely on: the worst (lowest) logic 1 minus the worst (highest) logic 0
            if bit:
                hi = v if hi is None else min(hi, v)
            else:
                lo = v if lo is None else max(lo, v)
        if hi is None or lo is None:
            raise InputError(f"swing node {node}: the truth table never drives it both ways")
        swings[node] = {"high": hi, "low": lo, "swing": hi - lo}
        if hi - lo < s["min_swing"]:
            bad.append(f"swing {node}: worst 0 {lo:.3f} V, worst 1 {hi:.3f} V = {hi - lo:.3f} V < {s['min_swing']} V")
    return bad, len(judged) - len(failed_vecs), len(judged), swings


def judge_dc(meas: dict, data: dict, vdd: float) -> list[str]:
    margin = float(data["dc"].get("margin", 0.05))
    bad = []
    for pin in data["dc"].get("float", []):
        for tag, target in (("up", vdd), ("dn", 0.0)):
            v = meas.get(f"dc_{pin}_{tag}".lower())
            if v is None or abs(v - target) > margin:
                rail = "VPWR" if tag == "up" else "VGND"
                bad.append(f"{pin} pulled to {rail} = {v if v is None else round(v, 3)} V, want {target} V +- {margin}")
        # pulled below VGND, the forward junction must clamp it (a pin that reaches no diode does not)
        v, floor = meas.get(f"dc_{pin}_neg".lower()), float(data["dc"]["clamp"])
        if v is None or v < floor:
            bad.append(f"{pin} pulled to -VDD = {v if v is None else round(v, 3)} V, want a clamp above {floor} V")
    for pin, rail in data["dc"].items():
        if pin in ("margin", "float", "clamp"):
            continue
        v = meas.get(f"dc_{pin}".lower())
        target = vdd if rail_net(rail) == "vdd" else 0.0
        if v is None or abs(v - target) > margin:
            bad.append(f"{pin} = {v if v is None else round(v, 3)} V, want {rail} ({target} V) +- {margin}")
    leak = abs(meas.get("ileak", float("inf")))
    if leak > SETUP["dc"]["max_leak"]:
        bad.append(f"VPWR leakage {leak:.3g} A > {SETUP['dc']['max_leak']} A")
    return bad


def check_sim(netlist: Path | None, cell: str, data, corner: str, workdir: Path,
              timeout: float | None = None, extract_error: str = "") -> CheckResult:
    name = f"sim_{corner}"

    def body() -> CheckResult:
        d = as_dict(data)
        if netlist is None:
            raise ToolError(f"no R+C extraction: {extract_error}")
        ports = subckt_ports(netlist, cell)
        net = model_units(Path(netlist))
        vdd = corner_of(d, corner)["vdd"]
        where = Path(workdir) / "sim"
        if "truth" in d:
            bench, expect = truth_bench(cell, ports, d, net, corner)
            meas = run_ngspice(bench, where, name, timeout)
            bad, ok, n, swings = judge_truth(meas, expect, d, vdd)
            return CheckResult(name, cell, not bad, figure=f"{ok}/{n} vectors", details=bad,
                               data={"swing": swings, "vdd": vdd})
        if "sequential" in d:
            bench, st = seq.bench(cell, ports, d, net, corner)
            if not d.get("verilog"):
                raise InputError(f"cell data of {cell} names no Verilog model")
            want = seq.expected(Path(d["verilog"]), d.get("name", cell), d["sequential"], st,
                                where / f"model_{corner}", timeout)
            meas = run_ngspice(bench, where, name, timeout)
            bad, ok, n = seq.judge(meas, want, st, vdd)
            return CheckResult(name, cell, not bad, figure=f"{ok}/{n} samples", details=bad,
                               data={"vdd": vdd})
        if "dc" in d:
            bench, fixed = dc_bench(cell, ports, d, net, corner)
            meas = run_ngspice(bench, where, name, timeout)
            meas.update({f"dc_{p}".lower(): v for p, v in fixed.items()})
            bad = judge_dc(meas, d, vdd)
            return CheckResult(name, cell, not bad, figure="dc ok" if not bad else "dc fails", details=bad,
                               data={k: v for k, v in meas.items()})
        raise InputError(f"cell data of {cell} has none of [truth], [dc] or [sequential]")
    return guarded(name, cell, body)
