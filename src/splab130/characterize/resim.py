"""Spot check of a Liberty file: re-simulate one arc of a cell at one table point and compare.

The arc is the first timing group of the cell's first output (all its side states, as the table
was made); the point is the table's middle. Delays and transitions must land within TOLERANCE of
the Liberty's values: a stale or edited table (a delay halved) fails, float noise does not.
"""
from __future__ import annotations

from pathlib import Path

from . import engine, libparse

TOLERANCE = 0.10
KEYS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def first_arc(lib: libparse.Group, cell_name: str) -> tuple[str, str, str] | None:
    g = lib.one("cell", cell_name)
    if g is None:
        raise KeyError(cell_name)
    for pin in sorted(g.find("pin"), key=lambda p: p.name):
        for tg in pin.find("timing"):
            return tg.attrs["related_pin"], pin.name, tg.attrs["timing_sense"]
    return None


def liberty_values(lib: libparse.Group, cell_name: str, arc: tuple[str, str, str],
                   point: tuple[int, int]) -> dict[str, float]:
    pin = lib.one("cell", cell_name).one("pin", arc[1])
    for tg in pin.find("timing"):
        if (tg.attrs["related_pin"], tg.attrs["timing_sense"]) == (arc[0], arc[2]):
            return {k: float(tg.one(k).table().values[point]) for k in KEYS}
    raise KeyError(arc)


def check(lib_path: Path, cell, netlist: Path, subckt: str, corner: str, workdir: Path,
          point: tuple[int, int] = (3, 3)) -> tuple[list[str], dict]:
    """Problems (empty when the arc agrees) and the figures: {key: (simulated, liberty)}."""
    lib = libparse.read_library(lib_path)
    arc = first_arc(lib, cell.name)
    if arc is None:
        return [], {}
    want = liberty_values(lib, cell.name, arc, point)
    res = engine.characterize(cell, netlist, subckt, corner, workdir, points_subset=[point], only=arc)
    got = {k: float(max(a[k][point[0]][point[1]] for a in res.arcs)) for k in KEYS}
    figures = {k: (got[k], want[k]) for k in KEYS}
    problems = [f"{cell.name} {corner} {arc[0]}->{arc[1]} {arc[2]} {k}: simulated {got[k]:.4g} ns, "
                f"Liberty {want[k]:.4g} ns ({100 * (want[k] / got[k] - 1):+.0f} %)"
                for k in KEYS if abs(want[k] - got[k]) > TOLERANCE * abs(got[k])]
    return problems, figures
