"""The fixed splab130 cell template, checked on the drawn layers.

- boundary (prBoundary, else areaid.standardc) height 2.72 um (or 5.44), width a multiple of the
  0.46 um site, origin-independent;
- met1 rails of rail_width centred on the rail lines, full width: VGND bottom, VPWR top
  (double height: VGND, VPWR, VGND), each labelled with its net, and no met1 beyond the outer rails;
- every signal pin (inputs and outputs of the cell data) labelled on li1 (text on li1 pin or
  label purpose) inside a li1 drawing shape, and no li1 shape carrying two different pin names;
- areaid.standardc covering the whole boundary;
- devices only the template's nfet, pfet and antenna diode (from the plain extraction, read whole; a
  check asked for them that got no extraction fails as not run, naming why), and hvtp over every
  pfet gate (the hvt pull-up needs it; from the layers).
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from ..errors import InputError
from ..rules import rules
from .celldata import as_dict
from .common import guarded, read_gds
from .extract import read_netlist
from .result import CheckResult

NAME = "template"
BODY_PINS = ("VPB", "VNB")


class Layout:
    """One cell's layers as merged regions (dbu) and its texts, with um helpers."""

    def __init__(self, gds: Path, cell: str):
        self.ly = read_gds(gds, cell)
        self.cell = self.ly.cell(cell)
        self.dbu = self.ly.dbu

    def region(self, layer: str, purpose: str = "drawing") -> kdb.Region:
        li = self.ly.find_layer(*rules().gds(layer, purpose))
        return kdb.Region(self.cell.begin_shapes_rec(li)).merged() if li is not None else kdb.Region()

    def texts(self, layer: str, purposes=("pin", "label")) -> list[tuple[str, kdb.Point]]:
        out = []
        for p in purposes:
            try:
                li = self.ly.find_layer(*rules().gds(layer, p))
            except KeyError:
                continue
            if li is None:
                continue
            it = self.cell.begin_shapes_rec(li)
            while not it.at_end():
                s = it.shape()
                if s.is_text():
                    t = s.text.transformed(it.trans())
                    out.append((t.string, kdb.Point(t.x, t.y)))
                it.next()
        return out

    def box(self, x0: float, y0: float, x1: float, y1: float) -> kdb.Box:
        d = self.dbu
        return kdb.Box(round(x0 / d), round(y0 / d), round(x1 / d), round(y1 / d))

    def um(self, v: int) -> float:
        return round(v * self.dbu, 4)


def boundary(L: Layout) -> kdb.Box:
    for name in ("prBoundary", "areaid.standardc"):
        b = L.region(name).bbox()
        if not b.empty():
            return b
    return L.cell.bbox()


def check_size(L: Layout, b: kdb.Box, row: str = "std") -> list[str]:
    T = rules().template
    w, h = L.um(b.width()), L.um(b.height())
    bad = []
    if row == "hv":         # lab 11's thick-oxide row: one height of its own
        if abs(h - T["hv"]["height"]) > 1e-6:
            bad.append(f"height {h} um is not the hv row's {T['hv']['height']}")
    elif not any(abs(h - x) < 1e-6 for x in (T["row"]["height"], T["double"]["height"])):
        bad.append(f"height {h} um is neither {T['row']['height']} nor {T['double']['height']}")
    site = T["hv" if row == "hv" else "row"]["site_width"]
    if w <= 0 or abs(w / site - round(w / site)) > 1e-6:
        bad.append(f"width {w} um is not a multiple of the {site} um site")
    return bad


def rail_nets(L: Layout, b: kdb.Box, row: str = "std") -> list[tuple[str, int]]:
    """(net, y in dbu) of each rail line, bottom to top."""
    T = rules().template
    double = abs(L.um(b.height()) - T["double"]["height"]) < 1e-6
    nets = T["hv"]["rails"] if row == "hv" else T["double"]["rails"] if double else T["single"]["rails"]
    step = b.height() // (len(nets) - 1)
    return [(n, b.bottom + i * step) for i, n in enumerate(nets)]


def check_rails(L: Layout, b: kdb.Box, row: str = "std") -> list[str]:
    half = round(rules().template["row"]["rail_width"] / 2 / L.dbu)
    met1 = L.region("met1")
    labels = L.texts("met1")
    bad = []
    for net, y in rail_nets(L, b, row):
        rail = kdb.Region(kdb.Box(b.left, y - half, b.right, y + half))
        if not (rail - met1).is_empty():
            bad.append(f"{net} rail: met1 does not cover {L.um(b.width())} x {2 * L.um(half)} um at y={L.um(y)}")
        on = [t for t, p in labels if t == net and rail.interacting(kdb.Region(kdb.Box(p, p).enlarged(1))).count()]
        if not on:
            bad.append(f"{net} rail at y={L.um(y)} carries no {net} label on met1")
    outside = met1 - kdb.Region(kdb.Box(-10**9, b.bottom - half, 10**9, b.top + half))
    if not outside.is_empty():
        bad.append("met1 reaches beyond the outer rails")
    return bad


