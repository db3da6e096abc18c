"""OpenSTA and Yosys accept the committed views: every Liberty reads without a warning and times
a path through each timed cell; Yosys maps logic onto the library and the mapped netlist, with
our functional Verilog models in place of the cells, is proved equal to the design."""
from __future__ import annotations


import pytest

from splab130.characterize import stacheck
from views_fixtures import LIBS, VIEWS

FUNCTIONAL = VIEWS / "verilog" / "splab130.v"
BLACKBOX = VIEWS / "verilog" / "splab130__blackbox.v"


@pytest.mark.parametrize("corner", list(LIBS))
def test_sta_reads_liberty_cleanly_and_times_every_cell(corner, tmp_path):
    problems, out = stacheck.sta_paths(LIBS[corner], tmp_path)
    assert problems == [], problems
    assert out.count("slack (MET)") >= 1


def test_sta_twin_bad_related_pin_is_caught(tmp_path):
    """Twin: every arc from input A (and its power) names a pin Q the cells do not have."""
    text = LIBS["tt"].read_text()
    bad = tmp_path / "bad.lib"
    bad.write_text(text.replace('related_pin : "A";', 'related_pin : "Q";'))
    problems, _ = stacheck.sta_paths(bad, tmp_path / "run")
    assert any("Warning" in p for p in problems), problems
    assert any(p.startswith("no path reported through") for p in problems), problems


@pytest.mark.parametrize("corner", list(LIBS))
def test_yosys_maps_onto_the_library_and_models_agree(corner, tmp_path):
    problems, out = stacheck.yosys_map_and_prove(LIBS[corner], FUNCTIONAL, tmp_path)
    assert problems == [], problems
    assert "SUCCESS" in out
    assert "splab130__" in (tmp_path / "mapped.v").read_text()


def test_yosys_twin_wrong_functional_model_is_caught(tmp_path):
    """Twin: the inverter's functional model made a buffer in a copy of the Verilog view."""
    text = FUNCTIONAL.read_text()
    start = text.index("module splab130__inv_1")
    i = text.index("assign Y = ~A;", start)
    bad = tmp_path / "bad.v"
    bad.write_text(text[:i] + "assign Y = A;" + text[i + len("assign Y = ~A;"):])
    problems, _ = stacheck.yosys_map_and_prove(LIBS["tt"], bad, tmp_path / "run")
    assert any("ERROR" in p for p in problems), problems


def test_yosys_reads_blackbox_views_with_liberty(tmp_path):
    problems, out = stacheck.yosys(
        f"read_liberty -lib {LIBS['tt'].resolve()}\nread_verilog -lib {BLACKBOX.resolve()}\n"
        f"read_verilog {FUNCTIONAL.resolve()}\nhierarchy -check\nstat\n", tmp_path)
    assert problems == [], problems


def test_missing_liberty_is_one_line_error(tmp_path):
    from splab130.errors import InputError
    with pytest.raises(InputError, match="cannot read Liberty"):
        stacheck.sta_paths(tmp_path / "none.lib", tmp_path)
