"""What every check shares: timing, turning a tool failure into a failed result, and reading a
cell's GDS."""
from __future__ import annotations

import time
from collections.abc import Callable
from pathlib import Path

import klayout.db as kdb

from ..errors import InputError, ToolError, ToolTimeout
from .result import CheckResult


def guarded(check: str, cell: str, body: Callable[[], CheckResult]) -> CheckResult:
    """Run body(); a ToolError/InputError (or any crash of our own code) becomes a failed result, a
    ToolTimeout one marked timed_out."""
    t0 = time.monotonic()
    try:
        res = body()
    except ToolTimeout as e:
        res = CheckResult(check, cell, False, figure="not run", error=_one_line(e), timed_out=e.where)
    except (ToolError, InputError) as e:
        res = CheckResult(check, cell, False, figure="not run", error=_one_line(e))
    except Exception as e:          # a bug of ours must still give a result, not a traceback
        res = CheckResult(check, cell, False, figure="not run",
                          error=_one_line(f"internal error {type(e).__name__}: {e}"))
    res.seconds = time.monotonic() - t0
    return res


def _one_line(e: object) -> str:
    text = str(e).strip().splitlines()
    return text[0] if text else type(e).__name__


def read_gds(gds: Path | str, cell: str) -> kdb.Layout:
    """The layout of gds, holding cell. InputError on a file missing, unreadable or cut short
    (KLayout stops at the record it cannot read: its first line is quoted), or without the cell."""
    gds = Path(gds)
    if not gds.is_file():
        raise InputError(f"{gds}: no such GDS file")
    ly = kdb.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as e:
        raise InputError(f"{gds}: unreadable GDS ({str(e).splitlines()[0]})") from None
    if not ly.has_cell(cell):
        raise InputError(f"{gds}: no cell named {cell}")
    return ly
