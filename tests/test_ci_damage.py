"""CI damage suite: copies of built library cells, each damaged one way, must fail the very checks
the library stage (test_cells_library.py) runs, while the intact cell passes them."""
from __future__ import annotations

import json
from pathlib import Path

import klayout.db as kdb
import pytest

from splab130.cells.build import ROOT, ensure_built
from splab130.cells.library import load
from splab130.grade.mutants import make
from splab130.rules import rules
from splab130.verify.runner import check_cell
from splab130.verify.yield_check import derived, read_layers


@pytest.fixture(scope="module")
def lib() -> dict:
    return json.loads(ensure_built().read_text())["cells"]


def _check(lib: dict, short: str, gds: Path, checks: list[str], work: Path) -> dict:
    data = load(short)
    tap = lib[load("tap").name]
    res = check_cell(gds, data.name, data, work, checks=checks, jobs=4, tap_gds=ROOT / tap["gds"]["gdstk"])
    return {r.check: r for r in res}


def _src(lib: dict, short: str) -> Path:
    return ROOT / lib[load(short).name]["gds"]["gdstk"]


def _assert_caught(lib, short, twin, checks, tmp_path):
    intact = _check(lib, short, _src(lib, short), checks, tmp_path / "intact")
    damaged = _check(lib, short, twin, checks, tmp_path / "damaged")
    assert all(r.passed for r in intact.values()), {k: r.figure for k, r in intact.items()}
    assert not any(r.passed for r in damaged.values()), {k: r.figure for k, r in damaged.items()}


def test_spacing_cut_below_the_rule(lib, tmp_path):
    # a cell with room beside its li1 for one more shape (pins grown onto the router's grid fill
    # most of mux2_1's)
    twin = make("space_cut", _src(lib, "xor2_1"), load("xor2_1").name, tmp_path / "twin.gds")
    _assert_caught(lib, "xor2_1", twin, ["magic_drc", "klayout_drc"], tmp_path)


def _only_contact(gds: Path, cell: str) -> kdb.Box:
    """A licon that is the only contact of its diffusion node (not a rail tie)."""
    layers, dbu = read_layers(gds, cell)
    d = derived(layers)
    for poly in d["diff_node"].each():
        cuts = d["licon1"] & kdb.Region(poly)
        if cuts.count() == 1:
            return cuts.bbox()
    raise AssertionError(f"{cell} has no single-contact diffusion node")


def test_only_contact_of_a_node_removed(lib, tmp_path):
    short = "gdi_f1"
    src, cell = _src(lib, short), load(short).name
    ly = kdb.Layout()
    ly.read(str(src))
    top = ly.cell(cell)
    top.flatten(True)
    victim = _only_contact(src, cell)
    licon = ly.layer(*rules().gds("licon1"))
    for sh in list(top.shapes(licon).each()):
        if sh.bbox() == victim:
            top.shapes(licon).erase(sh)
    twin = tmp_path / "twin.gds"
    ly.write(str(twin))
    _assert_caught(lib, short, twin, ["lvs", "sim_tt"], tmp_path)


def test_two_inputs_of_an_asymmetric_cell_swapped(lib, tmp_path):
    twin = make("swap_labels", _src(lib, "gdi_f1"), load("gdi_f1").name, tmp_path / "twin.gds", a="A", b="B")
    _assert_caught(lib, "gdi_f1", twin, ["lvs", "sim_tt", "sim_ss"], tmp_path)


def test_inner_node_cut(lib, tmp_path):
    twin = make("open_node", _src(lib, "mux2_1"), load("mux2_1").name, tmp_path / "twin.gds", net="mx")
    _assert_caught(lib, "mux2_1", twin, ["lvs", "sim_tt"], tmp_path)
