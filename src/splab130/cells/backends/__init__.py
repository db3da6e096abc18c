"""Generator paths: name -> render(plan, gds_path). Both draw the same CellPlan.

The PDKMaster path is imported lazily (its kit import takes seconds); if its module is missing
the build prints a notice and skips that path.
"""
from __future__ import annotations

import importlib
from collections.abc import Callable
from pathlib import Path

from ..plan import CellPlan

Render = Callable[[CellPlan, Path], None]

# path name -> module under this package that has render(plan, gds_path)
PATHS = {
    "gdstk": "gdstk_backend",
    "pdkmaster": "pdkmaster_backend",
}


def renderer(path: str) -> Render | None:
    """The render function of one path, or None if its module is not there (yet)."""
    try:
        module = importlib.import_module(f"{__name__}.{PATHS[path]}")
    except ModuleNotFoundError as e:
        if e.name != f"{__name__}.{PATHS[path]}":
            raise
        return None
    return module.render


def available() -> dict[str, Render]:
    """Every registered path whose module exists."""
    out = {}
    for name in PATHS:
        r = renderer(name)
        if r is not None:
            out[name] = r
    return out
