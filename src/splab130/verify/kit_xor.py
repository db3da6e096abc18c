"""Own-work check: a cell must differ from every kit cell of its size.

The cell's diff, tap, poly, li1 and met1 are XORed, boundary corner on boundary corner, against
each sky130_fd_sc_hd cell with the same boundary size (read from the kit GDS at run time, never
copied). If all five layers XOR empty against one kit cell, the cell is that kit cell: fail.
The kit library is loaded once per process and indexed by size.
"""
from __future__ import annotations

import functools
import threading
from pathlib import Path

import klayout.db as kdb

from ..errors import InputError
from ..rules import rules
from . import tools
from .common import guarded
from .result import CheckResult

NAME = "kit_xor"
KIT_GDS = "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
LAYERS = ("diff", "tap", "poly", "li1", "met1")
_lock = threading.Lock()


def _boundary(ly: kdb.Layout, cell: kdb.Cell) -> kdb.Box:
    """prBoundary, else areaid.standardc, else the whole cell: the box cells abut by (in dbu)."""
    R = rules()
    for name in ("prBoundary", "areaid.standardc"):
        li = ly.find_layer(*R.gds(name))
        if li is not None:
            box = kdb.Region(cell.begin_shapes_rec(li)).bbox()
            if not box.empty():
                return box
    return cell.bbox()


def _size(ly: kdb.Layout, box: kdb.Box) -> tuple[int, int]:
    return (round(box.width() * ly.dbu * 1000), round(box.height() * ly.dbu * 1000))  # nm


def _layers(ly: kdb.Layout, cell: kdb.Cell, scale: float = 1.0) -> dict[str, kdb.Region]:
    """The compared layers, moved so the boundary's corner is the origin, in nm units."""
    box = _boundary(ly, cell)
    move = kdb.ICplxTrans(ly.dbu * 1000, 0, False, -box.left * ly.dbu * 1000, -box.bottom * ly.dbu * 1000)
    out = {}
    for name in LAYERS:
        li = ly.find_layer(*rules().gds(name))
        reg = kdb.Region(cell.begin_shapes_rec(li)) if li is not None else kdb.Region()
        out[name] = reg.transformed(move).merged()
    return out


class KitIndex:
    """The kit standard-cell library, by boundary size; layers computed on first use."""

    def __init__(self, path: Path):
        self.ly = kdb.Layout()
        self.ly.read(str(path))
        self.by_size: dict[tuple[int, int], list[int]] = {}
        for cell in self.ly.each_cell():
            if cell.is_empty():
                continue
            self.by_size.setdefault(_size(self.ly, _boundary(self.ly, cell)), []).append(cell.cell_index())
        self._regions: dict[int, dict[str, kdb.Region]] = {}

    def same_size(self, size: tuple[int, int]) -> list[tuple[str, dict[str, kdb.Region]]]:
        out = []
        for ci in self.by_size.get(size, []):
            with _lock:
                if ci not in self._regions:
                    self._regions[ci] = _layers(self.ly, self.ly.cell(ci))
            out.append((self.ly.cell(ci).name, self._regions[ci]))
        return out


@functools.cache
def _kit_index_cached(path: str) -> KitIndex:
    return KitIndex(Path(path))


def kit_index() -> KitIndex:
    with _lock:
        return _kit_index_cached(str(tools.kit(KIT_GDS)))


def read_layers(gds: Path, cell: str) -> tuple[tuple[int, int], dict[str, kdb.Region]]:
    gds = Path(gds)
    if not gds.is_file():
        raise InputError(f"{gds}: no such GDS file")
    ly = kdb.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as e:
        raise InputError(f"{gds}: unreadable GDS ({str(e).splitlines()[0]})") from None
    if not ly.has_cell(cell):
        raise InputError(f"{gds}: no cell named {cell}")
    c = ly.cell(cell)
    return _size(ly, _boundary(ly, c)), _layers(ly, c)


def xor_area(a: dict[str, kdb.Region], b: dict[str, kdb.Region]) -> int:
    """Total XOR area (nm^2) over the compared layers."""
    return sum((a[n] ^ b[n]).area() for n in LAYERS)


def check_kit_xor(gds: Path, cell: str, timeout: float | None = None) -> CheckResult:
    def body() -> CheckResult:
        size, mine = read_layers(gds, cell)
        if all(r.is_empty() for r in mine.values()):
            raise InputError(f"{cell} has none of the layers {', '.join(LAYERS)}")
        kits = kit_index().same_size(size)
        scores = {name: xor_area(mine, theirs) for name, theirs in kits}
        same = sorted(n for n, a in scores.items() if a == 0)
        near = min(scores, key=scores.get) if scores else ""
        figure = f"{len(same)} identical of {len(kits)} kit cells {size[0] / 1000:g}x{size[1] / 1000:g}"
        details = [f"identical to {n} on {', '.join(LAYERS)}" for n in same]
        return CheckResult(NAME, cell, not same, figure=figure, details=details,
                           data={"compared": len(kits), "nearest": near,
                                 "nearest_xor_um2": scores[near] / 1e6 if near else None})
    return guarded(NAME, cell, body)
