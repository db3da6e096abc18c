"""Lab 2 (transmission-gate mux) and lab 3 (GDI F1 / F2) cells: swings, cuts and damaged twins.

The cells are drawn from their plans at test time into tmp_path (both generator paths) and run
through the verification engine; damaged twins of the same plans show the checks see our faults.
"""
from __future__ import annotations

import dataclasses

import pytest
from verdicts import caught
from cell_twins import results, tap_gds  # noqa: F401  (fixture)

from splab130.cells import gdi, tg
from splab130.cells.backends.gdstk_backend import render
from splab130.cells.build import plan_of
from splab130.cells.lab23_report import count_cuts, read_gds
from splab130.cells.library import load

CELLS = ["mux2_1", "mux2i_1", "gdi_f1", "gdi_f2"]


# ------------------------------------------------------------------------------ plans
def test_unknown_cell_is_refused():
    d = dataclasses.replace(load("mux2_1"), short="mux4_1")
    with pytest.raises(ValueError):
        tg.plan(d)
    with pytest.raises(ValueError):
        gdi.plan(dataclasses.replace(load("gdi_f1"), short="gdi_f3"))


# ------------------------------------------------------------------------------ all checks, both paths


@pytest.mark.parametrize("short", CELLS)
def test_swing_nodes_reach_their_minimum_at_both_corners(short, tmp_path, tap_gds):
    """The logic swing (worst 1 minus worst 0) is measured at tt and ss and reaches min_swing."""
    d = load(short)
    gds = tmp_path / f"{d.name}.gds"
    render(plan_of(d), gds)
    res = results(gds, d, tmp_path / "work", tap_gds, checks=["sim_tt", "sim_ss"])
    for corner in ("tt", "ss"):
        levels = res[f"sim_{corner}"].data["swing"]
        for s in d.swing:
            assert levels[s["node"]]["swing"] >= s["min_swing"], (corner, levels)
    # contact counts are real numbers (the two-per-node rule itself is the yield check)
    cuts = count_cuts(read_gds(gds), d.name)
    assert cuts["licon1"] > 0 and cuts["mcon"] > 0


def test_gdi_nodes_are_reduced_and_tg_node_is_not(tmp_path, tap_gds):
    """The physics the labs teach: a GDI node loses a threshold, a transmission-gate node does not."""
    vdd = 1.8
    out = {}
    for short in ("gdi_f1", "gdi_f2", "mux2i_1"):
        d = load(short)
        gds = tmp_path / f"{d.name}.gds"
        render(plan_of(d), gds)
        res = results(gds, d, tmp_path / short, tap_gds, checks=["sim_tt"])
        out[short] = res["sim_tt"].data["swing"]
    for short in ("gdi_f1", "gdi_f2"):                # both nodes are F2's: n1 = !A | B
        assert out[short]["n1"]["high"] < vdd - 0.4   # nfet passes 1 only up to about VDD - Vtn
        assert out[short]["n1"]["low"] < 0.05         # its 0 (from B through the nfet) is full
    assert out["mux2i_1"]["mx"]["swing"] > vdd - 0.05


# ------------------------------------------------------------------------------ damaged twins
F1_OWN_NODE_CDL = """* F1's own node: G = B, P = A, N = VGND, restoring and output inverter (the former gdi_f1)
.SUBCKT splab130__gdi_f1 A B VGND VNB VPB VPWR Y
XPG n1 B A VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNG n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XNR n2 n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPR n2 n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XNO Y n2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPO Y n2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ENDS
"""


def test_twin_f1_own_node_is_misread_after_a_falls(tmp_path, tap_gds, monkeypatch):
    """Why gdi_f1 uses the F2 node: F1's own node passes its 0 through the hvt pfet, which stops
    above the restoring inverter's switching point when A falls with B = 0; the function check
    (every ordered pair of vectors) must see Y wrong."""
    monkeypatch.setitem(gdi.FUNCTIONS, "gdi_f1", gdi.GdiNets(gate="B", n_src="VGND", p_src="A"))
    cdl = tmp_path / "f1_own.cdl"
    cdl.write_text(F1_OWN_NODE_CDL)
    d = dataclasses.replace(load("gdi_f1"), cdl=cdl, swing=[dict(s, follows="Y", min_swing=0.0) for s in load("gdi_f1").swing])
    p = plan_of(d)
    assert len(p.mos) == 6
    gds = tmp_path / "twin.gds"
    render(p, gds)
    res = results(gds, d, tmp_path / "work", tap_gds, checks=["lvs", "sim_tt"])
    assert res["lvs"].passed, res["lvs"].details          # the twin is the circuit its CDL states
    assert not res["sim_tt"].passed
    assert any(x.startswith("vector") and "Y = " in x for x in res["sim_tt"].details), res["sim_tt"].details
    assert res["sim_tt"].data["swing"]["n1"]["low"] > 0.6  # the pfet's 0 stops far above VGND


