"""The block of our own cells, once `python -m splab130 cells` and `views` have run: every row cell
placed and routed by OpenROAD, then Magic DRC, the KLayout deck and LVS all pass."""
from __future__ import annotations

import json
import shutil

import pytest

from splab130.pnr import block
from splab130.pnr.library import REPO

READY = (REPO / "build/manifest.json").is_file() and any((REPO / d / "lef").is_dir() for d in ("views", "build/views"))
pytestmark = [pytest.mark.skipif(not READY, reason="our cells and views are not built yet (make cells, views)"),
              pytest.mark.skipif(shutil.which("openroad") is None, reason="openroad not on PATH")]


def test_block_of_our_cells(tmp_path):
    rc = block.main(["--work", str(tmp_path), "-j", "4"])
    summary = json.loads((tmp_path / "block.json").read_text())
    failed = [(r["check"], r["figure"], r["error"], r["details"][:3]) for r in summary["results"] if not r["passed"]]
    assert rc == 0 and not failed, failed
    manifest = json.loads((REPO / "build/manifest.json").read_text())["cells"]
    used = (tmp_path / "splab130_block.def").read_text()
    assert all(f" {name} " in used for name in manifest), "every cell of the manifest is placed"
