"""The reference submission: labs/labN/reference/ holds a REFERENCE marker, not GDS (GDS is never
committed). Grading it builds the cells from the generators (`python -m splab130 cells`) into build/
and grades the built GDS like any student's folder.
"""
from __future__ import annotations

import fcntl
import json
import os
import shutil
import sys
import tomllib
from pathlib import Path

from ..errors import InputError, ToolError
from . import tools
from .labdata import Lab, build_dir, repo_root

MARKER = "REFERENCE"
BUILD_TIMEOUT_S = 900.0


def is_reference(sub: Path) -> bool:
    return (sub / MARKER).is_file()


def marker(sub: Path) -> dict:
    try:
        return tomllib.loads((sub / MARKER).read_text())
    except tomllib.TOMLDecodeError as e:
        raise InputError(f"{sub / MARKER}: not valid TOML ({e})") from None


def manifest_path() -> Path:
    return build_dir() / "manifest.json"


def stale(manifest: Path) -> bool:
    """The manifest is older than any file of the cells package (generators or cell data)."""
    if not manifest.is_file():
        return True
    cells_src = Path(__file__).resolve().parents[1] / "cells"
    newest = max((p.stat().st_mtime for p in cells_src.rglob("*") if p.is_file() and "__pycache__" not in p.parts), default=0)
    return newest > manifest.stat().st_mtime


def build_cells(jobs: int) -> None:
    log = build_dir() / "grade" / "cells_build.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    res = tools.run([sys.executable, "-m", "splab130", "cells", "-j", str(jobs)], repo_root(), BUILD_TIMEOUT_S, log=log)
    if res.returncode != 0:
        last = (res.stdout.strip().splitlines() or ["no output"])[-1]
        raise ToolError(f"building the reference cells failed (see {log}): {last}")


def ensure_cells(jobs: int) -> None:
    """Build the cells if the manifest is stale; one builder at a time (parallel tests, parallel grades)."""
    lock = build_dir() / "grade" / ".cells.lock"
    lock.parent.mkdir(parents=True, exist_ok=True)
    with open(lock, "w") as fh:
        fcntl.flock(fh, fcntl.LOCK_EX)
        if stale(manifest_path()):
            build_cells(jobs)


def reference_folder(lab: Lab, sub: Path, jobs: int) -> Path:
    """Build (if needed) and gather the lab's reference GDS into build/grade/reference/labN/<backend>/."""
    backend = marker(sub).get("backend", "gdstk")
    manifest = manifest_path()
    ensure_cells(jobs)
    cells = json.loads(manifest.read_text()).get("cells", {})
    out = build_dir() / "grade" / "reference" / f"lab{lab.number}" / backend
    out.mkdir(parents=True, exist_ok=True)
    for cell in lab.cells:
        entry = cells.get(cell, {})
        src = repo_root() / entry["gds"][backend] if backend in entry.get("gds", {}) else None
        dst = out / f"{cell}.gds"
        if src is None or not src.is_file():
            dst.unlink(missing_ok=True)   # graded as missing: the report names it
            continue
        tmp = out / f".{cell}.{os.getpid()}.tmp"
        shutil.copyfile(src, tmp)
        os.replace(tmp, dst)          # atomic: a grade running beside this one never reads half a file
    return out
