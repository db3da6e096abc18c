"""Labs 4 to 6 (GDI AND2 / OR2, GDI MUX2, pass-transistor XOR2 / XNOR2): damaged twins.

Cells present in the library are drawn from their plans at test time into tmp_path (both generator
paths) and run through the verification engine; damaged twins of the same plans show the checks
see our faults. Signal pins must be reachable by a router's li1-to-met1 via without a met1
spacing violation against the cell's own met1 (the OpenROAD block needs it).
"""
from __future__ import annotations

import dataclasses
import itertools

import pytest
from cell_functions import FUNCTION
from verdicts import caught
from cell_twins import results, tap_gds  # noqa: F401  (fixture)

from splab130.cells.backends.gdstk_backend import render
from splab130.cells.build import plan_of
from splab130.cells.library import all_cells, load
from splab130.cells.report import kit_sizes

LABS = (4, 5, 6)
CELLS = [c.short for lab in LABS for c in all_cells(lab)]


# ------------------------------------------------------------------------------ damaged twins
# (the intact cells pass every check on both paths in test_cells_library.py)


def _swap_pins(p, a: str, b: str) -> None:
    p.pins = [dataclasses.replace(q, name={a: b, b: a}.get(q.name, q.name)) for q in p.pins]


SWAPS = {"gdi_mux2_1": ("A0", "A1"), "gdi_and2_1": ("A", "B"), "gdi_or2_1": ("A", "B"),
         "xor2_1": ("A", "B"), "xnor2_1": ("A", "B")}


@pytest.mark.uses_magic
@pytest.mark.uses_netgen
@pytest.mark.uses_ngspice
@pytest.mark.parametrize("short", CELLS)
def test_twin_swapped_inputs_fails_lvs_and_sim(short, tmp_path, tap_gds):
    d = load(short)
    p = plan_of(d)
    a, b = SWAPS[short]
    _swap_pins(p, a, b)
    gds = tmp_path / "twin.gds"
    render(p, gds)
    res = results(gds, d, tmp_path / "work", tap_gds, checks=["lvs", "sim_tt"])
    caught(res["lvs"], "failed pin matching")
    # a symmetric function (xor, and, or) keeps its truth table under swapped inputs: only the
    # asymmetric ones must lose the simulation too
    ia, ib = d.inputs.index(a), d.inputs.index(b)

    def swapped(bits):
        out = list(bits)
        out[ia], out[ib] = out[ib], out[ia]
        return out
    rows = list(itertools.product((0, 1), repeat=len(d.inputs)))
    if any(FUNCTION[short](*bits) != FUNCTION[short](*swapped(bits)) for bits in rows):
        caught(res["sim_tt"], rf"^vector \d+: {d.outputs[0]} = ")
    else:       # the truth table holds: LVS alone sees the fault
        assert res["sim_tt"].passed, res["sim_tt"].details or res["sim_tt"].error


@pytest.mark.uses_magic
@pytest.mark.uses_ngspice
@pytest.mark.parametrize("short", CELLS)
def test_twin_swing_above_what_the_node_reaches_fails_sim(short, tmp_path, tap_gds):
    d = load(short)
    gds = tmp_path / f"{d.name}.gds"
    render(plan_of(d), gds)
    first = results(gds, d, tmp_path / "w0", tap_gds, checks=["sim_ss"])["sim_ss"]
    reached = {n: v["swing"] for n, v in first.data["swing"].items()}
    # state each node's minimum just above what it reaches at ss
    d2 = dataclasses.replace(d, swing=[dict(s, min_swing=round(reached[s["node"]] + 0.02, 3)) for s in d.swing])
    res = results(gds, d2, tmp_path / "w1", tap_gds, checks=["sim_ss"])["sim_ss"]
    caught(res, r"^swing \w+: worst 0 .* V < ")


@pytest.mark.uses_magic
@pytest.mark.uses_netgen
def test_and2_twin_without_the_bb_met1_fails_lvs(tmp_path, tap_gds):
    """Damaged twin: the AND2's bb reaches the GDI nfet's source only through met1; drop the met1
    and LVS must see bb split in two."""
    d = load("gdi_and2_1")
    p = plan_of(d)
    assert p.shapes.get("met1")
    rails = {q.box for q in p.pins if q.layer == "met1"}
    p.shapes["met1"] = [b for b in p.shapes["met1"] if b in rails]
    gds = tmp_path / "twin.gds"
    render(p, gds)
    res = results(gds, d, tmp_path / "work", tap_gds, checks=["lvs"])
    caught(res["lvs"], "^badnets: ")          # nets split where the met1 joined them


