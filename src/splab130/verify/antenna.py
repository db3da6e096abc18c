"""The antenna check: per net reaching a gate, the partial (per-layer) antenna ratio.

For each layer of the antenna table (rules/antenna_table.py), lowest first, the net is followed
from the gate through that layer and the layers below only (the partial model: a jump up to a
higher layer breaks the run a lower layer's etch sees). On that piece of the net:
    wire ratio  = (side area of the layer (perimeter x thickness) + surface of the cuts landing on
                   it) / gate area reached
    cut ratio   = drawn cut area / gate area reached
against the tech file's limit: ratio, raised by const + slope x A where diffusion of area A (a diode,
a drain) is on the same piece. Thicknesses are the stricter of the document and the kit.

check_antenna() is the project's own computation (KLayout geometry); magic_antenna() runs Magic's
`antennacheck` on the same GDS, and the report gives both. Measured against Magic 8.3 on the
generated shapes (tests/cases/antenna_shapes.py): without diffusion on the net the two give the same
ratio to 0.01 (Magic too adds each cut's area to the metal it lands on), so they agree one grid step
each side of every limit. With a diode on the net Magic's limit is laxer than the tech file's
formula: with 0.4489 um2 of diode on an li1 piece it reported its li1 limit reached only at a ratio
of about 1100, where the formula gives 75 + 450 x 0.4489 = 277. This check keeps the formula (the
stricter; OpenROAD's limits on the block are the same figures, pnr/antenna_cross.py) and fails
such a net whatever Magic says; a pass needs both.
"""
from __future__ import annotations

import math
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from ..errors import InputError, ToolError, ToolTimeout
from ..rules import LAYERS, rules
from ..rules.antenna_table import AntennaLayer, antenna_table
from ..tools import tail
from . import tools
from .common import read_gds
from .result import CheckResult

# kit layers read from the GDS; each conductor's cut to the one below (None: bottom)
CONDUCTORS = ("poly", "li1", "met1", "met2", "met3", "met4", "met5")
CUTS = {"licon1": ("diffnode", "poly", "li1"), "mcon": ("li1", "met1"), "via": ("met1", "met2"),
        "via2": ("met2", "met3"), "via3": ("met3", "met4"), "via4": ("met4", "met5")}
# the cuts whose surface counts into a wire's antenna area: those that land on it from below or above
# (Magic's extractor adds a contact's cut area to the metal of the plane it searches)
LANDING = {"poly": ("licon1",), "li1": ("licon1", "mcon"), "met1": ("mcon", "via"), "met2": ("via", "via2"),
           "met3": ("via2", "via3"), "met4": ("via3", "via4"), "met5": ("via4",)}
# Magic's plane names in its antennacheck messages -> kit layer (the plane's wire)
MAGIC_PLANES = {"locali": "li1", "metal1": "met1", "metal2": "met2", "metal3": "met3", "metal4": "met4",
                "metal5": "met5"}
MAGIC_CUT_OF = {"li1": "licon1", "met1": "mcon", "met2": "via", "met3": "via2", "met4": "via3", "met5": "via4"}


@dataclass
class LayerRatio:
    layer: str
    ratio: float          # antenna area / gate area
    limit: float
    gate: float           # um2 of gate reached on this piece
    diff: float           # um2 of diffusion reached on this piece
    area: float           # antenna area (um2)

    @property
    def passed(self) -> bool:
        return self.ratio <= self.limit + 1e-9

    def to_dict(self) -> dict:
        return {"ratio": round(self.ratio, 3), "limit": round(self.limit, 3), "gate": round(self.gate, 6),
                "diff": round(self.diff, 6), "area": round(self.area, 6)}


@dataclass
class NetRatios:
    net: str
    layers: dict[str, LayerRatio] = field(default_factory=dict)


