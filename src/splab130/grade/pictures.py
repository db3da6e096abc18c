"""Pictures for a grade report: each graded cell drawn by KLayout with its DRC error boxes as red
frames (both DRC tools' boxes, in the cell's own coordinates: verify/magic_drc.py drc_result), and
the LVS mismatch lines beside it. All cells of a run are drawn in one KLayout start-up.
"""
from __future__ import annotations

from pathlib import Path

import gdstk

from ..cells import png
from ..errors import InputError, ToolError
from .scoring import CellScore

# The layer the error boxes are written on in the picture's GDS copy: outside the kit's layer map,
# so no real shape shares it.
MARKER = (1000, 0)
MIN_MARK = 0.04     # um: an error on an edge has no area; it is drawn at least this wide


def markers(cs: CellScore) -> list[list]:
    """[check, rule, context, x0, y0, x1, y1] of every DRC error box of the cell."""
    out = []
    for r in cs.checks:
        for m in (r.get("data") or {}).get("markers", []):
            out.append([r["check"], *m])
    return out


def lvs_lines(cs: CellScore) -> list[str]:
    """Why LVS did not match (netgen's verdict lines), or the reason it could not run."""
    for r in cs.checks:
        if r["check"] == "lvs" and not r["passed"]:
            return [r["error"]] if r.get("error") else list(r.get("details") or ["mismatch"])
    return []


def marked_gds(cs: CellScore, dst: Path) -> Path:
    """A copy of the graded GDS (flat) with the error boxes on MARKER."""
    if not cs.gds or not Path(cs.gds).is_file():
        raise InputError(f"{cs.cell}: no graded layout to draw")
    lib = gdstk.read_gds(cs.gds)
    top = next((c for c in lib.top_level() if c.name == cs.cell), None)
    if top is None:
        raise InputError(f"{cs.cell}: not in its graded GDS")
    cell = top.copy(cs.cell)
    cell.flatten()
    for _, _, _, x0, y0, x1, y1 in markers(cs):
        cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
        hw, hh = max(x1 - x0, MIN_MARK) / 2, max(y1 - y0, MIN_MARK) / 2
        cell.add(gdstk.rectangle((cx - hw, cy - hh), (cx + hw, cy + hh), layer=MARKER[0], datatype=MARKER[1]))
    out = gdstk.Library(unit=1e-6, precision=1e-9)
    out.add(cell)
    dst.parent.mkdir(parents=True, exist_ok=True)
    out.write_gds(str(dst))
    return dst


def draw_cells(items: list[tuple[CellScore, Path]], progress=print) -> dict[tuple[str, Path], str]:
    """Draw each (cell score, png path); {(cell, png): why} for the pictures that could not be made."""
    jobs, failed = [], {}
    for cs, dst in items:
        try:
            jobs.append((marked_gds(cs, dst.with_suffix(".gds")), dst))
        except (InputError, OSError, RuntimeError) as e:
            failed[(cs.cell, dst)] = str(e)
    if jobs:
        progress(f"[pictures] drawing {len(jobs)} cells")
        try:
            png.draw(jobs, MARKER)
        except ToolError as e:
            failed.update({(cs.cell, dst): str(e) for cs, dst in items if not dst.is_file()})
    return failed
