"""What every check shares: timing, and turning a tool failure into a failed result."""
from __future__ import annotations

import time
from collections.abc import Callable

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
