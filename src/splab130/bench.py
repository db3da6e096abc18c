"""`make bench`: how long each step takes, printed as a table and kept in reports/bench.md.

Steps: the library build, every check on one cell (alone, then all in parallel), one flop's full
characterization at one corner (its CPU time, judged against characterize.toml [sequential]
cpu_minutes_max: a flop over it, or one whose CPU time was not measured, fails `make bench`, which
exits 1 naming it), grading each lab's reference, the synthesized block (gcd on our cells and on the
kit's, each step's time), and the CI stages as the last `make test` timed them
(build/test_stages.json).
"""
from __future__ import annotations

import argparse
import datetime
import json
import math
import os
import resource
import sys
import time
from pathlib import Path

from .cells import build as cells_build
from .cells.library import load
from .grade.bench import bench_class, bench_grade
from .rules.refdoc import REPO
from .verify.runner import bench as bench_checks
from .jobs import cores

BUILD = REPO / "build"
STAGES = BUILD / "test_stages.json"


def time_build(jobs: int) -> float:
    t0 = time.monotonic()
    if cells_build.main(["-j", str(jobs)]) != 0:
        raise SystemExit("cell build failed")
    return time.monotonic() - t0


def checks_table(cell: str, jobs: int) -> tuple[list[str], list[str]]:
    """Each check of one cell timed alone and all of them side by side; a check that fails is a
    failure of the bench (the timing of a failed check times something else)."""
    data = load(cell)
    gds = BUILD / "cells" / "gdstk" / f"{data.name}.gds"
    tap = BUILD / "cells" / "gdstk" / f"{load('tap').name}.gds"
    b = bench_checks(gds, data.name, data, BUILD / "bench" / "checks", jobs=jobs, tap_gds=tap)
    rows = [f"| {k} | {v['wall']:.2f} | {'pass' if v['passed'] else 'FAIL'} |" for k, v in b["serial"].items()]
    fails = [f"FAIL {k} on {data.name}" for k, v in b["serial"].items() if not v["passed"]]
    return ([f"## Checks on {data.name}", "", "| check | alone (s) | result |", "|---|---:|---|"] + rows +
            [f"| **all, serial** | {b['serial_total']:.2f} | |",
             f"| **all, parallel ({jobs} jobs)** | {b['parallel_wall']:.2f} | |", ""]), fails


def measure_flop(cell: str, corner: str) -> tuple[float, float]:
    """One flop characterized in full at one corner (every table of its Liberty group), from its
    R+C extraction: (CPU seconds of the ngspice runs it starts, one at a time, one thread each;
    wall seconds)."""
    from .characterize import seqchar, views
    b = views.built_cells(BUILD / "manifest.json", [cell])[0]
    work = BUILD / "bench" / "char" / b.cell.name
    net = views.netlist_for(b, work)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    t0 = time.monotonic()
    seqchar.characterize(b.cell, net, b.top, corner, work / corner, log=lambda *_: None)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return cpu, time.monotonic() - t0


def cpu_limit() -> float:
    """characterize.toml [sequential] cpu_minutes_max: the CPU minutes one flop at one corner may take."""
    from .characterize import engine
    try:
        limit = float(engine.CONFIG["sequential"]["cpu_minutes_max"])
    except (KeyError, TypeError, ValueError):
        raise SystemExit("characterize.toml: [sequential] cpu_minutes_max missing or not a number") from None
    if not limit > 0:
        raise SystemExit(f"characterize.toml: [sequential] cpu_minutes_max = {limit:g} is no limit")
    return limit


def cpu_verdict(cell: str, corner: str, cpu_s: float, limit_min: float) -> str:
    """'' when the flop's CPU time is within the limit (at the limit counts as within); else the
    failure line. A figure that is not a positive number was not measured: a failure too."""
    what = f"characterizing {cell} at {corner}"
    if not (isinstance(cpu_s, (int, float)) and math.isfinite(cpu_s) and cpu_s > 0):
        return f"FAIL {what}: no CPU time measured ({cpu_s!r})"
    if cpu_s > limit_min * 60:
        return (f"FAIL {what} took {cpu_s:.1f} CPU-seconds ({cpu_s / 60:.2f} min), over characterize.toml "
                f"[sequential] cpu_minutes_max = {limit_min:g} ({limit_min * 60:g} s)")
    return ""


def flop_table(cell: str, corner: str) -> tuple[list[str], list[str]]:
    """The flop's CPU and wall time beside the limit, and the failure ([] when within it)."""
    limit = cpu_limit()
    cpu, wall = measure_flop(cell, corner)
    fail = cpu_verdict(cell, corner, cpu, limit)
    lines = [f"## Characterizing one flop ({load(cell).name}, {corner}, every table)", "",
             "| CPU minutes | wall minutes | limit (characterize.toml [sequential]) | verdict |",
             "|---:|---:|---:|---|",
             f"| {cpu / 60:.2f} | {wall / 60:.1f} | {limit:g} | {'FAIL: over the limit' if fail else 'within'} |", ""]
    return lines, [fail] if fail else []


def grade_table(jobs: int) -> tuple[list[str], list[str]]:
    """Each lab's reference graded; a reference short of full marks is a failure of the bench."""
    res = bench_grade(jobs=jobs)
    rows = [f"| lab {n} | {r['cells']} | {r['seconds']:.1f} | {r['per_cell']:.1f} | {r['points']}/{r['max_points']} |"
            for n, r in res.items()]
    fails = [f"FAIL lab {n}'s reference scored {r['points']}/{r['max_points']}" for n, r in res.items()
             if r["points"] != r["max_points"]]
    return ["## Grading the references", "", "| lab | cells | seconds | s/cell | score |",
            "|---|---:|---:|---:|---|"] + rows + [""], fails


