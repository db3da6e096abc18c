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
  alone: the cell by itself. Only the rules that need a tap within reach may fire there
          (ALLOWED_ALONE: Magic's LU.2, LU.3, nwell.4); anything else is an error of the cell's own.
  kit_taps: the kit's tapvpwrvgnd_1 | cell | the kit's tapvpwrvgnd_1.
  kit: the cell beside the kit's cells (KIT_NEIGHBOURS: fill_1, inv_1, dfxtp_1), each once on its
          left and once on its right, with the kit's taps between, and above it a row of kit cells
          that shares its top rail (mirrored for a single-height cell, as a placer flips rows):
            ktap | N1 | cell | N2 | ktap | N2 | cell | N3 | ktap | N3 | cell | N1 | ktap
          A double-height cell has a different kit cell in each of its rows (KIT_DOUBLE), each
          neighbour column padded with the kit's fills to one width on its far side.
The kit's cells are read from its GDS where it lies at run time (never copied). Every placement
goes into one flat top cell, so both DRC tools run once per cell. A double-height cell gets a stack
of taps (one per 2.72 um row, alternate ones mirrored). Flat, so both DRC tools count every error
once and an error box tells which placement it is in. Cells of another row (lab 11's hv row, whose
nwell must keep 2 um from any 1.8 V nwell: nwell.8) never sit beside hd cells: they get no alone or
kit placements.
"""
from __future__ import annotations

import functools
import json
import math
import threading
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from ..errors import InputError
from ..kit import sc_hd
from ..rules import rules

ROOT = Path(__file__).resolve().parents[3]
TAP_CELL = "splab130__tap"
# The array rows' copies, left to right: False as drawn, True mirrored left-right (x -> -x). The
# lower row abuts right edge to left edge, the upper one (mirrored in y) right to right and left to
# left: every pairing a placer makes, with three copies a row so that a wide cell's middle copy stays
# as near a tap as a placer's tap pitch keeps it (a fourth copy put 15 um cells past LU.2's reach).
ARRAY_FLIPS = ((False, False, False), (False, True, False))
GAP = 10.0           # um between the placements: far beyond any rule's reach
MARGIN = 0.5         # um: an error this near a copy of the cell is shown on that copy
# Magic's rules that need a well tap within reach: the only ones a cell may show drawn alone
# (issue 17: every other rule holds for the cell by itself, as for the kit's cells).
ALLOWED_ALONE = ("LU.2", "LU.3", "nwell.4")
ALONE = "alone"
KIT_TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
KIT_FILLS = ("sky130_fd_sc_hd__fill_8", "sky130_fd_sc_hd__fill_4", "sky130_fd_sc_hd__fill_2",
             "sky130_fd_sc_hd__fill_1")
# single height: the neighbours N1, N2, N3 of the kit placement (each on both sides of the cell)
KIT_NEIGHBOURS = ("sky130_fd_sc_hd__fill_1", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__dfxtp_1")
# double height: (lower row, upper row) of N1, N2, N3: a different kit cell in each row
KIT_DOUBLE = (("sky130_fd_sc_hd__fill_1", "sky130_fd_sc_hd__inv_1"),
              ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__dfxtp_1"),
              ("sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__fill_1"))
# the kit row above the kit placement, repeated to its width (a tap every few cells, as a placer)
KIT_ABOVE = ("sky130_fd_sc_hd__tapvpwrvgnd_1", "sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__inv_1",
             "sky130_fd_sc_hd__fill_2")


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

    def allowed(self, rule: str, where: str) -> bool:
        """An error the cell may show: a tap rule (ALLOWED_ALONE) in the alone placement."""
        return where == ALONE and rule in ALLOWED_ALONE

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


_kit_lock = threading.Lock()


@functools.lru_cache(maxsize=1)
def _kit_library(path: str) -> dict[str, gdstk.Cell]:
    lib = gdstk.read_gds(path)
    return {c.name: c for c in lib.cells}


def kit_cells() -> dict[str, gdstk.Cell]:
    """The kit's sky130_fd_sc_hd cells by name, read from its GDS where it lies (once a process)."""
    path = sc_hd("gds", "gds")
    if not path.is_file():
        raise InputError(f"{path}: no kit GDS (PDK_ROOT)")
    with _kit_lock:
        return _kit_library(str(path))


def _width(c: gdstk.Cell) -> float:
    b = cell_box(c)
    return b[2] - b[0]


def _place(top: gdstk.Cell, c: gdstk.Cell, x: float, y: float, mirror_y: bool = False,
           mirror_x: bool = False) -> float:
    """Put c with its box's lower-left corner at (x, y) (mirrored in place as asked); return its width."""
    cx0, cy0, cx1, cy1 = cell_box(c)
    if mirror_x and mirror_y:
        top.add(gdstk.Reference(c, (x + cx1, y + cy1), rotation=math.pi))
    elif mirror_x:
        top.add(gdstk.Reference(c, (x + cx1, y - cy0), rotation=math.pi, x_reflection=True))
    elif mirror_y:
        top.add(gdstk.Reference(c, (x - cx0, y + cy1), x_reflection=True))
    else:
        top.add(gdstk.Reference(c, (x - cx0, y - cy0)))
    return cx1 - cx0


def _padded(names: tuple[str, ...], kit: dict[str, gdstk.Cell], left: bool) -> list[list[gdstk.Cell]]:
    """One kit cell per row, each row padded with the kit's fills on its far side to the widest
    row's width (left: the column stands left of the cell, so the named cells end on its right)."""
    rows = [[kit[n]] for n in names]
    width = max(_width(r[0]) for r in rows)
    for r in rows:
        room = width - _width(r[0])
        for f in KIT_FILLS:
            while room >= _width(kit[f]) - 1e-6:
                (r.insert(0, kit[f]) if left else r.append(kit[f]))
                room -= _width(kit[f])
    return rows


def _kit_column(top: gdstk.Cell, rows: list[list[gdstk.Cell]], x: float, row_h: float) -> float:
    """Rows of kit cells stacked from y = 0 (odd rows mirrored in y); return the column's width."""
    w = 0.0
    for i, r in enumerate(rows):
        xx = x
        for c in r:
            xx += _place(top, c, xx, i * row_h, mirror_y=i % 2 == 1)
        w = max(w, xx - x)
    return w


def _kit_placement(top: gdstk.Cell, cell: gdstk.Cell, x: float, row_h: float) -> tuple[float, float]:
    """The kit placement from x, bottom at 0; returns (its width, its height)."""
    kit = kit_cells()
    tap = kit[KIT_TAP]
    _, cy0, _, cy1 = cell_box(cell)
    h = cy1 - cy0
    n = max(1, round(h / row_h))
    names = KIT_NEIGHBOURS if n == 1 else KIT_DOUBLE
    cols = [tuple(v) if isinstance(v, tuple) else (v,) for v in names]
    x0 = x

    def taps(xx: float) -> float:
        return _kit_column(top, [[tap]] * n, xx, row_h)
    for k in range(3):                        # N1 | cell | N2 ... with N(k), N(k+1)
        left, right = cols[k % 3], cols[(k + 1) % 3]
        x += taps(x)
        x += _kit_column(top, _padded(left, kit, True), x, row_h)
        x += _place(top, cell, x, 0.0)
        x += _kit_column(top, _padded(right, kit, False), x, row_h)
    x += taps(x)
    # the row above, sharing the top rail: mirrored after an odd number of rows, as a placer flips
    # them; kit cells in turn (KIT_ABOVE), padded with fill_1 and closed by a tap at the right end
    width, xx, i = x - x0, 0.0, 0
    while xx < width - 1e-6:
        c = kit[KIT_ABOVE[i % len(KIT_ABOVE)]]
        if xx + _width(c) > width - _width(tap) + 1e-6:
            c = kit[KIT_FILLS[-1]] if xx < width - _width(tap) - 1e-6 else tap
        xx += _place(top, c, x0 + xx, h, mirror_y=n % 2 == 1)
        i += 1
    return x - x0, h + row_h


def build_contexts(gds: Path, cell: str, workdir: Path, tap_gds: Path | None = None,
                   tap_cell: str = TAP_CELL, row: str = "std") -> Contexts:
    """Write workdir/context.gds with every placement flattened into one top cell."""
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
    sw = _staggered(top, c, tap, sx, row_h)
    regions["staggered"] = (sx, -h, sx + sw, h)
    if row in (None, "", "std"):
        x = sx + sw + GAP
        _place(top, c, x, 0.0)
        regions[ALONE] = (x, 0.0, x + cell_box(c)[2] - cell_box(c)[0], h)
        x = regions[ALONE][2] + GAP
        ktaps = [[kit_cells()[KIT_TAP]]] * max(1, round(h / row_h))
        kx = x + _kit_column(top, ktaps, x, row_h)
        kx += _place(top, c, kx, 0.0)
        kx += _kit_column(top, ktaps, kx, row_h)
        regions["kit_taps"] = (x, 0.0, kx, h)
        x = kx + GAP
        kw, kh = _kit_placement(top, c, x, row_h)
        regions["kit"] = (x, 0.0, x + kw, kh)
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
