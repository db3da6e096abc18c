"""Magic full DRC (drc(full), euclidean) of a cell in its tapped and abutted contexts."""
from __future__ import annotations

import re
from collections import Counter
from pathlib import Path

from ..errors import ToolError
from . import tools
from .common import guarded
from .context import Contexts
from .result import CheckResult

NAME = "magic_drc"
RULE = re.compile(r"\(([^()]+)\)\s*$")


def run_magic_drc(ctx: Contexts, workdir: Path, timeout: float | None = None) -> dict:
    """Run Magic on the context GDS; return {'count': int, 'errors': [(rule, context, why)]}."""
    script = tools.render("magic_drc.tcl.j2", gds=ctx.gds, top=ctx.top)
    out = tools.magic(script, workdir, tools.timeout_for("magic_drc", timeout), name="magic_drc")
    if not tools.tagged(out, "done"):
        raise ToolError(f"magic stopped before the end of DRC (see {workdir / 'magic_drc.log'})")
    scale = float(tools.tagged(out, "scale")[0])
    count = int(tools.tagged(out, "count")[0])
    errors = []
    for line in tools.tagged(out, "box"):
        coords, why = line.split(" | ", 1)
        x0, y0, x1, y1 = (float(v) * scale for v in coords.split())
        m = RULE.search(why)
        errors.append((m.group(1) if m else why, ctx.where((x0 + x1) / 2, (y0 + y1) / 2), why))
    return {"count": count, "errors": errors}


def check_magic_drc(ctx: Contexts, cell: str, workdir: Path, timeout: float | None = None) -> CheckResult:
    def body() -> CheckResult:
        found = run_magic_drc(ctx, workdir, timeout)
        return drc_result(NAME, cell, found["count"], found["errors"])
    return guarded(NAME, cell, body)


def drc_result(check: str, cell: str, count: int, errors: list[tuple[str, str, str]]) -> CheckResult:
    """Zero means zero: any count or any listed box in any context fails."""
    total = max(count, len(errors))
    per = Counter((rule, where) for rule, where, _ in errors)
    details = [f"{rule} x{n} in {where}" for (rule, where), n in sorted(per.items())]
    by_ctx = Counter(where for _, where, _ in errors)
    return CheckResult(check, cell, total == 0, figure=f"{total} errors", details=details,
                       data={"count": total, "by_context": dict(by_ctx),
                             "by_rule": dict(Counter(rule for rule, _, _ in errors))})
