"""DRC contexts: a cell is checked where it will live, between taps and abutted in rows.

Two placements go into one flat GDS top cell, side by side with a gap:
  tapped: tap | cell | tap
  array:  tap | cell | cell | cell | tap under tap | cell | llec | cell | tap (llec: the cell
          mirrored left-right, as placers flip cells), the upper row mirrored in y so the rows share
          a rail (VPWR for single height, VGND for double height), as a placer puts them. Together
          they meet every abutment a placer makes: right edge to left, right to right, left to left.
  staggered: tap | cell | tap over a mirrored row that shares the bottom rail and starts its cell
          where the upper cell ends (taps before it): each corner of the cell on that rail meets
          a tap beside it and a cell diagonally, the case where implants touched corner to corner.
A double-height cell gets a stack of taps (one per 2.72 um row, alternate ones mirrored).
Flat, so both DRC tools count every error once and an error box tells which placement it is in.
"""
from __future__ import annotations

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from ..errors import InputError
from ..rules import rules

ROOT = Path(__file__).resolve().parents[3]
TAP_CELL = "splab130__tap"
# The array rows' copies, left to right: False as drawn, True mirrored left-right (x -> -x). The
# lower row abuts right edge to left edge, the upper one (mirrored in y) right to right and left to
# left: every pairing a placer makes, with three copies a row so that a wide cell's middle copy stays
# as near a tap as a placer's tap pitch keeps it (a fourth copy put 15 um cells past LU.2's reach).
ARRAY_FLIPS = ((False, False, False), (False, True, False))
GAP = 10.0           # um between the two placements: far beyond any rule's reach
MARGIN = 0.5         # um: an error this near a copy of the cell is shown on that copy


# An affine map of the plane, (a, b, c, d, e, f): (x, y) -> (a x + b y + e, c x + d y + f).
Affine = tuple[float, float, float, float, float, float]
IDENTITY: Affine = (1.0, 0.0, 0.0, 1.0, 0.0, 0.0)


def _compose(outer: Affine, inner: Affine) -> Affine:
    a, b, c, d, e, f = outer
    A, B, C, D, E, F = inner
    return (a * A + b * C, a * B + b * D, c * A + d * C, c * B + d * D, a * E + b * F + e, c * E + d * F + f)


def _apply(t: Affine, x: float, y: float) -> tuple[float, float]:
    a, b, c, d, e, f = t
    return (a * x + b * y + e, c * x + d * y + f)


def _invert(t: Affine) -> Affine:
    a, b, c, d, e, f = t
    det = a * d - b * c
    ia, ib, ic, id_ = d / det, -b / det, -c / det, a / det
    return (ia, ib, ic, id_, -(ia * e + ib * f), -(ic * e + id_ * f))


def _ref_affine(ref: gdstk.Reference) -> Affine:
    """A gdstk reference's map: reflect in x (y -> -y) if asked, rotate, then move to the origin."""
    co, si = round(math.cos(ref.rotation or 0.0), 12), round(math.sin(ref.rotation or 0.0), 12)
    m = ref.magnification or 1.0
    r = -1.0 if ref.x_reflection else 1.0
    ox, oy = ref.origin
    return (m * co, -m * si * r, m * si, m * co * r, ox, oy)


@dataclass
class Contexts:
    gds: Path
    top: str
    regions: dict[str, tuple[float, float, float, float]] = field(default_factory=dict)
    # every copy of the cell in the contexts: (its box in context coordinates, map cell -> context)
    copies: list[tuple[tuple[float, float, float, float], Affine]] = field(default_factory=list)

    def where(self, x: float, y: float) -> str:
        for name, (x0, y0, x1, y1) in self.regions.items():
            if x0 - 1 <= x <= x1 + 1 and y0 - 1 <= y <= y1 + 1:
                return name
        return "outside"

    def in_cell(self, box: tuple[float, float, float, float]) -> tuple[float, float, float, float] | None:
        """An error box of the contexts in the cell's own coordinates: mapped back through the
        first copy of the cell that holds its centre, else the first within MARGIN of it (an error
        in a tap beside the cell); None when no copy is within reach."""
        cx, cy = (box[0] + box[2]) / 2, (box[1] + box[3]) / 2
        for m, ((x0, y0, x1, y1), t) in ((m, c) for m in (0.0, MARGIN) for c in self.copies):
            if x0 - m <= cx <= x1 + m and y0 - m <= cy <= y1 + m:
                inv = _invert(t)
                (ax, ay), (bx, by) = _apply(inv, box[0], box[1]), _apply(inv, box[2], box[3])
                return (float(min(ax, bx)), float(min(ay, by)), float(max(ax, bx)), float(max(ay, by)))
        return None


