"""Small GDS files for grader tests, drawn with gdstk on kit layers (read from the rule table)."""
from __future__ import annotations

from pathlib import Path

import gdstk

from splab130.rules import rules


def box(cell: gdstk.Cell, layer: str, x0, y0, x1, y1, purpose="drawing"):
    l, d = rules().gds(layer, purpose)
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=l, datatype=d))


def frame_cell(name: str, width=1.38, drawn=True) -> gdstk.Cell:
    """A frame like the starter's (rails, nwell, areaid, boundary), plus a gate (poly across a diff box) when drawn."""
    c = gdstk.Cell(name)
    h = rules().template["row"]["height"]
    box(c, "prBoundary", 0, 0, width, h)
    box(c, "areaid.standardc", 0, 0, width, h)
    box(c, "nwell", -0.19, 1.305, width + 0.19, 2.91)
    box(c, "met1", 0, -0.24, width, 0.24)
    box(c, "met1", 0, h - 0.24, width, h + 0.24)
    if drawn:
        box(c, "diff", 0.3, 0.5, 1.0, 0.9)
        box(c, "poly", 0.6, 0.37, 0.75, 1.03)
    return c


def write(path: Path, *cells: gdstk.Cell) -> Path:
    lib = gdstk.Library()
    for c in cells:
        lib.add(c)
    path.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(path))
    return path


def good(folder: Path, name: str, **kw) -> Path:
    return write(folder / f"{name}.gds", frame_cell(name, **kw))
