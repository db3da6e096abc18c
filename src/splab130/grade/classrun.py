"""Grade a whole class: `python -m splab130 grade-class --lab N --dir DIR [-j N] [--out DIR]`.

Every folder directly under DIR is one student's submission. All cells of all students go into one
queue, graded side by side exactly as a single grade grades them (grader.grade_cell: one checked
worker process per cell), so a class costs the same CPU time per cell as one grade and nothing is
set up again per student. Then, under the output folder (default build/grade/class/labN/<DIR name>/):

  <student>/report.md, report.json   the student's grade, as `make grade` writes it, plus a picture
                                     of each cell with its DRC error boxes and the LVS mismatch list
  <student>/results.json             Gradescope's format: one test per cell and criterion
  <student>/cells/<cell>.png         the pictures
  grades.csv                         the gradebook: student, each criterion of each cell, total
  class.md, class.json               the run: who was graded, who was not and why, times

Student folders are untrusted: a link is not followed (its row says so), names are shown escaped
and never reach a shell or a tool (each student's scratch folder is s0001, s0002 ... in name order,
class.json maps them back), a report folder's name is made from the student's (safe characters
only), and any failure while grading or reporting one student is that student's zero, never the
run's end. What the run did with a folder's oddities (the cells one folder down, hidden entries,
archives, an upper-case .GDS) is said in that student's row. A criterion a tool ran out of time on
is "not graded" in every output, never a 0 the student earned.
"""
from __future__ import annotations

import argparse
import csv
import io
import json
import os
import re
import resource
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from .. import files
from ..errors import InputError
from ..jobs import cores
from . import pictures, report as rep
from .grader import Options, grade_cell, new_scratch, scratch_id, sub_faults
from .intake import ARCHIVE_SUFFIXES, CellIntake, Fault, holds_cells, printable, survey
from .labdata import Lab, build_dir, load_lab
from .scoring import NOT_GRADED, CellScore, score_cell

SLUG_BAD = re.compile(r"[^A-Za-z0-9_.-]+")
# A spreadsheet runs a cell that starts with one of these as a formula: such a name is quoted.
FORMULA_START = ("=", "+", "-", "@", "\t", "\r")


@dataclass
class Student:
    name: str                   # the folder's name as a report shows it (escaped if not UTF-8)
    folder: Path
    slug: str                   # its report folder under the class output: safe characters only
    scratch: str = ""           # its scratch folder, the only name the tools see (s0001, ...)
    note: str = ""              # why it is not graded ("" when it is)
    report: rep.GradeReport | None = None
    cells: dict[str, CellScore] = field(default_factory=dict)
    error: str = ""             # a failure while writing its report


@dataclass
class ClassRun:
    lab: int
    folder: str
    out: Path
    students: list[Student]
    ignored: list[str]          # loose files and hidden entries of DIR: not students
    seconds: float = 0.0
    cpu_seconds: float = 0.0    # this process and every worker and tool it ran
    picture_cpu_seconds: float = 0.0   # of which drawing the pictures (a single grade draws none)
    cells_graded: int = 0
    pictures_failed: dict = field(default_factory=dict)

    def to_dict(self) -> dict:
        return {"lab": self.lab, "folder": self.folder, "seconds": round(self.seconds, 2),
                "cpu_seconds": round(self.cpu_seconds, 2), "picture_cpu_seconds": round(self.picture_cpu_seconds, 2),
                "cells_graded": self.cells_graded,
                "cpu_per_cell": round(self.cpu_seconds / self.cells_graded, 2) if self.cells_graded else None,
                "ignored": self.ignored,
                "students": [{"student": s.name, "report": s.slug if not s.note else None, "scratch": s.scratch,
                              "status": s.report.status if s.report else "graded", "note": s.note,
                              "notes": s.report.notes if s.report else [],
                              "points": s.report.points if s.report else 0,
                              "max_points": s.report.max_points if s.report else None,
                              "error": s.error} for s in self.students]}


def cpu_now() -> float:
    """CPU seconds of this process and of its waited-for children (workers and the tools they ran)."""
    me, kids = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return me.ru_utime + me.ru_stime + kids.ru_utime + kids.ru_stime


def slug(name: str, taken: set[str]) -> str:
    """A report folder name from a student's: safe characters, short, unique in the class."""
    base = SLUG_BAD.sub("_", printable(name)).strip("._-")[:48] or "student"
    out, i = base, 2
    while out.lower() in taken:
        out, i = f"{base}_{i}", i + 1
    taken.add(out.lower())
    return out


