"""reports/unmet.md is the list the measured figures give, and each kind of row appears when its
figure misses (a twin per kind); a release refuses while the list has a row."""
from __future__ import annotations

import json

from splab130 import unmet


def test_committed_list_is_current():
    assert unmet.main(["--check"]) == 0


DS = """| cell | nearest kit cell | area um2 | delay tt ps | energy tt fJ |
|---|---|---|---|---|
| splab130__x | kit_x | {area} / *5.00* | {delay} / *100* | 10 / *10* |
"""


def test_cell_rows_follow_the_figures():
    t = unmet.targets()["cells"]
    assert unmet.cell_rows(DS.format(area="5.00", delay="100"), t) == []
    rs = unmet.cell_rows(DS.format(area="6.26", delay="131"), t)
    assert [r.figure.split(" /")[0] for r in rs] == ["area", "delay tt"]
    assert rs[1].measured.startswith("1.31x")


def test_lab_rows_name_missing_labs_and_cells():
    rs = unmet.lab_rows({"2": "splab130__mux2_1", "3": "splab130__no_such", "99": "splab130__inv_1"})
    assert [(r.what, r.measured.split(" (")[0]) for r in rs] == [("lab 3", "offered without it"), ("lab 99", "not offered")]


def test_block_rows():
    t = unmet.targets()["block"]
    good = {"ours": {"figures": {"design_area": 120}, "fmax_mhz": {"tt": 90, "ss": 50}},
            "kit": {"figures": {"design_area": 100}, "fmax_mhz": {"tt": 100, "ss": 60}}}
    assert unmet.block_rows(good, t) == []
    slow = json.loads(json.dumps(good))
    slow["ours"]["fmax_mhz"]["ss"] = 40
    slow["ours"]["figures"]["design_area"] = 140
    assert [r.figure for r in unmet.block_rows(slow, t)] == ["design area / kit", "fmax ss / kit"]
    assert unmet.block_rows(None, t)[0].measured.startswith("not run")


def test_release_refuses_while_rows_remain(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(unmet, "REPORT", tmp_path / "unmet.md")
    monkeypatch.setattr(unmet, "rows", lambda: [unmet.Row("lab 5", "offered", "yes", "no")])
    assert unmet.main(["--release"]) == 1
    assert "| lab 5 |" in capsys.readouterr().out
    monkeypatch.setattr(unmet, "rows", lambda: [])
    assert unmet.main(["--release"]) == 0
    assert "every target is met" in (tmp_path / "unmet.md").read_text()
