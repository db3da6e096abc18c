"""Damaged twins of lab 1 cells that the verify engine must catch (the intact cells pass every
check in test_cells_library.py)."""
from __future__ import annotations

import dataclasses

import pytest

from splab130.cells import template_cells
from splab130.cells.backends import gdstk_backend
from splab130.cells.library import load
from splab130.verify.runner import check_cell
from verdicts import caught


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


@pytest.mark.uses_magic
def test_twin_with_gate_on_a_contact_fails_drc(tmp_path, tap_gds):
    data = load("inv_1")
    plan = template_cells.plan(data)
    m = plan.mos[0]
    # the nfet gate slid onto its source licon column: licon.11 and more
    plan.mos[0] = dataclasses.replace(m, gate_x=m.gate_x - 0.1)
    res = _checked(plan, data, tmp_path, tap_gds, checks=["magic_drc", "klayout_drc"])
    caught(res["magic_drc"], r"^licon\.11")


@pytest.mark.uses_magic
@pytest.mark.uses_netgen
def test_twin_with_swapped_pins_fails_lvs(tmp_path, tap_gds):
    data = load("inv_1")
    plan = template_cells.plan(data)
    plan.pins = [dataclasses.replace(p, name={"A": "Y", "Y": "A"}.get(p.name, p.name)) for p in plan.pins]
    res = _checked(plan, data, tmp_path, tap_gds, checks=["lvs"])
    caught(res["lvs"], "failed pin matching", "pins without a match", "^final result")


@pytest.mark.uses_magic
@pytest.mark.uses_ngspice
def test_twin_without_output_contacts_fails_simulation(tmp_path, tap_gds):
    data = load("buf_2")
    plan = template_cells.plan(data)
    x = next(p for p in plan.pins if p.name == "X").box
    # every licon under the X wire gone: X floats, the truth table fails
    plan.shapes["licon1"] = [b for b in plan.shapes["licon1"] if not (x.x0 <= b.cx <= x.x1 and x.y0 <= b.cy <= x.y1)]
    res = _checked(plan, data, tmp_path, tap_gds, checks=["sim_tt"])
    caught(res["sim_tt"], r"^vector \d+: X = ")
