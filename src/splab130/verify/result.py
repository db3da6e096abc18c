"""The result of one check on one cell: what the CLI prints, reports tabulate and the grader scores."""
from __future__ import annotations

from dataclasses import asdict, dataclass, field


@dataclass
class CheckResult:
    check: str               # e.g. "magic_drc", "klayout_drc", "lvs", "sim_tt", "sim_ss", "yield", "template", "kit_xor"
    cell: str
    passed: bool
    figure: str = ""         # the headline figure, e.g. "0 errors", "match", "4/4 vectors"
    details: list[str] = field(default_factory=list)   # rule names, failing nodes, reasons
    error: str = ""          # set when the check could not run (tool crash, timeout, bad input): one line
    seconds: float = 0.0
    data: dict = field(default_factory=dict)           # measured numbers (levels, swings, counts)
    # set when a tool ran out of time ("magic after 120 s"): the check says nothing of the cell, the
    # machine was too slow (a grade reports it as not graded, never as points lost)
    timed_out: str = ""

    def line(self) -> str:
        mark = "PASS" if self.passed else "FAIL"
        why = f" ({self.error})" if self.error else ""
        return f"{mark:4} {self.check:12} {self.cell:28} {self.figure}{why} [{self.seconds:.1f}s]"

    def to_dict(self) -> dict:
        return asdict(self)
