"""Lab 11's thick-oxide row: hv_tap and the switch hv_tg_1 (sky130_fd_pr__*fet_g5v0d10v5 under hvi).
Their data, the hv row's geometry, every check on both generator paths between hv taps, the block
filter, and damaged twins the checks must catch."""
from __future__ import annotations

import dataclasses

import pytest
from cell_twins import render_per_path

from splab130.cells import hv
from splab130.cells.backends import available, gdstk_backend
from splab130.cells.build import plan_of
from splab130.cells.library import all_cells, load, port_mismatches, verilog_mismatches
from splab130.rules import rules
from splab130.verify.runner import CHECKS, check_cell
from verdicts import caught

CELLS = ["hv_tap", "hv_tg_1"]
PATHS = sorted(available())


@pytest.fixture(scope="module")
def tap(tmp_path_factory):
    """The hv tap of each path, rendered here (the checks place an hv cell between hv taps)."""
    return render_per_path("hv_tap", tmp_path_factory.mktemp("hv_tap"))


def _check(plan, short, work, tap_gds, checks=None, render=gdstk_backend.render):
    data = load(short)
    gds = work / f"{plan.name}.gds"
    render(plan, gds)
    return {r.check: r for r in check_cell(gds, plan.name, data, work / "work", checks=checks, jobs=4,
                                           tap_gds=tap_gds, tap_cell="splab130__hv_tap")}


# ------------------------------------------------------------------------------ data and geometry
@pytest.mark.parametrize("short", CELLS)
def test_data_agrees_with_cdl_and_verilog(short):
    d = load(short)
    assert d.row == "hv" and d.height == rules().template["hv"]["height"]
    assert not port_mismatches(d)
    assert not verilog_mismatches(d)


def test_hv_row_geometry_follows_the_kit_rules():
    R = rules()
    g = hv.geometry(rules().template["hv"]["height"])
    # rows mirrored across VGND: nwell and hvntm of the two rows keep their hv spacings
    assert 2 * g.nwell_y0 >= R.mv_nwell_space - 1e-9
    assert 2 * (g.ndiff_lo - R.hvntm_over_diff) >= R.hvntm_space - 1e-9
    assert g.nwell_y0 - g.ndiff_hi >= R.mv_ndiff_to_nwell - 1e-9
    assert g.pdiff_lo - g.nwell_y0 >= R.mv_pdiff_in_nwell - 1e-9
    assert 2 * g.diff_edge >= max(R.mv_diff_space, R.mv_ndiff_to_ptap) - 1e-9
    # on the track grid
    T = R.template["hv"]
    assert abs(T["height"] - T["tracks"] * R.template["row"]["track_pitch"]) < 1e-9


def test_switch_plan_has_four_thick_oxide_devices_under_hvi():
    p = plan_of(load("hv_tg_1"))
    assert sorted(m.kind for m in p.mos) == ["nfet_hv", "nfet_hv", "pfet_hv", "pfet_hv"]
    assert all(m.l >= rules().mv_gate_length - 1e-9 for m in p.mos)
    (h,) = p.shapes["hvi"]
    assert h.x0 <= 0 and h.y0 <= 0 and h.x1 >= p.width and h.y1 >= p.height
    assert "hvtp" not in p.shapes


def test_hv_cells_stay_out_of_the_block(tmp_path):
    """The OpenROAD block is one row template: library.ours() drops hv-row cells."""
    from splab130.pnr import library as pnr
    assert pnr._row("splab130__hv_tg_1") == "hv" and pnr._row("splab130__inv_1") == "std"
    assert {c.row for c in all_cells()} >= {"std", "hv"}


# ------------------------------------------------------------------------------ every check
@pytest.mark.parametrize("path", PATHS)
@pytest.mark.parametrize("short", CELLS)
def test_passes_every_check(short, path, tmp_path, tap):
    res = _check(plan_of(load(short)), short, tmp_path, tap[path], render=available()[path])
    assert set(res) == set(CHECKS)
    failed = [r.line() + " " + "; ".join(r.details[:3]) for r in res.values() if not r.passed]
    assert not failed, "\n".join(failed)


def test_switch_passes_full_levels(tmp_path, tap):
    """With EN = 1 the switch gives Z both rails at tt and ss (the sim check's levels, 3.3 / 3.0 V)."""
    res = _check(plan_of(load("hv_tg_1")), "hv_tg_1", tmp_path, tap["gdstk"], checks=["sim_tt", "sim_ss"])
    assert res["sim_tt"].passed and res["sim_ss"].passed
    assert res["sim_tt"].data["vdd"] == load("hv_tg_1").vdd["tt"]
    assert res["sim_ss"].data["vdd"] == load("hv_tg_1").vdd["ss"]


# ------------------------------------------------------------------------------ damaged twins
@pytest.mark.uses_magic
@pytest.mark.uses_klayout
@pytest.mark.uses_netgen
def test_twin_without_hvi_is_caught(tmp_path, tap):
    """hvi removed: the devices are no longer thick-oxide; DRC (the tap's hvi now meets a 1.8 V
    nwell: Magic diff/tap.21, KLayout nwell.9) and the template's hvi and device checks catch it."""
    p = plan_of(load("hv_tg_1"))
    del p.shapes["hvi"]
    res = _check(p, "hv_tg_1", tmp_path, tap["gdstk"], checks=["magic_drc", "klayout_drc", "template", "lvs"])
    caught(res["magic_drc"], r"^diff/tap\.21")
    caught(res["klayout_drc"], r"^nwell\.9")
    caught(res["template"], "hvi")
    caught(res["lvs"], "^final result", "^badelements")


@pytest.mark.uses_magic
@pytest.mark.uses_netgen
def test_twin_with_swapped_pins_fails_lvs(tmp_path, tap):
    """A and EN labels swapped: LVS must fail. (A and Z are interchangeable in a switch: source and
    drain are symmetric, so swapping those two is not a fault netgen could see.)"""
    p = plan_of(load("hv_tg_1"))
    swap = {"A": "EN", "EN": "A"}
    p.pins = [dataclasses.replace(q, name=swap.get(q.name, q.name)) for q in p.pins]
    res = _check(p, "hv_tg_1", tmp_path, tap["gdstk"], checks=["lvs"])
    caught(res["lvs"], "failed pin matching")
