"""Take in one cell of a submission: find its file, copy it into the scratch folder, turn a .mag into
GDS with Magic, and read the GDS for faults (unreadable, wrong top cell, empty, unknown layers,
off-grid). Nothing from the submission folder is run or sourced: only the cell's own .gds or
.mag files are copied, and the tools start in the scratch folder with the kit's rc files.
"""
from __future__ import annotations

import functools
import re
import shutil
from dataclasses import dataclass, field
from pathlib import Path

import gdstk
import numpy as np

from ..errors import ToolError
from ..rules import rules
from . import tools

GDS_SUFFIXES = (".gds", ".GDS", ".gds2", ".gdsii")
# .mag properties that make Magic read another file when it writes GDS: a submission's .mag is
# layout only, so they are dropped on the copy.
MAG_UNSAFE_PROPS = re.compile(r"^string\s+(GDS_FILE|GDS_START|GDS_END|LEFview)\b")


@dataclass
class Fault:
    kind: str        # a key of policy [intake]
    message: str     # one line


@dataclass
class CellIntake:
    cell: str
    source: Path | None = None      # the file in the submission
    gds: Path | None = None         # the GDS in the scratch folder the checks read
    faults: list[Fault] = field(default_factory=list)
    drawn: bool = False             # holds shapes beyond the starter frame's layers

    @property
    def usable(self) -> bool:
        return self.gds is not None


def find_cell_file(sub: Path, cell: str) -> tuple[Path | None, str]:
    """The cell's file in SUB (GDS preferred over .mag), or None and a one-line hint."""
    for suffix in GDS_SUFFIXES + (".mag",):
        p = sub / f"{cell}{suffix}"
        if p.is_file():
            return p, ""
    short = cell.split("__", 1)[-1]
    near = sorted(p.name for p in sub.iterdir() if p.is_file() and short in p.stem) if sub.is_dir() else []
    hint = f"; found {', '.join(near)}: name it {cell}.gds (or .mag)" if near else ""
    return None, f"{cell}: no {cell}.gds or {cell}.mag in {sub}{hint}"


def copy_mag_tree(sub: Path, scratch: Path, max_bytes: int) -> None:
    """Copy the .mag files of SUB (flat, subcells included) without the properties that point Magic at other files."""
    for p in sub.glob("*.mag"):
        if p.is_file() and p.stat().st_size <= max_bytes:
            lines = p.read_text(errors="replace").splitlines()
            (scratch / p.name).write_text("\n".join(l for l in lines if not MAG_UNSAFE_PROPS.match(l)) + "\n")


def mag_to_gds(cell: str, scratch: Path, timeout: float) -> Path:
    """Magic reads scratch/<cell>.mag and writes scratch/<cell>.gds. ToolError if it does not."""
    script = scratch / f"_convert_{cell}.tcl"
    script.write_text(
        "# .mag -> GDS for grading\n"
        f"if {{[catch {{load {cell} -silent}} err]}} {{ puts \"SPLAB130-ERROR $err\"; quit -noprompt }}\n"
        f"gds write {cell}.gds\n"
        "quit -noprompt\n")
    gds = scratch / f"{cell}.gds"
    gds.unlink(missing_ok=True)
    res = tools.run(tools.magic_cmd(script), scratch, timeout, log=scratch / f"_convert_{cell}.log")
    if not gds.is_file() or gds.stat().st_size == 0:
        why = next((l for l in res.stdout.splitlines() if "SPLAB130-ERROR" in l or "rror" in l), "")
        raise ToolError(f"Magic wrote no GDS from {cell}.mag{': ' + why.strip() if why else ''}")
    return gds


@functools.cache
def known_layers() -> set[tuple[int, int]]:
    """Every (layer, datatype) the kit's Magic tech file writes or reads (cifoutput and cifinput)."""
    return set(rules().tech.gds.values()) | _cifinput_layers(rules().tech.path)


def _cifinput_layers(techfile: Path) -> set[tuple[int, int]]:
    """`calma NAME layer datatype` lines of the first cifinput style (the GDS Magic reads)."""
    text = techfile.read_text(errors="replace")
    body = re.search(r"^cifinput\b(.*?)^end\b", text, re.M | re.S)
    if not body:
        return set()
    first = re.split(r"^\s*style\b", body.group(1), flags=re.M)
    out = set()
    for m in re.finditer(r"^\s*calma\s+\S+\s+(\d+)\s+([\d,]+)\s*$", first[1] if len(first) > 1 else "", re.M):
        out |= {(int(m.group(1)), int(d)) for d in m.group(2).split(",") if d}
    return out


