"""The grader on the real check engine: each lab's reference scores full marks, each seed mutant
loses exactly the criteria its lab marks for it, and the starter scores only what it honestly meets."""
from __future__ import annotations

import json
import shutil

import pytest

from splab130.grade import mutants, starter
from splab130.grade.grader import Options, grade
from splab130.grade.labdata import available_labs, labs_dir, load_lab
from splab130.grade.reference import reference_folder

LABS = available_labs()
MUTANTS = [(n, m) for n in LABS for m in load_lab(n).mutants]


def lost(report) -> dict[str, set[str]]:
    return {c.cell: {s.criterion for s in c.scores if s.points < s.max_points} for c in report.cells}


def why(report) -> str:
    return "; ".join(f"{c.cell} {s.criterion}: {s.reason}" for c in report.cells for s in c.scores if s.reason)


@pytest.mark.parametrize("n", LABS)
def test_reference_full_marks(n, tmp_path):
    lab = load_lab(n)
    report, out = grade(lab, labs_dir() / f"lab{n}" / "reference", tmp_path / "rep", Options(jobs=4),
                        progress=lambda s: None)
    assert report.points == report.max_points > 0, why(report)
    assert json.loads((out / "report.json").read_text())["points"] == report.max_points


@pytest.mark.parametrize("n,mutant", MUTANTS, ids=[m.name for _, m in MUTANTS])
def test_mutant_loses_exactly_its_criteria(n, mutant, tmp_path):
    lab = load_lab(n)
    ref = reference_folder(lab, jobs=4)
    sub = tmp_path / "sub"
    mutants.make(mutant.mutator, ref / f"{mutant.cell}.gds", mutant.cell, sub / f"{mutant.cell}.gds", **mutant.args)
    report, _ = grade(lab.only(mutant.cell), sub, tmp_path / "rep", Options(jobs=4), progress=lambda s: None)
    assert lost(report)[mutant.cell] == set(mutant.loses), why(report)


@pytest.mark.parametrize("n", LABS)
def test_starter_scores_only_what_it_honestly_meets(n, tmp_path):
    lab = load_lab(n)
    starter.build_starter(lab, tmp_path / "starter", jobs=4)
    mags = tmp_path / "mags"
    mags.mkdir()
    for p in (tmp_path / "starter").glob("*.mag"):
        shutil.copy(p, mags / p.name)
    for sub in (tmp_path / "starter", mags):      # as GDS, and as the .mag files Magic opens
        report, _ = grade(lab, sub, tmp_path / f"rep_{sub.name}", Options(jobs=4), progress=lambda s: None)
        for cs in report.cells:
            if cs.cell in lab.starter_loses:   # handed out as a layout to fix: loses what it marks
                assert lost(report)[cs.cell] == set(lab.starter_loses[cs.cell]), f"{cs.cell} {why(report)}"
            elif lab.needs_drawing[cs.cell]:
                assert cs.points == 0, f"{cs.cell} {why(report)}"
            else:     # a fill cell is its frame: the starter is already right
                assert cs.points == cs.max_points, f"{cs.cell} {why(report)}"
