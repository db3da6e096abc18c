"""Take in one cell of a submission: find its file, copy it into the scratch folder, turn a .mag into
GDS with Magic, and read the GDS for faults (unreadable, wrong top cell, empty, unknown layers,
off-grid). Nothing from the submission folder is run or sourced: only the cell's own .gds or
.mag files are copied, and the tools start in the scratch folder with the kit's rc files.
"""
from __future__ import annotations

import functools
import os
import re
import shutil
from dataclasses import dataclass, field
from pathlib import Path

import gdstk
import numpy as np

from ..errors import ToolError, ToolTimeout
from ..rules import rules
from ..tools import reads_output
from . import tools

# A cell's GDS in any letter case (.gds, .GDS, .Gds2 ...); a .mag as Magic names it, lower case.
GDS_SUFFIXES = (".gds", ".gds2", ".gdsii")
MAG_SUFFIX = ".mag"
# Files a student may hand in instead of the cells: named in the report, never unpacked.
ARCHIVE_SUFFIXES = (".zip", ".tar", ".gz", ".tgz", ".bz2", ".xz", ".7z", ".rar")
# Names that may reach a tool (a .mag file or subcell Magic loads, a label that becomes a net name):
# no path separator, no shell or Tcl meta-character, no space; short.
SAFE_NAME = re.compile(r"^[A-Za-z0-9_][A-Za-z0-9_.$<>:#\[\]-]{0,63}$")
SAFE_CELL = re.compile(r"^[A-Za-z0-9_][A-Za-z0-9_$-]{0,63}$")
# a .mag `use` line: cell, instance name and (Magic 8.3) an optional library path
# Magic's complaints while reading a .mag (its first line, a section or a layer it does not know)
MAG_READ_ERROR = re.compile(r"First line in file must be|[Uu]nknown layer|[Ee]rror|[Cc]ould not|[Cc]an't|[Cc]annot")
MAG_USE = re.compile(r"^use\s+(\S+)(?:\s+(\S+))?(?:\s+(\S+))?\s*$")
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
    gds: Path | None = None         # the GDS in the scratch folder the checks read (flat, in um)
    faults: list[Fault] = field(default_factory=list)
    drawn: bool = False             # holds the devices its schematic needs (a gate, a diode, a tie)

    @property
    def usable(self) -> bool:
        return self.gds is not None


def too_slow(where: str) -> str:
    """Why a criterion is not graded: a tool ran out of time (WHERE: "magic after 120 s")."""
    return f"not graded: the machine was too slow ({where}), grade it again"


def printable(name: str) -> str:
    """A file name as a report can show it: letters of any script as they are ("José Núñez"), a byte
    that is not UTF-8 and a control character (a newline in a name) as escapes."""
    text = name.encode("utf-8", "backslashreplace").decode("utf-8")
    return "".join(c if c.isprintable() else c.encode("unicode_escape").decode() for c in text)


def _own_file(p: Path) -> bool:
    """A regular file of the folder itself: a link (to anywhere) is not read."""
    return not p.is_symlink() and p.is_file()


def is_cell_file(name: str, cell: str | None = None) -> bool:
    """NAME is a cell's layout file: <cell>.gds in any letter case, or <cell>.mag (of CELL if given)."""
    stem, dot, suffix = name.rpartition(".")
    if not dot or not stem or (cell is not None and stem != cell):
        return False
    return f".{suffix.lower()}" in GDS_SUFFIXES or f".{suffix}" == MAG_SUFFIX


def _entries(sub: Path) -> list[os.DirEntry]:
    try:
        return sorted(os.scandir(sub), key=lambda e: os.fsencode(e.name))
    except OSError:
        return []


