"""Grade one submission folder for one lab: intake, checks per cell in parallel, scores, report."""
from __future__ import annotations

import itertools
import json
import os
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from ..errors import InputError, ToolError, ToolTimeout
from ..verify.result import CheckResult
from ..tools import need_output, reads_output, tail
from . import reference, report as rep, tools
from .intake import CellIntake, Fault, device_evidence, printable, survey, take_in
from .labdata import Lab, build_dir
from .scoring import CellScore, blocked, score_cell


@dataclass
class Options:
    jobs: int = 4
    tool_timeout: float | None = None   # None: the lab's limits
    scratch: Path | None = None         # the run's scratch folder (None: new_scratch); a submission works in <it>/s0001
    reference: str | None = None        # grade the lab's reference cells of this generator path


# A submission's scratch folder is named by the project, never after the student's folder: no name
# a student chose (a space, an accent, "$(x)", "-rf") reaches Magic, netgen, ngspice, KLayout or
# Yosys. The reports map it back (report.json "scratch", class.json per student).
def scratch_id(n: int) -> str:
    return f"s{n:04d}"


_runs = itertools.count(1)


def new_scratch(kind: str, given: Path | None = None) -> Path:
    """An empty scratch folder for this run: GIVEN (a test's), else build/grade/scratch/<kind>/run<pid>-<n>.
    Those of earlier runs whose process is gone are removed (the latest stays for its logs until
    the next run)."""
    if given is not None:
        shutil.rmtree(given, ignore_errors=True)
        given.mkdir(parents=True)
        return given
    root = build_dir() / "grade" / "scratch" / kind
    for old in root.glob("run*-*") if root.is_dir() else []:
        pid = old.name.removeprefix("run").partition("-")[0]
        if pid.isdigit() and not _alive(int(pid)):
            shutil.rmtree(old, ignore_errors=True)
    out = root / f"run{os.getpid()}-{next(_runs)}"
    shutil.rmtree(out, ignore_errors=True)
    out.mkdir(parents=True)
    return out


def sub_faults(sub: Path) -> str:
    """One line if SUB as a whole cannot be graded, else ''."""
    if not sub.exists():
        return f"submission folder {printable(str(sub))} does not exist"
    if not sub.is_dir():
        return f"submission {printable(str(sub))} is not a folder (hand in a folder with one GDS or .mag per cell)"
    if not any(not p.name.startswith(".") and (p.is_file() or p.is_dir()) for p in sub.iterdir()):
        return f"submission folder {printable(str(sub))} is empty"
    return ""


def checks_to_run(lab: Lab, intake: CellIntake, blocks: set[str]) -> list[str]:
    """The checks of the cell's scoring criteria that a fault does not already block."""
    live = [c for c, p in lab.points[intake.cell].items() if p > 0 and c not in blocks]
    out: list[str] = []
    for crit in live:
        out += [c for c in lab.criteria[crit].checks if c not in out]
    return out


def run_checks(intake: CellIntake, checks: list[str], workdir: Path, jobs: int, timeout: float,
               opts: Options, slack: float) -> list[CheckResult]:
    """check_cell in a child process group, killed whole if it outlives its budget."""
    workdir.mkdir(parents=True, exist_ok=True)
    spec = {"gds": str(intake.gds), "cell": intake.cell, "workdir": str(workdir),
            "checks": checks, "jobs": jobs, "timeout": timeout, "out": str(workdir / "results.json")}
    spec_path = workdir / "spec.json"
    spec_path.write_text(json.dumps(spec))
    budget = timeout * len(checks) + slack
    try:
        tools.run([sys.executable, "-P", "-m", "splab130.grade.worker", str(spec_path)], workdir, budget,
                  log=workdir / "worker.log")
    except ToolTimeout:
        return [CheckResult(c, intake.cell, False, error=f"checks killed after {budget:g} s (cell time limit)",
                            timed_out=f"the cell's checks after {budget:g} s") for c in checks]
    except ToolError as e:
        return [CheckResult(c, intake.cell, False, error=f"the check process crashed: {e}") for c in checks]
    try:
        return read_results(workdir / "results.json", checks)
    except ToolError as e:
        log = workdir / "worker.log"
        said = tail(log.read_text(errors="replace"), 1) if log.is_file() else ""
        why = f"the check process wrote no usable results ({e}){'; its last line: ' + said if said else ''}"
        return [CheckResult(c, intake.cell, False, error=why) for c in checks]


@reads_output("the grader's check process results (results.json)")
def read_results(path: Path, checks: list[str]) -> list[CheckResult]:
    """Every requested check's result, as the worker wrote them; ToolError when the file is missing,
    cut short or garbled, or lacks a check that was asked for."""
    need_output(path, "the check process")
    try:
        got = [CheckResult(**d) for d in json.loads(path.read_text())]
    except (ValueError, TypeError) as e:
        raise ToolError(f"{path.name} unreadable: {str(e).splitlines()[0][:160]}") from None
    if any(not isinstance(r.check, str) or not isinstance(r.passed, bool) for r in got):
        raise ToolError(f"{path.name} holds a result without a check name or a verdict")
    lacking = [c for c in checks if c not in {r.check for r in got}]
    if lacking:
        raise ToolError(f"{path.name} has no result for {', '.join(lacking)}")
    return got


