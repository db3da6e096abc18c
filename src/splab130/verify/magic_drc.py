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
MAX_MARKERS = 200     # error boxes kept per check for the report's picture (a broken cell has thousands)


def run_magic_drc(ctx: Contexts, workdir: Path, timeout: float | None = None) -> dict:
    """Run Magic on the context GDS; return {'count': int, 'errors': [(rule, context, why, box)]}
    with box the error's box in the cell's own coordinates (None if it maps to no copy)."""
    script = tools.render("magic_drc.tcl.j2", gds=ctx.gds, top=ctx.top)
    out = tools.magic(script, workdir, tools.timeout_for("magic_drc", timeout), name="magic_drc")
    if not tools.tagged(out, "done"):
        raise ToolError(f"magic stopped before the end of DRC (see {workdir / 'magic_drc.log'})")
    scale = float(tools.tagged(out, "scale")[0])
    count = int(tools.tagged(out, "count")[0])
    errors, allowed = [], 0
    for line in tools.tagged(out, "box"):
        coords, why = line.split(" | ", 1)
        x0, y0, x1, y1 = (float(v) * scale for v in coords.split())
        m = RULE.search(why)
        rule, where = m.group(1) if m else why, ctx.where((x0 + x1) / 2, (y0 + y1) / 2)
        if ctx.allowed(rule, where):      # a tap rule in the alone placement (context.ALLOWED_ALONE)
            allowed += 1
            continue
        errors.append((rule, where, why, ctx.in_cell((x0, y0, x1, y1))))
    # Magic's count holds the allowed boxes too: take them off, never below the boxes listed
    return {"count": max(count - allowed, len(errors)), "errors": errors, "allowed": allowed}


def check_magic_drc(ctx: Contexts, cell: str, workdir: Path, timeout: float | None = None) -> CheckResult:
    def body() -> CheckResult:
        found = run_magic_drc(ctx, workdir, timeout)
        return drc_result(NAME, cell, found["count"], found["errors"])
    return guarded(NAME, cell, body)


def drc_result(check: str, cell: str, count: int, errors: list[tuple]) -> CheckResult:
    """Zero means zero: any count or any listed box in any context fails. errors holds
    (rule, context, why[, box in the cell's coordinates or None]); the boxes become data["markers"]
    ([rule, context, x0, y0, x1, y1], at most MAX_MARKERS), which the grade report draws."""
    total = max(count, len(errors))
    per = Counter((e[0], e[1]) for e in errors)
    details = [f"{rule} x{n} in {where}" for (rule, where), n in sorted(per.items())]
    by_ctx = Counter(e[1] for e in errors)
    markers, seen = [], set()
    for e in errors:            # one marker per rule and place in the cell (its copies repeat it)
        if len(e) > 3 and e[3] and (key := (e[0], *(round(v, 4) for v in e[3]))) not in seen:
            seen.add(key)
            markers.append([e[0], e[1], *key[1:]])
    return CheckResult(check, cell, total == 0, figure=f"{total} errors", details=details,
                       data={"count": total, "by_context": dict(by_ctx),
                             "by_rule": dict(Counter(e[0] for e in errors)),
                             "markers": markers[:MAX_MARKERS]})