@pytest.mark.uses_magic
@pytest.mark.uses_netgen
def test_or2_twin_without_the_ab_link_fails_lvs(tmp_path, tap_gds):
    """Damaged twin: the OR2's ab reaches the GDI gate only through the li1 run from the input
    inverter's bar to G's contact; cut it and LVS must see ab split in two."""
    d = load("gdi_or2_1")
    p = plan_of(d)
    # the link: the li1 row that leaves the input inverter's ab bar (its drain column) to the right
    gi = next(m.gate_x for m in p.mos if m.g == "A")
    bar = max((b for b in p.shapes["li1"] if b.x0 < gi + 0.21 < b.x1), key=lambda b: b.y1 - b.y0)
    links = [b for b in p.shapes["li1"] if abs(b.x0 - bar.x0) < 1e-6 and b.x1 > bar.x1 + 0.1]
    assert len(links) == 1, links
    p.shapes["li1"] = [b for b in p.shapes["li1"] if b not in links]
    gds = tmp_path / "twin.gds"
    render(p, gds)
    res = results(gds, d, tmp_path / "work", tap_gds, checks=["lvs"])
    caught(res["lvs"], r"^badnets: .*\bab\b")


@pytest.mark.uses_magic
@pytest.mark.uses_ngspice
def test_mux_twin_without_its_latch_fails_at_ss_on_swing(tmp_path, tap_gds):
    """Damaged twin: lab 5's GDI mux with its restoring latch unpowered (the latch's supply contacts
    removed): n1 and n1b keep the pass devices' weak levels, which overlap at ss, so the swing check
    fails there (and the truth table with it); the intact cell passes the same bench."""
    from splab130.grade import mutants
    d = load("gdi_mux2_1")
    gds = tmp_path / f"{d.name}.gds"
    render(plan_of(d), gds)
    twin = mutants.make("unpower", gds, d.name, tmp_path / "twin" / f"{d.name}.gds",
                        gates=["n1", "n1b"], drains=["n1", "n1b"])
    res = results(twin, d, tmp_path / "work", tap_gds, checks=["sim_ss"])["sim_ss"]
    caught(res, r"^swing n1: ")
    assert all(v["swing"] < 0.5 for v in res.data["swing"].values()), res.data["swing"]


def test_and2_is_the_kit_and2_width_and_one_pitch():
    """Lab 4's AND2 is drawn in the kit and2_1's five sites and one more, which the restoring
    pfet's contacted pitch needs (its data's max_sites): no wider."""
    from splab130.rules import rules
    d = load("gdi_and2_1")
    kw, _ = kit_sizes()[d.nearest_kit]
    site = rules().template["row"]["site_width"]
    assert plan_of(d).width <= d.max_sites * site + 1e-6
    assert d.max_sites * site <= kw + site + 1e-6


@pytest.mark.uses_magic
@pytest.mark.uses_netgen
@pytest.mark.parametrize("short", ["xor2_1", "xnor2_1"])
def test_xor2_twin_without_the_a_met1_fails_lvs(short, tmp_path, tap_gds):
    """Damaged twin: lab 6's A pin (the last column's stub) reaches A's gate contact only through a
    met1 row; drop the met1 on the pin and LVS must see A split in two (xnor2_1 is drawn mirrored)."""
    d = load(short)
    p = plan_of(d)
    a = next(q.box for q in p.pins if q.name == "A")
    on_a = [b for b in p.shapes["met1"] if b.x0 < a.x1 and a.x0 < b.x1 and b.y0 < a.y1 and a.y0 < b.y1]
    assert len(on_a) == 1, on_a
    p.shapes["met1"] = [b for b in p.shapes["met1"] if b not in on_a]
    gds = tmp_path / "twin.gds"
    render(p, gds)
    res = results(gds, d, tmp_path / "work", tap_gds, checks=["lvs"])
    caught(res["lvs"], r"^badnets: .*\bA\b")


def test_xor2_xnor2_fit_the_kit_width():
    """Lab 6's XOR2 / XNOR2 are drawn in the kit xor2_1 / xnor2_1's seven sites (not just their area)."""
    for short in ("xor2_1", "xnor2_1"):
        d = load(short)
        kw, _ = kit_sizes()[d.nearest_kit]
        assert plan_of(d).width <= kw + 1e-6


def test_or2_does_not_fit_one_site_less_than_it_states():
    """gdi_or2_1 states max_sites from its three nfet strips: one site fewer must not draw."""
    d = load("gdi_or2_1")
    plan_of(d)
    with pytest.raises(ValueError, match="do not fit"):
        plan_of(dataclasses.replace(d, max_sites=d.max_sites - 1))