def grade_cell(lab: Lab, sub: Path | None, cell: str, scratch: Path, jobs: int, opts: Options) -> CellScore:
    t0 = time.monotonic()
    limits = lab.limits
    if sub is None:
        intake = CellIntake(cell, faults=[Fault("missing", f"{cell}: not graded, the submission folder is unusable")])
    else:
        intake = _take_in(sub, cell, scratch / cell, lab)
    blocks = set(blocked(lab, intake))
    checks = checks_to_run(lab, intake, blocks) if intake.usable else []
    timeout = opts.tool_timeout if opts.tool_timeout is not None else limits["tool_timeout_s"]
    results = run_checks(intake, checks, scratch / cell / "checks", jobs, timeout, opts, limits["cell_slack_s"]) if checks else []
    return score_cell(lab, intake, results, time.monotonic() - t0)


def _take_in(sub: Path, cell: str, scratch: Path, lab: Lab) -> CellIntake:
    """take_in, with any unforeseen failure while reading the file turned into a fault of this cell."""
    try:
        return take_in(sub, cell, scratch, lab.limits, device_evidence(cell))
    except (OSError, ValueError, InputError, ToolError) as e:
        return CellIntake(cell, faults=[Fault("unreadable", f"{cell}: could not be read ({e})")])


def default_out(lab: Lab, sub: Path) -> Path:
    """build/grade/labN/<submission folder's name>: the report is where the instructor looks for it
    (Python writes it; no tool ever runs there)."""
    return build_dir() / "grade" / f"lab{lab.number}" / (sub.resolve().name or "submission")


def grade(lab: Lab, sub: Path, out: Path | None = None, opts: Options | None = None,
          progress: Callable[[str], None] = print) -> tuple[rep.GradeReport, Path]:
    """Grade SUB; the report is written to out (default build/grade/labN/<sub name>/) whatever happens."""
    opts = opts or Options()
    out = out or default_out(lab, sub)
    report = rep.GradeReport(lab.number, lab.title, printable(str(sub)))
    t0 = time.monotonic()
    try:
        folder = _submission_folder(lab, sub, opts, report)
        scratch = new_scratch(f"lab{lab.number}", opts.scratch) / scratch_id(1)
        report.scratch = str(scratch)
        report.cells = _grade_cells(lab, folder, scratch, opts, progress)
    finally:
        report.seconds = time.monotonic() - t0
        if not report.cells:   # something above failed before any cell was graded: still a full report
            report.cells = [grade_cell(lab, None, c, Path("."), 1, opts) for c in lab.cells]
        rep.write(report, lab, out)
    return report, out


def _alive(pid: int) -> bool:
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def _submission_folder(lab: Lab, sub: Path, opts: Options, report: rep.GradeReport) -> Path | None:
    """The folder whose cell files are graded. The reference is the caller's choice (opts.reference,
    or the lab's own reference folder named as SUB), never a file inside SUB."""
    if opts.reference is not None or reference.is_reference_folder(lab, sub):
        try:
            return reference.reference_folder(lab, opts.reference or reference.DEFAULT_BACKEND, opts.jobs)
        except (ToolError, InputError, OSError, ValueError) as e:
            report.messages.append(f"reference cells could not be built: {e}")
            return None
    why = sub_faults(sub)
    if why:
        report.messages.append(why)
        return None
    folder, report.notes = survey(sub, lab.cells)
    return folder


def _grade_cells(lab: Lab, folder: Path | None, scratch: Path, opts: Options,
                 progress: Callable[[str], None]) -> list[CellScore]:
    cells = lab.cells
    lanes = max(1, min(opts.jobs, len(cells)))
    # Tools are single-threaded and a cell waits on its extraction: two lanes of work per core keep them busy.
    per_cell = max(1, min(4, -(-2 * opts.jobs // lanes)))
    done: dict[str, CellScore] = {}
    with ThreadPoolExecutor(lanes) as pool:
        futs = {pool.submit(grade_cell, lab, folder, c, scratch, per_cell, opts): c for c in cells}
        for fut in as_completed(futs):
            try:
                cs = fut.result()
            except Exception as e:   # a bug must not cost the other cells or the report
                cell = futs[fut]
                lost = CellIntake(cell, faults=[Fault("unreadable", f"{cell}: grading failed ({type(e).__name__}: {e})")])
                cs = score_cell(lab, lost, [])
            done[cs.cell] = cs
            progress(f"[grade] {len(done)}/{len(cells)} {cs.cell:28} {cs.points}/{cs.max_points} in {cs.seconds:.1f} s")
    return [done[c] for c in cells]