def list_students(folder: Path, cells: list[str]) -> tuple[list[Student], list[str]]:
    """(students, ignored entries) of DIR: each folder directly under it, in name order. A link is
    listed with a note and never followed, and so is an archive handed in for a folder; other loose
    files are ignored, and so are hidden entries (.git/) unless the folder holds the lab's cells (a
    student named "..x")."""
    entries = sorted(os.scandir(folder), key=lambda e: os.fsencode(e.name))
    students, ignored, taken = [], [], set()
    for e in entries:
        name = printable(e.name)
        if e.is_symlink():
            students.append(Student(name, Path(e.path), slug(e.name, taken),
                                    note="a link, not a folder: links are not followed (hand in the folder itself)"))
        elif e.name.startswith(".") and not (e.is_dir(follow_symlinks=False) and holds_cells(Path(e.path), cells)):
            ignored.append(f"{name}: hidden")
        elif e.is_dir(follow_symlinks=False):
            students.append(Student(name, Path(e.path), slug(e.name, taken)))
        elif e.name.lower().endswith(ARCHIVE_SUFFIXES):     # a student who handed in the archive
            students.append(Student(name, Path(e.path), slug(e.name, taken),
                                    note="a file, not a folder: archives are not unpacked (hand in the folder itself)"))
        else:
            ignored.append(f"{name}: not a folder")
    for i, s in enumerate(students, 1):
        s.scratch = scratch_id(i)
    return students, ignored


def _not_graded(lab: Lab, why: str) -> dict[str, CellScore]:
    return {c: score_cell(lab, CellIntake(c, faults=[Fault("missing", f"{c}: not graded, {why}")]), [])
            for c in lab.cells}