def find_cell_file(sub: Path, cell: str) -> tuple[list[Path], Fault | None]:
    """The cell's files in SUB (its GDS and/or .mag, the GDS first), or [] and the fault with a
    one-line hint: a link or a folder of the cell's name is said to be one."""
    named = [e for e in _entries(sub) if is_cell_file(e.name, cell)]
    found = sorted((Path(e.path) for e in named if e.is_file(follow_symlinks=False)),
                   key=lambda p: (p.suffix == MAG_SUFFIX, p.suffix != ".gds", p.name))
    if found:
        return found, None
    for e in named:
        if e.is_symlink():
            return [], Fault("link", f"{cell}: {printable(e.name)} is a link; links are not followed: hand in the file itself")
        return [], Fault("link", f"{cell}: {printable(e.name)} is a folder, not a file: hand in the cell's file itself")
    short = cell.split("__", 1)[-1].lower()
    near = [printable(e.name) for e in _entries(sub) if e.is_file(follow_symlinks=False) and short in e.name.lower()]
    hint = f"; found {', '.join(near[:5])}: name it {cell}.gds (or .mag)" if near else ""
    return [], Fault("missing", f"{cell}: no {cell}.gds or {cell}.mag in the submission{hint}")


def _cell_files(entries: list[os.DirEntry], cells: list[str]) -> list[os.DirEntry]:
    return [e for e in entries if e.is_file(follow_symlinks=False) and any(is_cell_file(e.name, c) for c in cells)]


def holds_cells(folder: Path, cells: list[str]) -> bool:
    """FOLDER, or one folder in it, holds a file named as one of CELLS."""
    entries = _entries(folder)
    return bool(_cell_files(entries, cells)) or any(
        _cell_files(_entries(Path(e.path)), cells) for e in entries if e.is_dir(follow_symlinks=False))


def survey(sub: Path, cells: list[str]) -> tuple[Path, list[str]]:
    """The folder whose cell files are graded, and what was done with whatever else SUB holds (one
    line each). The folder is SUB, or its one subfolder that holds cell files when SUB itself holds
    none (a class folder unpacked as Jane Doe/lab2/); nothing is followed through a link and hidden
    entries are passed over. Nothing here is read but names."""
    entries = _entries(sub)
    folders = [e for e in entries if e.is_dir(follow_symlinks=False) and not e.name.startswith(".")]
    notes, chosen = [], sub
    if not _cell_files(entries, cells):
        holding = [e for e in folders if _cell_files(_entries(Path(e.path)), cells)]
        if len(holding) == 1:
            chosen = Path(holding[0].path)
            notes.append(f"no cell file in the folder itself: graded the cells in {printable(holding[0].name)}/")
            folders = [e for e in folders if e is not holding[0]]
            entries = entries + _entries(chosen)
        elif len(holding) > 1:
            notes.append(f"cell files in {len(holding)} folders ({', '.join(printable(e.name) + '/' for e in holding[:4])}): "
                         "none graded, hand in one folder with the cell files in it")
    hidden = [printable(e.name) + ("/" if e.is_dir(follow_symlinks=False) else "") for e in entries if e.name.startswith(".")]
    if hidden:
        notes.append(f"hidden, not read: {', '.join(hidden[:5])}")
    if folders:
        notes.append(f"folders not read (only the cell files of the graded folder are): "
                     f"{', '.join(printable(e.name) + '/' for e in folders[:5])}")
    archives = [printable(e.name) for e in entries if e.is_file(follow_symlinks=False)
                and e.name.lower().endswith(ARCHIVE_SUFFIXES)]
    if archives:
        notes.append(f"archives are not unpacked: {', '.join(archives[:5])} (hand in the cell files themselves)")
    cased = [printable(e.name) for e in _cell_files(entries, cells) if not e.name.rpartition(".")[2].islower()]
    if cased:
        notes.append(f"read as GDS whatever the letter case of the suffix: {', '.join(cased[:5])}")
    return chosen, notes


def copy_mag_tree(sub: Path, scratch: Path, max_bytes: int) -> None:
    """Copy the .mag files of SUB (flat, subcells included) without the properties that point Magic at
    other files. ToolError if a `use` line names a path or a cell name a tool should not see: Magic
    would read that file from outside the scratch folder."""
    for p in sub.glob("*.mag"):
        if not (_own_file(p) and SAFE_CELL.match(p.stem)) or p.stat().st_size > max_bytes:
            continue
        lines = p.read_text(errors="replace").splitlines()
        for line in lines:
            m = MAG_USE.match(line)
            if m and (m.group(3) or not SAFE_CELL.match(m.group(1))):
                raise ToolError(f"{printable(p.name)} uses subcell '{printable(m.group(1))}'"
                                f"{' from ' + printable(m.group(3)) if m.group(3) else ''}: subcells must be "
                                "plain names of .mag files in the same folder")
        (scratch / p.name).write_text("\n".join(l for l in lines if not MAG_UNSAFE_PROPS.match(l)) + "\n")


