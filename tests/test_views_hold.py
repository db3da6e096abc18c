"""Each flop's and the latch's hold, re-simulated by an independent bench (seq_bench.py: its own
deck, time line and bisection, from the criterion the Liberty header states) at tt and ss, for D
rising and D falling at the clock slew where the committed Liberty's two edges differ most: each
within tolerance of its own edge's table, and not of the other edge's, so a Liberty with the edges
exchanged fails."""
from __future__ import annotations

import numpy as np
import pytest

from seq_bench import HoldBench
from splab130.characterize import libparse
from views_fixtures import LIBS, built, netlist

# the bench's bisection step is 1.2 ps and the characterization's 2.3 ps; their stimuli differ in
# history (what D did before): 10 % of the figure, at least 10 ps
REL, ABS = 0.10, 0.010


def tol(x: float) -> float:
    return max(REL * abs(x), ABS)


def seq_names() -> list[str]:
    return sorted(b.cell.short for b in built() if b.cell.sequential)


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("short", ["dfxtp_1", "dfrtp_1", "edfxtp_1", "dlxtp_1"])
def test_hold_resimulates_on_its_own_edge(short, corner, tmp_path):
    assert short in seq_names()
    b = next(b for b in built() if b.cell.short == short)
    g = libparse.read_library(LIBS[corner]).one("cell", b.cell.name)
    s = b.cell.sequential
    tg = next(t for t in g.one("pin", s["data"]).find("timing") if t.attrs["timing_type"].startswith("hold_"))
    rise, fall = (tg.one(k).table() for k in ("rise_constraint", "fall_constraint"))
    i = int(np.argmax(abs(rise.values[:, 0] - fall.values[:, 0])))
    lib = {"rise": float(rise.values[i, 0]), "fall": float(fall.values[i, 0])}
    bench = HoldBench(b.cell, netlist(b, tmp_path), b.top, corner, tmp_path / "sim")
    sim = {e: bench.hold(e, float(rise.index_1[i])) for e in ("rise", "fall")}
    where = f"{b.cell.name} {corner} clock slew {rise.index_1[i]}: simulated {sim}, Liberty {lib}"
    for e in ("rise", "fall"):
        assert abs(sim[e] - lib[e]) <= tol(sim[e]), where
    # the twin: the same figures against the edges exchanged are out of tolerance
    assert any(abs(sim[e] - lib[o]) > tol(sim[e]) for e, o in (("rise", "fall"), ("fall", "rise"))), where
