"""The kit's KLayout deck (sky130A_mr.drc, feol+beol+offgrid) on the same contexts as Magic.

Magic full DRC is the authority; this is the second opinion (the deck lacks tap and latch-up
rules and a few FEOL rules). Paths are absolute: the deck resolves a relative report path
against the GDS's folder.

KLayout exits 1 when the deck raises, and the report database it leaves then is partial or empty:
the deck runs inside a wrapper that prints a completion line after its last rule, and the report
is read only after an exit of 0 and that line, and only when it is whole XML with its <items>.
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
DONE = "SPLAB klayout_drc done"     # the wrapper prints it after the deck's last rule
NUM = re.compile(r"-?\d+(?:\.\d+)?(?:e-?\d+)?")


def run_klayout_drc(ctx: Contexts, workdir: Path, timeout: float | None = None) -> list[tuple[str, str, str]]:
    """Run the kit deck through the wrapper (verify/templates/klayout_drc_wrapper.drc.j2) and read
    its report: only after KLayout exited 0 (the runner refuses any other exit) and printed the
    wrapper's completion line, which it prints after the deck's last rule."""
    workdir = workdir.resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    report = workdir / "klayout_drc.lyrdb"
    report.unlink(missing_ok=True)
    wrapper = workdir / "klayout_drc.drc"
    wrapper.write_text(tools.render("klayout_drc_wrapper.drc.j2", marker=DONE))
    cmd = ["klayout", "-b", "-r", str(wrapper), "-rd", f"splab_deck={tools.kit(DECK)}",
           "-rd", f"input={ctx.gds}", "-rd", f"top_cell={ctx.top}", "-rd", f"report={report}",
           "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1", "-rd", "thr=1"]
    out = tools.run(cmd, workdir, tools.timeout_for("klayout_drc", timeout), log=workdir / "klayout_drc.log")
    tools.need_marker(out, DONE, "klayout")
    return read_lyrdb(report, ctx)


@tools.reads_output("KLayout's DRC report database (.lyrdb)")
def read_lyrdb(report: Path, ctx: Contexts) -> list[tuple]:
    """(rule, context, value, box in the cell or None) for every <item> of a KLayout report
    database. Refused (ToolError) when the file is missing or empty, not whole XML, has no <items>
    element, or holds an item without a declared category or a readable place: a count read from
    such a file would be a count of what happened to be written."""
    report = Path(report)
    tools.need_output(report, "klayout")
    try:
        root = ET.parse(report).getroot()
    except ET.ParseError as e:
        raise ToolError(f"klayout report {report.name} unreadable: {e}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise ToolError(f"klayout report {report.name} has no <items> element")
    declared = {(c.findtext("name") or "").strip() for c in root.iter("category")}
    errors = []
    for n, item in enumerate(items.findall("item"), 1):
        cat = (item.findtext("category") or "").strip().strip("'")
        if not cat or cat not in declared:
            raise ToolError(f"klayout report {report.name}: item {n} has "
                            + (f"an undeclared category '{cat}'" if cat else "no category"))
        value = item.findtext("values/value") or ""
        where, box = _where(value, ctx)
        if box is None:
            raise ToolError(f"klayout report {report.name}: item {n} ({cat}) has no readable place: '{value.strip()}'")
        if ctx.allowed(cat, where):       # the deck has no tap rules today; kept for symmetry with Magic
            continue
        errors.append((cat, where, value, ctx.in_cell(box)))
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