def check_pins(L: Layout, pins: list[str]) -> list[str]:
    li = L.region("li1")
    texts = L.texts("li1")
    bad = []
    seen: dict[int, set[str]] = {}
    shapes = list(li.each())
    for name, p in texts:
        hits = [i for i, poly in enumerate(shapes) if poly.inside(p) or _on_edge(poly, p)]
        if not hits:
            bad.append(f"pin label {name} at ({L.um(p.x)}, {L.um(p.y)}) is not on a li1 shape")
        for i in hits:
            seen.setdefault(i, set()).add(name)
    for names in seen.values():
        if len(names) > 1:
            bad.append(f"one li1 shape carries pins {', '.join(sorted(names))}")
    labelled = {n for n, _ in texts}
    for p in pins:
        if p not in labelled:
            bad.append(f"pin {p} has no label on li1")
    return bad


def _on_edge(poly: kdb.Polygon, p: kdb.Point) -> bool:
    return any(e.contains(p) for e in poly.each_edge())


def check_areaid(L: Layout, b: kdb.Box) -> list[str]:
    if not (kdb.Region(b) - L.region("areaid.standardc")).is_empty():
        return ["areaid.standardc does not cover the cell boundary"]
    return []


def check_hvtp(L: Layout) -> list[str]:
    gates = L.region("poly") & L.region("diff")
    pgates = gates & L.region("nwell")
    uncovered = pgates - L.region("hvtp")
    if not uncovered.is_empty():
        return [f"{uncovered.count()} pfet gate(s) without hvtp"]
    return []


def check_hvi(L: Layout) -> list[str]:
    """hv row: every gate under hvi (else it is a 1.8 V device), and no hvtp (not a g5v0 layer)."""
    gates = L.region("poly") & L.region("diff")
    bad = []
    uncovered = gates - L.region("hvi")
    if not uncovered.is_empty():
        bad.append(f"{uncovered.count()} gate(s) without hvi")
    if not L.region("hvtp").is_empty():
        bad.append("hvtp in an hv cell")
    return bad


def check_devices(netlist: Path, cell: str, row: str = "std") -> list[str]:
    """Devices of the cell's extraction that are not the row's template devices. The netlist is
    read whole (extract.read_netlist refuses one cut short or garbled); an X line's model is its
    last word before the parameters, and one that names another .subckt of the file is a
    subcell, not a device."""
    T = rules().template["row"]
    # the antenna diode is a template device too (lab 10's diode_2); nothing else is
    allowed = {T["device_nfet"], T["device_pfet"], T["device_diode"]}
    if row == "hv":         # the hv row has the thick-oxide pair only
        H = rules().template["thick_oxide"]
        allowed = {H["device_nfet"], H["device_pfet"]}
    subckts = read_netlist(netlist, cell)
    models = set()
    for _, elements in subckts.values():
        for line in elements:
            words = [w for w in line.split(" $", 1)[0].split() if "=" not in w]
            if line[0] in "Xx" and words[-1] not in subckts:
                models.add(words[-1])
    return [f"device {m} is not a template device" for m in sorted(models - allowed)]


def signal_pins(data: dict) -> list[str]:
    return [p for p in list(data.get("inputs") or []) + list(data.get("outputs") or [])]


def check_template(gds: Path, cell: str, data=None, netlist: Path | None = None,
                   no_netlist: str | None = None) -> CheckResult:
    """The template on the drawn layers, and the devices from the plain extraction: `netlist` when
    given; `no_netlist` says why there is none when the caller asked for the devices (the runner
    always does), and the check then fails as not run, naming it, whatever the layers show.
    Without either, only the layers are checked."""
    def body() -> CheckResult:
        L = Layout(gds, cell)
        b = boundary(L)
        if b.empty():
            raise InputError(f"{cell} is empty")
        row = as_dict(data).get("row", "std")
        parts = {"size": check_size(L, b, row)}
        parts["rails"] = check_rails(L, b, row) if not parts["size"] else ["rails not checked: size wrong"]
        parts["pins"] = check_pins(L, signal_pins(as_dict(data)))
        parts["areaid"] = check_areaid(L, b)
        layers = check_hvi(L) if row == "hv" else check_hvtp(L)
        unread = ""
        if netlist is not None:
            parts["devices"] = check_devices(netlist, cell, row) + layers
        elif no_netlist is not None:
            unread = f"devices not checked: {no_netlist or 'no netlist'}"
            parts["devices"] = [unread] + layers
        else:
            parts["devices"] = layers
        bad = [f"{k}: {m}" for k, ms in parts.items() for m in ms]
        ok = [k for k, ms in parts.items() if not ms]
        return CheckResult(NAME, cell, not bad, figure=f"{len(ok)}/{len(parts)} ok", details=bad, error=unread,
                           data={"width": L.um(b.width()), "height": L.um(b.height())})
    return guarded(NAME, cell, body)
