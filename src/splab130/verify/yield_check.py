"""The yield check: the relaxed rules of the yield table and two cuts per node where the width allows.

Reads one cell's GDS with klayout.db; lists every place that falls short. A cut whose hop cannot be
told (on no piece of a conductor it joins, or on two) is a place that falls short too, named; a GDS
with none of the table's layers is refused (nothing measured is no pass).
"""
from __future__ import annotations

import time
from pathlib import Path

import klayout.db as kdb

from ..errors import InputError
from ..rules import rules
from ..rules.yield_table import DoubleCut, YieldRow, yield_table
from .common import read_gds
from .result import CheckResult
from .tools import reads_output

KIT_LAYERS = ("nwell", "diff", "tap", "nsdm", "psdm", "poly", "licon1", "li1", "mcon", "met1")
# What a cut may stand on besides its double-cut rule's lower conductor: a licon1 on poly is a gate
# contact, a hop the diffusion node's rule does not judge (the table has no rule for poly hops). A cut
# on none of these, or on two pieces at once, joins no hop that can be told: it is reported.
ALSO_LANDS = {"licon1": ("poly",)}


@reads_output("the cell's GDS (the yield table's layers, flattened)")
def read_layers(gds: str | Path, cell: str) -> tuple[dict[str, kdb.Region], float]:
    """Flattened regions of the kit layers the yield rules use, keyed by kit name. InputError on a GDS
    missing, unreadable or cut short (KLayout stops at the record it cannot read), without the cell,
    or with none of the layers (no rule would measure anything)."""
    layout = read_gds(gds, cell)
    top = layout.cell(cell)
    R = rules()
    regions = {}
    for name in KIT_LAYERS:
        li = layout.find_layer(*R.gds(name))
        region = kdb.Region()
        if li is not None:
            region.insert(top.begin_shapes_rec(li))  # a flat copy: the layout is gone after return
        regions[name] = region.merged()
    if all(r.is_empty() for r in regions.values()):
        raise InputError(f"{gds}: {cell} has no yield layers (none of {', '.join(KIT_LAYERS)}): "
                         "nothing for the yield rules to measure")
    return regions, layout.dbu


def derived(L: dict[str, kdb.Region]) -> dict[str, kdb.Region]:
    """The layers the yield table names: ndiff, ptap, ntap, diff nodes and li1/met1 hops."""
    d = dict(L)
    d["ndiff"] = L["diff"] & L["nsdm"]
    d["ptap"] = L["tap"] & L["psdm"]
    d["ntap"] = L["tap"] & L["nsdm"]
    d["diff_node"] = (L["diff"] + L["tap"]).merged() - L["poly"]
    d["li1_met1"] = L["li1"] & L["met1"]
    return d


def _um(v: float, dbu: float) -> int:
    return int(round(v / dbu))


def _edges_where(ep: kdb.EdgePairs, dbu: float) -> list[str]:
    out = []
    for pair in ep.each():
        b = pair.bbox()
        out.append(f"({b.left * dbu:.3f},{b.bottom * dbu:.3f})-({b.right * dbu:.3f},{b.top * dbu:.3f})")
    return out


def check_row(row: YieldRow, d: dict[str, kdb.Region], dbu: float) -> list[str]:
    """Places where one enforced figure is not met."""
    m, v = row.measure, _um(row.enforced, dbu)
    opts = dict(metrics=kdb.Region.Euclidian)
    a = d[m["a"]]
    if m["kind"] == "width":
        ep = a.width_check(v, **opts)
    elif m["kind"] == "space":
        ep = a.space_check(v, **opts)
    elif m["kind"] == "separation":
        ep = a.separation_check(d[m["b"]], v, **opts)
        overlap = a & d[m["b"]]
        if not overlap.is_empty():   # overlapping shapes have no separation edge pair: report them too
            return _edges_where(ep, dbu) + [f"overlap at {p.bbox()}" for p in overlap.each()]
    elif m["kind"] == "enclosure":
        ep = a.enclosing_check(d[m["b"]], v, **opts)
        outside = d[m["b"]] - a
        if not outside.is_empty():
            return _edges_where(ep, dbu) + [f"outside at {p.bbox()}" for p in outside.each()]
    else:
        raise ValueError(f"unknown measure {m['kind']}")
    return _edges_where(ep, dbu)


