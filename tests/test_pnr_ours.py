"""The block of our own cells (built from source; LEF and Liberty from views/): every row cell
placed and routed by OpenROAD, then Magic DRC, the KLayout deck and LVS all pass."""
from __future__ import annotations

import json
from splab130.cells.build import ensure_built
from splab130.pnr import block, library
from splab130.pnr.library import REPO



def test_block_of_our_cells(tmp_path):
    ensure_built()
    rc = block.main(["--work", str(tmp_path), "-j", "4"])
    summary = json.loads((tmp_path / "block.json").read_text())
    failed = [(r["check"], r["figure"], r["error"], r["details"][:3]) for r in summary["results"] if not r["passed"]]
    assert rc == 0 and not failed, failed
    manifest = json.loads((REPO / "build/manifest.json").read_text())["cells"]
    used = (tmp_path / "splab130_block.def").read_text()
    # every cell of the block's row: lab 11's hv-row cells stay out (pnr/library.py)
    row_cells = [name for name in manifest if library._row(name) == "std"]
    assert all(f" {name} " in used for name in row_cells), "every cell of the manifest is placed"


def test_antenna_twin_tiny_gate_areas_are_caught(tmp_path, monkeypatch):
    """Damaged twin: a LEF stating gate areas 10^4 times too small makes every routed net's
    metal-to-gate ratio break the tech LEF's antenna rules; the block's antenna check must see it."""
    import re
    import shutil

    from splab130.pnr import library
    ensure_built()
    views = tmp_path / "views"
    shutil.copytree(REPO / "views", views)
    lef = views / "lef" / "splab130.lef"
    text = lef.read_text()
    assert "ANTENNAGATEAREA" in text
    lef.write_text(re.sub(r"ANTENNAGATEAREA ([0-9.]+)", lambda m: f"ANTENNAGATEAREA {float(m.group(1)) * 1e-4:.8f}", text))
    monkeypatch.setattr(library, "views_dir", lambda settings: views)
    rc = block.main(["--work", str(tmp_path / "w"), "-j", "4", "--checks", "antenna"])
    summary = json.loads((tmp_path / "w" / "block.json").read_text())
    (res,) = summary["results"]
    assert rc == 1 and res["check"] == "antenna" and not res["passed"] and not res["error"], res


def test_block_with_the_kits_taps_and_fills_is_drc_clean(tmp_path):
    """Issue 17: the same block with the kit's tapvpwrvgnd_1 and fill cells placed in our rows
    (block --kit-physical): kit cells abut ours on both sides and across rails; both DRCs clean."""
    ensure_built()
    rc = block.main(["--work", str(tmp_path), "-j", "4", "--kit-physical", "--checks", "magic_drc,klayout_drc"])
    summary = json.loads((tmp_path / "block.json").read_text())
    failed = [(r["check"], r["figure"], r["error"], r["details"][:3]) for r in summary["results"] if not r["passed"]]
    assert rc == 0 and not failed, failed
    used = (tmp_path / "splab130_block.def").read_text()
    assert " sky130_fd_sc_hd__tapvpwrvgnd_1 " in used and " sky130_fd_sc_hd__fill_" in used
    assert " splab130__tap " not in used
