"""What the LEF and the datasheet read from a built cell's GDS: merged layer shapes, the shape a
label sits on, rectangles of a rectilinear polygon, contact counts.

Coordinates are handled in integer nanometres (the GDS grid) so merging and comparing is exact.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import gdstk

from ..errors import InputError
from ..rules import rules

NM = 1000  # database units of 1 nm per um


@dataclass
class CellGeom:
    name: str
    cell: gdstk.Cell
    boundary: tuple[int, int, int, int]      # prBoundary, nm

    @property
    def width_um(self) -> float:
        return (self.boundary[2] - self.boundary[0]) / NM

    @property
    def height_um(self) -> float:
        return (self.boundary[3] - self.boundary[1]) / NM


def read(gds: Path, cell: str) -> CellGeom:
    try:
        lib = gdstk.read_gds(str(gds))
    except Exception as e:      # gdstk raises plain RuntimeError/OSError on bad files
        raise InputError(f"{gds}: cannot read GDS ({e})") from None
    found = [c for c in lib.cells if c.name == cell]
    if not found:
        raise InputError(f"{gds}: no cell {cell}")
    c = found[0].copy(cell, deep_copy=True)
    c.flatten()
    R = rules()
    bnd = [p for p in c.polygons if (p.layer, p.datatype) == R.gds("prBoundary")]
    if not bnd:
        raise InputError(f"{gds}: cell {cell} has no prBoundary shape")
    (x0, y0), (x1, y1) = bnd[0].bounding_box()
    return CellGeom(cell, c, tuple(round(v * NM) for v in (x0, y0, x1, y1)))


def polys(g: CellGeom, layer: str, purpose: str = "drawing") -> list[gdstk.Polygon]:
    ld = rules().gds(layer, purpose)
    return [p for p in g.cell.polygons if (p.layer, p.datatype) == ld]


def merged(g: CellGeom, layer: str, purpose: str = "drawing") -> list[gdstk.Polygon]:
    """The layer's shapes merged into connected polygons (touching shapes join)."""
    ps = polys(g, layer, purpose)
    return gdstk.boolean(ps, [], "or", precision=1e-4) if ps else []


def count(g: CellGeom, layer: str) -> int:
    """Number of cut shapes (contacts, vias) drawn on a layer."""
    return len(polys(g, layer))


def labels(g: CellGeom, layer: str) -> dict[str, tuple[float, float]]:
    """Text labels on a layer's label purpose (Magic's GDS 'text' purpose), name -> position."""
    ld = rules().gds(layer, "label")
    return {l.text: l.origin for l in g.cell.labels if (l.layer, l.texttype) == ld}


def shape_at(shapes: list[gdstk.Polygon], xy: tuple[float, float]) -> list[gdstk.Polygon]:
    return [p for p in shapes if gdstk.inside([xy], p)[0]]


def to_rects(poly: gdstk.Polygon) -> list[tuple[int, int, int, int]]:
    """Split a rectilinear polygon into rectangles (nm): horizontal slabs between the polygon's
    y coordinates, then slabs with the same x spans stacked into one rectangle."""
    pts = [(round(x * NM), round(y * NM)) for x, y in poly.points]
    edges = [(pts[i], pts[(i + 1) % len(pts)]) for i in range(len(pts))]
    if any(a[0] != b[0] and a[1] != b[1] for a, b in edges):
        raise InputError(f"polygon with a non-rectilinear edge at {pts[0]} nm")
    ys = sorted({y for _, y in pts})
    slabs = []
    for ya, yb in zip(ys, ys[1:]):
        ym = (ya + yb) / 2
        xs = sorted(a[0] for a, b in edges if a[0] == b[0] and min(a[1], b[1]) < ym < max(a[1], b[1]))
        slabs.append((ya, yb, tuple(zip(xs[0::2], xs[1::2]))))
    rects, open_ = [], {}
    for ya, yb, spans in slabs:
        nxt = {}
        for s in spans:
            nxt[s] = open_.pop(s, ya)
        for (x0, x1), y0 in open_.items():
            rects.append((x0, y0, x1, ya))
        open_ = nxt
        last = yb
    for (x0, x1), y0 in open_.items():
        rects.append((x0, y0, x1, last))
    return sorted(rects, key=lambda r: (-r[1], r[0]))


def rect_polys(rects: list[tuple[int, int, int, int]]) -> list[gdstk.Polygon]:
    return [gdstk.rectangle((r[0] / NM, r[1] / NM), (r[2] / NM, r[3] / NM)) for r in rects]


def area_um2(ps: list[gdstk.Polygon]) -> float:
    return sum(p.area() for p in ps)


def difference_area(a: list[gdstk.Polygon], b: list[gdstk.Polygon]) -> float:
    """Area of a not covered by b (um^2)."""
    return area_um2(gdstk.boolean(a, b, "not", precision=1e-4)) if a else 0.0