_TWICE = kdb.ICplxTrans(2.0, 0.0, False, 0, 0)


def _centres(piece: kdb.Region, cut: int, along: int, across: int, axis: int) -> kdb.Region:
    """Where one cut's centre may sit on a conductor piece with that conductor's enclosure: `along`
    on the two sides facing `axis` (0: x, 1: y), `across` on the other two (all in dbu).
    Worked at twice the scale so that a half cut is whole, and eroded one unit short of the box, so a
    piece of exactly the room leaves a thin strip instead of nothing (on-grid shapes: exact)."""
    hx, hy = cut + 2 * along, cut + 2 * across     # the half box at twice the scale
    if axis:
        hx, hy = hy, hx
    return piece.transformed(_TWICE).sized(-(hx - 1), -(hy - 1), 2)


def cut_centres(pieces: list[tuple[kdb.Region, tuple[int, int]]], cut: int) -> kdb.Region:
    """Where one cut may sit (its centre, at twice the scale) with every bounding conductor's own
    enclosure: each piece eroded by its conductor's (along, across), the one-direction rule met in
    x or in y, whichever the cut takes."""
    out = kdb.Region()
    for axis in (0, 1):
        room = None
        for piece, (along, across) in pieces:
            c = _centres(piece, cut, along, across, axis)
            room = c if room is None else room & c
        out += room
    return out.merged()


def _corners(room: kdb.Region) -> list[tuple[int, int]]:
    pts = set()
    for poly in room.each():
        pts.update((pt.x, pt.y) for pt in poly.each_point_hull())
    return sorted(pts)


def fits_two(pieces: list[tuple[kdb.Region, tuple[int, int]]], dc: DoubleCut, dbu: float) -> bool:
    """True when two cuts fit on a hop: two places a cut may sit (`cut_centres`) whose cuts keep the
    yield cut spacing (Euclidean, as the spacing rows measure), in one overlap of the conductors or in
    two (the overlaps of one hop may be apart). The gap between two cuts grows with the distance
    between their centres in x and in y, so the farthest pair is a pair of corners of the room."""
    cut, space = _um(dc.size, dbu), _um(dc.space, dbu)
    pts = _corners(cut_centres(pieces, cut))
    # at twice the scale: cuts 2 * cut wide, 2 * space apart; the room is one unit wider each side
    # than the true centres (see _centres), so two corners are 2 farther apart in x and in y
    need = (2 * space) ** 2
    for i, (x1, y1) in enumerate(pts):
        for x2, y2 in pts[i + 1:]:
            gx = max(0, abs(x1 - x2) - 2 - 2 * cut)
            gy = max(0, abs(y1 - y2) - 2 - 2 * cut)
            if gx * gx + gy * gy >= need:
                return True
    return False


def _landing(sides: list[tuple[str, list[kdb.Region]]], cut: kdb.Region) -> list[tuple[str, int]]:
    """(conductor, piece index) of every piece, of every conductor listed, that the cut lands on."""
    return [(name, i) for name, pieces in sides for i, p in enumerate(pieces) if not p.interacting(cut).is_empty()]


def _pieces(d: dict[str, kdb.Region], layer: str) -> list[kdb.Region]:
    return [kdb.Region(p) for p in d[layer].each()]


