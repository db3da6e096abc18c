"""Flip-flops and latches in the committed Liberty: their ff/latch groups, clock pins, the kit's
table shapes (7 x 7 delays and output energies, 3 x 3 constraints over both transitions, 1-D pulse
widths and input energies), per-state leakage; the attributes a flow reads; a copy's figures do
not depend on its batch; and Yosys maps the gcd design of OpenROAD-flow-scripts onto splab130
cells only (a Liberty without the flops fails). Their numbers are re-simulated by the independent
bench (test_views_resim.py)."""
from __future__ import annotations

import os
import re
from pathlib import Path

import pytest

from splab130.characterize import libparse, liberty, stacheck
from views_fixtures import LIBS, built, netlist

GCD = Path(os.environ.get("FLOW_HOME", "/nonexistent")) / "designs" / "src" / "gcd" / "gcd.v"
TIE = ("splab130__conb_1", "HI", "LO")


def seq_cells():
    return [b for b in built() if b.cell.sequential]


def test_library_has_the_four_sequential_cells():
    assert sorted(b.cell.short for b in seq_cells()) == ["dfrtp_1", "dfxtp_1", "dlxtp_1", "edfxtp_1"]


@pytest.mark.parametrize("corner", list(LIBS))
def test_sequential_groups_clock_pins_and_constraints(corner):
    lib = libparse.read_library(LIBS[corner])
    for b in seq_cells():
        s, g = b.cell.sequential, lib.one("cell", b.cell.name)
        state = g.one("latch" if s["kind"] == "latch" else "ff")
        assert state is not None, b.cell.name
        ck = g.one("pin", s["clock"])
        assert ck.attrs["clock"] == "true"
        types = {tg.attrs["timing_type"] for p in g.find("pin") for tg in p.find("timing")}
        edge = "falling" if s["kind"] == "latch" else "rising"
        want = {f"setup_{edge}", f"hold_{edge}", "min_pulse_width", "rising_edge"}
        if s.get("reset_b"):
            want |= {"recovery_rising", "removal_rising", "clear"}
            assert state.attrs["clear"] == f"!{s['reset_b']}"
        assert want <= types, (b.cell.name, want - types)
        if s.get("reset_b"):
            mpw = [tg for tg in g.one("pin", s["reset_b"]).find("timing") if tg.attrs["timing_type"] == "min_pulse_width"]
            assert len(mpw) == 1 and mpw[0].one("fall_constraint") is not None, b.cell.name
        ck_mpw = next(tg for tg in ck.find("timing") if tg.attrs["timing_type"] == "min_pulse_width")
        # a flop has both clock levels' widths; a latch the open (high) one only
        assert (ck_mpw.one("fall_constraint") is None) == (s["kind"] == "latch"), b.cell.name
        for pin in [s["data"]] + ([s["enable"]] if s.get("enable") else []):
            kinds = set()
            for tg in g.one("pin", pin).find("timing"):
                kinds.add(tg.attrs["timing_type"])
                for key in ("rise_constraint", "fall_constraint"):
                    t = tg.one(key).table()
                    assert t.values.shape == (3, 3) and (abs(t.values) < 2.5).all(), (b.cell.name, pin, key)
            assert kinds == {f"setup_{edge}", f"hold_{edge}"}, (b.cell.name, pin, kinds)
        for pin in b.cell.inputs:
            ip = g.one("pin", pin).one("internal_power")
            assert ip is not None and ip.one("rise_power").table().values.size == 7, (b.cell.name, pin)
        q = g.one("pin", s["output"])
        related = {ip.attrs["related_pin"] for ip in q.find("internal_power")}
        assert s["clock"] in related and (not s.get("reset_b") or s["reset_b"] in related), related
        for tg in q.find("timing"):
            for key in ("cell_rise", "cell_fall"):
                if tg.one(key) is not None:
                    assert tg.one(key).table().values.shape == (7, 7)
                    assert (tg.one(key).table().values > 0).all()
        if s["kind"] == "latch":
            d_arc = [tg for tg in q.find("timing") if tg.attrs["related_pin"] == s["data"]]
            assert [(tg.attrs["timing_type"], tg.attrs["timing_sense"]) for tg in d_arc] == \
                [("combinational", "positive_unate")], b.cell.name
        whens = [lk.attrs["when"] for lk in g.find("leakage_power")]
        assert whens and all(w.endswith(s["output"]) for w in whens), (b.cell.name, whens)


def test_liberty_states_the_push_out_criterion():
    text = LIBS["tt"].read_text()
    assert re.search(r"grows by at most 10 % over its value", text)


