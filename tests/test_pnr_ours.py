"""The block of our own cells (built from source; LEF and Liberty from views/): every row cell
placed and routed by OpenROAD, then Magic DRC, the KLayout deck and LVS all pass."""
from __future__ import annotations

import json
from splab130.cells.build import ensure_built
from splab130.pnr import block
from splab130.pnr.library import REPO



def test_block_of_our_cells(tmp_path):
    ensure_built()
    rc = block.main(["--work", str(tmp_path), "-j", "4"])
    summary = json.loads((tmp_path / "block.json").read_text())
    failed = [(r["check"], r["figure"], r["error"], r["details"][:3]) for r in summary["results"] if not r["passed"]]
    assert rc == 0 and not failed, failed
    manifest = json.loads((REPO / "build/manifest.json").read_text())["cells"]
    used = (tmp_path / "splab130_block.def").read_text()
    assert all(f" {name} " in used for name in manifest), "every cell of the manifest is placed"