CONVERTED = "SPLAB130 converted"   # the conversion script's last line: Magic ran it to the end


def mag_to_gds(cell: str, scratch: Path, timeout: float) -> Path:
    """Magic reads scratch/<cell>.mag and writes scratch/<cell>.gds. ToolError if it does not."""
    script = scratch / f"_convert_{cell}.tcl"
    script.write_text(
        "# .mag -> GDS for grading\n"
        f"if {{[catch {{load {cell} -silent}} err]}} {{ puts \"SPLAB130-ERROR $err\"; quit -noprompt }}\n"
        f"gds write {cell}.gds\n"
        f"puts \"{CONVERTED}\"\n"
        "quit -noprompt\n")
    gds = scratch / f"{cell}.gds"
    gds.unlink(missing_ok=True)
    out = tools.run(tools.magic_cmd(script), scratch, timeout, log=scratch / f"_convert_{cell}.log")
    return read_conversion(out, gds, cell)


@reads_output("Magic's .mag -> GDS conversion (its output and the GDS)")
def read_conversion(out: str, gds: Path, cell: str) -> Path:
    """The GDS Magic wrote from <cell>.mag, if Magic read the file without complaint and ran the
    script to its end; ToolError naming what Magic said otherwise."""
    # what Magic says of the file itself (after it starts on our script): a .mag it could not parse
    # reads as an empty cell, which is a fault of the file, not "no shapes"
    said = out.split("from command line.", 1)[-1].splitlines()
    bad = next((l.strip() for l in said if MAG_READ_ERROR.search(l)), "")
    if bad:
        raise ToolError(f"Magic could not read {cell}.mag: {bad[:160]}")
    if not gds.is_file() or gds.stat().st_size == 0:
        why = next((l for l in out.splitlines() if "SPLAB130-ERROR" in l or "rror" in l), "")
        raise ToolError(f"Magic wrote no GDS from {cell}.mag{': ' + why.strip() if why else ''}")
    if not any(l.strip() == CONVERTED for l in out.splitlines()):
        raise ToolError(f"Magic did not finish converting {cell}.mag (no '{CONVERTED}' line)")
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


def read_gds(gds: Path, cell: str) -> tuple[gdstk.Library | None, list[Fault]]:
    """The GDS with its geometry in um whatever user unit it was saved in, and one top cell named cell."""
    try:
        lib = gdstk.read_gds(str(gds), unit=UM)
    except Exception as e:   # gdstk raises plain RuntimeError/OSError on a broken stream
        return None, [Fault("unreadable", f"{cell}: {gds.name} is not a readable GDS file ({str(e).splitlines()[0] if str(e) else type(e).__name__})")]
    tops = [c.name for c in lib.top_level()]
    if tops != [cell]:
        shown = ", ".join(printable(t) for t in sorted(tops)[:5])
        what = "no top cell" if not tops else f"top cell{'s' if len(tops) > 1 else ''} {shown}"
        return None, [Fault("top_cell", f"{cell}: {gds.name} has {what}; expected exactly one top cell named {cell}")]
    return lib, []


UM = 1e-6


class _TooBig(Exception):
    pass


