"""The kit's cells through our own flow (characterize/kitflow.py): the datasheet's "flow" figures
re-run independently, the twin without parasitics, the kit cells' truth tables and the flow table's
ratios."""
from __future__ import annotations

import pytest

from splab130.cells.library import load
from splab130.characterize import datasheet, engine, kitflow
from splab130.errors import InputError
from views_fixtures import ROOT

REPORT = ROOT / "reports" / "datasheet.md"
KIT, CORNER = "sky130_fd_sc_hd__inv_1", "tt"      # one cell, one corner: a few seconds of CI
TOL = 0.05


def _committed() -> float:
    row = datasheet.parse(REPORT.read_text())["splab130__inv_1"]
    return float(row[f"flow delay {CORNER} ps"].partition(" / ")[2].strip("*")) / 1000


def _fresh(tmp_path, net=None) -> float:
    """The kit cell through our flow, on its R+C extraction or on the netlist given."""
    ds = engine.CONFIG["datasheet"]
    data = kitflow.kit_data(KIT)
    res = (kitflow.characterize(data, CORNER, tmp_path) if net is None
           else kitflow.characterize(data, CORNER, tmp_path, net=net))
    return datasheet.our_delay(res, ds["slew_ns"], ds["load_pf"])


def test_kit_cell_through_our_flow_reruns_within_5_percent(tmp_path):
    """A fresh extraction (R+C) and characterization in a tmp dir, not the cached figure."""
    want, got = _committed(), _fresh(tmp_path)
    assert got == pytest.approx(want, rel=TOL), (got, want)


def test_kit_cells_not_cached_run_through_our_flow(tmp_path, monkeypatch):
    """The datasheet's first run on a clean machine: what the cache lacks runs side by side (the
    path a warm cache never takes), saved and keyed, and gives the committed figure."""
    monkeypatch.setattr(kitflow, "DIR", tmp_path)
    got = kitflow.results([(KIT, None)], jobs=1, which=[CORNER])
    assert set(got) == {(KIT, CORNER)}
    assert (tmp_path / CORNER / f"{KIT}.json").is_file()
    ds = engine.CONFIG["datasheet"]
    assert datasheet.our_delay(got[KIT, CORNER], ds["slew_ns"], ds["load_pf"]) == pytest.approx(_committed(), rel=TOL)


def test_kit_cell_without_parasitics_differs(tmp_path):
    """Twin: the kit cell extracted without parasitics (the plain extraction) is not the figure."""
    from splab130.characterize import views
    from splab130.verify.extract import extract
    gds, cdl = kitflow.kit_source(KIT, tmp_path / "src")
    plain = views.canonical(extract(gds, KIT, cdl, tmp_path / "plain", rc=False))
    want, got = _committed(), _fresh(tmp_path, net=plain)
    assert abs(got - want) > TOL * want, (got, want)


@pytest.mark.parametrize("short", ["inv_1", "nand2_1", "mux2_1", "xor2_1", "a21oi_1", "fa_1"])
def test_kit_truth_table_from_its_liberty_is_ours(short):
    """The kit cell's truth table (from its Liberty functions) against our cell's hand-written one."""
    ours = load(short)
    kit = kitflow.kit_data(ours.nearest_kit, ours)
    assert (kit.inputs, kit.outputs) == (ours.inputs, ours.outputs)
    assert sorted(map(tuple, kit.truth["rows"])) == sorted(map(tuple, ours.truth["rows"]))


def test_function_evaluation_and_its_twin():
    v = {"A": 1, "B": 1, "S": 0}
    assert kitflow.evaluate("(A&!S) | (B&S)", v) == 1
    assert kitflow.evaluate("!(A^B)", v) == 1
    assert kitflow.evaluate("(A^B)", v) == 0          # twin: the xor of the same inputs
    with pytest.raises(InputError):
        kitflow.evaluate("A + __import__", v)


def test_flow_ratios_agree_with_their_figures():
    assert datasheet.check_flow_table(REPORT.read_text()) == []


def test_edited_flow_ratio_is_caught():
    """Twin: inv_1's tt delay ratio edited in a copy of the datasheet."""
    md = REPORT.read_text()
    row = next(l for l in md.splitlines() if l.startswith("| splab130__inv_1 |") and "x |" in l)
    cols = row.split("|")
    heads = [h.strip() for h in next(l for l in md.splitlines() if "| ratio delay tt |" in l).split("|")]
    k = heads.index("ratio delay tt")
    cols[k] = " 0.50x "
    problems = datasheet.check_flow_table(md.replace(row, "|".join(cols)))
    assert len(problems) == 1 and "ratio delay tt" in problems[0], problems

