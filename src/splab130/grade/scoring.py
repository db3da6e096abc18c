"""Turn one cell's intake faults and check results into points per criterion.

A criterion scores its points only when it lists at least one check and every check it lists ran
and passed (a result with an error did not run, whatever its pass mark says). Three rules beyond that:
- a check whose tool ran out of time says nothing of the cell: its criterion is not graded (the
  machine was too slow, grade it again), which is not a 0 the student earned;
- a cell that the copy criterion (policy [drawing] copy_criterion, Own drawing) finds to be a kit
  cell earns nothing at all: every criterion of that cell scores 0;
- a fault found while reading the file blocks the criteria policy [intake] names.
"""
from __future__ import annotations

from dataclasses import asdict, dataclass, field

from ..verify.result import CheckResult
from .intake import CellIntake, Fault, too_slow
from .labdata import Lab

GRADED = "graded"
NOT_GRADED = "not graded"
# intake faults that say the machine was too slow, not that the file is wrong
SLOW_KINDS = ("too_slow",)


@dataclass
class CriterionScore:
    criterion: str
    points: int
    max_points: int
    reason: str = ""        # one line when points < max_points
    status: str = GRADED    # NOT_GRADED: a tool ran out of time, the points are not known

    @property
    def graded(self) -> bool:
        return self.status == GRADED


@dataclass
class CellScore:
    cell: str
    scores: list[CriterionScore]
    faults: list[str] = field(default_factory=list)
    checks: list[dict] = field(default_factory=list)
    seconds: float = 0.0
    gds: str = field(default="", repr=False)   # the flat GDS the checks read (scratch; not reported)

    @property
    def points(self) -> int:
        return sum(s.points for s in self.scores)

    @property
    def max_points(self) -> int:
        return sum(s.max_points for s in self.scores)

    @property
    def status(self) -> str:
        return GRADED if all(s.graded for s in self.scores) else NOT_GRADED

    def to_dict(self) -> dict:
        d = asdict(self)
        d.pop("gds")
        d["points"], d["max_points"], d["status"] = self.points, self.max_points, self.status
        return d


def check_reason(r: CheckResult) -> str:
    if r.error:
        return f"{r.check}: {r.error}"
    detail = f" ({'; '.join(r.details[:3])})" if r.details else ""
    return f"{r.check}: {r.figure or 'failed'}{detail}"


def blocked(lab: Lab, intake: CellIntake) -> dict[str, Fault]:
    """criterion -> the fault that blocks it (the first one found)."""
    out: dict[str, Fault] = {}
    for f in intake.faults:
        for crit in lab.blocked_by(f.kind):
            out.setdefault(crit, f)
    if intake.usable and not intake.drawn and lab.needs_drawing.get(intake.cell, True):
        for crit in lab.drawing["needs_drawing"]:
            out.setdefault(crit, Fault("not_drawn", f"{intake.cell}: none of the devices its schematic needs is drawn"))
    return out


def score_criterion(name: str, checks: tuple[str, ...], pts: int, results: dict[str, CheckResult],
                    block: Fault | None) -> CriterionScore:
    if block:
        return CriterionScore(name, 0, pts, block.message, NOT_GRADED if block.kind in SLOW_KINDS else GRADED)
    if not checks:
        # labdata refuses such a lab; a criterion nothing judges must still never score
        return CriterionScore(name, 0, pts, f"{name}: no check judges this criterion")
    got = [results.get(c) for c in checks]
    for c, r in zip(checks, got):
        if r is None:
            return CriterionScore(name, 0, pts, f"{c}: gave no result")
    # a check that failed on the cell decides, even beside one that ran out of time
    for r in got:
        if (not r.passed or r.error) and not r.timed_out:
            return CriterionScore(name, 0, pts, check_reason(r))
    slow = [r for r in got if r.timed_out]
    if slow:
        return CriterionScore(name, 0, pts, too_slow(slow[0].timed_out), NOT_GRADED)
    return CriterionScore(name, pts, pts)


def copy_found(lab: Lab, cell: str, results: dict[str, CheckResult], blocks: dict) -> str:
    """'a copy of <kit cell> (score s): this cell earns no points' when the copy criterion's check
    ran and found one (not when it could not run or ran out of time), else ''."""
    crit = lab.drawing.get("copy_criterion")
    if not crit or not lab.points[cell].get(crit) or crit in blocks:
        return ""
    for c in lab.criteria[crit].checks:
        r = results.get(c)
        if r is not None and not r.passed and not r.error and not r.timed_out:
            near, s = r.data.get("nearest") or "a kit cell", r.data.get("nearest_score")
            return f"a copy of {near}{f' (score {s:.2f})' if s is not None else ''}: this cell earns no points"
    return ""


def score_cell(lab: Lab, intake: CellIntake, results: list[CheckResult], seconds: float = 0.0) -> CellScore:
    by_check = {r.check: r for r in results}
    blocks = blocked(lab, intake)
    live = [(name, pts) for name, pts in lab.points[intake.cell].items() if pts > 0]
    copy = copy_found(lab, intake.cell, by_check, blocks)
    if copy:
        scores = [CriterionScore(name, 0, pts, copy) for name, pts in live]
    else:
        scores = [score_criterion(name, lab.criteria[name].checks, pts, by_check, blocks.get(name))
                  for name, pts in live]
    return CellScore(intake.cell, scores, [f.message for f in intake.faults],
                     [r.to_dict() for r in results], seconds, str(intake.gds or ""))
