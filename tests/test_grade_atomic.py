"""Issue 24: a report is written whole or not at all (files.write_atomic: a temporary file in the
same folder, then os.replace), so two runs on one folder, or a run that fails while writing, never
leave half a report. Every report of a grade and of a class run goes through that one helper."""
from __future__ import annotations

import errno
import io
from pathlib import Path

import pytest

import grade_gds as G
from grade_fake_runner import fake_options
from splab130 import files
from splab130.grade import classrun, pictures
from splab130.grade import report as rep
from splab130.grade.labdata import load_lab

REPORTS = {"report.md", "report.json", "results.json", "grades.csv", "class.json", "class.md"}


class Half:
    """A file opened for writing whose first write stops halfway: the disk filled up."""

    def __init__(self, f):
        self.f = f

    def write(self, text):
        self.f.write(text[:len(text) // 2])
        self.f.flush()
        raise OSError(errno.ENOSPC, "No space left on device (test)")

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.f.close()
        return False

    def __getattr__(self, name):
        return getattr(self.f, name)


def fail_midway(monkeypatch, under: Path) -> None:
    """Every text write to a file under UNDER (or to a bare descriptor: a temporary file) stops
    halfway, whichever way it is opened (Path.write_text and Path.open go through io.open)."""
    real = io.open

    def half_open(file, mode="r", *a, **k):
        f = real(file, mode, *a, **k)
        writing = any(c in mode for c in "wax") and "b" not in mode
        if writing and (isinstance(file, int) or Path(file).resolve().is_relative_to(under.resolve())):
            return Half(f)
        return f
    monkeypatch.setattr(io, "open", half_open)
    monkeypatch.setattr("builtins.open", half_open)


def snapshot(folder: Path) -> dict[str, bytes]:
    return {str(p.relative_to(folder)): p.read_bytes() for p in sorted(folder.rglob("*")) if p.is_file()}


def test_write_atomic_leaves_the_old_file_or_the_new_one(tmp_path, monkeypatch):
    old, new = "old report, whole\n" * 200, "new report, whole\n" * 300
    path = tmp_path / "report.md"
    path.write_text(old)
    fresh = tmp_path / "class.json"
    with monkeypatch.context() as m:
        fail_midway(m, tmp_path)
        with pytest.raises(OSError, match="No space left"):
            files.write_atomic(path, new)
        with pytest.raises(OSError, match="No space left"):
            files.write_atomic(fresh, new)
    assert path.read_text() == old
    assert not fresh.exists()
    assert sorted(p.name for p in tmp_path.iterdir()) == ["report.md"]     # no temporary file left
    files.write_atomic(path, new)
    assert path.read_text() == new
    assert sorted(p.name for p in tmp_path.iterdir()) == ["report.md"]
    plain = tmp_path / "plain.txt"
    plain.write_text("x")
    assert (path.stat().st_mode & 0o777) == (plain.stat().st_mode & 0o777)   # as readable as any file


def _class_run(tmp_path, monkeypatch):
    """A class of two students, each folder a drawn frame per cell (the stand-in engine passes
    every check); no KLayout pictures (the writers are what is tested)."""
    lab = load_lab(2)
    for n in ("ann", "bea"):
        for c in lab.cells:
            G.good(tmp_path / "subs" / n, c)
    monkeypatch.setattr(pictures, "draw_cells", lambda items, progress=None: {})
    out = tmp_path / "out"
    run = classrun.grade_class(lab, tmp_path / "subs", out, fake_options(jobs=2, scratch=tmp_path / "scratch"),
                               progress=lambda s: None)
    return lab, run, out


def test_every_report_of_a_class_run_goes_through_write_atomic(tmp_path, monkeypatch):
    written = []
    real = files.write_atomic

    def spy(path, text):
        written.append(Path(path))
        return real(path, text)
    monkeypatch.setattr(files, "write_atomic", spy)
    lab, run, out = _class_run(tmp_path, monkeypatch)
    on_disk = {p for p in out.rglob("*") if p.is_file()}
    assert {p.name for p in on_disk} == REPORTS, on_disk
    assert on_disk == set(written), on_disk ^ set(written)
    assert sum(p.name == "report.md" for p in written) == 4    # per student: the report, then with pictures

    # a single grade's report (grade/cli.py -> grader.grade -> report.write) goes the same way
    written.clear()
    rep.write(run.students[0].report, lab, tmp_path / "one")
    assert sorted(p.name for p in written) == ["report.json", "report.md"]


def test_a_run_that_fails_while_writing_leaves_the_last_reports_whole(tmp_path, monkeypatch):
    """A second run's writers all fail halfway (disk full): each report is the first run's, whole."""
    lab, run, out = _class_run(tmp_path, monkeypatch)
    before = snapshot(out)
    assert {Path(k).name for k in before} == REPORTS
    s = run.students[0]
    s.report.notes.append("graded again")      # so a half-written report would differ
    with monkeypatch.context() as m:
        fail_midway(m, out)
        with pytest.raises(OSError, match="No space left"):
            rep.write(s.report, lab, out / s.slug)
        with pytest.raises(OSError, match="No space left"):
            classrun.write_gradebook(run, lab, out / "grades.csv")
        with pytest.raises(OSError, match="No space left"):
            classrun.write_summary(run, lab, out)
        classrun._finish(s, lab, out)           # notes its failure on the student
        assert s.error.startswith("report not written")
        s.error = ""
        classrun._pictures(run, lab, progress=lambda x: None)
        assert s.error.startswith("pictures not added")
    assert snapshot(out) == before
    assert not [p for p in out.rglob("*") if p.name.endswith(".tmp")]
