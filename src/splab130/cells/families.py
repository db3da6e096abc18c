"""A cell's plan as its family draws it: shared by the build (build.py) and the lab report
(report.py), which the build's command line drives."""
from __future__ import annotations

import importlib

from ..errors import InputError
from .frame import fit_edges
from .grid_reach import reach_grid
from .library import CellData

# family (cell data) -> module under splab130.cells that has plan(data) -> CellPlan
FAMILY_MODULES = {"template": "template_cells"}


def family_module(family: str):
    name = f"{__package__}.{FAMILY_MODULES.get(family, family)}"
    try:
        return importlib.import_module(name)
    except ModuleNotFoundError as e:
        if e.name == name:
            raise InputError(f"no generator module {name} for family '{family}'") from None
        raise


def plan_of(data: CellData):
    """The cell's plan as its family draws it; a standard-row library cell's pins then grown onto
    the router's grid (cells/grid_reach.py) and its implants and npc fitted to what it drew, keeping
    its sides the kit's (cells/frame.py fit_edges)."""
    module = family_module(data.family)
    plan = module.plan(data)
    if data.row == "std":
        if not data.exercise:         # a lab's exercise layout is no cell for routers
            reach_grid(plan, list(data.inputs), list(data.outputs))
        fit_edges(plan)
    return plan
