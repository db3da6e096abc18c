"""The drawing plan of a cell: what both generator paths (gdstk and PDKMaster) render.

A family module (cells/template_cells.py, cells/tg.py, cells/gdi.py, ...) turns a cell's data
and the rule table into a CellPlan; a backend (cells/backends/) turns the plan into GDS.
Coordinates are in um, origin at the cell's lower-left corner (boundary 0..width x 0..height).
Layer names are the kit's (li1, met1, licon1, mcon, diff, tap, poly, nwell, nsdm, psdm, hvtp, npc,
areaid.standardc, prBoundary).
"""
from __future__ import annotations

from dataclasses import dataclass, field


@dataclass(frozen=True)
class Box:
    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def w(self) -> float:
        return self.x1 - self.x0

    @property
    def h(self) -> float:
        return self.y1 - self.y0

    @property
    def cx(self) -> float:
        return (self.x0 + self.x1) / 2

    @property
    def cy(self) -> float:
        return (self.y0 + self.y1) / 2


@dataclass(frozen=True)
class Mos:
    """One transistor finger: a vertical poly gate crossing a horizontal diffusion strip.

    The channel is gate_x +- l/2 by y0..y1 (w = y1 - y0). Source is on the left, drain on the right.
    """
    name: str
    kind: str            # "nfet" or "pfet"
    gate_x: float
    y0: float
    y1: float
    l: float
    d: str
    g: str
    s: str
    b: str

    @property
    def w(self) -> float:
        return self.y1 - self.y0


@dataclass(frozen=True)
class Diode:
    """One junction diode: a diffusion rectangle under a diode marker (areaid.diode).

    The family draws the diffusion and the marker in plan.shapes like any strip; this record says
    which diffusion is a device, its kind and its terminals (a PDKMaster backend instantiates it).
    kind "ndiode": n+ diffusion in the p-substrate (sky130_fd_pr__diode_pw2nd_05v5), the cathode
    is the diffusion's net, the anode the substrate (body VNB).
    """
    name: str
    kind: str
    box: Box
    cathode: str
    anode: str

    @property
    def area(self) -> float:
        return self.box.w * self.box.h

    @property
    def perim(self) -> float:
        return 2 * (self.box.w + self.box.h)


@dataclass(frozen=True)
class Pin:
    name: str
    layer: str           # "li1" for signal pins, "met1" for the rails
    box: Box
    direction: str       # input, output, inout
    use: str = "signal"  # signal, power, ground; "internal": a node label (text only, no pin shape, not a port)

    @property
    def label_at(self) -> tuple[float, float]:
        """The label's point: the box centre on the manufacturing grid, so every writer rounds alike."""
        return _on_grid(self.box.cx), _on_grid(self.box.cy)


def _on_grid(v: float) -> float:
    from ..rules import GRID
    return round(round(v / GRID) * GRID, 6)


@dataclass
class CellPlan:
    name: str            # with the library prefix, e.g. splab130__inv_1
    width: float
    height: float
    mos: list[Mos] = field(default_factory=list)
    # Everything drawn besides the gates themselves; diffusion strips (diff/tap) are included in full.
    shapes: dict[str, list[Box]] = field(default_factory=dict)
    pins: list[Pin] = field(default_factory=list)
    diodes: list[Diode] = field(default_factory=list)

    def add(self, layer: str, *boxes: Box) -> None:
        self.shapes.setdefault(layer, []).extend(boxes)


def plan_by_name(cells: dict, family: str, data) -> CellPlan:
    """A family's plan(data): the drawing function its CELLS table names for data.short."""
    try:
        make = cells[data.short]
    except KeyError:
        raise ValueError(f"{family} family has no cell {data.short}") from None
    return make(data)
