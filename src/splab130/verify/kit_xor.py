"""Own-work check: a cell must not be a kit cell, moved, mirrored or lightly edited.

The cell's layers (kit_xor.toml) are compared with each sky130_fd_sc_hd cell of the same boundary
size (read from the kit GDS at run time, never copied): per layer, the overlap of the kit's shapes
with the cell's, grown by a tolerance, over the larger of the two areas. The score against one kit
cell is the lowest layer's, at the best of four orientations and, per layer, the better of two
alignments (boundary corners, or the layer's own bounding boxes), so shifting or mirroring a copy,
whole or layer by layer, does not lower it, and a few added shapes lower it only a little. A score
at the threshold or above is a copy: fail. The kit library is loaded once per process, by size.

A cell of a size no kit cell has scores 0 against the kit by construction, but only if the kit's cell
list is known whole: the kit GDS is read only beside the kit LEF, every MACRO of which must be a cell of
the GDS at the LEF's SIZE. An unreadable, cut short or empty kit fails the check (it compared nothing),
and every verdict states how many kit cells were read and how many compared.
"""
from __future__ import annotations

import functools
import re
import threading
import tomllib
from importlib import resources
from pathlib import Path

import klayout.db as kdb

from ..errors import InputError
from ..rules import rules
from . import tools
from .tools import reads_output
from .common import guarded, read_gds
from .result import CheckResult

NAME = "kit_xor"
KIT_GDS = "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
KIT_LEF = "libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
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

    def __init__(self, ly: kdb.Layout, cells: list[int]):
        self.ly = ly
        self.cells = len(cells)
        self.by_size: dict[tuple[int, int], list[int]] = {}
        for ci in cells:
            self.by_size.setdefault(_size(ly, _boundary(ly, ly.cell(ci))), []).append(ci)
        self._sides: dict[int, Side] = {}

    def same_size(self, size: tuple[int, int]) -> list[tuple[str, Side]]:
        out = []
        for ci in self.by_size.get(size, []):
            with _lock:
                if ci not in self._sides:
                    self._sides[ci] = Side(_layers(self.ly, self.ly.cell(ci)))
            out.append((self.ly.cell(ci).name, self._sides[ci]))
        return out


# the kit LEF's lines at the left margin: a macro opens and closes there, the library ends there
_MACRO_LINE = re.compile(r"^MACRO\s+(\S+)\s*$", re.M)
_END_LINE = re.compile(r"^END\s+(\S+)\s*$", re.M)
_SIZE_LINE = re.compile(r"^\s*SIZE\s+(\d+(?:\.\d+)?)\s+BY\s+(\d+(?:\.\d+)?)\s*;\s*$", re.M)


@reads_output("the kit's LEF (sky130_fd_sc_hd.lef): every MACRO with its SIZE, to END LIBRARY")
def kit_macros(lef: Path) -> dict[str, tuple[int, int]]:
    """Every macro of the kit's LEF -> its SIZE in nm. InputError unless the list is whole: the file
    ends with END LIBRARY, every MACRO line has its END line and one SIZE line, and no END line
    closes a macro that was never opened (a MACRO line garbled)."""
    lef = Path(lef)
    try:
        text = lef.read_text()
    except FileNotFoundError:
        raise InputError(f"{lef}: no kit LEF: the kit's cell list cannot be read") from None
    except (OSError, UnicodeDecodeError) as e:
        raise InputError(f"{lef}: unreadable kit LEF ({e})") from None
    closed = _END_LINE.findall(text)
    ends = [n for n in closed if n != "LIBRARY"]
    if "LIBRARY" not in closed:
        raise InputError(f"{lef}: the kit LEF is cut short (no END LIBRARY): its cell list is not whole")
    opened = _MACRO_LINE.findall(text)
    if not opened:
        raise InputError(f"{lef}: the kit LEF lists no MACRO")
    orphans = sorted(set(ends) - set(opened))
    if orphans:
        raise InputError(f"{lef}: END {orphans[0]} closes no MACRO (a MACRO line unreadable)")
    out: dict[str, tuple[int, int]] = {}
    for m in _MACRO_LINE.finditer(text):
        name = m.group(1)
        end = re.compile(rf"^END\s+{re.escape(name)}\s*$", re.M).search(text, m.end())
        if end is None:
            raise InputError(f"{lef}: MACRO {name} has no END {name}")
        if name in out:
            raise InputError(f"{lef}: MACRO {name} is listed twice")
        sizes = _SIZE_LINE.findall(text, m.end(), end.start())
        if len(sizes) != 1:
            raise InputError(f"{lef}: MACRO {name} has {len(sizes) or 'no'} readable SIZE line"
                             f"{'s' if len(sizes) > 1 else ''}")
        out[name] = (round(float(sizes[0][0]) * 1000), round(float(sizes[0][1]) * 1000))
    return out


