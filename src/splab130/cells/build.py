"""`python -m splab130 cells [-j N] [--path P] [--lab L] [--png] [CELL ...]`

Builds every cell of the library through every registered generator path into
build/cells/<path>/<name>.gds and writes build/manifest.json (docs/interfaces.md). One task per
(cell, path), run in worker processes; a cell that fails gives one line and the build goes on.
"""
from __future__ import annotations

import argparse
import json
import os
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor, TimeoutError as FutureTimeout, as_completed
from dataclasses import dataclass
from pathlib import Path

from ..errors import InputError, ToolError
from ..files import write_atomic
from . import backends, png
from .families import family_module, plan_of  # noqa: F401  (importers take them from here)
from .library import CellData, all_cells, load
from .report import write_lab_report
from .store import LOCK_FD_ENV, MANIFEST, locked
from .store import BUILD, ROOT   # module globals of their own here: tests point them at a folder of theirs
from ..jobs import cores

TASK_TIMEOUT = 120.0     # s for one cell on one path (the PDKMaster import alone takes seconds)


@dataclass
class Built:
    cell: str
    path: str
    ok: bool
    width: float = 0.0
    gds: str = ""
    error: str = ""
    seconds: float = 0.0


def gds_path(path: str, cell: str) -> Path:
    return BUILD / "cells" / path / f"{cell}.gds"


def build_one(short: str, path: str) -> Built:
    """Plan one cell and render it on one path (runs in a worker process)."""
    t0 = time.monotonic()
    name = short
    try:
        data = load(short)
        name = data.name
        render = backends.renderer(path)
        if render is None:
            raise InputError(f"generator path {path} is not installed")
        plan = plan_of(data)
        out = gds_path(path, data.name)
        render(plan, out)
        if not out.is_file():
            raise InputError(f"{path} wrote no {out}")
        return Built(data.name, path, True, plan.width, _rel(out), seconds=time.monotonic() - t0)
    except Exception as e:          # one line per failed cell; the rest of the build goes on
        msg = str(e).strip().splitlines()[0] if str(e).strip() else type(e).__name__
        if not isinstance(e, (InputError, ValueError)):
            msg = f"{type(e).__name__}: {msg}"
        return Built(name, path, False, error=msg, seconds=time.monotonic() - t0)


def _rel(p: Path) -> str:
    """A path relative to the tree's root (as the manifest states them), else absolute."""
    try:
        return str(Path(p).resolve().relative_to(ROOT))
    except ValueError:
        return str(Path(p).resolve())


def manifest(cells: list[CellData], built: list[Built]) -> dict:
    out: dict = {"cells": {}}
    for c in cells:
        ok = [b for b in built if b.cell == c.name and b.ok]
        if not ok:
            continue
        out["cells"][c.name] = {
            "lab": c.lab, "height": c.height, "width": round(ok[0].width, 4),
            "gds": {b.path: b.gds for b in ok},
            "top": {b.path: c.name for b in ok},
            "cdl": _rel(c.cdl), "verilog": _rel(c.verilog),
        }
    return out


SOURCES = (Path(__file__).parent, Path(__file__).parents[1] / "rules")   # what a cell is drawn from


def stale(manifest: Path = MANIFEST) -> bool:
    """The manifest is missing or older than a generator, a cell's data or the rule tables."""
    if not manifest.is_file():
        return True
    newest = max((p.stat().st_mtime for d in SOURCES for p in d.rglob("*")
                  if p.is_file() and "__pycache__" not in p.parts), default=0)
    return newest > manifest.stat().st_mtime


def ensure_built(jobs: int | None = None) -> Path:
    """Build the library if stale, one builder at a time (parallel tests and grades share build/).
    The builder runs under this process's hold of the lock: it is handed the locked descriptor."""
    with locked(BUILD) as fd:
        if stale():
            log = BUILD / "cells_build.log"
            cmd = [sys.executable, "-m", "splab130", "cells", "-j", str(jobs or cores())]
            env = {**os.environ, LOCK_FD_ENV: str(fd)}
            try:
                run = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True, timeout=TASK_TIMEOUT * 4,
                                     env=env, pass_fds=(fd,))
            except subprocess.TimeoutExpired:
                raise ToolError(f"building the cells took over {TASK_TIMEOUT * 4:.0f} s") from None
            write_atomic(log, run.stdout + run.stderr)
            if run.returncode != 0:
                # the builder's own error line is on stderr (stdout holds the progress)
                last = ((run.stderr.strip() or run.stdout.strip()).splitlines() or ["no output"])[-1]
                raise ToolError(f"building the cells failed (see {log}): {last}")
    return MANIFEST