def _read(gds: Path, cell: str) -> tuple[kdb.Layout, kdb.Cell]:
    layout = read_gds(gds, cell)
    top = layout.cell(cell)
    top.flatten(True)          # a routed block is hierarchical: its cells' nets join the routing's
    for c in [layout.cell(i) for i in layout.each_top_cell()]:
        if c.cell_index() != top.cell_index():
            c.delete()         # other top cells would make a second top circuit
    return layout, top


def _level_of(kit: str) -> int:
    return antenna_table().layer(kit).level


def _extract(layout: kdb.Layout, top: kdb.Cell, max_level: int, texts: dict | None = None):
    """Connectivity through the conductors and cuts of level <= max_level; returns (l2n, layers).
    texts: kit layer -> [(gds layer, datatype)] whose texts name the nets (default: the label and
    pin purposes of li1 to met5)."""
    R = rules()
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    L = {}
    for name in ("diff", "tap", "poly", *CUTS, *CONDUCTORS[1:]):
        L[name] = l2n.make_layer(layout.layer(*R.gds(name)), name)
    L["gate"] = L["poly"] & L["diff"]
    l2n.register(L["gate"], "gate")
    L["diffnode"] = (L["diff"] - L["poly"]) + L["tap"]
    l2n.register(L["diffnode"], "diffnode")
    if texts is None:
        texts = {}
        for kit in ("li1", "met1", "met2", "met3", "met4", "met5"):
            for purpose in ("label", "pin"):
                name = LAYERS.get(purpose, {}).get(kit)
                if name and name in R.tech.gds:
                    texts.setdefault(kit, []).append(R.tech.gds[name])
    text_layers = []
    for kit, pairs in texts.items():
        for i, pair in enumerate(pairs):
            text_layers.append((kit, l2n.make_text_layer(layout.layer(*pair), f"{kit}_text{i}")))
    live = [c for c in CONDUCTORS if _level_of(c) <= max_level]
    for c in live + ["gate", "diffnode"]:
        l2n.connect(L[c])
    l2n.connect(L["gate"], L["poly"])
    for cut, sides in CUTS.items():
        if _level_of(cut) > max_level:
            continue
        l2n.connect(L[cut])
        for s in sides:
            if s in L and (s in ("diffnode", "poly") or s in live):
                l2n.connect(L[cut], L[s])
    for kit, t in text_layers:
        if kit in live:
            l2n.connect(L[kit], t)
    l2n.extract_netlist()
    return l2n, L


def _area(region: kdb.Region, dbu: float) -> float:
    return region.merged().area() * dbu * dbu


def _perimeter(region: kdb.Region, dbu: float) -> float:
    return region.merged().perimeter() * dbu


def net_ratios(gds: str | Path, cell: str, texts: dict | None = None) -> list[NetRatios]:
    """Every net that reaches a gate, with the ratio of each antenna layer (only layers it uses).
    Pieces of one net that carry the same name (a partial model splits a net) share one entry: the
    worst piece of each layer. texts: as _extract's."""
    layout, top = _read(Path(gds), cell)
    dbu = layout.dbu
    table = antenna_table()
    judged = [l for l in table.layers if l.kit in CONDUCTORS or l.kit in CUTS]
    levels = sorted({l.level for l in judged})
    nets: dict[str, NetRatios] = {}
    named: dict[tuple, str] = {}       # gate box -> the name its net has where it is joined highest
    for level in reversed(levels):     # highest first: a lower piece takes the name of its whole net
        l2n, L = _extract(layout, top, level, texts)
        circuit = l2n.netlist().top_circuit()
        if circuit is None:
            continue
        for net in circuit.each_net():
            gates = l2n.shapes_of_net(net, L["gate"], True)
            gate = _area(gates, dbu)
            if gate <= 0:
                continue
            boxes = [tuple(p.bbox().to_s() for _ in [0]) for p in gates.merged().each()]
            if net.name:
                for b in boxes:
                    named.setdefault(b, net.name)
            key = net.name or next((named[b] for b in boxes if b in named), None) or _net_key(l2n, net, L, dbu)
            diff = _area(l2n.shapes_of_net(net, L["diffnode"], True), dbu)
            entry = nets.setdefault(key, NetRatios(key))
            for lay in (l for l in judged if l.level == level):
                shapes = l2n.shapes_of_net(net, L[lay.kit], True)
                if shapes.is_empty():
                    continue
                area = lay.antenna_area(_perimeter(shapes, dbu), _area(shapes, dbu))
                if lay.model == "sidewall":
                    area += sum(_area(l2n.shapes_of_net(net, L[c], True) & shapes, dbu)
                                for c in LANDING.get(lay.kit, ()))
                prev = entry.layers.get(lay.kit)
                r = LayerRatio(lay.kit, area / gate, limit_of(lay, diff), gate, diff, area)
                if prev is None or r.ratio / r.limit > prev.ratio / prev.limit:
                    entry.layers[lay.kit] = r
    return sorted(nets.values(), key=lambda n: n.net)


