"""Folders as instructors name them (#23 items 1 and 3, and the class run): a student's folder name
never reaches a tool, so the same correct cells score full marks under any name; a class folder's
oddities (cells one folder down, a hidden .git/, an upper-case .GDS, an archive for a folder, a
linked cell file) are graded or refused as the handout says, and each is said in the student's row."""
from __future__ import annotations

import csv
import json
import re
import shutil
from pathlib import Path

import pytest

import grade_gds as G
from grade_fake_runner import fake_options
from splab130.grade import classrun, grader
from splab130.grade.intake import printable
from splab130.grade.labdata import build_dir, load_lab
from splab130.grade.reference import reference_folder
from splab130.grade.sample_class import HOSTILE, expected, make_class

CELL = "splab130__inv_1"
# the names of the issue: a space, shell and Tcl meta-characters, an accent, a leading - and ..
NAMES = ["a b", "a;b", "$(x)", "[x]", "`x`", "José Núñez", "-rf", "..x"]
# what the tools may see below build/: the project's own names only
TOOL_SAFE = re.compile(r"^[A-Za-z0-9_./-]+$")


def _inv_lab():
    return load_lab(1).only(CELL)


@pytest.mark.parametrize("name", NAMES)
def test_a_folder_named_by_a_student_scores_full_marks(name, tmp_path):
    """The real engine, the default scratch and report folders (as `make grade SUB=...` without OUT:
    the report goes to build/grade/lab1/<name>/): the reference inv_1 in a folder so named."""
    lab = _inv_lab()
    sub = tmp_path / name
    sub.mkdir()
    (sub / f"{CELL}.gds").write_bytes((reference_folder(lab) / f"{CELL}.gds").read_bytes())
    out = grader.default_out(lab, sub)
    assert out.name == name
    try:
        report, out = grader.grade(lab, sub, None, grader.Options(jobs=2), progress=lambda s: None)
        assert report.points == report.max_points == 11, [(s.criterion, s.reason) for c in report.cells for s in c.scores]
        scratch = Path(json.loads((out / "report.json").read_text())["scratch"])
    finally:
        shutil.rmtree(out, ignore_errors=True)
    below = scratch.relative_to(build_dir())
    assert TOOL_SAFE.match(str(below)) and below.name == "s0001", below
    assert name not in str(scratch)


def test_a_class_of_hostile_names_and_odd_folders_gets_the_right_gradebook(tmp_path):
    """The real engine: every name above holding the reference inv_1, plus the reference one folder
    down, as .GDS, beside a .git/, and a .zip where a folder should be."""
    lab = _inv_lab()
    kinds = ["reference"] * len(NAMES) + ["nested", "upper", "git", "archive"]
    made = make_class(lab, tmp_path / "subs", kinds, jobs=2)
    assert set(NAMES) <= set(made)
    out = tmp_path / "class of José Núñez"          # the instructor's OUT= may be named as freely
    run = classrun.grade_class(lab, tmp_path / "subs", out, classrun.Options(jobs=4), progress=lambda s: None)
    with (out / "grades.csv").open(newline="") as f:
        rows = {r["student"].removeprefix("'"): r for r in csv.DictReader(f)}
    assert set(rows) == {printable(n) for n in made}, rows.keys()
    for name, kind in made.items():
        row = rows[printable(name)]
        assert int(row["total"]) == sum(expected(lab, kind).values()), (name, kind, row)
        assert row["status"] == "graded"
    students = {s.name: s for s in run.students}
    notes = {made[n]: rows[printable(n)]["note"] for n in made}
    assert f"graded the cells in lab1/" in notes["nested"]
    assert ".git/" in notes["git"] and "hidden" in notes["git"]
    assert f"{CELL}.GDS" in notes["upper"]
    assert "archives are not unpacked" in notes["archive"]
    assert all(notes[k] == "" for k in notes if k == "reference")
    # the tools saw s0001, s0002 ...: class.json maps them back
    js = json.loads((out / "class.json").read_text())
    ids = {s["student"]: s["scratch"] for s in js["students"]}
    assert sorted(ids.values()) == [f"s{i:04d}" for i in range(1, len(made) + 1)]
    assert all(TOOL_SAFE.match(s.report.scratch) for s in run.students if s.report and s.report.scratch)