def write_manifest(data: dict, path: Path | None = None) -> Path:
    """Merge into an existing manifest so a partial build (some cells, one path) keeps the rest;
    under the build's lock (read, merge and write as one), written whole (readers take no lock)."""
    path = BUILD / "manifest.json" if path is None else path   # BUILD at call time: tests move it
    with locked(path.parent):
        old: dict = {}
        if path.is_file():
            try:
                old = json.loads(path.read_text()).get("cells", {})
            except ValueError:
                old = {}
        known = {c.name for c in all_cells()}
        old = {k: v for k, v in old.items() if k in known}   # a cell taken out of the library leaves it
        for name, entry in data["cells"].items():
            prev = old.get(name, {})
            entry["gds"] = {**prev.get("gds", {}), **entry["gds"]}
            entry["top"] = {**prev.get("top", {}), **entry["top"]}
            old[name] = entry
        write_atomic(path, json.dumps({"cells": dict(sorted(old.items()))}, indent=1) + "\n")
    return path


def parse(argv: list[str]) -> argparse.Namespace:
    ap = argparse.ArgumentParser(prog="python -m splab130 cells", description=__doc__.splitlines()[0])
    ap.add_argument("-j", "--jobs", type=int, default=cores())
    ap.add_argument("--path", action="append", choices=sorted(backends.PATHS), help="generator path(s); default all")
    ap.add_argument("--lab", type=int, help="only this lab's cells")
    ap.add_argument("--png", action="store_true", help="also draw a PNG of each cell (build/png, reports/png)")
    ap.add_argument("--report", action="store_true", help="with --lab N: also write reports/labN.md")
    ap.add_argument("cells", nargs="*", help="short or full cell names; default every cell")
    return ap.parse_args(argv)


def main(argv: list[str]) -> int:
    args = parse(argv)
    cells = [load(n) for n in args.cells] if args.cells else all_cells(args.lab)
    paths = []
    for p in args.path or list(backends.PATHS):
        if backends.renderer(p) is None:
            print(f"[cells] path {p}: module splab130.cells.backends.{backends.PATHS[p]} not found, skipped")
        else:
            paths.append(p)
    tasks = [(c.short, p) for p in paths for c in cells]
    built: list[Built] = []
    t0 = time.monotonic()
    with locked(BUILD):       # build/cells and the manifest: one builder at a time
        with ProcessPoolExecutor(max_workers=max(1, min(args.jobs, len(tasks) or 1))) as pool:
            futures = {pool.submit(build_one, s, p): (s, p) for s, p in tasks}
            try:
                for k, fut in enumerate(as_completed(futures, timeout=TASK_TIMEOUT * max(1, len(tasks))), 1):
                    b = fut.result()
                    built.append(b)
                    mark = "" if b.ok else f"  FAILED: {b.error}"
                    print(f"[cells] {k}/{len(tasks)} {b.path} {b.cell} ({b.seconds:.1f}s){mark}", flush=True)
            except FutureTimeout:
                for fut, (s, p) in futures.items():
                    if not fut.done():
                        fut.cancel()
                        built.append(Built(s, p, False, error="timed out"))
                        print(f"[cells] {p} {s}  FAILED: timed out", flush=True)
        where = write_manifest(manifest(cells, built))
    bad = [b for b in built if not b.ok]
    print(f"[cells] {len(built) - len(bad)}/{len(tasks)} built in {time.monotonic() - t0:.1f}s; manifest {_rel(where)}")
    if args.png:
        png.main([c.short for c in cells])
    if args.report:
        if args.lab is None:
            raise InputError("--report needs --lab N (each lab's report is written on its own)")
        print(f"[cells] wrote {_rel(write_lab_report(args.lab))}")
    return 1 if bad else 0
