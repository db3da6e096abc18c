"""`python -m splab130 views`: LEF, Liberty (one per corner of characterize.toml) and Verilog of every built cell.

    python -m splab130 views [-j N] [--cells inv_1,mux2_1] [--out views] [--check]

Reads build/manifest.json (written by `make cells`), extracts each cell with R and C (Magic),
characterizes it at every corner with ngspice (one run per cell and corner, run in parallel),
keeps the results in build/characterize/, and writes views/lef, views/lib, views/verilog.
--check writes into build/views/ instead and compares with the committed views/ (exit 1 on a
difference beyond floating-point noise).
"""
from __future__ import annotations

import argparse
import hashlib
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from ..cells.library import all_cells, load
from ..errors import InputError
from . import compare, engine, geometry, invariants, lef, liberty, seqchar, verilog

ROOT = Path(__file__).resolve().parents[3]
BUILD = ROOT / "build"
CHAR_DIR = BUILD / "characterize"


@dataclass
class Built:
    cell: object          # CellData
    gds: Path
    top: str


def built_cells(manifest: Path, names: list[str] | None = None, path: str = "gdstk") -> list[Built]:
    """The cells of the manifest that the library knows, in library order."""
    try:
        data = json.loads(Path(manifest).read_text())["cells"]
    except OSError:
        raise InputError(f"{manifest}: no manifest (run `make cells` first)") from None
    except (ValueError, KeyError, TypeError):
        raise InputError(f"{manifest}: not a cell manifest") from None
    wanted = [load(n).name for n in names] if names else None
    out = []
    for cell in all_cells():
        if cell.name not in data or (wanted and cell.name not in wanted):
            continue
        if (cell.row != "std" or cell.exercise) and not wanted:
            continue        # another row's cells (lab 11's 3.3 V hv row), a lab's exercise layout: not in the views
        entry = data[cell.name]
        gds = Path(entry["gds"][path])
        gds = gds if gds.is_absolute() else ROOT / gds
        if not gds.is_file():
            raise InputError(f"{gds}: listed in {manifest} but missing")
        out.append(Built(cell, gds, entry.get("top", {}).get(path, cell.name)))
    if wanted:
        missing = sorted(set(wanted) - {b.cell.name for b in out})
        if missing:
            raise InputError(f"{manifest}: not built: {', '.join(missing)}")
    if not out:
        raise InputError(f"{manifest}: no library cell built")
    return out


def has_devices(netlist: Path) -> bool:
    """A transistor or a diode: something to simulate (a tap or a fill has neither)."""
    return any(l[:1].upper() in "XMD" and ("fet" in l or "diode" in l) for l in netlist.read_text().splitlines())


def canonical(netlist: Path) -> Path:
    """The netlist with its element lines sorted and renumbered. Magic writes the same elements
    in a different order from run to run; ngspice's matrix order follows, and a table entry then
    moves in its fourth digit. Sorted, the same layout always simulates to the same numbers."""
    lines = netlist.read_text().replace("\n+", " ").splitlines()
    out, body = [], []
    for line in lines:
        head = line[:1].upper()
        if head and head in "XRCM" and body is not None:
            body.append(line.split(None, 1))
            continue
        if line.lower().startswith(".ends"):
            count: dict[str, int] = {}
            for name, rest in sorted(body, key=lambda nr: (nr[0][0].upper(), nr[1])):
                k = name[0].upper()
                out.append(f"{k}{count.setdefault(k, 0)} {rest}")
                count[k] += 1
            body = []
        out.append(line)
    canon = netlist.with_name(netlist.stem + "_canon.spice")
    canon.write_text("\n".join(out) + "\n")
    return canon


def netlist_for(b: Built, workdir: Path) -> Path | None:
    """R+C extracted netlist of a cell, or None when it has no device (tap, fill)."""
    from ..verify.extract import extract
    net = extract(b.gds, b.top, b.cell.cdl, workdir, rc=True)
    return canonical(net) if has_devices(net) else None


