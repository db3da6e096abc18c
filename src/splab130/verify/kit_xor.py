"""Own-work check: a cell must not be a kit cell, moved, mirrored or lightly edited.

The cell's layers (kit_xor.toml) are compared with each sky130_fd_sc_hd cell of the same boundary
size (read from the kit GDS at run time, never copied): per layer, the overlap of the kit's shapes
with the cell's, grown by a tolerance, over the larger of the two areas. The score against one kit
cell is the lowest layer's, at the best of four orientations and, per layer, the better of two
alignments (boundary corners, or the layer's own bounding boxes), so shifting or mirroring a copy,
whole or layer by layer, does not lower it, and a few added shapes lower it only a little. A score
at the threshold or above is a copy: fail. The kit library is loaded once per process, by size.
"""
from __future__ import annotations

import functools
import threading
import tomllib
from importlib import resources
from pathlib import Path

import klayout.db as kdb

from ..errors import InputError
from ..rules import rules
from . import tools
from .common import guarded
from .result import CheckResult

NAME = "kit_xor"
KIT_GDS = "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
SPEC = tomllib.loads(resources.files(__package__).joinpath("kit_xor.toml").read_text())
LAYERS: tuple[str, ...] = tuple(SPEC["layers"])
THRESHOLD: float = float(SPEC["threshold"])
TOLERANCE = int(SPEC["tolerance_nm"])
# The orientations a placer or a student can give a copy: name -> transformation of a w x h cell
# (nm) that keeps it in the box (0, 0)-(w, h).
ORIENTATIONS = {
    "as drawn": lambda w, h: kdb.ICplxTrans(),
    "mirrored left-right": lambda w, h: kdb.ICplxTrans(1, 180, True, w, 0),
    "mirrored up-down": lambda w, h: kdb.ICplxTrans(1, 0, True, 0, h),
    "rotated 180": lambda w, h: kdb.ICplxTrans(1, 180, False, w, h),
}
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


def _layers(ly: kdb.Layout, cell: kdb.Cell) -> dict[str, kdb.Region]:
    """The compared layers, moved so the boundary's corner is the origin, in nm units."""
    box = _boundary(ly, cell)
    move = kdb.ICplxTrans(ly.dbu * 1000, 0, False, -box.left * ly.dbu * 1000, -box.bottom * ly.dbu * 1000)
    out = {}
    for name in LAYERS:
        li = ly.find_layer(*rules().gds(name))
        reg = kdb.Region(cell.begin_shapes_rec(li)) if li is not None else kdb.Region()
        out[name] = reg.transformed(move).merged()
    return out


def _own(reg: kdb.Region) -> kdb.Region:
    """The region moved so its own bounding box starts at the origin."""
    b = reg.bbox()
    return reg.moved(-b.left, -b.bottom)


class Side:
    """One cell's compared layers, aligned both ways: by boundary corner and by own bbox."""

    def __init__(self, layers: dict[str, kdb.Region]):
        self.by_box = layers
        self.by_own = {n: _own(r) for n, r in layers.items()}
        self.area = {n: r.area() for n, r in layers.items()}


def layer_score(kit: Side, mine_box: kdb.Region, mine_own: kdb.Region, name: str) -> float:
    """|kit AND grown(mine)| / max(|kit|, |mine|) at the better alignment; 0 if one side lacks it."""
    k, m = kit.by_box[name], mine_box
    if k.is_empty() or m.is_empty():
        return 0.0
    big = max(kit.area[name], m.area())
    best = 0.0
    for kk, mm in ((k, m), (kit.by_own[name], mine_own)):
        best = max(best, (kk & mm.sized(TOLERANCE)).area() / big)
    return best


def score(kit: Side, mine: dict[str, Side]) -> tuple[float, str, dict[str, float]]:
    """The cell's score against one kit cell: (lowest layer score, orientation, per layer) at the
    best orientation. Layers neither side has do not count."""
    best = (-1.0, "", {})
    for orient, side in mine.items():
        per = {n: layer_score(kit, side.by_box[n], side.by_own[n], n) for n in LAYERS
               if not (kit.by_box[n].is_empty() and side.by_box[n].is_empty())}
        low = min(per.values()) if per else 0.0
        if low > best[0]:
            best = (low, orient, per)
    return best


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
        self._sides: dict[int, Side] = {}

    def same_size(self, size: tuple[int, int]) -> list[tuple[str, Side]]:
        out = []
        for ci in self.by_size.get(size, []):
            with _lock:
                if ci not in self._sides:
                    self._sides[ci] = Side(_layers(self.ly, self.ly.cell(ci)))
            out.append((self.ly.cell(ci).name, self._sides[ci]))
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


def orientations(size: tuple[int, int], layers: dict[str, kdb.Region]) -> dict[str, Side]:
    """The cell in each orientation, each kept in its own boundary box."""
    return {name: Side({n: r.transformed(t(*size)) for n, r in layers.items()})
            for name, t in ORIENTATIONS.items()}


def check_kit_xor(gds: Path, cell: str, timeout: float | None = None) -> CheckResult:
    def body() -> CheckResult:
        size, mine = read_layers(gds, cell)
        if all(r.is_empty() for r in mine.values()):
            raise InputError(f"{cell} has none of the layers {', '.join(LAYERS)}")
        kits = kit_index().same_size(size)
        sides = orientations(size, mine)
        scores = {name: score(theirs, sides) for name, theirs in kits}
        copies = sorted((n for n, s in scores.items() if s[0] >= THRESHOLD), key=lambda n: -scores[n][0])
        near = max(scores, key=lambda n: scores[n][0]) if scores else ""
        figure = (f"{len(copies)} of {len(kits)} kit cells {size[0] / 1000:g}x{size[1] / 1000:g} score >= "
                  f"{THRESHOLD:g} (nearest {scores[near][0]:.2f})" if near else
                  f"no kit cell {size[0] / 1000:g}x{size[1] / 1000:g}")
        details = [f"a copy of {n} ({scores[n][1]}): score {scores[n][0]:.2f} >= {THRESHOLD:g}; "
                   + ", ".join(f"{k} {v:.2f}" for k, v in scores[n][2].items()) for n in copies]
        return CheckResult(NAME, cell, not copies, figure=figure, details=details,
                           data={"compared": len(kits), "nearest": near,
                                 "nearest_score": round(scores[near][0], 4) if near else None,
                                 "threshold": THRESHOLD})
    return guarded(NAME, cell, body)