def grade_class(lab: Lab, folder: Path, out: Path | None = None, opts: Options | None = None,
                progress: Callable[[str], None] = print) -> ClassRun:
    """Grade every student folder under FOLDER; write the reports, gradebook and class summary."""
    opts = opts or Options()
    folder = Path(folder)
    if folder.is_symlink() or not folder.is_dir():
        raise InputError(f"{printable(str(folder))}: not a folder of student folders")
    out = Path(out) if out else build_dir() / "grade" / "class" / f"lab{lab.number}" / (slug(folder.resolve().name, set()))
    students, ignored = list_students(folder, lab.cells)
    run = ClassRun(lab.number, printable(str(folder)), out, students, ignored)
    t0, cpu0 = time.monotonic(), cpu_now()
    scratch = new_scratch(f"class-lab{lab.number}", opts.scratch)
    out.mkdir(parents=True, exist_ok=True)

    tasks: list[tuple[Student, str]] = []
    graded_folder: dict[int, Path] = {}
    for s in students:
        s.report = rep.GradeReport(lab.number, lab.title, s.name, scratch=str(scratch / s.scratch))
        why = s.note or sub_faults(s.folder)
        if why:
            if not s.note:
                s.report.messages.append(why)
            s.cells = _not_graded(lab, "the submission folder is unusable" if not s.note else s.note.split(":")[0])
        else:
            graded_folder[id(s)], s.report.notes = survey(s.folder, lab.cells)
            tasks += [(s, c) for c in lab.cells]
    progress(f"[class] lab {lab.number}: {len(students)} students ({sum(1 for s in students if not s.cells)} to grade), "
             f"{len(tasks)} cells, {opts.jobs} jobs")

    lanes = max(1, min(opts.jobs, len(tasks) or 1))
    per_cell = max(1, min(4, -(-2 * opts.jobs // lanes)))    # as a single grade: two tool lanes per core
    left = {id(s): len(lab.cells) for s in students if not s.cells}
    done = 0

    def one(s: Student, cell: str) -> CellScore:
        try:
            return grade_cell(lab, graded_folder[id(s)], cell, scratch / s.scratch, per_cell, opts)
        except Exception as e:   # a bug on one student's file costs that cell, never the class
            return score_cell(lab, CellIntake(cell, faults=[Fault("unreadable", f"{cell}: grading failed ({type(e).__name__}: {e})")]), [])

    with ThreadPoolExecutor(lanes) as pool:
        futs = {pool.submit(one, s, c): (s, c) for s, c in tasks}
        for fut in as_completed(futs):
            s, cell = futs[fut]
            cs = fut.result()
            s.cells[cell] = cs          # results arrive here, in this thread, one at a time
            done += 1
            left[id(s)] -= 1
            progress(f"[class] {done}/{len(tasks)} {s.name} {cell.removeprefix('splab130__')} "
                     f"{cs.points}/{cs.max_points} in {cs.seconds:.1f} s, {len(tasks) - done} left")
            if left[id(s)] == 0:
                _finish(s, lab, out)
    for s in students:
        if s.note or s.report.messages:
            _finish(s, lab, out)
    run.cells_graded = len(tasks)
    c1 = cpu_now()
    run.pictures_failed = _pictures(run, lab, progress)
    run.picture_cpu_seconds = cpu_now() - c1
    run.seconds, run.cpu_seconds = time.monotonic() - t0, cpu_now() - cpu0
    write_gradebook(run, lab, out / "grades.csv")
    write_summary(run, lab, out)
    progress(f"[class] {len(students)} students, {len(tasks)} cells in {run.seconds:.1f} s "
             f"({run.cpu_seconds:.0f} CPU s); gradebook {out / 'grades.csv'}")
    return run


def write_summary(run: ClassRun, lab: Lab, out: Path) -> None:
    """class.json and class.md, each whole or not at all."""
    files.write_atomic(out / "class.json", json.dumps(run.to_dict(), indent=1))
    files.write_atomic(out / "class.md", class_markdown(run, lab))


def _finish(s: Student, lab: Lab, out: Path) -> None:
    """The student's report, as soon as its last cell is graded (pictures are added at the end)."""
    try:
        s.report.cells = [s.cells[c] for c in lab.cells]
        s.report.seconds = sum(c.seconds for c in s.report.cells)
        if s.note:
            return          # a link: its row in the gradebook says why; nothing is written for it
        folder = out / s.slug
        rep.write(s.report, lab, folder)
        files.write_atomic(folder / "results.json", json.dumps(gradescope(s.report, lab), indent=1))
    except Exception as e:   # a report that cannot be written is noted in the class summary
        s.error = f"report not written: {type(e).__name__}: {e}"


def _pictures(run: ClassRun, lab: Lab, progress) -> dict:
    """Draw every graded cell of the class in one KLayout run, then add them to the reports."""
    items = [(cs, run.out / s.slug / "cells" / f"{cs.cell}.png")
             for s in run.students if not s.note and not s.error for cs in s.cells.values() if cs.gds]
    failed = pictures.draw_cells(items, progress)
    for s in run.students:
        if s.note or s.error or s.report is None:
            continue
        try:
            files.write_atomic(run.out / s.slug / "report.md",
                               rep.markdown(s.report, lab) + picture_section(s, lab, run.out, failed))
        except Exception as e:
            s.error = f"pictures not added: {type(e).__name__}: {e}"
    return {f"{c} ({p.parent.parent.name})": why for (c, p), why in failed.items()}


def picture_section(s: Student, lab: Lab, out: Path, failed: dict) -> str:
    lines = ["", "## Where: each cell with its DRC errors (red frames) and the LVS mismatches", ""]
    for cell in lab.cells:
        cs = s.cells[cell]
        png = out / s.slug / "cells" / f"{cell}.png"
        lines += [f"### `{cell}`", ""]
        if png.is_file() and (cell, png) not in failed:
            lines += [f"![{cell}](cells/{png.name})", ""]
        else:
            lines += [f"- no picture: {failed.get((cell, png), 'the cell was not graded')}", ""]
        marks = pictures.markers(cs)
        if marks:
            rules = sorted({f"{m[0]} {m[1]}" for m in marks})
            lines += [f"- DRC: {len(marks)} error boxes shown ({', '.join(rules[:8])})"]
            lines += [f"  - {m[0]} {m[1]} in {m[2]} at ({m[3]:.3f}, {m[4]:.3f})-({m[5]:.3f}, {m[6]:.3f})"
                      for m in marks[:20]]
        lvs = pictures.lvs_lines(cs)
        if lvs:
            lines += ["- LVS mismatches:"] + [f"  - {printable(l)}" for l in lvs]
        if not marks and not lvs:
            lines += ["- no DRC error box, no LVS mismatch"]
        lines += [""]
    return "\n".join(lines)


def gradescope(report: rep.GradeReport, lab: Lab) -> dict:
    """Gradescope's results.json: one test per cell and criterion (name, score, max_score, output)."""
    tests = []
    for cs in report.cells:
        for sc in cs.scores:
            test = {"name": f"{cs.cell} {lab.criteria[sc.criterion].title}", "score": sc.points,
                    "max_score": sc.max_points, "output": sc.reason or "full marks"}
            if not sc.graded:       # the points are not known: said so, never a silent 0
                test |= {"status": "failed", "extra_data": {"status": NOT_GRADED}}
            tests.append(test)
    return {"score": report.points, "execution_time": round(report.seconds, 1),
            "output": "\n".join(rep.said(report)) or f"lab {report.lab}: {report.points}/{report.max_points}",
            "extra_data": {"status": report.status, "not_graded": [f"{c} {k}" for c, k in report.not_graded]},
            "tests": tests}


def columns(lab: Lab) -> list[tuple[str, str]]:
    """(cell, criterion) of every scored column of the gradebook, in handout order."""
    return [(c, crit) for c in lab.cells for crit, pts in lab.points[c].items() if pts > 0]


def _cell_text(v: str) -> str:
    return "'" + v if v.startswith(FORMULA_START) else v


def student_note(s: Student) -> str:
    """Why a student was not graded, or what was done with the folder, in one line."""
    lines = ([s.note] if s.note else []) + (rep.said(s.report) if s.report else [])
    return "; ".join(lines + ([s.error] if s.error else []))


def write_gradebook(run: ClassRun, lab: Lab, path: Path) -> Path:
    """grades.csv: student, one column per cell and criterion (points, or "not graded" where a tool
    ran out of time), total (of what was graded), max, status ("graded" or "incomplete": grade
    again), note."""
    cols = columns(lab)
    f = io.StringIO(newline="")
    w = csv.writer(f)
    w.writerow(["student"] + [f"{c.removeprefix('splab130__')} {lab.criteria[k].title}" for c, k in cols]
               + ["total", "max", "status", "note"])
    for s in run.students:
        got = {(c, sc.criterion): sc.points if sc.graded else NOT_GRADED
               for c, cs in s.cells.items() for sc in cs.scores}
        total = sum(v for v in got.values() if isinstance(v, int))
        mx = sum(lab.points[c][k] for c, k in cols)
        status = s.report.status if s.report else "graded"
        w.writerow([_cell_text(s.name)] + [got.get(ck, 0) for ck in cols]
                   + [total, mx, status, _cell_text(student_note(s))])
    files.write_atomic(path, f.getvalue())   # whole or not at all
    return path


def md_name(name: str) -> str:
    """A student's name as Markdown table text: in a code span long enough for its backticks."""
    ticks = "`" * (max((len(m) for m in re.findall(r"`+", name)), default=0) + 1)
    return f"{ticks} {name.replace('|', '/')} {ticks}"


def class_markdown(run: ClassRun, lab: Lab) -> str:
    out = [f"# Lab {run.lab}: class run", "", f"Folder: `{run.folder}`  ",
           f"{len(run.students)} students, {run.cells_graded} cells graded in {run.seconds:.1f} s "
           f"({run.cpu_seconds:.0f} CPU s, {run.cpu_seconds / max(run.cells_graded, 1):.1f} per cell)", "",
           "| student | score | report | scratch | note |", "|---|---:|---|---|---|"]
    for s in run.students:
        pts = f"{s.report.points}/{s.report.max_points}" if s.report and s.report.cells else "0"
        if s.report and s.report.not_graded:
            pts += " (incomplete)"
        link = f"[{s.slug}]({s.slug}/report.md)" if not s.note and not s.error else "-"
        out.append(f"| {md_name(s.name)} | {pts} | {link} | {s.scratch} | {student_note(s).replace('|', '/')} |")
    if run.ignored:
        out += ["", "Not students (ignored): " + ", ".join(md_name(i) for i in run.ignored)]
    if run.pictures_failed:
        out += ["", "Pictures not drawn: " + "; ".join(f"{k}: {v}" for k, v in run.pictures_failed.items())]
    return "\n".join(out) + "\n"


def main(argv: list[str]) -> int:
    p = argparse.ArgumentParser(prog="splab130 grade-class",
                                description="grade every student folder under DIR for one lab")
    p.add_argument("--lab", type=int, required=True)
    p.add_argument("--dir", type=Path, required=True, help="folder of student folders")
    p.add_argument("-j", "--jobs", type=int, default=cores())
    p.add_argument("--out", type=Path, help="output folder (default build/grade/class/labN/<DIR name>)")
    p.add_argument("--timeout", type=float, help="seconds per tool call (default: the lab's limit)")
    a = p.parse_args(argv)
    if a.jobs < 1:
        raise InputError(f"-j {a.jobs}: need at least one job")
    lab = load_lab(a.lab)
    run = grade_class(lab, a.dir, a.out, Options(jobs=a.jobs, tool_timeout=a.timeout))
    print(f"[class] reports in {run.out}; class.md lists every student")
    return 0