def row_tap(row: str) -> str:
    """The tap cell of a row template: TAP_CELL for the standard rows, the template's own for
    another row (lab 11's hv row: [hv] tap)."""
    if row in (None, "", "std"):
        return TAP_CELL
    return TAP_CELL.removesuffix("tap") + rules().template[row]["tap"]


def default_tap(tap_cell: str = TAP_CELL) -> Path:
    """The project's tap cell GDS: from the manifest if written, else where `make cells` puts it."""
    manifest = ROOT / "build" / "manifest.json"
    if manifest.is_file():
        try:
            entry = json.loads(manifest.read_text())["cells"][tap_cell]
            return ROOT / entry["gds"]["gdstk"]
        except (KeyError, ValueError):
            pass
    return ROOT / "build" / "cells" / "gdstk" / f"{tap_cell}.gds"


def read_cell(gds: Path, cell: str) -> tuple[gdstk.Library, gdstk.Cell]:
    gds = Path(gds)
    if not gds.is_file():
        raise InputError(f"{gds}: no such GDS file")
    try:
        lib = gdstk.read_gds(str(gds))
    except Exception as e:          # gdstk raises plain errors on junk input
        raise InputError(f"{gds}: unreadable GDS ({e})") from None
    for c in lib.cells:
        if c.name == cell:
            return lib, c
    raise InputError(f"{gds}: no cell named {cell}")


def cell_box(c: gdstk.Cell) -> tuple[float, float, float, float]:
    """The placement box: prBoundary, else areaid.standardc, else the drawn extent."""
    R = rules()
    for layer in ("prBoundary", "areaid.standardc"):
        ld = R.gds(layer)
        polys = c.get_polygons(layer=ld[0], datatype=ld[1])
        if polys:
            return _bbox(polys)
    box = c.bounding_box()
    if box is None:
        raise InputError(f"cell {c.name} is empty")
    (x0, y0), (x1, y1) = box
    return (x0, y0, x1, y1)


def _bbox(polys) -> tuple[float, float, float, float]:
    xs = [x for p in polys for x, _ in p.points]
    ys = [y for p in polys for _, y in p.points]
    return (min(xs), min(ys), max(xs), max(ys))


def _column(top: gdstk.Cell, tap: gdstk.Cell, x: float, y: float, height: float, row_h: float) -> None:
    """Taps stacked to cover one cell height; every second one mirrored to follow the rails."""
    n = max(1, round(height / row_h))
    tx0, ty0, _, _ = cell_box(tap)
    for i in range(n):
        if i % 2 == 0:
            top.add(gdstk.Reference(tap, (x - tx0, y + i * row_h - ty0)))
        else:
            top.add(gdstk.Reference(tap, (x - tx0, y + (i + 1) * row_h + ty0), x_reflection=True))


def _row(top: gdstk.Cell, cell: gdstk.Cell, tap: gdstk.Cell, x: float, y: float,
         flips: tuple[bool, ...], row_h: float) -> float:
    """tap | cell per flip | tap starting at x, bottom at y; return the row's right edge. A copy
    whose flip is True is mirrored left-right in place (its right edge faces left)."""
    cx0, cy0, cx1, cy1 = cell_box(cell)
    w, h = cx1 - cx0, cy1 - cy0
    tw = cell_box(tap)[2] - cell_box(tap)[0]
    _column(top, tap, x, y, h, row_h)
    x += tw
    for flip in flips:
        if flip:   # rotation by pi after reflection in x: (x, y) -> (-x, y)
            top.add(gdstk.Reference(cell, (x + cx1, y - cy0), rotation=math.pi, x_reflection=True))
        else:
            top.add(gdstk.Reference(cell, (x - cx0, y - cy0)))
        x += w
    _column(top, tap, x, y, h, row_h)
    return x + tw


