"""Shared by the views and datasheet tests: the built cells (build/manifest.json, built here with
`python -m splab130 cells` when missing or older than the cell sources, under the same lock the
cell tests use) and the committed views they are checked against."""
from __future__ import annotations

import fcntl
import functools
import os
import subprocess
import sys
from pathlib import Path

from splab130.characterize import views
from splab130.errors import InputError

ROOT = Path(__file__).resolve().parents[1]
MANIFEST = Path(os.environ.get("SPLAB130_MANIFEST", ROOT / "build" / "manifest.json"))
SOURCES = [ROOT / "src" / "splab130" / "cells", ROOT / "src" / "splab130" / "rules"]
VIEWS = ROOT / "views"
LEF = VIEWS / "lef" / "splab130.lef"
LIBS = {c: VIEWS / "lib" / f"{views.engine.CONFIG['corners'][c]['lib_name']}.lib"
        for c in views.engine.CONFIG["corners"]}
BUILD_TIMEOUT = 600


def _stale() -> bool:
    if not MANIFEST.is_file():
        return True
    built = MANIFEST.stat().st_mtime
    return any(p.stat().st_mtime > built for d in SOURCES for p in d.rglob("*")
               if p.suffix in (".py", ".toml") and p.is_file())


def _build() -> None:
    try:
        run = subprocess.run([sys.executable, "-m", "splab130", "cells"], cwd=ROOT, timeout=BUILD_TIMEOUT,
                             capture_output=True, text=True)
    except subprocess.TimeoutExpired:
        raise InputError(f"`python -m splab130 cells` took over {BUILD_TIMEOUT} s") from None
    if run.returncode != 0:
        last = (run.stderr.strip().splitlines() or ["no output"])[-1]
        raise InputError(f"`python -m splab130 cells` failed: {last}")


@functools.cache
def built() -> list[views.Built]:
    if "SPLAB130_MANIFEST" not in os.environ:
        lock = ROOT / "build" / ".manifest.lock"
        lock.parent.mkdir(exist_ok=True)
        with open(lock, "w") as fh:
            fcntl.flock(fh, fcntl.LOCK_EX)
            if _stale():
                _build()
    return views.built_cells(MANIFEST)


def built_names() -> list[str]:
    try:
        return [b.cell.name for b in built()]
    except InputError as e:           # collection must not crash: the tests then fail on this
        return [f"no-cells ({e})"]


def one(name: str) -> views.Built:
    found = [b for b in built() if b.cell.name == name]
    if not found:
        raise InputError(f"{name} is not built")
    return found[0]


def netlist(b: views.Built, tmp: Path) -> Path | None:
    return views.netlist_for(b, tmp)
