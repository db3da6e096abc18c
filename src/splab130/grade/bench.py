"""Grading time per lab, for `make bench`: grade each lab's reference and time it.

    from splab130.grade.bench import bench_grade
    bench_grade(jobs=8)   # -> {1: {"seconds": 9.1, "cells": 7, "per_cell": 1.3, "points": 70, "max_points": 70}, ...}
    bench_class(lab=2, students=30, jobs=8)   # a class of reference folders beside one grade, CPU per cell
"""
from __future__ import annotations

import shutil
import time

from .classrun import cpu_now, grade_class
from .grader import Options, grade
from .sample_class import make_class
from .labdata import available_labs, build_dir, labs_dir, load_lab
from ..cells.build import ensure_built
from ..jobs import cores


def bench_grade(labs: list[int] | None = None, jobs: int = 4, progress=print) -> dict[int, dict]:
    """Grade labs/labN/reference for each lab; the cell build (if stale) happens first and is not timed."""
    labs = labs or available_labs()
    ensure_built(jobs)
    out = {}
    for n in labs:
        lab = load_lab(n)
        t0 = time.monotonic()
        report, _ = grade(lab, labs_dir() / f"lab{n}" / "reference", build_dir() / "bench" / "grade" / f"lab{n}",
                          Options(jobs=jobs), progress=lambda s: None)
        secs = time.monotonic() - t0
        out[n] = {"seconds": round(secs, 2), "cells": len(lab.cells), "per_cell": round(secs / len(lab.cells), 2),
                  "points": report.points, "max_points": report.max_points, "jobs": jobs}
        progress(f"[bench] grade lab {n}: {len(lab.cells)} cells in {secs:.1f} s "
                 f"({secs / len(lab.cells):.1f} s/cell, {jobs} jobs), reference {report.points}/{report.max_points}")
    return out


def bench_class(lab: int = 2, students: int = 30, jobs: int = 4, singles: int = 3, progress=print) -> dict:
    """CPU and wall time of single grades of the lab's reference (the mean of `singles`), then of a
    class of `students` copies of it: the same cells, so CPU per cell compares like with like (the
    class run must add no set-up per student). The folders are named as students name them (every
    name of sample_class.HOSTILE), and four hand the reference in oddly: one folder down, as .GDS,
    beside a .git/, and a .zip instead of a folder (not graded). The class's pictures, which a
    single grade does not draw, are timed apart."""
    ensure_built(jobs)
    L = load_lab(lab)
    where = build_dir() / "bench" / "class"
    shutil.rmtree(where, ignore_errors=True)
    odd = ["nested", "upper", "git", "archive"]
    made = make_class(L, where / "subs", ["reference"] * (students - len(odd)) + odd, jobs)
    folders = sorted(where / "subs" / n for n, k in made.items() if k == "reference")
    t0, c0 = time.monotonic(), cpu_now()
    for i, one in enumerate(folders[:singles]):
        grade(L, one, where / "single" / str(i), Options(jobs=jobs), progress=lambda s: None)
    n = min(singles, len(folders))
    single_wall, single_cpu = (time.monotonic() - t0) / n, (cpu_now() - c0) / n
    progress(f"[bench] one grade of lab {lab} (mean of {n}): {single_wall:.1f} s, {single_cpu:.0f} CPU s "
             f"({single_cpu / len(L.cells):.1f} per cell)")
    run = grade_class(L, where / "subs", where / "out", Options(jobs=jobs),
                      progress=lambda s: progress(s) if s.endswith(" 0 left") or "[pictures]" in s else None)
    full = sum(1 for s in run.students if s.report and s.report.cells and s.report.points == s.report.max_points)
    graded = sum(1 for k in made.values() if k != "archive")
    grading = run.cpu_seconds - run.picture_cpu_seconds
    res = {"lab": lab, "students": students, "cells": run.cells_graded, "cells_per_folder": len(L.cells), "jobs": jobs,
           "single_seconds": round(single_wall, 1), "single_cpu_per_cell": round(single_cpu / len(L.cells), 2),
           "class_seconds": round(run.seconds, 1), "class_cpu_per_cell": round(grading / run.cells_graded, 2),
           "picture_cpu_per_cell": round(run.picture_cpu_seconds / run.cells_graded, 2), "full_marks": full,
           "graded_folders": graded}
    progress(f"[bench] class of {students} (lab {lab}): {run.seconds:.1f} s for {run.cells_graded} cells, "
             f"{res['class_cpu_per_cell']:.1f} CPU s per cell grading (one grade: {res['single_cpu_per_cell']:.1f}) "
             f"+ {res['picture_cpu_per_cell']:.2f} drawing; {full}/{graded} graded folders full marks")
    return res


def main(argv: list[str]) -> int:
    import argparse
    import json
    p = argparse.ArgumentParser(prog="python -m splab130.grade.bench")
    p.add_argument("-j", "--jobs", type=int, default=cores())
    p.add_argument("--lab", type=int, action="append")
    a = p.parse_args(argv)
    res = bench_grade(a.lab, a.jobs)
    path = build_dir() / "bench" / "grade.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(res, indent=1))
    print(f"[bench] {path}")
    return 0


if __name__ == "__main__":
    import sys
    sys.exit(main(sys.argv[1:]))