@reads_output("the kit's GDS (sky130_fd_sc_hd.gds), held to the kit LEF's cell list and sizes")
def read_kit(gds: Path, lef: Path) -> KitIndex:
    """The kit's cells from its GDS: every macro of the LEF (kit_macros) must be a cell there whose
    boundary is the LEF's SIZE, so the cells compared by size are known to be all the kit has.
    InputError on a GDS missing, unreadable, cut short, or short of a cell or off in a size."""
    macros = kit_macros(lef)
    gds = Path(gds)
    if not gds.is_file():
        raise InputError(f"{gds}: no kit GDS: the kit's cells cannot be compared")
    ly = kdb.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as e:
        raise InputError(f"{gds}: unreadable kit GDS ({str(e).splitlines()[0]})") from None
    cells = [c.cell_index() for c in ly.each_cell() if not c.is_empty()]
    if not cells:
        raise InputError(f"{gds}: the kit GDS holds no cell")
    missing = sorted(set(macros) - {ly.cell(ci).name for ci in cells})
    if missing:
        raise InputError(f"{gds}: the kit GDS lacks {len(missing)} of the {len(macros)} cells the kit LEF "
                         f"lists ({', '.join(missing[:3])}{' ...' if len(missing) > 3 else ''})")
    for ci in cells:
        c = ly.cell(ci)
        size = _size(ly, _boundary(ly, c))
        if c.name in macros and size != macros[c.name]:
            w, h = macros[c.name]
            raise InputError(f"{gds}: kit cell {c.name} is {size[0] / 1000:g}x{size[1] / 1000:g} um, "
                             f"its LEF SIZE {w / 1000:g}x{h / 1000:g}")
    return KitIndex(ly, cells)


@functools.cache
def _kit_index_cached(gds: str, lef: str) -> KitIndex:
    return read_kit(Path(gds), Path(lef))


def kit_index() -> KitIndex:
    with _lock:
        return _kit_index_cached(str(tools.kit(KIT_GDS)), str(tools.kit(KIT_LEF)))


@reads_output("the cell's GDS (its boundary and the compared layers)")
def read_layers(gds: Path, cell: str) -> tuple[tuple[int, int], dict[str, kdb.Region]]:
    """The cell's boundary size (nm) and compared layers. InputError on a GDS missing, unreadable or
    cut short (KLayout stops at the record it cannot read), without the cell, or with none of the
    compared layers (nothing to hold against the kit)."""
    ly = read_gds(gds, cell)
    c = ly.cell(cell)
    layers = _layers(ly, c)
    if all(r.is_empty() for r in layers.values()):
        raise InputError(f"{gds}: {cell} has none of the layers {', '.join(LAYERS)}")
    return _size(ly, _boundary(ly, c)), layers


def orientations(size: tuple[int, int], layers: dict[str, kdb.Region]) -> dict[str, Side]:
    """The cell in each orientation, each kept in its own boundary box."""
    return {name: Side({n: r.transformed(t(*size)) for n, r in layers.items()})
            for name, t in ORIENTATIONS.items()}


def check_kit_xor(gds: Path, cell: str, timeout: float | None = None) -> CheckResult:
    def body() -> CheckResult:
        size, mine = read_layers(gds, cell)
        kit = kit_index()
        kits = kit.same_size(size)
        sides = orientations(size, mine)
        scores = {name: score(theirs, sides) for name, theirs in kits}
        copies = sorted((n for n, s in scores.items() if s[0] >= THRESHOLD), key=lambda n: -scores[n][0])
        near = max(scores, key=lambda n: scores[n][0]) if scores else ""
        dims = f"{size[0] / 1000:g}x{size[1] / 1000:g}"
        # no kit cell of the size: the overlap is 0 by construction, which the kit's whole cell list
        # (read_kit) makes a finding; the figure says how many cells were read and none compared
        figure = (f"{len(copies)} of {len(kits)} kit cells {dims} score >= {THRESHOLD:g} "
                  f"(nearest {scores[near][0]:.2f}; {kit.cells} kit cells read)" if near else
                  f"0 of {kit.cells} kit cells read are {dims}: none to compare")
        details = [f"a copy of {n} ({scores[n][1]}): score {scores[n][0]:.2f} >= {THRESHOLD:g}; "
                   + ", ".join(f"{k} {v:.2f}" for k, v in scores[n][2].items()) for n in copies]
        return CheckResult(NAME, cell, not copies, figure=figure, details=details,
                           data={"compared": len(kits), "kit_cells": kit.cells, "nearest": near,
                                 "nearest_score": round(scores[near][0], 4) if near else None,
                                 "threshold": THRESHOLD})
    return guarded(NAME, cell, body)