def _flat_size(cell: gdstk.Cell, limits: dict, depth: int = 0, memo: dict | None = None) -> tuple[int, int, int]:
    """(shapes, vertices, labels) the cell holds once flattened (arrays counted in full), without
    flattening it. _TooBig past the limits, so a 2 kB file cannot make a flattening that fills the
    memory, and no tool is handed more than a standard cell's worth of work: the bound is a count,
    the same on any machine, never a time."""
    memo = {} if memo is None else memo
    if depth > limits["max_depth"]:
        raise _TooBig(f"subcells nested more than {limits['max_depth']} deep (or a cell that holds itself)")
    if id(cell) in memo:
        return memo[id(cell)]
    polys = [*cell.polygons, *(q for path in cell.paths for q in path.to_polygons())]
    n = [sum(_copies(e.repetition) for e in (*cell.polygons, *cell.paths)),
         sum(_copies(q.repetition) * q.size for q in polys),
         sum(_copies(e.repetition) for e in cell.labels)]
    for ref in cell.references:
        if isinstance(ref.cell, gdstk.Cell):
            k = _copies(ref.repetition)
            n = [a + k * b for a, b in zip(n, _flat_size(ref.cell, limits, depth + 1, memo))]
        _bounded(n, limits)
    _bounded(n, limits)
    memo[id(cell)] = tuple(n)
    return memo[id(cell)]


# what each count is called in a fault, by its limit
COUNTED = (("max_shapes", "shapes"), ("max_vertices", "vertices"), ("max_labels", "labels"))


def _bounded(counts: list[int], limits: dict) -> None:
    for n, (key, what) in zip(counts, COUNTED):
        if n > limits[key]:
            raise _TooBig(f"more than {limits[key]} {what} once subcells and arrays are expanded")


def _copies(rep: gdstk.Repetition) -> int:
    """How many copies an array makes; an array GDS cannot hold (gdstk reads it as 2**64-1 columns
    and size 1, and would crash expanding it) is refused."""
    if rep.columns is not None:
        if not (1 <= rep.columns <= 65535 and 1 <= rep.rows <= 65535):
            raise _TooBig("an array whose column or row count is not valid")
        return rep.columns * rep.rows
    return max(1, rep.size)


def flatten(lib: gdstk.Library, cell: str, out: Path, limits: dict) -> tuple[gdstk.Cell | None, list[Fault]]:
    """Write the top cell flat, in um, to out: subcell names (which Magic would turn into file names)
    never reach a tool, and a cell drawn as an instance or a 1x1 array is graded as the cell it draws.
    Labels whose text is not a plain net name are dropped, with a fault."""
    top = lib.top_level()[0]
    try:
        _flat_size(top, limits)
    except _TooBig as e:
        return None, [Fault("too_large", f"{cell}: {e}")]
    flat = gdstk.Cell(cell)
    flat.add(*top.get_polygons(include_paths=True))
    faults = []
    labels = top.get_labels()
    bad = [l.text for l in labels if not SAFE_NAME.match(l.text)]
    if bad:
        faults.append(Fault("label_names", f"{cell}: label{'s' if len(bad) > 1 else ''} "
                            f"{', '.join(repr(printable(t))[:40] for t in bad[:3])} dropped: a label is a net name "
                            "(letters, digits, _ . $ < > : # [ ] -, at most 64)"))
    flat.add(*[gdstk.Label(l.text, l.origin, layer=l.layer, texttype=l.texttype) for l in labels
               if SAFE_NAME.match(l.text)])
    bb = flat.bounding_box()
    if bb is not None:
        (x0, y0), (x1, y1) = bb
        reach = limits["max_extent_um"]
        if min(x0, y0) < -reach or max(x1, y1) > reach:
            return None, faults + [Fault("too_large", f"{cell}: shapes reach ({x0:.2f}, {y0:.2f}) to ({x1:.2f}, {y1:.2f}) um, "
                                          f"beyond the {reach:g} um a standard cell may span")]
    new = gdstk.Library(cell, unit=UM, precision=1e-9)
    new.add(flat)
    new.write_gds(str(out))
    return flat, faults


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


