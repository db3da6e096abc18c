"""Lab 13, the drive set: the plans hold the fingers and widths their data states, at the kit
neighbour's width (or the width stated with a reason), and the clock buffer's edges are balanced
in the committed Liberty. Damaged twins show each test sees a fault.

(The intact cells pass every check on both paths in test_cells_library.py; their truth tables are
checked against cell_functions.py in test_cells_data.py.)
"""
from __future__ import annotations

import dataclasses
from pathlib import Path

import pytest

from splab130.cells.build import ROOT, plan_of
from splab130.cells.library import all_cells, load
from splab130.cells.report import kit_sizes
from splab130.characterize import libparse
from splab130.rules import rules

LAB13 = [c.short for c in all_cells(13)]
SITE = rules().template["row"]["site_width"]
TT_LIB = ROOT / "views" / "lib" / "splab130__tt_025C_1v80.lib"
# the datasheet's stated point (characterize.toml [datasheet]) and the balance the clock buffer keeps
SLEW_NS, LOAD_PF, BALANCE = 0.1, 0.005, 0.10


def test_lab13_has_the_drive_set():
    assert set(LAB13) == {"inv_4", "buf_1", "buf_4", "buf_8", "clkbuf_4", "nand2_1", "nor2_1",
                          "a21oi_1", "o21ai_1", "fill_4", "fill_8"}
    for short in LAB13:
        assert load(short).nearest_kit == f"sky130_fd_sc_hd__{short}"


def _sites(plan) -> int:
    return round(plan.width / SITE)


def _width_problem(d, plan) -> str | None:
    """None when the plan is as wide as the kit neighbour, or as its stated max_sites."""
    kit = round(kit_sizes()[d.nearest_kit][0] / SITE)
    want = d.max_sites or kit
    if _sites(plan) != want:
        return f"{d.short}: {_sites(plan)} sites, want {want}"
    return None


@pytest.mark.parametrize("short", LAB13)
def test_width_is_the_kit_neighbours_or_stated(short):
    d = load(short)
    assert _width_problem(d, plan_of(d)) is None
    if d.max_sites:          # a wider cell says why in its TOML, next to the number
        text = d.toml.read_text()
        line = text[:text.index("max_sites")].rstrip().splitlines()[-1]
        assert line.startswith("#")


def test_twin_a_site_too_many_is_caught():
    d = load("inv_4")
    p = plan_of(d)
    assert _width_problem(d, dataclasses.replace(p, width=p.width + SITE))


def _fingers(d, plan) -> dict[tuple[str, str], int]:
    """(kind, gate net) -> device count in the plan."""
    out: dict[tuple[str, str], int] = {}
    for m in plan.mos:
        out[(m.kind, m.g)] = out.get((m.kind, m.g), 0) + 1
    return out


def _stated(d) -> dict[tuple[str, str], int]:
    """The same from the data: [devices] keys nfet/pfet (input) and nfet_out/pfet_out (gate n1)."""
    out: dict[tuple[str, str], int] = {}
    for key, dev in d.devices.items():
        kind, _, stage = key.partition("_")
        n = int(dev.get("fingers", 1))
        if stage == "out":
            out[(kind, "n1")] = n
        else:                # every input drives this many of its kind (one each for a static gate)
            for pin in d.inputs:
                out[(kind, pin)] = n if len(d.inputs) == 1 else 1
    return out


BUFFERS = ["inv_4", "buf_1", "buf_4", "buf_8", "clkbuf_4"]


@pytest.mark.parametrize("short", BUFFERS)
def test_fingers_are_the_stated_drive(short):
    d = load(short)
    assert _fingers(d, plan_of(d)) == _stated(d)


def test_twin_a_missing_output_finger_is_caught():
    d = load("buf_4")
    p = plan_of(d)
    p.mos = [m for m in p.mos if m.name != p.mos[-1].name]
    assert _fingers(d, p) != _stated(d)


def _rise_fall(lib: Path, cell: str) -> tuple[float, float]:
    c = libparse.read_cell(str(lib), cell)
    t = c.one("pin", "X").find("timing")[0]
    return t.one("cell_rise").table().at(SLEW_NS, LOAD_PF), t.one("cell_fall").table().at(SLEW_NS, LOAD_PF)


def _balanced(rise: float, fall: float) -> bool:
    return abs(rise - fall) <= BALANCE * min(rise, fall)


def test_clkbuf_edges_agree_within_ten_percent():
    """At tt and the datasheet point, in the committed Liberty (itself checked against a fresh
    characterization by the views tests)."""
    rise, fall = _rise_fall(TT_LIB, "splab130__clkbuf_4")
    assert _balanced(rise, fall), (rise, fall)


def test_twin_buf_4_edges_are_not_balanced():
    """buf_4 is clkbuf_4 with one input pfet: the same test finds its edges apart."""
    rise, fall = _rise_fall(TT_LIB, "splab130__buf_4")
    assert not _balanced(rise, fall), (rise, fall)
