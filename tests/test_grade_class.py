"""Grading a class: every student folder under DIR graded in one run, a gradebook the lab's
data predicts, a report with pictures and Gradescope results per student; one broken, hostile or
crashing folder never stops the run."""
from __future__ import annotations

import csv
import json
import subprocess
from pathlib import Path

from grade_fake_runner import fake_options
from splab130.grade import classrun
from splab130.grade import report as rep
from splab130.grade.grader import Options
from splab130.grade.intake import printable
from splab130.grade.labdata import load_lab
from splab130.grade.sample_class import expected, make_class
from hang import HANG_S

TESTS = Path(__file__).resolve().parent


def _rows(path: Path) -> tuple[list[str], dict[str, dict[str, str]]]:
    with path.open(newline="") as f:
        r = list(csv.reader(f))
    # a name a spreadsheet would run as a formula is written quoted ('=...): read back without it
    return r[0], {row[0].removeprefix("'"): dict(zip(r[0], row)) for row in r[1:]}


def test_a_small_class_gets_the_gradebook_its_lab_data_predicts(tmp_path):
    lab = load_lab(2)
    kinds = ["reference", "starter", f"mutant:{lab.mutants[0].name}", "broken", "empty", "link"]
    made = make_class(lab, tmp_path / "subs", kinds, jobs=3)
    lines = []
    run = classrun.grade_class(lab, tmp_path / "subs", tmp_path / "out", Options(jobs=3), progress=lines.append)
    head, rows = _rows(tmp_path / "out" / "grades.csv")
    assert set(rows) == {printable(n) for n in made}, rows.keys()
    cols = classrun.columns(lab)
    for name, kind in made.items():
        row, want = rows[printable(name)], expected(lab, kind)
        got = {ck: int(row[h]) for ck, h in zip(cols, head[1:])}
        assert got == want, (kind, got, want)
        assert int(row["total"]) == sum(want.values()) and int(row["max"]) == sum(expected(lab, "reference").values())
    by_kind = {k: rows[printable(n)] for n, k in made.items()}
    assert "link" in by_kind["link"]["note"] and "is empty" in by_kind["empty"]["note"]
    assert any(n.startswith("=") for n in made) and any(r[0].startswith("'=") for r in csv.reader((tmp_path / "out" / "grades.csv").open()))
    # progress names student, cell and what is left; every student graded
    assert any(" left" in l and "mux2_1" in l for l in lines), lines
    assert run.cells_graded == len(lab.cells) * 4          # reference, starter, mutant, broken
    students = {s.name: s for s in run.students}
    for name, kind in made.items():
        s = students[printable(name)]
        if kind == "link":
            assert not (tmp_path / "out" / s.slug).exists()
            continue
        folder = tmp_path / "out" / s.slug
        gs = json.loads((folder / "results.json").read_text())
        assert sum(t["score"] for t in gs["tests"]) == gs["score"] == sum(expected(lab, kind).values())
        assert all({"name", "score", "max_score", "output"} <= set(t) for t in gs["tests"])
        md = (folder / "report.md").read_text()
        if kind in ("reference", "starter") or kind.startswith("mutant"):
            for c in lab.cells:
                assert (folder / "cells" / f"{c}.png").stat().st_size > 1000
                assert f"(cells/{c}.png)" in md
    mutant = next(m for m in lab.mutants if f"mutant:{m.name}" in kinds)
    md = (tmp_path / "out" / students[printable(next(n for n, k in made.items() if k.startswith("mutant")))].slug / "report.md").read_text()
    assert "LVS mismatches" in md.split(f"### `{mutant.cell}`")[1], md
    assert "README.txt: not a folder" in (tmp_path / "out" / "class.md").read_text()


def _fake(tmp_path):
    return fake_options(jobs=2)


def _starter_class(tmp_path, names):
    """Folders holding a drawn frame per cell (the fake engine passes every check)."""
    import grade_gds as G
    lab = load_lab(2)
    for n in names:
        for c in lab.cells:
            G.good(tmp_path / "subs" / n, c)
    return lab


def test_one_student_crashing_the_grader_costs_only_that_student(tmp_path, monkeypatch):
    """Damaged twin: grading one student's cell raises, and writing another's report fails."""
    lab = _starter_class(tmp_path, ["ann", "bea", "cid"])
    real = classrun.grade_cell

    def boom(lab_, folder, cell, *a, **k):
        if folder.name == "bea":
            raise RuntimeError("grader bug")
        return real(lab_, folder, cell, *a, **k)

    real_write = rep.write

    def bad_write(report, lab_, out):
        if report.sub == "cid":
            raise OSError("disk full")
        return real_write(report, lab_, out)

    monkeypatch.setattr(classrun, "grade_cell", boom)
    monkeypatch.setattr(classrun.rep, "write", bad_write)
    run = classrun.grade_class(lab, tmp_path / "subs", tmp_path / "out", _fake(tmp_path), progress=lambda s: None)
    _, rows = _rows(tmp_path / "out" / "grades.csv")
    assert int(rows["bea"]["total"]) == 0 and "grading failed" in (tmp_path / "out" / "bea" / "report.md").read_text()
    assert "report not written" in rows["cid"]["note"]
    assert int(rows["ann"]["total"]) == int(rows["ann"]["max"]) > 0, rows["ann"]
    assert {s.name for s in run.students} == {"ann", "bea", "cid"}


def test_make_grade_class_keeps_hostile_folder_names_as_text(tmp_path):
    """make expands $(...) and the shell runs backticks: neither may happen to DIR or OUT."""
    root = TESTS.parent
    d = tmp_path / "class `touch splab130_pwn3`$(shell touch splab130_pwn4)"
    (d / "s`touch splab130_pwn5`").mkdir(parents=True)
    out = tmp_path / "out $(shell touch splab130_pwn6)"
    res = subprocess.run(["make", "-s", "-C", str(root), "grade-class", "LAB=2", f"DIR={d}", f"OUT={out}", "JOBS=1"],
                         capture_output=True, text=True, timeout=HANG_S)
    assert not list(root.glob("splab130_pwn*")) and not list(Path.cwd().glob("splab130_pwn*"))
    assert res.returncode == 0, res.stdout + res.stderr
    assert "is empty" in (out / "class.md").read_text()