def _staggered(top: gdstk.Cell, cell: gdstk.Cell, tap: gdstk.Cell, x: float, row_h: float) -> float:
    """tap | cell | tap at (x, 0); below it, mirrored in y to share the bottom rail, taps up to the
    upper cell's right edge, then the cell and a tap. Returns the width."""
    cx0, cy0, cx1, cy1 = cell_box(cell)
    w, h = cx1 - cx0, cy1 - cy0
    tw = cell_box(tap)[2] - cell_box(tap)[0]
    x1 = _row(top, cell, tap, x, 0.0, (False,), row_h)
    lower = gdstk.Cell(f"{cell.name}__ctxlow")
    n = round((tw + w) / tw)
    for i in range(n):
        _column(lower, tap, i * tw, 0.0, h, row_h)
    top.add(gdstk.Reference(lower, (x, 0.0), x_reflection=True))
    top.add(gdstk.Reference(cell, (x + n * tw - cx0, cy0), x_reflection=True))
    _column_mirrored = gdstk.Cell(f"{cell.name}__ctxlowtap")
    _column(_column_mirrored, tap, 0.0, 0.0, h, row_h)
    top.add(gdstk.Reference(_column_mirrored, (x + n * tw + w, 0.0), x_reflection=True))
    return max(x1, x + n * tw + w + tw) - x


def build_contexts(gds: Path, cell: str, workdir: Path, tap_gds: Path | None = None,
                   tap_cell: str = TAP_CELL) -> Contexts:
    """Write workdir/context.gds with both placements flattened into one top cell."""
    _, c = read_cell(gds, cell)
    tap_gds = Path(tap_gds) if tap_gds else default_tap(tap_cell)
    _, tap = read_cell(tap_gds, tap_cell)
    row_h = rules().template["row"]["height"]
    h = cell_box(c)[3] - cell_box(c)[1]
    top = gdstk.Cell(f"{cell}__ctx")
    regions = {}
    x1 = _row(top, c, tap, 0.0, 0.0, (False,), row_h)
    regions["tapped"] = (0.0, 0.0, x1, h)
    ax = x1 + GAP
    lower, upper = gdstk.Cell(f"{cell}__ctxrow"), gdstk.Cell(f"{cell}__ctxrowm")
    ax1 = _row(lower, c, tap, 0.0, 0.0, ARRAY_FLIPS[0], row_h)
    _row(upper, c, tap, 0.0, 0.0, ARRAY_FLIPS[1], row_h)
    top.add(gdstk.Reference(lower, (ax, 0.0)))
    top.add(gdstk.Reference(upper, (ax, 2 * h), x_reflection=True))
    regions["array"] = (ax, 0.0, ax + ax1, 2 * h)
    sx = ax + ax1 + GAP
    regions["staggered"] = (sx, -h, sx + _staggered(top, c, tap, sx, row_h), h)
    copies = [(_box_of(cell_box(c), t), t) for t in _copies(top, c, IDENTITY)]
    top.flatten()
    top.remove(*top.labels)
    out = gdstk.Library(f"{cell}_ctx", unit=1e-6, precision=1e-9)
    out.add(top)
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / "context.gds"
    out.write_gds(str(path))
    return Contexts(path.resolve(), top.name, regions, copies)


def _copies(parent: gdstk.Cell, cell: gdstk.Cell, t: Affine) -> list[Affine]:
    """The maps of every reference to `cell` under `parent`, composed down the hierarchy."""
    out = []
    for ref in parent.references:
        rt = _compose(t, _ref_affine(ref))
        if ref.cell is cell:
            out.append(rt)
        elif isinstance(ref.cell, gdstk.Cell):
            out += _copies(ref.cell, cell, rt)
    return out


def _box_of(box: tuple[float, float, float, float], t: Affine) -> tuple[float, float, float, float]:
    (ax, ay), (bx, by) = _apply(t, box[0], box[1]), _apply(t, box[2], box[3])
    return (float(min(ax, bx)), float(min(ay, by)), float(max(ax, bx)), float(max(ay, by)))
