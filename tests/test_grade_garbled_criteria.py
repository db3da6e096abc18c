"""A lab's criteria are read whole or refused, and no criterion scores points that no check earned.

- labs/labN/criteria.toml (over grade/policy.toml): removed, cut short inside a table, a line
  garbled: each refused with the file named; a criterion listing no checks is refused when the lab
  is loaded, naming the lab and the criterion; a cell without points likewise;
- scoring: a criterion with no check, or whose check did not run (an error, whatever its pass mark),
  scores nothing.
"""
from __future__ import annotations

import shutil
from dataclasses import replace
from pathlib import Path

import pytest

import garble
from splab130.errors import InputError
from splab130.grade.intake import CellIntake
from splab130.grade.labdata import Criterion, lab_path, load_lab
from splab130.grade.scoring import score_cell, score_criterion
from splab130.verify.result import CheckResult

CELL = "splab130__mux2_1"


@pytest.fixture
def lab2(tmp_path) -> Path:
    """A copy of lab 2's criteria.toml, in a folder labs/lab2 of its own."""
    dst = tmp_path / "lab2" / "criteria.toml"
    dst.parent.mkdir()
    shutil.copyfile(lab_path(2), dst)
    return dst


def test_the_copy_loads(lab2):
    lab = load_lab(2, lab2)
    assert lab.cells == [CELL, "splab130__mux2i_1"] and len(lab.mutants) == 2


REASON = {"removed": r"lab 2: no .*lab2/criteria\.toml",
          # cut inside the first [[mutants]] table: the file's closing [end] table is gone
          "truncated": r"lab2/criteria\.toml: cut short: no \[end\] table",
          "garbled": r"lab2/criteria\.toml: not valid TOML \(Found invalid character"}


@pytest.mark.garbled("splab130.grade.labdata.load_lab", "removed", "truncated", "garbled")
@pytest.mark.parametrize("kind", garble.KINDS)
def test_a_damaged_criteria_file_is_refused(kind, lab2):
    garble.damage(lab2, kind, r"^points = ")
    with pytest.raises(InputError, match=REASON[kind]):
        load_lab(2, lab2)


@pytest.mark.garbled("splab130.grade.labdata.load_lab", "truncated")
def test_a_file_cut_between_two_tables_is_refused(lab2):
    """Cut at the line before a [[mutants]] table: what is left is valid TOML of a lab without its
    mutants, refused for the [end] table it lacks."""
    text = lab2.read_text()
    lab2.write_text(text[:text.index("[[mutants]]")])
    with pytest.raises(InputError, match=r"lab2/criteria\.toml: cut short: no \[end\] table"):
        load_lab(2, lab2)


def test_a_mutant_entry_lacking_its_keys_is_refused(lab2):
    """A [[mutants]] table that keeps its name alone (the rest of it lost inside the file)."""
    text = lab2.read_text()
    start = text.index("[[mutants]]")
    end = text.index("\n\n", start)
    lab2.write_text(text[:start] + '[[mutants]]\nname = "swap_a0_a1"' + text[end:])
    with pytest.raises(InputError, match=r"lab2/criteria\.toml: mutant swap_a0_a1 lacks cell, mutator"):
        load_lab(2, lab2)


@pytest.mark.garbled("splab130.grade.labdata.load_lab", "garbled")
def test_a_cells_points_line_lost_is_refused(lab2):
    """The points line of a cell garbled into a comment: the cell would be graded on nothing."""
    garble.garble(lab2, r"^points = ", junk="# points garbled")
    with pytest.raises(InputError, match=r"criteria\.toml: cell splab130__mux2_1 has no points"):
        load_lab(2, lab2)


def _with(lab2: Path, text: str) -> Path:
    lab2.write_text(lab2.read_text().replace('title = "Transmission-gate multiplexers"\n',
                                             'title = "Transmission-gate multiplexers"\n' + text, 1))
    return lab2


def test_a_criterion_with_no_checks_is_refused_when_the_lab_is_loaded(lab2):
    """A lab that overrides a criterion with an empty check list: nothing would judge its points (it
    used to score them in full)."""
    _with(lab2, "\n[criteria.drc]\nchecks = []\n")
    with pytest.raises(InputError, match=r"lab 2 \(.*lab2/criteria\.toml\): criterion drc lists no checks"):
        load_lab(2, lab2)


def test_a_new_criterion_without_a_checks_list_is_refused(lab2):
    _with(lab2, '\n[criteria.looks]\ntitle = "Looks"\n')
    with pytest.raises(InputError, match=r"lab 2 \(.*\): criterion looks has no `checks` list"):
        load_lab(2, lab2)


def _result(check: str, passed: bool = True, error: str = "") -> CheckResult:
    return CheckResult(check, CELL, passed, figure="0 errors" if passed else "1 error", error=error)


def test_a_criterion_with_no_checks_scores_nothing():
    s = score_criterion("drc", (), 3, {"magic_drc": _result("magic_drc")}, None)
    assert (s.points, s.max_points, s.graded) == (0, 3, True)
    assert s.reason == "drc: no check judges this criterion"


def test_a_check_that_did_not_run_earns_nothing_whatever_its_pass_mark():
    s = score_criterion("lvs", ("lvs",), 3, {"lvs": _result("lvs", True, "netgen crashed (signal 11)")}, None)
    assert s.points == 0 and s.reason == "lvs: netgen crashed (signal 11)"
    s = score_criterion("lvs", ("lvs",), 3, {}, None)
    assert s.points == 0 and s.reason == "lvs: gave no result"
    assert score_criterion("lvs", ("lvs",), 3, {"lvs": _result("lvs")}, None).points == 3


def test_a_cell_scores_nothing_for_a_criterion_no_check_judges(lab2):
    """A lab put together past the loader (the grader's own objects): the empty criterion still
    earns nothing while the others earn theirs."""
    lab = load_lab(2, lab2).only(CELL)
    crit = dict(lab.criteria)
    crit["drc"] = Criterion("drc", (), "DRC clean", "")
    lab = replace(lab, criteria=crit)
    results = [_result(c) for c in ("lvs", "sim_tt", "sim_ss", "sim_ff", "yield", "template", "kit_xor")]
    cs = score_cell(lab, CellIntake(CELL, gds=lab2, drawn=True), results)
    got = {s.criterion: s.points for s in cs.scores}
    assert got["drc"] == 0 and got["lvs"] == 3 and got["function"] == 3, got
    assert cs.points == cs.max_points - 3