def limit_of(lay: AntennaLayer, diff: float) -> float:
    """The tech file's limit with diff um2 of diffusion on the piece; a layer whose diode term is
    `none` is not judged at all once diffusion is there (as Magic does)."""
    if diff > 0 and lay.diff_const is None:
        return math.inf
    return lay.limit(diff)


def _net_key(l2n, net, L, dbu: float) -> str:
    """A stable name: the net's label if it has one, else where its first gate lies."""
    if net.name:
        return net.name
    b = l2n.shapes_of_net(net, L["gate"], True).bbox()
    return f"gate@({b.left * dbu:.3f},{b.bottom * dbu:.3f})"


def check_antenna(gds: str | Path, cell: str, magic: bool = False, workdir: Path | None = None,
                  timeout: float | None = None) -> CheckResult:
    """The project's antenna check on one GDS; with magic=True, Magic's antennacheck beside it (the
    two must agree on pass/fail, or the check fails and says so)."""
    t0 = time.monotonic()
    res = CheckResult("antenna", cell, False)
    try:
        nets = net_ratios(gds, cell)
    except InputError as e:
        res.error, res.figure = str(e), "not run"
        return res
    worst: dict[str, float] = {}
    for n in nets:
        for lay, r in n.layers.items():
            worst[lay] = max(worst.get(lay, 0.0), r.ratio / r.limit if r.limit else math.inf)
            if not r.passed:
                res.details.append(f"{n.net} {lay}: ratio {r.ratio:.1f} > limit {r.limit:.1f} "
                                   f"(gate {r.gate:.4f} um2, diffusion {r.diff:.4f} um2)")
    res.data = {"nets": {n.net: {k: v.to_dict() for k, v in n.layers.items()} for n in nets},
                "worst_fraction": {k: round(v, 4) for k, v in worst.items()},
                "failing_layers": sorted({d.split()[1].rstrip(":") for d in res.details})}
    ours_pass = not res.details
    res.passed = ours_pass
    if magic:
        mres = magic_antenna(gds, cell, Path(workdir or Path(gds).parent / "antenna"), timeout)
        for v in mres.get("violations", []):
            # Magic's fraction of its limit, times our limit on the same layer's worst net
            ours = [n.layers[v["layer"]] for n in nets if v["layer"] in n.layers]
            if ours:
                worst_r = max(ours, key=lambda r: r.ratio / r.limit)
                v["ratio"] = round(v["fraction"] * worst_r.limit, 3)
        res.data["magic"] = mres
        if mres.get("error"):
            res.passed, res.error = False, f"magic antennacheck: {mres['error']}"
        elif mres["passed"] != ours_pass:
            res.passed = False
            res.details.append(f"Magic antennacheck {'passes' if mres['passed'] else 'fails'} where this "
                               f"check {'passes' if ours_pass else 'fails'}")
    res.figure = ", ".join(f"{k} {v:.0%} of limit" for k, v in worst.items() if k in ("li1", "met1", "met2")) \
        or "no gate"
    res.seconds = time.monotonic() - t0
    return res


