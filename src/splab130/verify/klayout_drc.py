"""The kit's KLayout deck (sky130A_mr.drc, feol+beol+offgrid) on the same contexts as Magic.

Magic full DRC is the authority; this is the second opinion (the deck lacks tap and latch-up
rules and a few FEOL rules). Paths are absolute: the deck resolves a relative report path
against the GDS's folder.
"""
from __future__ import annotations

import re
import xml.etree.ElementTree as ET
from pathlib import Path

from ..errors import ToolError
from . import tools
from .common import guarded
from .context import Contexts
from .magic_drc import drc_result
from .result import CheckResult

NAME = "klayout_drc"
DECK = "libs.tech/klayout/drc/sky130A_mr.drc"
NUM = re.compile(r"-?\d+(?:\.\d+)?(?:e-?\d+)?")


def run_klayout_drc(ctx: Contexts, workdir: Path, timeout: float | None = None) -> list[tuple[str, str, str]]:
    workdir = workdir.resolve()
    report = workdir / "klayout_drc.lyrdb"
    report.unlink(missing_ok=True)
    cmd = ["klayout", "-b", "-r", str(tools.kit(DECK)),
           "-rd", f"input={ctx.gds}", "-rd", f"top_cell={ctx.top}", "-rd", f"report={report}",
           "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1", "-rd", "thr=1"]
    tools.run_tool(cmd, workdir, tools.timeout_for("klayout_drc", timeout), log=workdir / "klayout_drc.log")
    return read_lyrdb(tools.need_output(report, "klayout"), ctx)


def read_lyrdb(report: Path, ctx: Contexts) -> list[tuple]:
    """(rule, context, value, box in the cell or None) for every <item> of a KLayout report database."""
    try:
        root = ET.parse(report).getroot()
    except ET.ParseError as e:
        raise ToolError(f"klayout report {report.name} unreadable: {e}") from None
    errors = []
    for item in root.iter("item"):
        cat = (item.findtext("category") or "?").strip().strip("'")
        value = item.findtext("values/value") or ""
        where, box = _where(value, ctx)
        if ctx.allowed(cat, where):       # the deck has no tap rules today; kept for symmetry with Magic
            continue
        errors.append((cat, where, value, ctx.in_cell(box) if box else None))
    return errors


def _where(value: str, ctx: Contexts) -> tuple[str, tuple[float, float, float, float] | None]:
    """The context an item's geometry lies in, and its bounding box (context coordinates)."""
    nums = [float(v) for v in NUM.findall(value.split(":", 1)[-1])]
    if len(nums) < 2:
        return "?", None
    xs, ys = nums[0::2], nums[1::2]
    return ctx.where(sum(xs) / len(xs), sum(ys) / len(ys)), (min(xs), min(ys), max(xs), max(ys))


def check_klayout_drc(ctx: Contexts, cell: str, workdir: Path, timeout: float | None = None) -> CheckResult:
    def body() -> CheckResult:
        errors = run_klayout_drc(ctx, workdir, timeout)
        return drc_result(NAME, cell, len(errors), errors)
    return guarded(NAME, cell, body)
