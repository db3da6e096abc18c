"""Small pass/fail layouts for every row of the yield table, generated into tests/cases/yield/.

Each pass shape sits exactly at the enforced value; its fail twin one grid step inside it.
"""
from __future__ import annotations

import os
from pathlib import Path

import gdstk

from splab130.rules import rules
from splab130.rules.yield_table import yield_table

HERE = Path(__file__).parent / "yield"


def _lib(cell: str, shapes: list[tuple[str, tuple[float, float, float, float]]]) -> gdstk.Library:
    R = rules()
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    c = lib.new_cell(cell)
    for layer, (x0, y0, x1, y1) in shapes:
        ly, dt = R.gds(layer)
        c.add(gdstk.rectangle((x0, y0), (x1, y1), layer=ly, datatype=dt))
    return lib


def _write(lib: gdstk.Library, path: Path) -> Path:
    """Atomic write: tests run in parallel workers."""
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(f".{os.getpid()}.tmp")
    lib.write_gds(tmp)
    tmp.replace(path)
    return path


def _region_layers(name: str) -> list[str]:
    """Kit layers that make up a derived layer of the yield check."""
    return {"ndiff": ["diff", "nsdm"], "ptap": ["tap", "psdm"], "ntap": ["tap", "nsdm"],
            "diff_node": ["diff", "nsdm"]}.get(name, [name])


def row_shapes(row, value: float):
    m, s = row.measure, 1.0
    if m["kind"] == "separation":
        return ([(l, (0, 0, s, s)) for l in _region_layers(m["a"])]
                + [(l, (s + value, 0, 2 * s + value, s)) for l in _region_layers(m["b"])])
    if m["kind"] == "enclosure":
        inner = (value, value, value + s, value + s)
        return ([(l, (0, 0, s + 2 * value, s + 2 * value)) for l in _region_layers(m["a"])]
                + [(l, inner) for l in _region_layers(m["b"])])
    if m["kind"] == "space":
        c = rules()[{"licon1": "licon_size", "mcon": "mcon_size"}[m["a"]]] if m["a"] != "met1" \
            else yield_table().enforced("defc_met1_width")
        return [(m["a"], (0, 0, c, c)), (m["a"], (c + value, 0, 2 * c + value, c))]
    if m["kind"] == "width":
        return [(m["a"], (0, 0, value, 2.0))]
    raise ValueError(m["kind"])


def row_case(row_id: str, passing: bool) -> Path:
    t = yield_table()
    row = next(r for r in t.rows if r.id == row_id)
    value = row.enforced if passing else round(row.enforced - t.grid, 6)
    name = f"{row_id}_{'pass' if passing else 'fail'}"
    return _write(_lib(name, row_shapes(row, value)), HERE / f"{name}.gds")


def _dc(dc_id: str):
    return next(d for d in yield_table().double_cuts if d.id == dc_id)


def _encl(dc, conductor: str) -> tuple[float, float]:
    """(along, across) a conductor encloses a pair of cuts by: its own rule where it bounds the room
    (dc.enclosures); else, as in dc.room, the largest of the others' (it covers every other)."""
    L, W = dc.room(conductor)
    return round((L - 2 * dc.size - dc.space) / 2, 6), round((W - dc.size) / 2, 6)


def _pair(dc, cuts: int, y: float = 0.0):
    """`cuts` cuts from the left of a pair whose first cut's lower-left corner is (0, y)."""
    return [(dc.cut, (i * (dc.size + dc.space), y, i * (dc.size + dc.space) + dc.size, y + dc.size))
            for i in range(cuts)]


def double_cut_case(dc_id: str, cuts: int) -> Path:
    """A node exactly as large as two cuts need on each conductor by its own enclosure, holding
    `cuts` cuts: each conductor is the pair's box grown by its (along, across)."""
    dc = _dc(dc_id)
    L = 2 * dc.size + dc.space
    shapes = []
    for c in dc.conductors:      # both conductors the cuts join cover the node (a cut joining nothing is no hop)
        ea, ec = _encl(dc, c)
        shapes += [(l, (-ea, -ec, L + ea, dc.size + ec)) for l in _region_layers(c)]
    shapes += _pair(dc, cuts)
    name = f"{dc_id}_{cuts}"
    return _write(_lib(name, shapes), HERE / f"{name}.gds")


