"""Grading time per lab, for `make bench`: grade each lab's reference and time it.

    from splab130.grade.bench import bench_grade
    bench_grade(jobs=8)   # -> {1: {"seconds": 9.1, "cells": 7, "per_cell": 1.3, "points": 70, "max_points": 70}, ...}
"""
from __future__ import annotations

import time
from .grader import Options, grade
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