def class_table(jobs: int) -> tuple[list[str], list[str]]:
    """A class of folders each holding the reference; one graded short of full marks is a failure."""
    r = bench_class(lab=2, students=30, jobs=jobs)
    fails = ([f"FAIL {r['graded_folders'] - r['full_marks']} of {r['graded_folders']} graded class folders "
              "short of full marks"] if r["full_marks"] != r["graded_folders"] else [])
    return ["## Grading a class (lab 2, 30 folders named as students name them)", "",
            "The reference in each, four handed in oddly (one folder down, as .GDS, beside a .git/, a "
            ".zip instead of a folder); the tools see only the project's scratch names (s0001 ...).", "",
            "| run | cells | seconds | CPU s per cell, grading | CPU s per cell, pictures |",
            "|---|---:|---:|---:|---:|",
            f"| one grade (mean of 3) | {r['cells_per_folder']} | {r['single_seconds']:.1f} | "
            f"{r['single_cpu_per_cell']:.1f} | - |",
            f"| class of {r['students']} | {r['cells']} | {r['class_seconds']:.1f} | {r['class_cpu_per_cell']:.1f} | "
            f"{r['picture_cpu_per_cell']:.2f} |",
            "", f"{r['full_marks']}/{r['graded_folders']} graded folders at full marks (the .zip is not graded).", ""], fails


def block_table(jobs: int, design: str) -> tuple[list[str], list[str]]:
    """Run the block flow on both libraries and tabulate each step's wall time (a step a library
    did not run is '-', never 0); a failed sign-off is a failure of the bench."""
    from .pnr import flow
    root = BUILD / "bench" / "flow"
    rc = flow.main(["--design", design, "--libs", "ours,kit", "-j", str(jobs), "--work", str(root)])
    rows = json.loads((root / "rows.json").read_text())
    steps = list(dict.fromkeys(k for r in rows for k in r["steps"]))
    out = [f"## Block flow ({design}, {jobs} jobs)", "", "| step | " + " | ".join(r["library"] for r in rows) + " |",
           "|---|" + "---:|" * len(rows)]
    out += [f"| {s} | " + " | ".join(f"{r['steps'][s]:.1f}" if s in r["steps"] else "-" for r in rows) + " |"
            for s in steps]
    out += ["| **total** | " + " | ".join(f"{r['total']:.1f}" for r in rows) + " |", "",
            f"Sign-off {'passed' if rc == 0 else 'FAILED'} (the checks run side by side: their times overlap).", ""]
    return out, [] if rc == 0 else [f"FAIL the block flow on {design} (exit {rc}): see {root}"]


def stages_table() -> list[str]:
    if not STAGES.exists():
        return ["## CI stages", "", "No `make test` timing yet (build/test_stages.json is written by the test run).", ""]
    st = json.loads(STAGES.read_text())
    rows = [f"| {k} | {v['tests']} | {v['failed']} | {v['seconds']:.1f} |" for k, v in st["stages"].items()]
    return (["## CI stages (last `make test`)", "", f"Wall time {st['wall']:.0f} s on {st['workers']} workers; "
             "seconds below are summed over workers.", "", "| stage | tests | failed | seconds |",
             "|---|---:|---:|---:|"] + rows + [""])


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="splab130 bench")
    ap.add_argument("-j", "--jobs", type=int, default=cores())
    ap.add_argument("--cell", default="mux2_1", help="cell whose checks are timed")
    ap.add_argument("--design", default="gcd", help="design of the block flow")
    ap.add_argument("--flop", default="dfrtp_1", help="flop characterized in full at tt")
    ap.add_argument("--out", type=Path, default=REPO / "reports" / "bench.md", help="where the table goes")
    ap.add_argument("--commit", default="an unnamed commit",
                    help="the commit measured, as the report names it (make bench passes git's)")
    a = ap.parse_args(argv)
    print(f"[bench] 1/7 library build, {a.jobs} jobs")
    load = os.getloadavg()[0]
    lines = ["# Benchmark", "", f"Made by `make bench` (`python -m splab130 bench -j {a.jobs}`) on "
             f"{datetime.date.today().isoformat()} at commit {a.commit}.", "",
             f"Measured with {a.jobs} jobs on {cores()} cores (load average {load:.1f} at the start).", "",
             f"Library build (both generator paths): {time_build(a.jobs):.1f} s", ""]
    failures: list[str] = []
    for step, what, table in ((2, f"checks on {a.cell}", lambda: checks_table(a.cell, a.jobs)),
                              (3, f"one flop ({a.flop}) characterized at tt", lambda: flop_table(a.flop, "tt")),
                              (4, "grading each lab's reference", lambda: grade_table(a.jobs)),
                              (5, "grading a class of 30 (lab 2)", lambda: class_table(a.jobs)),
                              (6, f"block flow ({a.design}, ours and the kit's)", lambda: block_table(a.jobs, a.design))):
        print(f"[bench] {step}/7 {what}")
        got, fails = table()
        lines += got
        failures += fails
    print("[bench] 7/7 CI stages")
    lines += stages_table()
    a.out.parent.mkdir(parents=True, exist_ok=True)
    a.out.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    for f in failures:
        print(f, file=sys.stderr)
    return 1 if failures else 0