def frame_pairs(frame_layers: list[str]) -> set[tuple[int, int]]:
    R = rules()
    out = set()
    for name in frame_layers:
        for purpose in ("drawing", "pin", "label"):
            try:
                out.add(R.gds(name, purpose))
            except KeyError:
                continue
    return out


def read_gds(gds: Path, cell: str) -> tuple[gdstk.Library | None, list[Fault]]:
    try:
        lib = gdstk.read_gds(str(gds))
    except Exception as e:   # gdstk raises plain RuntimeError/OSError on a broken stream
        return None, [Fault("unreadable", f"{cell}: {gds.name} is not a readable GDS file ({str(e).splitlines()[0] if str(e) else type(e).__name__})")]
    tops = [c.name for c in lib.top_level()]
    if tops != [cell]:
        what = "no top cell" if not tops else f"top cell{'s' if len(tops) > 1 else ''} {', '.join(sorted(tops))}"
        return None, [Fault("top_cell", f"{cell}: {gds.name} has {what}; expected exactly one top cell named {cell}")]
    return lib, []


def shape_faults(top: gdstk.Cell, cell: str, grid: float, known: set) -> tuple[list[Fault], set]:
    """Faults of the flattened shapes, and the set of (layer, datatype) pairs in use."""
    polys = top.get_polygons()
    labels = top.get_labels()
    if not polys and not labels:
        return [Fault("empty", f"{cell}: the top cell holds no shapes")], set()
    used = {(p.layer, p.datatype) for p in polys} | {(l.layer, l.texttype) for l in labels}
    faults = []
    unknown = sorted(used - known)
    if unknown:
        shown = ", ".join(f"{a}/{b}" for a, b in unknown[:6])
        faults.append(Fault("unknown_layers", f"{cell}: shapes on layers the kit does not know: {shown}"))
    off = _off_grid(polys, grid)
    if off is not None:
        faults.append(Fault("off_grid", f"{cell}: vertex ({off[0]:.4f}, {off[1]:.4f}) um is off the {grid:g} um grid"))
    return faults, used


def _off_grid(polys, grid: float):
    if not polys:
        return None
    pts = np.concatenate([p.points for p in polys])
    steps = pts / grid
    bad = np.abs(steps - np.round(steps)) > 1e-3
    rows = np.nonzero(bad.any(axis=1))[0]
    return tuple(pts[rows[0]]) if rows.size else None


def take_in(sub: Path, cell: str, scratch: Path, limits: dict, frame_layers: list[str]) -> CellIntake:
    """Everything above for one cell; never raises on bad input (faults say what is wrong)."""
    got = CellIntake(cell)
    src, hint = find_cell_file(sub, cell)
    if src is None:
        got.faults.append(Fault("missing", hint))
        return got
    got.source = src
    size = src.stat().st_size
    if size > limits["max_file_bytes"]:
        got.faults.append(Fault("too_large", f"{cell}: {src.name} is {size / 1e6:.1f} MB, over the {limits['max_file_bytes'] / 1e6:g} MB limit"))
        return got
    scratch.mkdir(parents=True, exist_ok=True)
    try:
        gds = _to_scratch(src, sub, cell, scratch, limits)
    except ToolError as e:
        got.faults.append(Fault("convert", f"{cell}: {e}"))
        return got
    lib, faults = read_gds(gds, cell)
    got.faults += faults
    if lib is None:
        return got
    top = lib.top_level()[0]
    faults, used = shape_faults(top, cell, rules().template["grid"]["manufacturing"], known_layers())
    got.faults += faults
    if any(f.kind == "empty" for f in faults):
        return got
    got.gds = gds
    drawn_pairs = {(p.layer, p.datatype) for p in top.get_polygons()}   # shapes, not labels
    got.drawn = bool(drawn_pairs - frame_pairs(frame_layers))
    return got


def _to_scratch(src: Path, sub: Path, cell: str, scratch: Path, limits: dict) -> Path:
    if src.suffix == ".mag":
        copy_mag_tree(sub, scratch, limits["max_file_bytes"])
        return mag_to_gds(cell, scratch, limits["convert_timeout_s"])
    dst = scratch / f"{cell}.gds"
    shutil.copyfile(src, dst)
    return dst