def _damaged(short: str, damage) -> tuple:
    d = load(short)
    p = plan_of(d)
    damage(p)
    return d, p


def _swap_pins(p, a: str, b: str) -> None:
    p.pins = [dataclasses.replace(q, name={a: b, b: a}.get(q.name, q.name)) for q in p.pins]


@pytest.mark.uses_magic
@pytest.mark.uses_netgen
@pytest.mark.uses_ngspice
def test_twin_swapped_inputs_fails_lvs_and_sim(tmp_path, tap_gds):
    d, p = _damaged("mux2i_1", lambda p: _swap_pins(p, "A0", "A1"))
    gds = tmp_path / "twin.gds"
    render(p, gds)
    res = results(gds, d, tmp_path / "work", tap_gds, checks=["lvs", "sim_tt"])
    caught(res["lvs"], "failed pin matching")
    caught(res["sim_tt"], r"^vector \d+: Y = ")


@pytest.mark.uses_magic
def test_twin_unlabelled_swing_node_fails_sim(tmp_path, tap_gds):
    d, p = _damaged("gdi_f1", lambda p: setattr(p, "pins", [q for q in p.pins if q.use != "internal"]))
    gds = tmp_path / "twin.gds"
    render(p, gds)
    res = results(gds, d, tmp_path / "work", tap_gds, checks=["sim_tt"])
    assert not res["sim_tt"].passed and "n1" in (res["sim_tt"].error or "")


@pytest.mark.uses_magic
@pytest.mark.uses_ngspice
def test_twin_swing_below_the_stated_minimum_fails_sim(tmp_path, tap_gds):
    """gdi_f2's n1 loses a threshold at its 1 level: stating a full-rail minimum must fail."""
    d = load("gdi_f2")
    gds = tmp_path / f"{d.name}.gds"
    render(plan_of(d), gds)
    d = dataclasses.replace(d, swing=[dict(s, min_swing=1.5) for s in d.swing])
    res = results(gds, d, tmp_path / "work", tap_gds, checks=["sim_tt"])
    assert not res["sim_tt"].passed
    assert any(x.startswith("swing n1") for x in res["sim_tt"].details), res["sim_tt"].details


def test_twin_missing_cut_fails_yield(tmp_path, tap_gds):
    def drop_one_licon(p):
        # one cut of a two-cut column on the output bar: the node still conducts, yield must object
        y = next(q for q in p.pins if q.name == "Y").box
        cuts = [b for b in p.shapes["licon1"] if y.x0 <= b.cx <= y.x1 and b.cy < p.height / 2]
        assert len(cuts) == 2
        p.shapes["licon1"].remove(cuts[0])
    d, p = _damaged("gdi_f2", drop_one_licon)
    gds = tmp_path / "twin.gds"
    render(p, gds)
    res = results(gds, d, tmp_path / "work", tap_gds, checks=["yield", "lvs"])
    assert res["lvs"].passed, res["lvs"].details or res["lvs"].error
    caught(res["yield"], r"^licon_per_diff_node: .* 1 licon1 where 2 fit")


@pytest.mark.uses_magic
@pytest.mark.uses_klayout
def test_twin_shifted_gate_fails_drc(tmp_path, tap_gds):
    def shift(p):
        # the mx contact's poly pushed onto the t2 column's diffusion side: spacing broken
        pads = [b for b in p.shapes["poly"] if abs(b.w - b.h) < 0.2 and b.w < 0.4]
        b = max(pads, key=lambda b: b.cx)
        p.shapes["poly"].remove(b)
        p.shapes["poly"].append(dataclasses.replace(b, x0=b.x0 + 0.2, x1=b.x1 + 0.2))
    d, p = _damaged("mux2_1", shift)
    gds = tmp_path / "twin.gds"
    render(p, gds)
    res = results(gds, d, tmp_path / "work", tap_gds, checks=["magic_drc", "klayout_drc"])
    caught(res["magic_drc"], r"^licon\.8 ")      # the pad moved off its cut
    caught(res["klayout_drc"], r"^poly\.1a ")    # a sliver of poly left between pad and gate