def test_flow_attributes():
    lib = libparse.read_library(LIBS["tt"])
    cells = {g.name: g for g in lib.find("cell")}
    foot = {n: g.attrs.get("cell_footprint") for n, g in cells.items()}
    assert foot["splab130__inv_1"] == foot["splab130__inv_2"] == "splab130__inv"
    assert foot["splab130__buf_2"] == "splab130__buf"
    assert all(foot.values())
    for short in ("fill_1", "fill_2", "tap", "diode_2", "conb_1"):
        g = cells[f"splab130__{short}"]
        assert g.attrs.get("dont_use") == "true" and g.attrs.get("dont_touch") == "true", short
    assert cells["splab130__fill_1"].attrs.get("is_filler_cell") == "true"
    assert cells["splab130__tap"].attrs.get("is_tap_cell") == "true"
    assert "dont_use" not in cells["splab130__dfxtp_1"].attrs
    assert "dont_use" not in cells["splab130__inv_1"].attrs


def test_missing_attribute_is_caught_by_the_regenerated_text(tmp_path):
    """Twin: dont_use dropped from the tie cell in a copy: the text written from the data differs."""
    from splab130.characterize import compare
    text = LIBS["tt"].read_text()
    i = text.index('cell ("splab130__conb_1")')
    bad = text[:i] + text[i:].replace('        dont_use : "true";\n', "", 1)
    lib = libparse.read_library(LIBS["tt"])
    from test_views_liberty import area
    cells = [(b.cell, liberty.results_from(lib, b.cell, "tt")[0], area(b)) for b in built()]
    assert compare.texts(bad, liberty.library("tt", cells), "bad.lib") != []


def test_yosys_maps_gcd_onto_splab130_cells_only(tmp_path):
    problems, out, counts = stacheck.yosys_map_design(LIBS["tt"], GCD, "gcd", tmp_path, TIE)
    assert problems == [], problems
    assert counts and all(c.startswith("splab130__") for c in counts), counts
    flops = {c: n for c, n in counts.items() if re.match(r"splab130__(df|edf)", c)}
    assert sum(flops.values()) == 35, counts          # gcd has 35 state bits (ORFS maps 32 edfxtp + 3 dfxtp)
    assert "splab130__dlxtp_1" not in counts          # the RTL's inferred latches are optimized away


def test_yosys_gcd_twin_without_flops_fails(tmp_path):
    """Twin: the Liberty with every ff and latch cell removed: dfflibmap has nothing to map to."""
    text = LIBS["tt"].read_text()
    for b in seq_cells():
        i = text.index(f'    cell ("{b.cell.name}")')
        j = text.find("\n    cell (", i + 1)
        j = j if j > 0 else text.rindex("}")
        text = text[:i] + text[j + 1:]
    bad = tmp_path / "noflops.lib"
    bad.write_text(text)
    problems, out, counts = stacheck.yosys_map_design(bad, GCD, "gcd", tmp_path / "run", TIE)
    assert problems, counts
    assert any("ERROR" in p for p in problems) or any(not c.startswith("splab130__") for c in counts), problems


def test_a_copy_gives_the_same_figures_in_any_batch(tmp_path):
    """One copy an ngspice item: dfxtp_1's clock-to-Q bench alone, and between two other benches,
    gives the same figures to the last printed digit, and those are the committed Liberty's."""
    from splab130.characterize import seqchar
    b = next(b for b in seq_cells() if b.cell.short == "dfxtp_1")
    net = netlist(b, tmp_path)
    S = seqchar.S
    lib = libparse.read_library(LIBS["tt"])
    g = lib.one("cell", b.cell.name)
    arc = next(tg for tg in g.one("pin", "Q").find("timing") if tg.attrs["timing_type"] == "rising_edge")
    table = arc.one("cell_rise").table()
    # the fastest clock and the table load nearest the constraints' (the datasheet's point)
    i, j = 0, int(abs(table.index_2 - S["constraint_load"]).argmin())
    slew, load = float(table.index_1[i]), float(table.index_2[j])
    bench = seqchar.Bench(b.cell, net, b.top, "tt", tmp_path / "sim")
    alone = seqchar.clk_q(b.cell, 1, slew, load)
    first = bench.run([alone])
    mine = seqchar.clk_q(b.cell, 1, slew, load)
    batch = bench.run([seqchar.hold(b.cell, 0, S["slews"][1], S["slews"][0], 0.05), mine,
                       seqchar.setup(b.cell, 0, S["slews"][2], S["slews"][1], 0.2)])
    a = {k[3:]: v for k, v in first.items() if k.startswith("c0_")}
    m = {k[3:]: v for k, v in batch.items() if k.startswith("c1_")}
    assert a and a == m, (a, m)
    committed = table.values[i, j]
    assert liberty._num(bench.delay(first, alone)) == liberty._num(committed)
