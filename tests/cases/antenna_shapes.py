"""Small pass/fail layouts for the antenna check, generated into tests/cases/antenna/.

One nfet gate (poly across a diffusion strip) whose poly reaches a contact pad; from the pad a single
rectangle of the layer under test runs out, its length chosen from the antenna table so that the
layer's ratio sits one grid step inside its limit (pass) or one grid step outside (fail). The other
layers of the net stay small pads. A diode case adds an n+ diffusion under areaid.diode on the li1 pad.
"""
from __future__ import annotations

import math
import os
from pathlib import Path

import gdstk

from splab130.rules import GRID, rules
from splab130.rules.antenna_table import antenna_table

HERE = Path(__file__).parent / "antenna"
GATE_W, GATE_L = 1.0, 0.15          # the nfet: W along y, L along x
WIRE_W = 0.34                       # the wire under test (wide enough for any cut pad)
X0 = 0.08                           # where pads and wires start (over the poly contact)


def _rect(c, layer, x0, y0, x1, y1):
    ly, dt = rules().gds(layer)
    c.add(gdstk.rectangle((x0, y0), (x1, y1), layer=ly, datatype=dt))


def gate_area() -> float:
    return GATE_W * GATE_L


def _snap_down(x: float) -> float:
    return round(math.floor(round(x / GRID, 6)) * GRID, 6)


# the one cut each case lands on the wire under test (its surface counts into the wire's area)
CUT = {"li1": ("licon1", 0.17), "met1": ("mcon", 0.17), "met2": ("via", 0.15)}


def wire_length(layer: str, ratio: float) -> float:
    """Length of a WIRE_W wide rectangle of `layer` whose ratio over the gate is `ratio`: side
    area 2 (L + W) t plus the surface of the one cut landing on it."""
    t = antenna_table().layer(layer).thickness
    cut = CUT[layer][1] ** 2
    return (ratio * gate_area() - cut) / (2 * t) - WIRE_W


def step_length(layer: str, passing: bool, diode: float = 0.0) -> float:
    """The longest grid length within the limit (passing), or one grid step longer."""
    lim = antenna_table().layer(layer).limit(diode)
    L = _snap_down(wire_length(layer, lim))
    # snap_down keeps ratio <= limit; nudge in case the exact length sits on the grid
    return L if passing else round(L + GRID, 6)


def case(name: str, layer: str, length: float, diode: float = 0.0) -> Path:
    """A gate reached by `length` um of `layer` (li1, met1 or met2); with diode > 0, an n+ diode of
    that side (um) on the li1 pad."""
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    c = lib.new_cell(name)
    _rect(c, "diff", 0, 0, 0.42, GATE_W)
    _rect(c, "nsdm", -0.13, -0.13, 0.55, GATE_W + 0.13)
    _rect(c, "poly", 0.135, -0.13, 0.135 + GATE_L, 1.5)
    _rect(c, "poly", 0.0, 1.3, 0.5, 1.8)
    _rect(c, "npc", 0.0, 1.3, 0.5, 1.8)
    _rect(c, "licon1", 0.165, 1.465, 0.335, 1.635)
    y0, y1 = 1.38, 1.38 + WIRE_W
    pad = 0.5                               # small pads of the layers below the one under test
    wires = {"li1": (X0, y0, X0 + length, y1)}
    if layer in ("met1", "met2"):
        wires = {"li1": (X0, y0, X0 + pad, y1), "met1": (X0, y0, X0 + length, y1)}
        _rect(c, "mcon", X0 + 0.085, 1.465, X0 + 0.085 + CUT["met1"][1], 1.465 + CUT["met1"][1])
    if layer == "met2":
        wires["met1"] = (X0, y0, X0 + pad, y1)
        wires["met2"] = (X0, y0, X0 + length, y1)
        _rect(c, "via", X0 + 0.085, 1.465, X0 + 0.085 + CUT["met2"][1], 1.465 + CUT["met2"][1])
    for lay, box in wires.items():
        _rect(c, lay, *box)
    if diode > 0:
        # the diode below the pad, joined to it by an li1 leg
        dx0, dy0 = X0, 3.0
        _rect(c, "diff", dx0, dy0, dx0 + diode, dy0 + diode)
        _rect(c, "nsdm", dx0 - 0.13, dy0 - 0.13, dx0 + diode + 0.13, dy0 + diode + 0.13)
        _rect(c, "areaid.diode", dx0, dy0, dx0 + diode, dy0 + diode)
        _rect(c, "licon1", dx0 + 0.1, dy0 + 0.1, dx0 + 0.27, dy0 + 0.27)
        _rect(c, "li1", X0, y0, X0 + WIRE_W, dy0 + diode)
    HERE.mkdir(parents=True, exist_ok=True)
    path = HERE / f"{name}.gds"
    tmp = path.with_suffix(f".{os.getpid()}.tmp")
    lib.write_gds(tmp)
    tmp.replace(path)
    return path


def step_case(layer: str, passing: bool) -> tuple[Path, str]:
    name = f"ant_{layer}_{'pass' if passing else 'fail'}"
    return case(name, layer, step_length(layer, passing)), name


def margin_case(layer: str, factor: float, diode: float = 0.0) -> tuple[Path, str]:
    """The layer's ratio at factor x its no-diode limit (for the Magic cross-check, which counts a
    contact's cut area into the layer above it: a grid step is below its resolution)."""
    lim = antenna_table().layer(layer).ratio
    name = f"ant_{layer}_x{int(round(factor * 100))}{'_diode' if diode else ''}"
    return case(name, layer, _snap_down(wire_length(layer, lim * factor)), diode), name
