"""Students are graded at every corner the library signs off: Function names one sim check per
corner of verify/corners.toml (tt, ss and ff, as the library's CI runs them), and lab 12's seed
mutant ckb_trunk, which passes at tt and ss, loses its Function points at ff alone."""
from __future__ import annotations

import pytest

from splab130.cells.library import load
from splab130.grade import mutants
from splab130.grade.grader import Options, grade
from splab130.grade.labdata import available_labs, load_lab
from splab130.grade.reference import reference_folder
from splab130.verify.runner import SIMS


@pytest.mark.parametrize("n", available_labs())
def test_function_checks_every_corner_the_library_signs_off(n):
    function = load_lab(n).criteria["function"]
    assert "sim_ff" in function.checks
    assert set(function.checks) == set(SIMS) == {"sim_tt", "sim_ss", "sim_ff"}


def test_ckb_trunk_changes_only_met1(tmp_path):
    """The patch adds met1 and nothing else: every other layer of the drawn cell as the reference's
    (the same devices on the same nets: the grader's LVS sees no change, tests/test_grade_labs.py)."""
    import gdstk
    from splab130.cells.backends.gdstk_backend import render
    from splab130.cells.build import plan_of
    mutant = next(m for m in load_lab(12).mutants if m.name == "ckb_trunk")
    ref = tmp_path / "ref.gds"
    render(plan_of(load(mutant.cell)), ref)
    bad = mutants.make(mutant.mutator, ref, mutant.cell, tmp_path / "bad" / ref.name, **mutant.args)
    met1 = (68, 20)

    def layers(path):
        cell = next(c for c in gdstk.read_gds(str(path)).top_level() if c.name == mutant.cell)
        out = {}
        for poly in cell.get_polygons():
            out.setdefault((poly.layer, poly.datatype), set()).add(tuple(map(tuple, poly.points.round(4))))
        return out
    good, worse = layers(ref), layers(bad)
    assert {k: v for k, v in good.items() if k != met1} == {k: v for k, v in worse.items() if k != met1}

    def area(points):
        return sum(gdstk.Polygon(list(p)).area() for p in points)
    assert good[met1] != worse[met1] and area(worse[met1]) > area(good[met1]) + 0.5     # a trunk, um2


def test_ckb_trunk_loses_function_at_ff_only(tmp_path):
    lab = load_lab(12)
    mutant = next(m for m in lab.mutants if m.name == "ckb_trunk")
    assert set(mutant.loses) == {"function"}
    ref = reference_folder(lab, jobs=4)
    sub = tmp_path / "sub"
    gds = f"{mutant.cell}.gds"
    mutants.make(mutant.mutator, ref / gds, mutant.cell, sub / gds, **mutant.args)
    report, _ = grade(lab.only(mutant.cell), sub, tmp_path / "rep", Options(jobs=4), progress=lambda s: None)
    cell = next(c for c in report.cells if c.cell == mutant.cell)
    checks = {c["check"]: c for c in cell.checks}
    assert checks["sim_tt"]["passed"] and checks["sim_ss"]["passed"], (checks["sim_tt"], checks["sim_ss"])
    ff = checks["sim_ff"]
    assert not ff["passed"] and not ff["error"], ff
    assert any("slow clock edges" in x for x in ff["details"]), ff["details"]
    assert checks["lvs"]["passed"]
    scores = {s.criterion: s for s in cell.scores}
    assert {n for n, s in scores.items() if s.points < s.max_points} == {"function"}
    assert "sim_ff" in scores["function"].reason