# Magic's antennacheck (extflat/EFantenna.c) prints, between its start and end lines, a count every
# 100 gates and, for each violation with `antennacheck debug`, one block of 4 or 5 lines; nothing else.
ANT_START, ANT_END = "Running antenna checks.", "antennacheck finished."
ANT_PROGRESS = re.compile(r"^\d+ gates analyzed\.$")
ANT_CELL = re.compile(r"^Cell: \S+$")
ANT_BLOCK = (re.compile(r"^Antenna violation detected at plane (\S+)( contact)?$"),
             re.compile(r"^Effective antenna ratio (\S+) > limit (\S+)$"),
             re.compile(r"^Gate rect \((-?\d+) (-?\d+)\) to \((-?\d+) (-?\d+)\)$"),
             re.compile(r"^Antenna rect \((-?\d+) (-?\d+)\) to \((-?\d+) (-?\d+)\)$"))


def magic_antenna(gds: str | Path, cell: str, workdir: Path, timeout: float | None = None) -> dict:
    """Magic's antennacheck: {"passed", "violations": [{layer, ratio, limit, fraction, gate}]}.
    Magic prints a ratio only where it finds a violation, scaled to the largest limit of its table;
    'fraction' (ratio / limit) is comparable to ours, 'ratio' is that fraction of our layer's limit.
    Output the reader refuses gives {"passed": False, "error": why}: never a pass."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        script = tools.render("magic_antenna.tcl.j2", gds=Path(gds).resolve(), cell=cell)
        log = tools.magic(script, workdir, tools.timeout_for("extract", timeout), name="antenna")
        found = read_antennacheck(log)
    except ToolTimeout:
        raise          # the machine was slow: the check says nothing (guarded marks it timed out)
    except (ToolError, InputError) as e:
        return {"passed": False, "violations": [], "error": str(e).splitlines()[0]}
    table = antenna_table()
    out = []
    for v in found:
        frac = v["magic_ratio"] / v["magic_limit"] if v["magic_limit"] else math.inf
        ours = table.layer(v["layer"]).ratio
        out.append({**v, "fraction": round(frac, 7), "ratio": round(frac * ours, 3)})
    return {"passed": not out, "violations": out}


@tools.reads_output("Magic's antennacheck output (antennacheck debug)")
def read_antennacheck(log: str) -> list[dict]:
    """Every violation Magic's antennacheck printed: {layer, magic_ratio, magic_limit, gate}, the
    layer a kit layer of the antenna table. Refused (ToolError) unless the check started and
    finished (its own lines, then the script's 'SPLAB done'), every line between them is one Magic
    prints there, every violation block is whole, and its plane is one the table judges: an
    unread line could be a violation, and a violation not read is a pass that was never earned."""
    lines = [l.strip() for l in log.splitlines()]
    if ANT_START not in lines:
        raise ToolError(f"magic antennacheck did not start (no '{ANT_START}'); its last lines: {tail(log)}")
    first = lines.index(ANT_START) + 1
    if ANT_END not in lines[first:]:
        raise ToolError(f"magic antennacheck did not finish (no '{ANT_END}'); its last lines: {tail(log)}")
    last = lines.index(ANT_END, first)
    if "SPLAB done" not in lines[last:]:
        raise ToolError("magic antenna script stopped after antennacheck (no 'SPLAB done')")
    body = [l for l in lines[first:last] if l and not ANT_PROGRESS.match(l) and not ANT_CELL.match(l)]
    found, i = [], 0
    while i < len(body):
        m = ANT_BLOCK[0].match(body[i])
        if not m:
            raise ToolError(f"magic antennacheck printed a line this check cannot read: '{body[i][:120]}'")
        parts = [m]
        for k, pat in enumerate(ANT_BLOCK[1:], 1):
            got = pat.match(body[i + k]) if i + k < len(body) else None
            if got is None and k < 3:           # ratio and gate are required; the antenna rect not
                said = body[i + k][:120] if i + k < len(body) else "nothing"
                raise ToolError(f"magic antennacheck violation at plane {m.group(1)} is not whole: "
                                f"'{said}' where its {('ratio', 'gate rect')[k - 1]} line belongs")
            parts.append(got)
        i += 1 + sum(1 for p in parts[1:] if p is not None)
        plane, contact = m.group(1), bool(m.group(2))
        if plane not in MAGIC_PLANES:
            raise ToolError(f"magic antennacheck reports plane '{plane}', which no layer of the antenna table maps to")
        layer = MAGIC_PLANES[plane]
        if contact:
            layer = MAGIC_CUT_OF[layer]
        try:
            antenna_table().layer(layer)
        except KeyError:
            raise ToolError(f"magic antennacheck reports layer {layer}, which the antenna table does not judge") from None
        ratio, limit = parts[1].groups()
        try:
            ratio, limit = float(ratio), float(limit)
        except ValueError:
            raise ToolError(f"magic antennacheck ratio unreadable: '{parts[1].group(0)}'") from None
        found.append({"layer": layer, "magic_ratio": ratio, "magic_limit": limit,
                      "gate": [int(g) for g in parts[2].groups()]})
    return found


def pin_side_areas(gds: str | Path, cell: str, pins: list[str], layer: str = "li1") -> dict[str, float]:
    """Side area (perimeter x thickness, um2) of `layer` on each labelled pin's net, followed through
    that layer and the ones below only (what a LEF's ANTENNAPARTIALMETALSIDEAREA states for the cell's own
    wiring). A pin whose label is not found gets no entry."""
    layout, top = _read(Path(gds), cell)
    lay = antenna_table().layer(layer)
    l2n, L = _extract(layout, top, lay.level)
    circuit = l2n.netlist().top_circuit()
    out = {}
    for pin in pins:
        net = circuit.net_by_name(pin) if circuit is not None else None
        if net is None:
            continue
        shapes = l2n.shapes_of_net(net, L[layer], True)
        out[pin] = _perimeter(shapes, layout.dbu) * lay.thickness
    return out


def check_layer(gds: str | Path, cell: str, layer: str, workdir: Path,
                timeout: float | None = None) -> CheckResult:
    """One layer's ratio as a check of its own (`antenna_li1`, `antenna_met1`): every net's ratio
    on that layer within its limit by this check and by Magic's antennacheck. The figure gives the
    worst net's ratio and limit, and Magic's ratio where it reports one."""
    t0 = time.monotonic()
    full = check_antenna(gds, cell, magic=True, workdir=Path(workdir) / "antenna", timeout=timeout)
    name = f"antenna_{layer}"
    if full.error and "magic" not in full.data:
        return CheckResult(name, cell, False, figure="not run", error=full.error,
                           seconds=time.monotonic() - t0)
    ours = [(net, v[layer]) for net, v in full.data["nets"].items() if layer in v]
    magic = full.data.get("magic", {})
    mviol = [v for v in magic.get("violations", []) if v["layer"] == layer]
    res = CheckResult(name, cell, False, error=full.error if magic.get("error") else "")
    res.details = [d for d in full.details if d.split()[1].rstrip(":") == layer]
    res.details += [f"Magic antennacheck: {layer} ratio {v['ratio']} over its limit" for v in mviol]
    res.passed = not res.error and all(r["ratio"] <= r["limit"] + 1e-9 for _, r in ours) and not mviol
    if ours:
        net, worst = max(ours, key=lambda nr: nr[1]["ratio"] / nr[1]["limit"])
        m = f"Magic {mviol[0]['ratio']:.1f}" if mviol else "Magic under its limit"
        res.figure = f"{layer} ratio {worst['ratio']:.1f} / {worst['limit']:.0f} on {net} ({m})"
    else:
        res.figure = f"no {layer} on a gate's net"
    res.data = {"nets": {n: r for n, r in ours}, "magic": mviol}
    res.seconds = time.monotonic() - t0
    return res
