"""Labs 7 to 9 (double-height cells, 5.44 um): data, plans, the double frame and every check.

Cells present in the library are drawn from their plans at test time into tmp_path and run
through the verification engine (in 5.44 um contexts: tap stacks and two double rows abutted);
damaged twins of the same plans show the checks see our faults.
"""
from __future__ import annotations

import dataclasses
import itertools
import re
from pathlib import Path

import pytest

from splab130.cells.backends.gdstk_backend import render
from splab130.cells.build import plan_of
from splab130.cells.library import all_cells, load
from splab130.cells.report import kit_sizes
from splab130.rules import rules
from splab130.verify.runner import check_cell
from splab130.verify.template_check import check_template

LABS = (7, 8, 9)
CELLS = [c.short for lab in LABS for c in all_cells(lab)]
# the stated functions, written out independently of the cell data
FUNCTION = {
    "mux4_1": lambda A0, A1, A2, A3, S0, S1: (A3 if S0 else A2) if S1 else (A1 if S0 else A0),
    "xor3_1": lambda A, B, C: A ^ B ^ C,
    "fa_1": lambda A, B, CIN: ((A & B) | (CIN & (A ^ B)), A ^ B ^ CIN),
}


@pytest.fixture(scope="module")
def tap_gds(tmp_path_factory) -> Path:
    path = tmp_path_factory.mktemp("tap") / "splab130__tap.gds"
    render(plan_of(load("tap")), path)
    return path


def test_labs_have_cells():
    assert "mux4_1" in CELLS
    assert set(CELLS) <= set(FUNCTION)


# ------------------------------------------------------------------------------ data
@pytest.mark.parametrize("short", CELLS)
def test_truth_table_is_the_stated_function(short):
    d = load(short)
    n = len(d.inputs)
    rows = {tuple(r[:n]): tuple(r[n:]) for r in d.truth["rows"]}
    assert d.truth["columns"] == d.inputs + d.outputs
    for bits in itertools.product((0, 1), repeat=n):
        want = FUNCTION[short](*bits)
        assert rows[bits] == (want if isinstance(want, tuple) else (want,)), bits


@pytest.mark.parametrize("short", CELLS)
def test_cdl_ports_bodies_and_sizes_follow_the_data(short):
    d = load(short)
    text = d.cdl.read_text()
    ports = re.search(r"^\.SUBCKT\s+\S+\s+(.*)$", text, re.M | re.I).group(1).split()
    assert ports == d.ports
    T = rules().template["row"]
    widths = {float(v["w"]) for v in d.devices.values()}
    devs = re.findall(r"^X\S+\s+\S+\s+\S+\s+\S+\s+(\S+)\s+(\S+)\s+w=([0-9.]+)", text, re.M)
    assert devs
    for body, model, w in devs:
        assert model in (T["device_nfet"], T["device_pfet"])
        assert body == ("VNB" if model == T["device_nfet"] else "VPB")
        assert float(w) in widths


@pytest.mark.parametrize("short", CELLS)
def test_plan_is_double_height_on_the_site_grid(short):
    d = load(short)
    p = plan_of(d)
    T = rules().template
    assert d.height == p.height == T["double"]["height"]
    site = T["row"]["site_width"]
    assert abs(p.width / site - round(p.width / site)) < 1e-6
    # area beside the kit's single-height neighbour (read from the kit LEF): within 1.5x
    kw, kh = kit_sizes()[d.nearest_kit]
    assert p.width * p.height <= 1.5 * kw * kh
    labels = {q.name for q in p.pins if q.use == "internal" and q.layer == "li1"}
    assert {s["node"] for s in d.swing} <= labels


@pytest.mark.parametrize("short", CELLS)
def test_rails_are_vgnd_vpwr_vgnd(short):
    """The rail pins of the plan, bottom to top, are the template's [double] rails."""
    p = plan_of(load(short))
    rails = sorted((q.box.cy, q.name) for q in p.pins if q.layer == "met1")
    assert [n for _, n in rails] == rules().template["double"]["rails"]
    assert [round(y, 3) for y, _ in rails] == [0.0, round(p.height / 2, 3), round(p.height, 3)]


# ------------------------------------------------------------------------------ damaged twins
# (the intact cells pass every check on both paths in test_cells_library.py)
def _results(gds: Path, d, work: Path, tap: Path, checks=None) -> dict:
    return {r.check: r for r in check_cell(gds, d.name, d, work, checks=checks, jobs=4, tap_gds=tap)}


def _swap_pins(p, a: str, b: str) -> None:
    p.pins = [dataclasses.replace(q, name={a: b, b: a}.get(q.name, q.name)) for q in p.pins]


# XOR3 and the full adder are symmetric in their inputs: swapping two inputs keeps the function
# (LVS still sees it, by pin), so their twins swap an input with an output (or the two outputs).
TWIN_SWAP = {"mux4_1": ("A0", "A3"), "xor3_1": ("A", "X"), "fa_1": ("SUM", "COUT")}


@pytest.mark.parametrize("short", CELLS)
def test_twin_swapped_inputs_fails_lvs_and_sim(short, tmp_path, tap_gds):
    d = load(short)
    p = plan_of(d)
    _swap_pins(p, *TWIN_SWAP[short])
    gds = tmp_path / "twin.gds"
    render(p, gds)
    res = _results(gds, d, tmp_path / "work", tap_gds, checks=["lvs", "sim_tt"])
    assert not res["lvs"].passed and not res["sim_tt"].passed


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
    res = _results(gds, d, tmp_path / "work", tap_gds, checks=["magic_drc"])
    assert not res["magic_drc"].passed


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
    res = _results(gds, d, tmp_path / "work", tap_gds, checks=["magic_drc", "lvs", "sim_tt"])
    assert res["magic_drc"].passed and not res["lvs"].passed and not res["sim_tt"].passed