def strip_case(dc_id: str, strip: str, cuts: int, short_by: int = 0) -> Path:
    """A hop on a narrowest strip of one conductor (`strip`: li1 at li.1 for an mcon) under a
    wide piece of the other: the strip is exactly as long as two cuts need by the strip's own
    enclosure of the cut, less `short_by` grid steps; the wide piece gives its own enclosure with
    room to spare (a 0.17 um li1 strip under a wide met1: met1's enclosure across the strip is never
    asked of the li1). Holds `cuts` cuts from the left."""
    t = yield_table()
    dc = _dc(dc_id)
    R = rules()
    wide = next(c for c in dc.conductors if c != strip)
    ea, ec = _encl(dc, strip)
    # its minimum width, or as wide as its own enclosure across a cut asks where that is more
    width = max({"li1": R.li_width, "met1": t.enforced("defc_met1_width")}[strip], dc.size + 2 * ec)
    L = round(2 * dc.size + dc.space + 2 * ea - short_by * t.grid, 6)
    y = round((width - dc.size) / 2, 6)                 # the cuts centred across the strip
    shapes = [(l, (-ea, 0, L - ea, width)) for l in _region_layers(strip)]
    wa, wc = _encl(dc, wide)
    spare = 1.0
    shapes += [(l, (-ea - wa - spare, y - wc - spare, L + wa + spare, y + dc.size + wc + spare))
               for l in _region_layers(wide)]
    shapes += _pair(dc, cuts, y)
    name = f"{dc_id}_{strip}_strip_{cuts}_short{short_by}"
    return _write(_lib(name, shapes), HERE / f"{name}.gds")


def split_hop_case(dc_id: str, cuts: int) -> Path:
    """One connected pair of conductors (lower piece, upper piece) whose overlap falls in two
    separate polygons, each with room for one cut only: a bar of the lower conductor under the two
    arms of a U of the upper one. `cuts` cuts, one per arm from the left. With two the hop is
    doubled; with one it is single though a second fits in the other arm, which a count per
    overlap polygon never sees. Each conductor gives exactly its own enclosure: the bar across,
    the arms along."""
    dc = _dc(dc_id)
    lower, upper = dc.conductors
    la, lc = _encl(dc, lower)
    ua, uc = _encl(dc, upper)
    one = dc.size + 2 * ua                 # an arm: room for one cut along, exactly
    W = dc.size + 2 * lc                   # the bar's width: room for one cut across, exactly
    span = 2.0                              # arm to arm: far beyond the cut spacing
    H = 1.0                                 # the U's height; its cross bar stays off the lower bar
    y0 = min(0.0, lc - uc)                  # the arms reach their own enclosure below the cuts
    shapes = [(l, (ua - la, 0, span - ua + la, W)) for l in _region_layers(lower)]
    shapes += [(l, box) for l in _region_layers(upper)
               for box in ((0, y0, one, H), (span - one, y0, span, H), (0, H - one, span, H))]
    for i in range(cuts):
        x0 = ua + i * (span - one)
        shapes.append((dc.cut, (x0, lc, x0 + dc.size, lc + dc.size)))
    name = f"{dc_id}_split_{cuts}"
    return _write(_lib(name, shapes), HERE / f"{name}.gds")


def two_hops_case(dc_id: str) -> Path:
    """One node of the lower conductor (room for two cuts) joined to two separate pieces of the
    upper one, one cut each: the node holds two cuts, but each hop holds one. A count per node
    passes it; per connected pair of conductors both hops fall short."""
    dc = _dc(dc_id)
    lower, upper = dc.conductors
    L, W = dc.room(lower)
    ea, ec = _encl(dc, lower)
    shapes = [(l, (0, 0, L, W)) for l in _region_layers(lower)]
    for i in range(2):
        x0 = ea + i * (dc.size + dc.space)
        shapes.append((dc.cut, (x0, ec, x0 + dc.size, ec + dc.size)))
        # each upper piece covers its own cut only (split at the middle of the cut space)
        ux0, ux1 = (0, x0 + dc.size + dc.space / 2 - 0.04) if i == 0 else (x0 - dc.space / 2 + 0.04, L)
        shapes += [(l, (ux0, 0, ux1, W)) for l in _region_layers(upper)]
    name = f"{dc_id}_two_hops"
    return _write(_lib(name, shapes), HERE / f"{name}.gds")