def _characterize(b: Built, netlist: Path | None, corner: str, workdir: Path, chunk: tuple[int, int]) -> engine.Result:
    if b.cell.sequential:
        if netlist is None:
            raise InputError(f"{b.cell.name}: the extraction has no transistor")
        return seqchar.characterize(b.cell, netlist, b.top, corner, workdir)
    return engine.characterize(b.cell, netlist, b.top, corner, workdir, chunk=chunk)


def code_key(sequential: bool) -> str:
    """What a saved characterization depends on besides its GDS: the bench settings of
    characterize.toml, the engine and the bench templates of its kind (a flop's: seqchar), the
    extraction script and the model trimming. A result made by other code is stale: reusing one made before a change of the
    benches is how a Liberty came to differ from a fresh run of the same cells."""
    here = Path(__file__).parent
    own = ([here / "seqchar.py", here / "templates" / "seqchar.sp.j2"] if sequential else
           [here / "templates" / "char.sp.j2", here / "templates" / "pincharge.sp.j2"])
    h = hashlib.sha256()
    # the sections of characterize.toml the benches read (the datasheet's, the attributes' and
    # the kit flow's do not change a figure; the flops' settings only the flops')
    sections = ["library", "corners", "sim"] + (["sequential"] if sequential else [])
    h.update(json.dumps({s: engine.CONFIG[s] for s in sections}, sort_keys=True).encode())
    for p in sorted([here / "engine.py", *own, here.parent / "verify" / "models.py",
                     *(here.parent / "verify" / "templates").glob("magic_extract*")]):
        h.update(p.read_bytes())
    return h.hexdigest()


def stamp_path(char_dir: Path, corner: str, b: Built) -> Path:
    return char_dir / corner / f"{b.cell.name}.stamp"


def stamp(b: Built) -> str:
    """The sha256 of the GDS a result was made from and of the code that made it: a rebuild that
    writes the same bytes leaves a result fresh (an mtime would not), a change of the benches does not."""
    return hashlib.sha256(b.gds.read_bytes()).hexdigest() + " " + code_key(bool(b.cell.sequential))


def fresh_result(char_dir: Path, corner: str, b: Built) -> engine.Result | None:
    """The saved result of a cell at a corner when it was made from this GDS by this code."""
    p, st = char_dir / corner / f"{b.cell.name}.json", stamp_path(char_dir, corner, b)
    if p.is_file() and st.is_file() and st.read_text() == stamp(b):
        return engine.Result.load(p)
    return None


def characterize_all(cells: list[Built], corners: list[str], jobs: int,
                     char_dir: Path = CHAR_DIR) -> dict[tuple[str, str], engine.Result]:
    """Extract every cell, then run (cell, corner) benches in parallel; longest cells first. A
    saved result still fresh (fresh_result) is taken as it is: the same GDS through the same
    code gives the same figures, each flop copy on a circuit rebuilt for it (seqchar.Bench.run)."""
    results: dict[tuple[str, str], engine.Result] = {}
    for b in cells:
        for c in corners:
            saved = fresh_result(char_dir, c, b)
            if saved is not None:
                results[(b.cell.name, c)] = saved
                print(f"[views] {b.cell.name:22} {c}  fresh saved result", flush=True)
    todo_pairs = [(b, c) for c in corners for b in cells if (b.cell.name, c) not in results]
    cells = [b for b in cells if any(bb is b for bb, _ in todo_pairs)]
    nets: dict[str, Path | None] = {}
    # each result is stamped with the GDS its netlist was extracted from (a rebuild during the run
    # would otherwise stamp a result of the old layout with the new layout's hash)
    stamps = {b.cell.name: stamp(b) for b in cells}
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        futs = {ex.submit(netlist_for, b, char_dir / b.cell.name): b for b in cells}
        for f in as_completed(futs):
            nets[futs[f].cell.name] = f.result()
    todo = [(b, c, k, engine.n_chunks(b.cell)) for b, c in todo_pairs
            for k in range(engine.n_chunks(b.cell))]
    # flops (a bisection of many runs) first, then more arcs (longer runs)
    todo.sort(key=lambda t: (not t[0].cell.sequential, -len(t[0].cell.inputs)))
    parts: dict[tuple[str, str], dict[int, engine.Result]] = {}
    t0 = time.monotonic()
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        futs = {ex.submit(_characterize, b, nets[b.cell.name], c, char_dir / b.cell.name / c, (k, n)): (b, c, k, n)
                for b, c, k, n in todo}
        for done, f in enumerate(as_completed(futs), 1):
            b, c, k, n = futs[f]
            got = parts.setdefault((b.cell.name, c), {})
            got[k] = f.result()
            part = f" part {k + 1}/{n}" if n > 1 else ""
            print(f"[views] {b.cell.name:22} {c}{part:12} {got[k].seconds:5.1f} s   "
                  f"{len(todo) - done} runs left, {time.monotonic() - t0:.0f} s so far", flush=True)
            if len(got) == n:
                res = engine.merge([got[i] for i in range(n)])
                res.save(char_dir / c / f"{b.cell.name}.json")
                stamp_path(char_dir, c, b).write_text(stamps[b.cell.name])
                results[(b.cell.name, c)] = res
    return results


