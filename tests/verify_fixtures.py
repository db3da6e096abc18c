"""Fixtures of the verification tests: the cells the checks are tried on.

Where the project's library is built (build/manifest.json, made once per session by
`python -m splab130 cells` if missing and buildable), the subjects are its real cells:
splab130__inv_1, a two-input cell with an asymmetric function, and splab130__tap. Otherwise
small cells drawn by verify_cells stand in. Either way every file is generated at test time.
"""
from __future__ import annotations

import json
from pathlib import Path

import pytest

import verify_cells

ROOT = Path(__file__).resolve().parents[1]
MANIFEST = ROOT / "build" / "manifest.json"
LIBRARY = ROOT / "src" / "splab130" / "cells" / "library"
# two-input cells whose function changes when the inputs are exchanged, by preference
ASYMMETRIC = [("splab130__gdi_f1", "A", "B"), ("splab130__mux2_1", "A0", "S")]


def _build_library() -> None:
    """The project's library, built once for all xdist workers if stale."""
    from splab130.cells.build import ensure_built
    ensure_built()


def _real(name: str) -> dict | None:
    if not MANIFEST.is_file():
        return None
    entry = json.loads(MANIFEST.read_text()).get("cells", {}).get(name)
    if not entry:
        return None
    short = name.removeprefix("splab130__")
    gds, cdl, toml = ROOT / entry["gds"]["gdstk"], ROOT / entry["cdl"], LIBRARY / f"{short}.toml"
    if not (gds.is_file() and cdl.is_file() and toml.is_file()):
        return None
    return {"gds": gds, "cell": entry["top"]["gdstk"], "cdl": cdl, "data": toml, "real": True}


@pytest.fixture(scope="session")
def subjects(tmp_path_factory) -> dict:
    """{'tap', 'inv', 'two_input'} -> {gds, cell, cdl, data, real}; two_input also has 'swap'."""
    _build_library()
    drawn = tmp_path_factory.mktemp("verify_cells")
    tap = _real("splab130__tap") or verify_cells.make("tap", drawn, "splab130__tap")
    inv = _real("splab130__inv_1") or verify_cells.make("inv", drawn)
    two = None
    for name, a, b in ASYMMETRIC:
        if (two := _real(name)):
            two["swap"] = (a, b)
            break
    if two is None:
        two = verify_cells.make("inv2", drawn)
        two["swap"] = ("A", "B")
    return {"tap": tap, "inv": inv, "two_input": two}


def run(subject: dict, tap: dict, workdir: Path, checks: list[str], gds: Path | None = None, **kw):
    """check_cell on a subject (or a twin GDS of it), results by check name."""
    from splab130.verify.runner import check_cell
    res = check_cell(gds or subject["gds"], subject["cell"], subject["data"], workdir, checks=checks,
                     jobs=4, cdl=subject["cdl"], tap_gds=tap["gds"], **kw)
    return {r.check: r for r in res}