def take_in(sub: Path, cell: str, scratch: Path, limits: dict, needs: str = "mos") -> CellIntake:
    """Everything above for one cell; never raises on bad input (faults say what is wrong)."""
    got = CellIntake(cell)
    files, missing = find_cell_file(sub, cell)
    if not files:
        got.faults.append(missing)
        return got
    src = got.source = files[0]
    if len(files) > 1:
        got.faults.append(Fault("two_files", f"{cell}: {', '.join(p.name for p in files)} all found: "
                                f"{src.name} is graded, the other{'s are' if len(files) > 2 else ' is'} ignored"))
    size = src.stat().st_size
    if size > limits["max_file_bytes"]:
        got.faults.append(Fault("too_large", f"{cell}: {src.name} is {size / 1e6:.1f} MB, over the {limits['max_file_bytes'] / 1e6:g} MB limit"))
        return got
    scratch.mkdir(parents=True, exist_ok=True)
    try:
        raw = _to_scratch(src, sub, cell, scratch, limits)
    except ToolTimeout as e:
        got.faults.append(Fault("too_slow", f"{cell}: {too_slow(e.where)}"))
        return got
    except ToolError as e:
        got.faults.append(Fault("convert", f"{cell}: {e}"))
        return got
    lib, faults = read_gds(raw, cell)
    got.faults += faults
    if lib is None:
        return got
    gds = scratch / f"{cell}.gds"
    top, faults = flatten(lib, cell, gds, limits)
    got.faults += faults
    if top is None:
        return got
    faults, used = shape_faults(top, cell, rules().template["grid"]["manufacturing"], known_layers())
    got.faults += faults
    if any(f.kind == "empty" for f in faults):
        return got
    got.faults += outside_faults(top, cell, limits["outline_slack_um"])
    got.gds = gds
    got.drawn = has_devices(top, needs)
    return got


def device_evidence(cell: str) -> str:
    """What has_devices looks for, from the cell's hand-written schematic: "mos", "diode" or "tie"."""
    from ..cells.library import load
    try:
        cdl = load(cell).cdl.read_text().lower()
    except Exception:        # a cell outside the library (a test lab): a logic cell
        return "mos"
    devices = [l for l in cdl.splitlines() if l[:1] in ("x", "m", "d")]
    if any("fet" in l for l in devices):
        return "mos"
    return "diode" if any("diode" in l for l in devices) else "tie"


def outside_faults(top: gdstk.Cell, cell: str, slack: float) -> list[Fault]:
    """Shapes farther than slack um outside the cell's prBoundary (the wells and implants reach a
    little past it; a shape far out is not part of the cell a placer abuts)."""
    l, d = rules().gds("prBoundary", "drawing")
    bounds = [p.bounding_box() for p in top.polygons if (p.layer, p.datatype) == (l, d)]
    bb = top.bounding_box()
    if not bounds or bb is None:
        return []      # the template check says what is missing
    x0 = min(b[0][0] for b in bounds); y0 = min(b[0][1] for b in bounds)
    x1 = max(b[1][0] for b in bounds); y1 = max(b[1][1] for b in bounds)
    (a0, b0), (a1, b1) = bb
    over = max(x0 - a0, y0 - b0, a1 - x1, b1 - y1)
    if over > slack + 1e-9:
        return [Fault("outside", f"{cell}: shapes reach {over:.2f} um outside the prBoundary "
                                 f"({a0:.2f}, {b0:.2f}) to ({a1:.2f}, {b1:.2f}); at most {slack:g} um may")]
    return []


def has_devices(top: gdstk.Cell, needs: str) -> bool:
    """The layout holds what its schematic's devices need: "mos", a gate (poly crossing diff);
    "diode", diffusion under the diode marker; "tie", a tap. A stray shape on another layer is not a cell."""
    R = rules()
    def on(layer):
        l, d = R.gds(layer, "drawing")
        return [p for p in top.polygons if (p.layer, p.datatype) == (l, d)]
    a, b = {"mos": ("poly", "diff"), "diode": ("areaid.diode", "diff"), "tie": ("tap", "tap")}[needs]
    if a == b:
        return bool(on(a))
    return any(p.area() > 0 for p in gdstk.boolean(on(a), on(b), "and"))


def _to_scratch(src: Path, sub: Path, cell: str, scratch: Path, limits: dict) -> Path:
    """The submission's file as a GDS in the scratch folder (read as it was handed in)."""
    if src.suffix == ".mag":
        copy_mag_tree(sub, scratch, limits["max_file_bytes"])
        return mag_to_gds(cell, scratch, limits["convert_timeout_s"])
    dst = scratch / f"_{cell}.handed_in.gds"
    shutil.copyfile(src, dst)
    return dst
