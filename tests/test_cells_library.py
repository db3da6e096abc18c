"""CI: every cell of the library, rebuilt from source by both generator paths, passes every check:
Magic full DRC and the KLayout deck in the tapped and abutted contexts, LVS against its hand-written
CDL, the R+C extraction against its truth table (or DC test) at tt and ss, yield, template, kit XOR.
The router's access to its pins is OpenROAD's count (test_pnr_pin_access.py).
"""
from __future__ import annotations

import json

import pytest

from splab130.cells.backends import PATHS
from splab130.cells.build import ROOT, ensure_built
from splab130.cells.library import all_cells
from splab130.rules import rules
from splab130.verify.runner import CHECKS, check_cell

CELLS = [c.short for c in all_cells()]


@pytest.mark.parametrize("path", list(PATHS))
@pytest.mark.parametrize("short", CELLS)
def test_cell_passes_every_check(short, path, tmp_path):
    cells = json.loads(ensure_built().read_text())["cells"]
    data = next(c for c in all_cells() if c.short == short)
    entry = cells[data.name]
    # a cell is checked between its own row's taps (lab 11's hv row has hv_tap)
    tap = cells[f"{data.name.removesuffix(short)}{'tap' if data.row == 'std' else rules().template[data.row]['tap']}"]
    res = check_cell(ROOT / entry["gds"][path], entry["top"][path], data, tmp_path, jobs=4,
                     tap_gds=ROOT / tap["gds"][path], tap_cell=tap["top"][path])
    assert {r.check for r in res} == set(CHECKS)
    failed = [r.line() + " " + "; ".join(r.details[:3]) for r in res if not r.passed]
    assert not failed, "\n".join(failed)
