"""Router access to a cell's signal pins: where an li1-to-met1 via (mcon with its met1 pad, either
way round) can land on the pin and keep the kit's met1 space from the cell's own met1.
The OpenROAD block once failed on a cell whose pin had no such place."""
from __future__ import annotations

import itertools

from splab130.cells.plan import Box
from splab130.rules import rules


def _space(a: Box, b: Box) -> float:
    dx = max(0.0, max(a.x0, b.x0) - min(a.x1, b.x1))
    dy = max(0.0, max(a.y0, b.y0) - min(a.y1, b.y1))
    return (dx * dx + dy * dy) ** 0.5


def access_points(plan, pin: str) -> list[Box]:
    """Router pads (mcon plus met1 at 0.03/0.06, either way round) on the pin's li1 that keep the
    kit's met1 space from every met1 shape of the cell."""
    R = rules()
    s, e1, e2, sp = R.mcon_size, R.met1_over_mcon, R.met1_over_mcon_1dir, R.met1_space
    box = next(q.box for q in plan.pins if q.name == pin)
    met1 = plan.shapes.get("met1", [])
    step = 0.005
    out = []
    nx = int((box.w - s) / step + 1e-6) + 1
    ny = int((box.h - s) / step + 1e-6) + 1
    for i, j in itertools.product(range(max(nx, 0)), range(max(ny, 0))):
        x0, y0 = box.x0 + i * step, box.y0 + j * step
        for ex, ey in ((e1, e2), (e2, e1)):
            pad = Box(x0 - ex, y0 - ey, x0 + s + ex, y0 + s + ey)
            if all(_space(pad, m) >= sp - 1e-6 for m in met1):
                out.append(pad)
    return out
