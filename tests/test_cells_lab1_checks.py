"""Lab 1 cells through the verify engine: every check on every cell (DRC in tap|cell|tap and in a
two-row array, LVS against the hand-written CDL, R+C simulation at tt and ss, yield, template,
kit XOR), and damaged twins the engine must catch."""
from __future__ import annotations

import dataclasses

import pytest

from splab130.cells import template_cells
from splab130.cells.backends import gdstk_backend
from splab130.cells.library import all_cells, load
from splab130.verify.runner import check_cell

LAB1 = [c.short for c in all_cells(1)]


@pytest.fixture(scope="module")
def tap_gds(tmp_path_factory):
    path = tmp_path_factory.mktemp("tap") / "splab130__tap.gds"
    gdstk_backend.render(template_cells.plan(load("tap")), path)
    return path


def _checked(plan, data, tmp_path, tap_gds, checks=None):
    gds = tmp_path / f"{plan.name}.gds"
    gdstk_backend.render(plan, gds)
    return {r.check: r for r in check_cell(gds, plan.name, data.toml, tmp_path / "work", checks=checks,
                                           jobs=4, cdl=data.cdl, tap_gds=tap_gds)}


@pytest.mark.parametrize("short", LAB1)
def test_cell_passes_every_check(short, tmp_path, tap_gds):
    data = load(short)
    res = _checked(template_cells.plan(data), data, tmp_path, tap_gds)
    assert set(res) == {"magic_drc", "klayout_drc", "lvs", "sim_tt", "sim_ss", "yield", "template", "kit_xor"}
    failed = [r.line() + " " + "; ".join(r.details[:3]) for r in res.values() if not r.passed]
    assert not failed, "\n".join(failed)


def test_twin_with_gate_on_a_contact_fails_drc(tmp_path, tap_gds):
    data = load("inv_1")
    plan = template_cells.plan(data)
    m = plan.mos[0]
    # the nfet gate slid onto its source licon column: licon.11 and more
    plan.mos[0] = dataclasses.replace(m, gate_x=m.gate_x - 0.1)
    res = _checked(plan, data, tmp_path, tap_gds, checks=["magic_drc", "klayout_drc"])
    assert not res["magic_drc"].passed


def test_twin_with_swapped_pins_fails_lvs(tmp_path, tap_gds):
    data = load("inv_1")
    plan = template_cells.plan(data)
    plan.pins = [dataclasses.replace(p, name={"A": "Y", "Y": "A"}.get(p.name, p.name)) for p in plan.pins]
    res = _checked(plan, data, tmp_path, tap_gds, checks=["lvs"])
    assert not res["lvs"].passed


def test_twin_without_output_contacts_fails_simulation(tmp_path, tap_gds):
    data = load("buf_2")
    plan = template_cells.plan(data)
    x = next(p for p in plan.pins if p.name == "X").box
    # every licon under the X wire gone: X floats, the truth table fails
    plan.shapes["licon1"] = [b for b in plan.shapes["licon1"] if not (x.x0 <= b.cx <= x.x1 and x.y0 <= b.cy <= x.y1)]
    res = _checked(plan, data, tmp_path, tap_gds, checks=["sim_tt"])
    assert not res["sim_tt"].passed
