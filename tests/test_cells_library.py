"""CI: every cell of the library, rebuilt from source by both generator paths, passes every check:
Magic full DRC and the KLayout deck in the tapped and abutted contexts, LVS against its hand-written
CDL, the R+C extraction against its truth table (or DC test) at tt and ss, yield, template, kit XOR.
"""
from __future__ import annotations

import json

import pytest

from splab130.cells.backends import PATHS
from splab130.cells.build import ROOT, ensure_built
from splab130.cells.library import all_cells
from splab130.cells.build import plan_of
from splab130.cells.library import load
from splab130.cells.plan import Box
from splab130.rules import rules
from splab130.verify.runner import CHECKS, check_cell
from pin_access import access_points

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


@pytest.mark.parametrize("short", CELLS)
def test_every_signal_pin_has_router_access(short):
    d = load(short)
    p = plan_of(d)
    for pin in d.inputs + d.outputs:
        assert access_points(p, pin), pin


def test_access_twin_met1_over_a_pin_is_caught():
    """Damaged twin: met1 laid over an input pin leaves no place for a via."""
    d = load("inv_1")
    p = plan_of(d)
    assert access_points(p, "A")
    b = next(q.box for q in p.pins if q.name == "A")
    p.add("met1", Box(b.x0 - 0.3, b.y0 - 0.3, b.x1 + 0.3, b.y1 + 0.3))
    assert not access_points(p, "A")
