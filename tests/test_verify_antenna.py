"""Issue 15: the antenna table and the project's antenna check, cross-checked against Magic's
antennacheck on generated pass/fail shapes (tests/cases/antenna_shapes.py)."""
import re
from pathlib import Path

import pytest

from cases.antenna_shapes import margin_case, step_case
from splab130.rules.antenna_table import antenna_table
from splab130.rules.refdoc import read_figures
from splab130.verify.antenna import check_antenna

REPO = Path(__file__).resolve().parents[1]
DOC = REPO / "tests" / "fixtures" / "sky130-design-rule-criteria-and-assumptions.txt"


def test_thicknesses_come_from_both_sources():
    t, figs = antenna_table(), read_figures()
    li, m1 = t.layer("li1"), t.layer("met1")
    assert li.doc_thickness == figs["LiThick"].value and m1.doc_thickness == figs["Met1Thick"].value
    # the kit's height line says 0.36 for met1, the document 0.35: the check takes the larger
    assert m1.kit_thickness != m1.doc_thickness and m1.thickness == max(m1.kit_thickness, m1.doc_thickness)
    assert m1.used_from == "kit" and li.used_from == "both"
    assert (li.ratio, li.model, m1.ratio, m1.model) == (75, "sidewall", 400, "sidewall")


def test_table_follows_the_document(tmp_path):
    """Damaged twin: a document whose Met1Thick is larger than the kit's height wins."""
    text = DOC.read_text(errors="replace")
    pat = re.compile(r"(<td><p>)0\.35(</p></td>\s*<td></td>\s*<td><p>Met1Thick</p>)")
    assert pat.search(text)
    doc = tmp_path / "doc.html"
    doc.write_text(pat.sub(r"\g<1>0.5\g<2>", text))
    m1 = antenna_table(doc).layer("met1")
    assert m1.doc_thickness == 0.5 and m1.thickness == 0.5 and m1.used_from == "document"


@pytest.mark.parametrize("layer", ["li1", "met1", "met2"])
@pytest.mark.parametrize("passing", [True, False])
def test_one_grid_step_each_side_of_the_limit(layer, passing, tmp_path):
    gds, name = step_case(layer, passing)
    res = check_antenna(gds, name, magic=True, workdir=tmp_path)
    assert not res.error, res.error
    assert res.passed is passing, res.details
    (net,) = res.data["nets"].values()
    r = net[layer]
    assert (r["ratio"] <= r["limit"]) is passing and abs(r["ratio"] - r["limit"]) < 0.05
    # Magic's antennacheck on the same layout agrees, and on a fail gives the same ratio
    magic = res.data["magic"]
    assert magic["passed"] is passing
    if not passing:
        (v,) = magic["violations"]
        assert v["layer"] == layer and v["ratio"] == pytest.approx(r["ratio"], abs=0.01)
        assert res.data["failing_layers"] == [layer]


def test_a_diode_brings_a_failing_net_under_the_limit(tmp_path):
    bare, name = margin_case("li1", 1.2)
    fails = check_antenna(bare, name, magic=True, workdir=tmp_path / "bare")
    assert not fails.passed and not fails.data["magic"]["passed"]
    gds, name = margin_case("li1", 1.2, diode=0.67)
    res = check_antenna(gds, name, magic=True, workdir=tmp_path / "diode")
    assert res.passed and res.data["magic"]["passed"], res.details
    r = next(iter(res.data["nets"].values()))["li1"]
    li = antenna_table().layer("li1")
    assert r["diff"] == pytest.approx(0.67 ** 2) and r["limit"] == pytest.approx(li.limit(0.67 ** 2))
    assert li.ratio < r["ratio"] < r["limit"]


def test_bad_gds(tmp_path):
    p = tmp_path / "x.gds"
    p.write_text("nope")
    res = check_antenna(p, "x")
    assert not res.passed and res.error