def hops(dc: DoubleCut, d: dict[str, kdb.Region]):
    """Cuts grouped by the connected pair of conductor pieces they join: ({(lower, upper): cuts},
    lower pieces, upper pieces, undecided). A cut on a piece of what it may also stand on
    (ALSO_LANDS: a licon1 on poly) and one piece of the upper conductor is another kind of hop, not
    counted here; a cut on no piece of either side, or on two, is undecided: (cut, why) in the list."""
    low, up = dc.conductors
    lower, upper = _pieces(d, low), _pieces(d, up)
    below = [(low, lower)] + [(x, _pieces(d, x)) for x in ALSO_LANDS.get(dc.cut, ())]
    out: dict[tuple[int, int], list] = {}
    undecided: list[tuple[kdb.Polygon, str]] = []
    for cut in d[dc.cut].each():
        r = kdb.Region(cut)
        a, b = _landing(below, r), _landing([(up, upper)], r)
        why = [_lands(a, [n for n, _ in below]), _lands(b, [up])]
        if any(why):
            undecided.append((cut, "; ".join(w for w in why if w)))
        elif a[0][0] == low:
            out.setdefault((a[0][1], b[0][1]), []).append(cut)
    return out, lower, upper, undecided


def _lands(hits: list[tuple[str, int]], names: list[str]) -> str:
    """'' when the cut stands on exactly one piece; else why its hop cannot be told."""
    if len(hits) == 1:
        return ""
    if not hits:
        return f"on no {' or '.join(names)} piece"
    return f"on {len(hits)} pieces ({', '.join(n for n, _ in hits)}) at once"


def check_double_cut(dc: DoubleCut, d: dict[str, kdb.Region], dbu: float) -> list[str]:
    """Hops that hold one cut where two fit, and cuts whose hop cannot be told (`hops`). Room for two
    is judged on each conductor that bounds it (`dc.enclosures`) by that conductor's own enclosure of
    the cut: for an mcon, li1's on the li1 piece and met1's on the met1 piece (not met1's across their
    overlap); for a licon, the diffusion's on the diffusion piece (the li1 over it can grow at no
    cost)."""
    short = []
    bounds = [(i, dc.enclosure(c)) for i, c in enumerate(dc.conductors) if dc.enclosure(c) is not None]
    groups, lower, upper, undecided = hops(dc, d)
    for cut, why in undecided:
        b_ = cut.bbox()
        short.append(f"{dc.cut} at ({b_.left * dbu:.3f},{b_.bottom * dbu:.3f})-({b_.right * dbu:.3f},"
                     f"{b_.top * dbu:.3f}) {why}: its hop cannot be judged")
    for (a, b), cuts in groups.items():
        if len(cuts) != 1:
            continue
        piece = (lower[a], upper[b])
        pieces = [(piece[i], (_um(e.along, dbu), _um(e.across, dbu))) for i, e in bounds]
        if fits_two(pieces, dc, dbu):
            b_ = (d[dc.region] & lower[a] & upper[b]).bbox()
            short.append(f"{dc.region} at ({b_.left * dbu:.3f},{b_.bottom * dbu:.3f})-({b_.right * dbu:.3f},"
                         f"{b_.top * dbu:.3f}): 1 {dc.cut} where 2 fit")
    return short


def check_yield(gds: str | Path, cell: str) -> CheckResult:
    t0 = time.monotonic()
    res = CheckResult("yield", cell, False)
    try:
        table = yield_table()
        layers, dbu = read_layers(gds, cell)
    except InputError as e:
        res.error, res.figure = str(e), "not run"
        return res
    d = derived(layers)
    for row in table.rows:
        if row.enforced is not None:
            res.details += [f"{row.id} ({row.doc} {row.enforced:g} um): {w}" for w in check_row(row, d, dbu)]
    for dc in table.double_cuts:
        res.details += [f"{dc.id}: {w}" for w in check_double_cut(dc, d, dbu)]
    res.passed = not res.details
    res.figure = f"{len(res.details)} shortfalls"
    res.data = {"shortfalls": len(res.details)}
    res.seconds = time.monotonic() - t0
    return res