def write_views(cells: list[Built], results: dict, corners: list[str], out: Path) -> list[Path]:
    """LEF, a Liberty per corner and Verilog. A Liberty that breaks an invariant
    (characterize/invariants.py) is refused before anything is written: one line a problem."""
    geoms = {b.cell.name: geometry.read(b.gds, b.top) for b in cells}
    areas = {n: round(g.width_um * g.height_um, 6) for n, g in geoms.items()}
    libs = {c: liberty.library(c, [(b.cell, results[(b.cell.name, c)], areas[b.cell.name]) for b in cells])
            for c in corners}
    problems = [m for c, text in libs.items() for m in invariants.check_text(text, c)]
    if problems:
        raise InputError(f"a Liberty breaks {len(problems)} invariant(s); nothing written:\n  " + "\n  ".join(problems))
    written = []
    (out / "lef").mkdir(parents=True, exist_ok=True)
    p = out / "lef" / "splab130.lef"
    p.write_text(lef.library([(b.cell, b.gds, b.top) for b in cells]))
    written.append(p)
    (out / "lib").mkdir(parents=True, exist_ok=True)
    for c, text in libs.items():
        p = out / "lib" / f"{engine.CONFIG['corners'][c]['lib_name']}.lib"
        p.write_text(text)
        written.append(p)
    written += verilog.write([b.cell for b in cells], out / "verilog")
    return written


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="python -m splab130 views", description=__doc__.split("\n")[0])
    ap.add_argument("-j", "--jobs", type=int, default=4)
    ap.add_argument("--cells", help="comma-separated short names (default: every built cell)")
    ap.add_argument("--manifest", type=Path, default=BUILD / "manifest.json")
    ap.add_argument("--path", default="gdstk", help="generator path of the manifest to use")
    ap.add_argument("--out", type=Path, default=ROOT / "views")
    ap.add_argument("--check", action="store_true", help="regenerate into build/views and compare")
    a = ap.parse_args(argv)
    cells = built_cells(a.manifest, a.cells.split(",") if a.cells else None, a.path)
    corners = list(engine.CONFIG["corners"])
    t0 = time.monotonic()
    results = characterize_all(cells, corners, max(1, a.jobs))
    out = BUILD / "views" if a.check else a.out
    written = write_views(cells, results, corners, out)
    print(f"[views] {len(cells)} cells, {len(corners)} corners in {time.monotonic() - t0:.0f} s: "
          + ", ".join(str(p.relative_to(ROOT) if p.is_relative_to(ROOT) else p) for p in written))
    if a.check:
        problems = [msg for p in written
                    for msg in compare.files(ROOT / "views" / p.relative_to(out), p)]
        for msg in problems:
            print(f"[views] DIFFERS {msg}", file=sys.stderr)
        return 1 if problems else 0
    return 0
