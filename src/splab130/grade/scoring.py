"""Turn one cell's intake faults and check results into points per criterion."""
from __future__ import annotations

from dataclasses import asdict, dataclass, field

from ..verify.result import CheckResult
from .intake import CellIntake
from .labdata import Lab


@dataclass
class CriterionScore:
    criterion: str
    points: int
    max_points: int
    reason: str = ""        # one line when points < max_points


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

    def to_dict(self) -> dict:
        d = asdict(self)
        d.pop("gds")
        d["points"], d["max_points"] = self.points, self.max_points
        return d


def check_reason(r: CheckResult) -> str:
    if r.error:
        return f"{r.check}: {r.error}"
    detail = f" ({'; '.join(r.details[:3])})" if r.details else ""
    return f"{r.check}: {r.figure or 'failed'}{detail}"


def blocked(lab: Lab, intake: CellIntake) -> dict[str, str]:
    """criterion -> the fault that blocks it (the first one found)."""
    out: dict[str, str] = {}
    for f in intake.faults:
        for crit in lab.blocked_by(f.kind):
            out.setdefault(crit, f.message)
    if intake.usable and not intake.drawn and lab.needs_drawing.get(intake.cell, True):
        for crit in lab.drawing["needs_drawing"]:
            out.setdefault(crit, f"{intake.cell}: none of the devices its schematic needs is drawn")
    return out


def score_criterion(name: str, checks: tuple[str, ...], pts: int, results: dict[str, CheckResult],
                    block: str | None) -> CriterionScore:
    if block:
        return CriterionScore(name, 0, pts, block)
    for c in checks:
        r = results.get(c)
        if r is None:
            return CriterionScore(name, 0, pts, f"{c}: gave no result")
        if not r.passed:
            return CriterionScore(name, 0, pts, check_reason(r))
    return CriterionScore(name, pts, pts)


def score_cell(lab: Lab, intake: CellIntake, results: list[CheckResult], seconds: float = 0.0) -> CellScore:
    by_check = {r.check: r for r in results}
    blocks = blocked(lab, intake)
    scores = [score_criterion(name, lab.criteria[name].checks, pts, by_check, blocks.get(name))
              for name, pts in lab.points[intake.cell].items() if pts > 0]
    return CellScore(intake.cell, scores, [f.message for f in intake.faults],
                     [r.to_dict() for r in results], seconds, str(intake.gds or ""))
