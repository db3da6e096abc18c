"""`python -m splab130 grade --lab N --sub DIR [-j N] [--out DIR] [--timeout S]`

Prints the score per criterion and cell and the total, and writes report.md and report.json into
the report folder (default build/grade/labN/<sub name>/). Exit 0 when graded, 2 when the
submission folder is unusable (the report, all zeros, is written all the same), 3 when a tool ran
out of time and some criterion is not graded (the machine was too slow: grade again), 1 with
--expect-full when the score is below full marks.
"""
from __future__ import annotations

import argparse
from pathlib import Path

from ..errors import InputError
from . import report as rep
from .grader import Options, grade
from .labdata import labs_dir, load_lab
from .reference import DEFAULT_BACKEND
from ..cells.backends import PATHS
from ..jobs import cores


def parser() -> argparse.ArgumentParser:
    p = argparse.ArgumentParser(prog="splab130 grade", description="grade a submission folder for one lab")
    p.add_argument("--lab", type=int, required=True, help="lab number (labs/labN/criteria.toml)")
    p.add_argument("--sub", type=Path, help="folder with one GDS or .mag per cell")
    p.add_argument("--reference", nargs="?", const=DEFAULT_BACKEND, choices=sorted(PATHS), metavar="PATH",
                   help=f"grade the lab's reference cells built by generator PATH (default {DEFAULT_BACKEND}); "
                        "also what --sub labs/labN/reference means")
    p.add_argument("-j", "--jobs", type=int, default=cores())
    p.add_argument("--out", type=Path, help="report folder (default build/grade/labN/<sub name>)")
    p.add_argument("--timeout", type=float, help="seconds per tool call (default: the lab's limit)")
    p.add_argument("--expect-full", action="store_true", help="exit 1 unless the score is full marks")
    return p


def main(argv: list[str]) -> int:
    a = parser().parse_args(argv)
    if a.jobs < 1:
        raise InputError(f"-j {a.jobs}: need at least one job")
    if a.sub is None and a.reference is None:
        raise InputError("give --sub DIR (a submission folder) or --reference")
    lab = load_lab(a.lab)
    sub = a.sub if a.sub is not None else labs_dir() / f"lab{lab.number}" / "reference"
    print(f"[grade] lab {lab.number} ({lab.title}): {len(lab.cells)} cells from {'the reference (' + a.reference + ')' if a.reference else sub}, {a.jobs} jobs")
    report, out = grade(lab, sub, a.out, Options(jobs=a.jobs, tool_timeout=a.timeout,
                                              reference=a.reference))
    print(rep.terminal(report, lab))
    print(f"[grade] score {report.points}/{report.max_points} in {report.seconds:.1f} s; report: {out / 'report.md'}, {out / 'report.json'}")
    if report.messages:
        raise InputError(report.messages[0])
    if report.not_graded:
        return 3
    if a.expect_full and report.points < report.max_points:
        return 1
    return 0
