"""Cell data of labs 2 to 12 against what it states: truth tables, hand-written CDL, plans.

(The intact cells pass every check on both paths in test_cells_library.py; each lab's file holds
the damaged twins of its own cells.)
"""
from __future__ import annotations

import itertools
import re

import pytest
from cell_functions import FUNCTION

from splab130.cells.build import plan_of
from splab130.cells.library import all_cells, load
from splab130.cells.report import kit_sizes
from splab130.rules import rules

CELLS = [c.short for c in all_cells() if c.lab >= 2 and c.truth]
# CDL and plan checks hold for the sequential cells too (lab 12: no truth table)
DRAWN = CELLS + [c.short for c in all_cells() if c.sequential]
# a double-height cell is set beside the kit's single-height neighbour: within this factor of its area
DOUBLE_AREA_FACTOR = 1.5


def test_every_logic_cell_has_a_stated_function():
    assert CELLS and set(CELLS) <= set(FUNCTION)


@pytest.mark.parametrize("short", CELLS)
def test_truth_table_is_the_stated_function(short):
    d = load(short)
    n = len(d.inputs)
    rows = {tuple(r[:n]): tuple(r[n:]) for r in d.truth["rows"]}
    assert d.truth["columns"] == d.inputs + d.outputs
    for bits in itertools.product((0, 1), repeat=n):
        want = FUNCTION[short](*bits)
        assert rows[bits] == (want if isinstance(want, tuple) else (want,)), bits


@pytest.mark.parametrize("short", DRAWN)
def test_cdl_ports_bodies_and_sizes_follow_the_data(short):
    d = load(short)
    text = d.cdl.read_text()
    ports = re.search(r"^\.SUBCKT\s+\S+\s+(.*)$", text, re.M | re.I).group(1).split()
    assert ports == d.ports
    assert ports[-len(d.outputs) - 4:-len(d.outputs)] == ["VGND", "VNB", "VPB", "VPWR"]
    # the hv row (lab 11) has the thick-oxide pair instead
    T = rules().template["thick_oxide" if d.row == "hv" else "row"]
    widths = {float(v["w"]) for v in d.devices.values()}
    devs = re.findall(r"^X\S+\s+\S+\s+\S+\s+\S+\s+(\S+)\s+(\S+)\s+w=([0-9.]+)", text, re.M)
    assert devs
    for body, model, w in devs:
        assert model in (T["device_nfet"], T["device_pfet"])
        assert body == ("VNB" if model == T["device_nfet"] else "VPB")
        assert float(w) in widths


@pytest.mark.parametrize("short", DRAWN)
def test_plan_site_grid_area_and_swing_labels(short):
    """On the site grid; no larger than the kit neighbour (single height), than the width its data
    states with a reason (max_sites), or than 1.5x the kit's single-height area (double height);
    every swing node a labelled li1 node."""
    d = load(short)
    p = plan_of(d)
    T = rules().template
    site = T["row"]["site_width"]
    assert abs(p.width / site - round(p.width / site)) < 1e-6
    assert p.height == d.height
    kw, kh = kit_sizes()[d.nearest_kit]
    if d.max_sites is not None:         # a width stated with its reason (data) overrides the caps
        assert p.width <= d.max_sites * site + 1e-6
        assert d.height == T["double"]["height"] or p.height <= kh + 1e-6
    elif d.height == T["double"]["height"]:
        assert p.width * p.height <= DOUBLE_AREA_FACTOR * kw * kh + 1e-6
    else:
        assert p.width * p.height <= kw * kh + 1e-6
    labels = {q.name for q in p.pins if q.use == "internal" and q.layer == "li1"}
    assert {s["node"] for s in d.swing} <= labels