def _fake_opts(tmp_path, fake=None):
    return fake_options(fake, tmp_path / "calls.jsonl", jobs=2)


def test_the_tools_see_only_the_projects_names(tmp_path):
    """Every GDS and work folder handed to the check engine, in a grade and in a class run, lies
    under build/ in folders the project named: no student name, nothing a shell or Tcl would read."""
    lab = _inv_lab()
    for name in NAMES:
        G.good(tmp_path / "subs" / name, CELL)
    grader.grade(lab, tmp_path / "subs" / NAMES[0], tmp_path / "out1", _fake_opts(tmp_path), progress=lambda s: None)
    classrun.grade_class(lab, tmp_path / "subs", tmp_path / "out2", _fake_opts(tmp_path), progress=lambda s: None)
    calls = [json.loads(l) for l in (tmp_path / "calls.jsonl").read_text().splitlines()]
    assert len(calls) == 1 + len(NAMES)
    for c in calls:
        below = Path(c["gds"]).relative_to(build_dir())
        assert TOOL_SAFE.match(str(below)), below
        assert not any(n in c["gds"] for n in NAMES)


def test_a_linked_cell_file_is_said_to_be_a_link(tmp_path):
    """Twins: the cell file as a link (refused, said so), a folder of the cell's name (refused, said
    so), the file itself (graded)."""
    lab = load_lab(6).only("splab130__xor2_1")
    real = G.good(tmp_path / "elsewhere", "splab130__xor2_1")
    for kind in ("link", "folder", "file"):
        sub = tmp_path / kind
        sub.mkdir()
        if kind == "link":
            (sub / "splab130__xor2_1.gds").symlink_to(real)
        elif kind == "folder":
            (sub / "splab130__xor2_1.gds").mkdir()
            (sub / "notes.txt").write_text("a file, so the folder is not empty\n")
        else:
            (sub / "splab130__xor2_1.gds").write_bytes(real.read_bytes())
        report, out = grader.grade(lab, sub, tmp_path / f"out_{kind}", _fake_opts(tmp_path), progress=lambda s: None)
        faults = " | ".join(report.cells[0].faults)
        if kind == "link":
            assert faults == "splab130__xor2_1: splab130__xor2_1.gds is a link; links are not followed: hand in the file itself"
            assert report.points == 0
        elif kind == "folder":
            assert "splab130__xor2_1.gds is a folder, not a file" in faults and report.points == 0
        else:
            assert report.points == report.max_points > 0 and not faults


def test_cells_in_two_folders_are_not_guessed(tmp_path):
    """One folder down is graded when it is the only one holding cells; two such folders are not
    guessed between (each cell is missing, and the note says why)."""
    lab = _inv_lab()
    G.good(tmp_path / "one" / "lab1", CELL)
    G.good(tmp_path / "two" / "try1", CELL)
    G.good(tmp_path / "two" / "try2", CELL)
    r1, _ = grader.grade(lab, tmp_path / "one", tmp_path / "o1", _fake_opts(tmp_path), progress=lambda s: None)
    r2, _ = grader.grade(lab, tmp_path / "two", tmp_path / "o2", _fake_opts(tmp_path), progress=lambda s: None)
    assert r1.points == r1.max_points and r1.notes == ["no cell file in the folder itself: graded the cells in lab1/"]
    assert r2.points == 0 and "cell files in 2 folders (try1/, try2/)" in r2.notes[0]


def test_sample_class_names_cover_the_issue():
    assert set(NAMES) <= set(HOSTILE)
