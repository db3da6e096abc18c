"""The gdstk path: render a CellPlan straight to GDS with gdstk.

Each layer's boxes (and the channels of the plan's transistors, on poly) are merged into
polygons; pins get a shape on the layer's pin purpose (where the kit has one) and a text on its
label purpose (internal node labels get the text only). Layer numbers come from the Magic
tech file through splab130.rules.
"""
from __future__ import annotations

import datetime
from pathlib import Path

import gdstk

from ...errors import InputError
from ...rules import GRID, rules
from ..plan import Box, CellPlan

UNIT = 1e-6


def _rect(b: Box, layer: tuple[int, int]) -> gdstk.Polygon:
    return gdstk.rectangle((b.x0, b.y0), (b.x1, b.y1), layer=layer[0], datatype=layer[1])


def _layer(name: str, purpose: str = "drawing") -> tuple[int, int] | None:
    try:
        return rules().gds(name, purpose)
    except KeyError:
        return None


def _channels(plan: CellPlan) -> list[Box]:
    return [Box(m.gate_x - m.l / 2, m.y0, m.gate_x + m.l / 2, m.y1) for m in plan.mos]


def _shapes(plan: CellPlan) -> dict[str, list[Box]]:
    shapes = {k: list(v) for k, v in plan.shapes.items()}
    shapes.setdefault("poly", []).extend(_channels(plan))
    return shapes


def _merged(boxes: list[Box], layer: tuple[int, int]) -> list[gdstk.Polygon]:
    rects = [_rect(b, layer) for b in boxes]
    return gdstk.boolean(rects, [], "or", precision=GRID / 10, layer=layer[0], datatype=layer[1])


def build_cell(plan: CellPlan) -> gdstk.Cell:
    cell = gdstk.Cell(plan.name)
    for name, boxes in _shapes(plan).items():
        layer = _layer(name)
        if layer is None:
            raise InputError(f"{plan.name}: plan layer '{name}' has no GDS layer in the kit tech file")
        # cuts stay separate squares; everything else is merged into polygons
        cell.add(*([_rect(b, layer) for b in boxes] if name in ("licon1", "mcon") else _merged(boxes, layer)))
    for p in plan.pins:
        pin, text = _layer(p.layer, "pin"), _layer(p.layer, "label")
        if text is None:
            raise InputError(f"{plan.name}: pin {p.name} on {p.layer}, which has no label layer")
        if pin is not None and p.use != "internal":     # internal: a node name only, not a port
            cell.add(_rect(p.box, pin))
        cell.add(gdstk.Label(p.name, p.label_at, layer=text[0], texttype=text[1]))
    return cell


GDS_TIMESTAMP = datetime.datetime(2000, 1, 1)


def render(plan: CellPlan, gds_path: Path) -> None:
    """Draw the plan and write it to gds_path (one top cell named plan.name)."""
    lib = gdstk.Library("splab130", unit=UNIT, precision=GRID * UNIT / 5)
    lib.add(build_cell(plan))
    gds_path = Path(gds_path)
    gds_path.parent.mkdir(parents=True, exist_ok=True)
    # a fixed timestamp: the same plan writes the same bytes, so a saved characterization stays
    # fresh across rebuilds (characterize/views.py stamps results with the GDS's sha256)
    lib.write_gds(str(gds_path), timestamp=GDS_TIMESTAMP)
