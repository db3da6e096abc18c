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
    """Run Magic on the context GDS; return read_magic_drc's reading of what it printed."""
    script = tools.render("magic_drc.tcl.j2", gds=ctx.gds, top=ctx.top)
    out = tools.magic(script, workdir, tools.timeout_for("magic_drc", timeout), name="magic_drc")
    return read_magic_drc(out, ctx)


@tools.reads_output("Magic DRC's SPLAB-tagged lines (scale, count, box, boxes, done)")
def read_magic_drc(out: str, ctx: Contexts) -> dict:
    """{'count': int, 'errors': [(rule, context, why, box)], 'allowed': int} from the lines the DRC
    script printed, with box the error's box in the cell's own coordinates (None if it maps to no
    copy). Refused (ToolError) unless the script reached its done line and printed one scale, one
    count and as many readable box lines as its own tally says: a zero read from output that lacks
    them would pass a cell that was never checked."""
    tools.need_marker(out, "SPLAB done", "magic DRC")
    scale = _one_number(out, "scale", float)
    count = _one_number(out, "count", int)
    stated = _one_number(out, "boxes", int)
    boxes = tools.tagged(out, "box")
    if len(boxes) != stated:
        raise ToolError(f"magic DRC listed {len(boxes)} error boxes where its tally says {stated}")
    errors, allowed = [], 0
    for line in boxes:
        coords, bar, why = line.partition(" | ")
        try:
            x0, y0, x1, y1 = (float(v) * scale for v in coords.split())
        except ValueError:
            bar = ""
        if not bar or not why.strip():
            raise ToolError(f"magic DRC box line unreadable: 'SPLAB box {line}'")
        m = RULE.search(why)
        rule, where = m.group(1) if m else why, ctx.where((x0 + x1) / 2, (y0 + y1) / 2)
        if ctx.allowed(rule, where):      # a tap rule in the alone placement (context.ALLOWED_ALONE)
            allowed += 1
            continue
        errors.append((rule, where, why, ctx.in_cell((x0, y0, x1, y1))))
    # Magic's count holds the allowed boxes too: take them off, never below the boxes listed
    return {"count": max(count - allowed, len(errors)), "errors": errors, "allowed": allowed}


def _one_number(out: str, tag: str, kind: type):
    """The value of the one 'SPLAB <tag> <number>' line; ToolError if it is missing, repeated or not
    a number."""
    found = tools.tagged(out, tag)
    if len(found) != 1:
        raise ToolError(f"magic DRC printed {len(found)} 'SPLAB {tag}' lines, not one" if found
                        else f"magic DRC printed no {tag} ('SPLAB {tag}' missing)")
    try:
        return kind(found[0])
    except ValueError:
        raise ToolError(f"magic DRC {tag} is not a number: 'SPLAB {tag} {found[0]}'") from None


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
