"""`python -m splab130 check CELL_GDS --cell NAME --cdl FILE [--data TOML]`: every check, one line each.

Writes build/check/<cell>/report.md (or WORKDIR/report.md). Exit 0 if every check passed, 1 if
any failed, 2 on bad input.
"""
from __future__ import annotations

import argparse
import json
from pathlib import Path

from ..errors import InputError
from .context import ROOT, TAP_CELL
from .result import CheckResult
from .runner import CHECKS, bench, check_cell


def parse(argv: list[str]) -> argparse.Namespace:
    ap = argparse.ArgumentParser(prog="python -m splab130 check", description="run every check on one cell GDS")
    ap.add_argument("gds", type=Path, help="GDS holding the cell")
    ap.add_argument("--cell", required=True, help="cell name, e.g. splab130__inv_1")
    ap.add_argument("--cdl", type=Path, help="hand-written CDL schematic (default: the library's)")
    ap.add_argument("--data", type=Path, help="cell TOML with [truth] or [dc] (default: the library's)")
    ap.add_argument("--checks", help=f"comma-separated subset of {','.join(CHECKS)}")
    ap.add_argument("-j", "--jobs", type=int, default=4)
    ap.add_argument("--tap", type=Path, help=f"GDS of the tap cell {TAP_CELL} (default: build/cells)")
    ap.add_argument("--tap-cell", default=TAP_CELL, help="name of the tap cell in --tap")
    ap.add_argument("--workdir", type=Path, help="default build/check/<cell>")
    ap.add_argument("--timeout", type=float, help="seconds per tool call (default: verify/timeouts.toml)")
    ap.add_argument("--bench", action="store_true", help="time each check serial and all in parallel")
    return ap.parse_args(argv)


def library_file(cell: str, ext: str) -> Path | None:
    """The library's data file of a project cell (cells/library/<short>.<ext>), if there is one."""
    short = cell.removeprefix("splab130__")
    path = ROOT / "src" / "splab130" / "cells" / "library" / f"{short}.{ext}"
    return path if path.is_file() else None


def report(results: list[CheckResult], cell: str, gds: Path) -> str:
    rows = [f"# Checks of {cell}", "", f"GDS: `{gds}`", "",
            "| check | result | figure | seconds | notes |", "|---|---|---|---|---|"]
    for r in results:
        notes = "; ".join(([r.error] if r.error else []) + r.details[:5]).replace("|", "/")
        rows.append(f"| {r.check} | {'pass' if r.passed else 'FAIL'} | {r.figure} | {r.seconds:.2f} | {notes} |")
    return "\n".join(rows) + "\n"


def main(argv: list[str]) -> int:
    a = parse(argv)
    if not a.gds.is_file():
        raise InputError(f"{a.gds}: no such GDS file")
    data = a.data or library_file(a.cell, "toml")
    cdl = a.cdl or library_file(a.cell, "cdl")
    if cdl is None:
        raise InputError(f"no CDL for {a.cell}: give --cdl")
    if not cdl.is_file():
        raise InputError(f"{cdl}: no such CDL file")
    workdir = a.workdir or ROOT / "build" / "check" / a.cell
    checks = [c.strip() for c in a.checks.split(",")] if a.checks else None
    if a.bench:
        print(json.dumps(bench(a.gds, a.cell, data, workdir / "bench", cdl=cdl, jobs=a.jobs, tap_gds=a.tap, tap_cell=a.tap_cell), indent=1))
        return 0
    results = check_cell(a.gds, a.cell, data, workdir, checks=checks, jobs=a.jobs, cdl=cdl,
                         tap_gds=a.tap, tap_cell=a.tap_cell, timeout=a.timeout)
    for r in results:
        print(r.line())
        for d in r.details[:8]:
            print(f"     {d}")
    (workdir / "report.md").write_text(report(results, a.cell, a.gds))
    (workdir / "results.json").write_text(json.dumps([r.to_dict() for r in results], indent=1, default=str))
    print(f"report: {workdir / 'report.md'}")
    return 0 if all(r.passed for r in results) else 1
