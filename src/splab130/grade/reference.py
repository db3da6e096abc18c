"""The reference submission: labs/labN/reference/ holds a REFERENCE marker, not GDS (GDS is never
committed). Grading it builds the cells from the generators (`python -m splab130 cells`) into build/
and grades the built GDS like any student's folder.
"""
from __future__ import annotations

import json
import os
import shutil
import tomllib
from pathlib import Path

from ..errors import InputError
from ..cells.build import MANIFEST, ensure_built
from .labdata import Lab, build_dir, repo_root

MARKER = "REFERENCE"


def is_reference(sub: Path) -> bool:
    return (sub / MARKER).is_file()


def marker(sub: Path) -> dict:
    try:
        return tomllib.loads((sub / MARKER).read_text())
    except tomllib.TOMLDecodeError as e:
        raise InputError(f"{sub / MARKER}: not valid TOML ({e})") from None


def ensure_cells(jobs: int) -> None:
    ensure_built(jobs)


def reference_folder(lab: Lab, sub: Path, jobs: int) -> Path:
    """Build (if needed) and gather the lab's reference GDS into build/grade/reference/labN/<backend>/."""
    backend = marker(sub).get("backend", "gdstk")
    manifest = MANIFEST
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
