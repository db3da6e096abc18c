"""The grade as the student reads it: a table per criterion and cell, in Markdown, JSON and on the terminal."""
from __future__ import annotations

import json
from dataclasses import dataclass, field
from pathlib import Path

from .. import files
from .labdata import Lab
from .scoring import GRADED, NOT_GRADED, CellScore


@dataclass
class GradeReport:
    lab: int
    title: str
    sub: str
    cells: list[CellScore] = field(default_factory=list)
    messages: list[str] = field(default_factory=list)   # faults of the submission as a whole
    notes: list[str] = field(default_factory=list)      # what was done with the folder's other entries
    seconds: float = 0.0
    scratch: str = ""       # the tools' folder for this submission, named by the project (s0001)

    @property
    def points(self) -> int:
        return sum(c.points for c in self.cells)

    @property
    def max_points(self) -> int:
        return sum(c.max_points for c in self.cells)

    @property
    def not_graded(self) -> list[tuple[str, str]]:
        """(cell, criterion) of every criterion a tool ran out of time on."""
        return [(c.cell, s.criterion) for c in self.cells for s in c.scores if not s.graded]

    @property
    def status(self) -> str:
        """"graded", or "incomplete" while a criterion is not graded (grade again)."""
        return "incomplete" if self.not_graded else GRADED

    def to_dict(self) -> dict:
        return {"lab": self.lab, "title": self.title, "submission": self.sub, "status": self.status,
                "points": self.points, "max_points": self.max_points, "seconds": round(self.seconds, 2),
                "scratch": self.scratch, "messages": self.messages, "notes": self.notes,
                "cells": [c.to_dict() for c in self.cells]}


def status_line(report: GradeReport) -> str:
    """One line for an incomplete grade, else ''."""
    n = len(report.not_graded)
    if not n:
        return ""
    return (f"incomplete: {n} criteri{'a' if n > 1 else 'on'} not graded, the machine was too slow: "
            f"grade again (the score counts only what was graded)")


def said(report: GradeReport) -> list[str]:
    """What a grade says of the submission as a whole: its faults, what was done with the folder's
    other entries, and the incomplete line if a criterion is not graded."""
    return report.messages + report.notes + [x for x in [status_line(report)] if x]


def _mark(pts: int, mx: int, status: str = GRADED) -> str:
    if status == NOT_GRADED:
        return "not graded"
    return f"{pts}/{mx}" if mx else "-"


def table(report: GradeReport, lab: Lab) -> list[list[str]]:
    crits = [c for c in lab.criteria if any(lab.points[cell].get(c, 0) for cell in lab.cells)]
    rows = [["cell"] + [lab.criteria[c].title for c in crits] + ["total"]]
    for cs in report.cells:
        got = {s.criterion: s for s in cs.scores}
        rows.append([cs.cell] + [_mark(got[c].points, got[c].max_points, got[c].status) if c in got else "-"
                                 for c in crits] + [_mark(cs.points, cs.max_points)])
    rows.append(["**total**"] + [""] * len(crits) + [f"**{report.points}/{report.max_points}**"])
    return rows


def lost_lines(report: GradeReport, lab: Lab) -> list[tuple[str, str, str]]:
    """(cell, criteria titles, reason) with the criteria that share one reason in one line."""
    out = []
    for cs in report.cells:
        by_reason: dict[str, list[str]] = {}
        for s in cs.scores:
            if s.points < s.max_points:
                by_reason.setdefault(s.reason, []).append(lab.criteria[s.criterion].title)
        out += [(cs.cell, ", ".join(titles), reason) for reason, titles in by_reason.items()]
    return out


def markdown(report: GradeReport, lab: Lab) -> str:
    rows = table(report, lab)
    slow = status_line(report)
    out = [f"# Lab {report.lab}: {report.title}", "", f"Submission: `{report.sub}`  ",
           f"Score: **{report.points} / {report.max_points}**{' (' + slow + ')' if slow else ''}  ",
           f"Graded in {report.seconds:.1f} s", ""]
    out += [f"- {m}" for m in report.messages] + ([""] if report.messages else [])
    out += ["| " + " | ".join(rows[0]) + " |", "|" + "---|" * len(rows[0])]
    out += ["| " + " | ".join(r) + " |" for r in rows[1:]]
    out += ["", "## Why points were lost", ""]
    out += [f"- `{cell}` {crits}: {reason}" for cell, crits, reason in lost_lines(report, lab)] or ["- none"]
    notes = [f"- {n}" for n in report.notes] + [f"- `{cs.cell}`: {f}" for cs in report.cells for f in cs.faults]
    out += ["", "## What was found in the files", ""] + (notes or ["- nothing to report"])
    out += ["", "## Criteria", ""]
    out += [f"- **{c.title}** ({', '.join(c.checks)}): {c.what}" for c in lab.criteria.values()]
    return "\n".join(out) + "\n"


def terminal(report: GradeReport, lab: Lab) -> str:
    rows = [[x.replace("*", "") for x in r] for r in table(report, lab)]
    widths = [max(len(r[i]) for r in rows) for i in range(len(rows[0]))]
    lines = ["  ".join(x.ljust(w) for x, w in zip(r, widths)).rstrip() for r in rows]
    lines.insert(1, "  ".join("-" * w for w in widths))
    lost = [f"  {cell} ({crits}): {reason}" for cell, crits, reason in lost_lines(report, lab)]
    return "\n".join(lines + (["lost:"] + lost if lost else []) + said(report))


def write(report: GradeReport, lab: Lab, out: Path) -> tuple[Path, Path]:
    out.mkdir(parents=True, exist_ok=True)
    md, js = out / "report.md", out / "report.json"
    # each whole or not at all: two runs on one folder never leave half a report
    files.write_atomic(md, markdown(report, lab))
    files.write_atomic(js, json.dumps(report.to_dict(), indent=1))
    return md, js
