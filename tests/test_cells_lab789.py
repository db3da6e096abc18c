"""Labs 7 to 9 (double-height cells, 5.44 um): the double frame and damaged twins.

Cells present in the library are drawn from their plans at test time into tmp_path and run
through the verification engine (in 5.44 um contexts: tap stacks and two double rows abutted);
damaged twins of the same plans show the checks see our faults.
"""
from __future__ import annotations

import dataclasses

import pytest
from verdicts import caught
from cell_twins import results, tap_gds  # noqa: F401  (fixture)

from splab130.cells.backends.gdstk_backend import render
from splab130.cells.build import plan_of
from splab130.cells.library import all_cells, load
from splab130.rules import rules
from splab130.verify.template_check import check_template

LABS = (7, 8, 9)
CELLS = [c.short for lab in LABS for c in all_cells(lab)]


# ------------------------------------------------------------------------------ plans
def test_xor3_b_inverter_is_as_wide_as_its_input_contact_allows():
    """xor3_1's B inverter (sized for speed) takes the pfet row as far down as licon.9 under its
    input contact on the middle track allows: one grid step more must not draw."""
    d = load("xor3_1")
    plan_of(d)
    w = dict(d.devices["pfet_inv"], w=round(float(d.devices["pfet_inv"]["w"]) + 0.005, 3))
    with pytest.raises(ValueError, match="input contact does not fit"):
        plan_of(dataclasses.replace(d, devices={**d.devices, "pfet_inv": w}))


@pytest.mark.parametrize("short", CELLS)
def test_rails_are_vgnd_vpwr_vgnd(short):
    """The rail pins of the plan, bottom to top, are the template's [double] rails."""
    p = plan_of(load(short))
    rails = sorted((q.box.cy, q.name) for q in p.pins if q.layer == "met1")
    assert [n for _, n in rails] == rules().template["double"]["rails"]
    assert [round(y, 3) for y, _ in rails] == [0.0, round(p.height / 2, 3), round(p.height, 3)]


# ------------------------------------------------------------------------------ damaged twins
# (the intact cells pass every check on both paths in test_cells_library.py)


def _swap_pins(p, a: str, b: str) -> None:
    p.pins = [dataclasses.replace(q, name={a: b, b: a}.get(q.name, q.name)) for q in p.pins]


# XOR3 and the full adder are symmetric in their inputs: swapping two inputs keeps the function
# (LVS still sees it, by pin), so their twins swap an input with an output (or the two outputs).
TWIN_SWAP = {"mux4_1": ("A0", "A3"), "xor3_1": ("A", "X"), "fa_1": ("SUM", "COUT"),
             "fa_cpl_1": ("SUM", "COUT")}


@pytest.mark.uses_magic
@pytest.mark.uses_netgen
@pytest.mark.uses_ngspice
@pytest.mark.parametrize("short", CELLS)
def test_twin_swapped_inputs_fails_lvs_and_sim(short, tmp_path, tap_gds):
    d = load(short)
    p = plan_of(d)
    _swap_pins(p, *TWIN_SWAP[short])
    gds = tmp_path / "twin.gds"
    render(p, gds)
    res = results(gds, d, tmp_path / "work", tap_gds, checks=["lvs", "sim_tt"])
    caught(res["lvs"], "failed pin matching")
    caught(res["sim_tt"], r"^vector \d+: ")


def test_twin_vpwr_on_the_outer_rail_fails_template(tmp_path):
    """A double cell with its rails in single-row order (VPWR on top) breaks the template."""
    d = load(CELLS[0])
    p = plan_of(d)
    top = max((q for q in p.pins if q.layer == "met1"), key=lambda q: q.box.cy)
    p.pins[p.pins.index(top)] = dataclasses.replace(top, name="VPWR", use="power")
    gds = tmp_path / "twin.gds"
    render(p, gds)
    res = check_template(gds, d.name, d)
    assert not res.passed and any("VGND rail" in x for x in res.details), res.details


@pytest.mark.uses_magic
def test_twin_middle_rail_cut_fails_drc(tmp_path, tap_gds):
    """An li1 crossing one li space short of the middle rail's open end is caught by DRC."""
    d = load(CELLS[0])
    p = plan_of(d)
    mid = p.height / 2
    r = rules()
    pieces = [b for b in p.shapes["li1"] if abs(b.cy - mid) < 1e-6 and b.h < r.li_width + 1e-6]
    first = min(pieces, key=lambda b: b.x0)
    p.shapes["li1"].remove(first)
    p.shapes["li1"].append(dataclasses.replace(first, x1=first.x1 + r.li_space / 2))
    gds = tmp_path / "twin.gds"
    render(p, gds)
    res = results(gds, d, tmp_path / "work", tap_gds, checks=["magic_drc"])
    caught(res["magic_drc"], r"^li\.3 ")


@pytest.mark.uses_magic
@pytest.mark.uses_netgen
@pytest.mark.uses_ngspice
def test_twin_fa_gate_crossing_cut_fails_lvs_and_sim(tmp_path, tap_gds):
    """fa_1's two pairs of transmission gates share their pfet gate pieces (m, mb) through the middle
    rail; cut each a poly space short of it (end caps still legal) and the top pair's mb gate floats."""
    d = load("fa_1")
    p = plan_of(d)
    mid, half = p.height / 2, rules().poly_space / 2
    cut = []
    for b in p.shapes["poly"]:
        if abs(b.y1 - mid) < 1e-6:
            b = dataclasses.replace(b, y1=round(mid - half, 4))
        elif abs(b.y0 - mid) < 1e-6:
            b = dataclasses.replace(b, y0=round(mid + half, 4))
        cut.append(b)
    assert cut != p.shapes["poly"]
    p.shapes["poly"] = cut
    gds = tmp_path / "twin.gds"
    render(p, gds)
    res = results(gds, d, tmp_path / "work", tap_gds, checks=["magic_drc", "lvs", "sim_tt"])
    assert res["magic_drc"].passed, res["magic_drc"].details or res["magic_drc"].error
    caught(res["lvs"], "^badnets: ", "^badelements: ")
    caught(res["sim_tt"], r"^vector \d+: ")


@pytest.mark.uses_magic
@pytest.mark.uses_ngspice
def test_twin_cpl_pullup_unpowered_fails_swing_at_ss(tmp_path, tap_gds):
    """fa_cpl_1 with one cross-coupled pMOS taken out (COUTb's pull-up, gated by cp, its supply
    contacts removed): COUTb's 1 is the pass nfet's, a threshold short; the ss bench sees the swing."""
    from splab130.grade.mutants import unpower
    d = load("fa_cpl_1")
    gds = tmp_path / "cell.gds"
    render(plan_of(d), gds)
    twin = unpower(gds, d.name, tmp_path / "twin.gds", gates=["cp"], drains=["COUTb"])
    res = results(twin, d, tmp_path / "work", tap_gds, checks=["sim_ss"])
    caught(res["sim_ss"], r"^swing COUTb: ")
