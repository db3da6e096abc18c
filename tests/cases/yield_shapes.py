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
    return {"ndiff": ["diff", "nsdm"], "ptap": ["tap", "psdm"], "ntap": ["tap", "nsdm"]}.get(name, [name])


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


def double_cut_case(dc_id: str, cuts: int) -> Path:
    """A node exactly as large as two cuts need, holding `cuts` cuts."""
    t = yield_table()
    dc = next(d for d in t.double_cuts if d.id == dc_id)
    L, W = dc.room_along, dc.room_across
    if dc.region == "diff_node":
        shapes = [("diff", (0, 0, L, W)), ("nsdm", (0, 0, L, W))]
    else:
        shapes = [("li1", (0, 0, L, W)), ("met1", (0, 0, L, W))]
    for i in range(cuts):
        x0 = dc.along + i * (dc.size + dc.space)
        shapes.append((dc.cut, (x0, dc.across, x0 + dc.size, dc.across + dc.size)))
    name = f"{dc_id}_{cuts}"
    return _write(_lib(name, shapes), HERE / f"{name}.gds")
