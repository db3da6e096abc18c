"""The yield check: the relaxed rules of the yield table and two cuts per node where the width allows.

Reads one cell's GDS with klayout.db; lists every place that falls short.
"""
from __future__ import annotations

import time
from pathlib import Path

import klayout.db as kdb

from ..errors import InputError
from ..rules import rules
from ..rules.yield_table import DoubleCut, YieldRow, yield_table
from .result import CheckResult

KIT_LAYERS = ("nwell", "diff", "tap", "nsdm", "psdm", "poly", "licon1", "li1", "mcon", "met1")


def read_layers(gds: str | Path, cell: str) -> tuple[dict[str, kdb.Region], float]:
    """Flattened regions of the kit layers the yield rules use, keyed by kit name."""
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except Exception as e:  # klayout raises RuntimeError with a long message
        raise InputError(f"{gds}: cannot read GDS ({str(e).splitlines()[0]})") from None
    if not layout.has_cell(cell):
        raise InputError(f"{gds}: no cell named {cell}")
    top = layout.cell(cell)
    R = rules()
    regions = {}
    for name in KIT_LAYERS:
        li = layout.find_layer(*R.gds(name))
        region = kdb.Region()
        if li is not None:
            region.insert(top.begin_shapes_rec(li))  # a flat copy: the layout is gone after return
        regions[name] = region.merged()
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


def _fits(region: kdb.Region, dx: int, dy: int) -> bool:
    """True when a dx by dy box (dbu), in either orientation, fits inside the region."""
    for a, b in ((dx, dy), (dy, dx)):
        # erosion by (just under) half the box in each axis leaves something iff such a box fits
        # (Manhattan shapes); just under, so that a node of exactly the room counts as fitting
        if not region.sized(-(a // 2 - 1), -(b // 2 - 1), 2).is_empty():
            return True
    return False


def fits_two(region: kdb.Region, dc: DoubleCut, dbu: float) -> bool:
    """True when two cuts with the yield spacing and kit enclosures fit in the region: both in one
    polygon, or one in each of two polygons (the overlaps of one hop may be apart)."""
    if _fits(region, _um(dc.room_along, dbu), _um(dc.room_across, dbu)):
        return True
    one = (_um(dc.size + 2 * dc.along, dbu), _um(dc.room_across, dbu))
    return sum(_fits(kdb.Region(p), *one) for p in region.each()) >= 2


def _piece(pieces: list[kdb.Region], cut: kdb.Region) -> int | None:
    """The index of the one piece a cut lands on (None when on none or, oddly, on two)."""
    hit = [i for i, p in enumerate(pieces) if not p.interacting(cut).is_empty()]
    return hit[0] if len(hit) == 1 else None


def hops(dc: DoubleCut, d: dict[str, kdb.Region]):
    """Cuts grouped by the connected pair of conductor pieces they join: ({(lower, upper): cuts},
    lower pieces, upper pieces).
    A cut that does not join one piece of each is no hop (it is not counted)."""
    lower, upper = ([kdb.Region(p) for p in d[c].each()] for c in dc.conductors)
    out: dict[tuple[int, int], list] = {}
    for cut in d[dc.cut].each():
        r = kdb.Region(cut)
        a, b = _piece(lower, r), _piece(upper, r)
        if a is not None and b is not None:
            out.setdefault((a, b), []).append(cut)
    return out, lower, upper


def check_double_cut(dc: DoubleCut, d: dict[str, kdb.Region], dbu: float) -> list[str]:
    """Hops that hold one cut where two fit. A hop's room is the cut region (`dc.region`) on its
    pieces: on each conductor the region lies within (li1_met1 on both li1 and met1; diff_node on
    the diffusion piece only, as the li1 over it can grow at no cost)."""
    short = []
    room_all = d[dc.region]
    within = [(room_all - d[c]).is_empty() for c in dc.conductors]
    groups, lower, upper = hops(dc, d)
    for (a, b), cuts in groups.items():
        if len(cuts) != 1:
            continue
        room = room_all
        for inside, piece in zip(within, (lower[a], upper[b])):
            if inside:
                room = room & piece
        if fits_two(room, dc, dbu):
            b_ = room.bbox()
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
