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


def seq_liberty_point(lib: libparse.Group, cell) -> tuple[dict[str, float], tuple[str, str, int, float]]:
    """A sequential cell's clock-to-Q figures at (the first clock slew, the constraint load) and
    its data pin's largest setup entry (edge, index, value), as the Liberty states them."""
    from . import seqchar
    g = lib.one("cell", cell.name)
    if g is None:
        raise KeyError(cell.name)
    s = cell.sequential
    j = seqchar.S["loads"].index(seqchar.S["constraint_load"])
    cq = {}
    for tg in g.one("pin", s["output"]).find("timing"):
        if tg.attrs.get("timing_type") == "rising_edge":
            cq = {k: float(tg.one(k).table().values[0, j]) for k in KEYS}
    best = None
    for tg in g.one("pin", s["data"]).find("timing"):
        if tg.attrs.get("timing_type", "").startswith("setup_"):
            for key, edge in (("rise_constraint", "rise"), ("fall_constraint", "fall")):
                tab = tg.one(key)
                if tab is None:
                    continue
                vals = tab.table().values[:, 0]
                i = int(abs(vals).argmax())
                if best is None or abs(vals[i]) > abs(best[3]):
                    best = ("setup", edge, i, float(vals[i]))
    if not cq or best is None:
        raise KeyError(f"{cell.name}: no clock-to-Q arc or setup table")
    return cq, best


def check_seq(lib_path: Path, cell, netlist: Path, subckt: str, corner: str, workdir: Path) -> tuple[list[str], dict]:
    """A flop's or latch's clock-to-Q at one point and its largest setup entry, re-simulated (the
    setup by the same bisection) against the Liberty: within TOLERANCE."""
    from . import seqchar
    lib = libparse.read_library(lib_path)
    cq, (kind, edge, i, setup_lib) = seq_liberty_point(lib, cell)
    S = seqchar.S
    bench = seqchar.Bench(cell, netlist, subckt, corner, Path(workdir))
    copies = {v: seqchar.clk_q(cell, v, S["slews"][0], S["constraint_load"]) for v in (1, 0)}
    vals = bench.run(list(copies.values()))
    got = {"cell_rise": bench.delay(vals, copies[1]), "cell_fall": bench.delay(vals, copies[0]),
           "rise_transition": vals.get(f"c{copies[1].id}_t", float("nan")) * 1e9,
           "fall_transition": vals.get(f"c{copies[0].id}_t", float("nan")) * 1e9}
    search = next(s for s in seqchar.searches(cell) if s.key == (kind, cell.sequential["data"], edge, i, 0))
    found = seqchar.bisect(bench, [search], log=lambda *_: None)
    setup_sim = found[search.key]
    figures = {k: (got[k], cq[k]) for k in KEYS}
    figures["setup"] = (setup_sim, setup_lib)
    problems = [f"{cell.name} {corner} clock-to-Q {k}: simulated {a:.4g} ns, Liberty {b:.4g} ns"
                for k, (a, b) in figures.items() if k != "setup" and not (a == a and abs(b - a) <= TOLERANCE * abs(a))]
    if abs(setup_lib - setup_sim) > TOLERANCE * abs(setup_sim):
        problems.append(f"{cell.name} {corner} setup {edge} at clock slew {S['slews'][i]}: simulated "
                        f"{setup_sim:.4g} ns, Liberty {setup_lib:.4g} ns")
    return problems, figures
