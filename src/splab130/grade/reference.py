"""The reference submission: the lab's cells built by the project's generators.

It is chosen by the grader's caller, never by anything inside a folder: `--reference [PATH]` on the
command line, or the lab's own folder labs/labN/reference (a real folder of this checkout, not a
link to it). A student's folder is graded from its cell files alone, whatever else it holds.
Grading the reference builds the cells (`python -m splab130 cells`) into build/ and grades the
built GDS like any student's folder.
"""
from __future__ import annotations

import json
import os
import shutil
from pathlib import Path

from ..errors import InputError
from ..cells.backends import PATHS
from ..cells.build import MANIFEST, ensure_built
from .labdata import Lab, build_dir, labs_dir, repo_root

DEFAULT_BACKEND = "gdstk"


def is_reference_folder(lab: Lab, sub: Path) -> bool:
    """SUB is the lab's own labs/labN/reference of this checkout (no link on the way to it)."""
    own = labs_dir() / f"lab{lab.number}" / "reference"
    try:
        if not own.is_dir() or _through_link(sub):
            return False
        return os.path.samefile(sub, own)
    except OSError:
        return False


def _through_link(p: Path) -> bool:
    p = Path(os.path.abspath(p))
    return any(q.is_symlink() for q in (p, *p.parents))


def check_backend(backend: str) -> str:
    """The generator path's name, checked against the registered ones (it becomes part of a path)."""
    if backend not in PATHS:
        raise InputError(f"reference path '{backend}' unknown: use one of {', '.join(PATHS)}")
    return backend


def reference_folder(lab: Lab, backend: str = DEFAULT_BACKEND, jobs: int = 4) -> Path:
    """Build (if needed) and gather the lab's reference GDS into build/grade/reference/labN/<backend>/."""
    backend = check_backend(backend)
    ensure_built(jobs)
    cells = json.loads(MANIFEST.read_text()).get("cells", {})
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
