"""A copied cell earns nothing (#23 item 2): when Own drawing finds a kit cell in a submitted cell,
every criterion of that cell scores 0, and the report says which kit cell it is a copy of.

The copies are made at test time from the kit GDS where it lies (verify_twins.copy_kit): as is,
mirrored, moved 5 nm, with an added li1 shape, with its gate poly redrawn in two pieces."""
from __future__ import annotations

import json
import math
from pathlib import Path

import gdstk
import pytest

from grade_fake_runner import fake_options
from verify_twins import copy_kit

from splab130.grade import grader
from splab130.grade.labdata import load_lab
from splab130.grade.reference import reference_folder
from splab130.rules import rules
from splab130.verify import tools
from splab130.verify.kit_xor import THRESHOLD, check_kit_xor

KIT_GDS = "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
CELL = "splab130__inv_1"
KIT_CELL = "sky130_fd_sc_hd__inv_1"          # the kit cell of inv_1's size the library's inverter comes nearest to
TRICKS = ["exact", "mirrored", "moved", "extra_li1", "split_poly"]


def _grade(tmp_path: Path, gds: Path, real_engine: bool = False):
    """Grade one inv_1 file: on the real engine, or with only Own drawing real and every other check
    passing (so whatever the cell loses, it loses to the copy rule)."""
    lab = load_lab(1).only(CELL)
    sub = tmp_path / "sub"
    sub.mkdir(exist_ok=True)
    (sub / f"{CELL}.gds").write_bytes(Path(gds).read_bytes())
    if real_engine:
        opts = grader.Options(jobs=2, scratch=tmp_path / "scratch")
    else:
        opts = fake_options({CELL: {"real": ["kit_xor"]}}, jobs=2, scratch=tmp_path / "scratch")
    report, out = grader.grade(lab, sub, tmp_path / "out", opts, progress=lambda s: None)
    return report, out


@pytest.mark.parametrize("trick", TRICKS)
def test_a_copied_kit_cell_earns_nothing(trick, tmp_path):
    twin = copy_kit(tools.kit(KIT_GDS), KIT_CELL, CELL, tmp_path / "copy.gds", trick)
    report, out = _grade(tmp_path, twin)
    [cs] = report.cells
    assert cs.max_points == 11 and cs.points == 0, [(s.criterion, s.reason) for s in cs.scores]
    for s in cs.scores:
        assert s.reason.startswith(f"a copy of {KIT_CELL} (score ") and s.reason.endswith("): this cell earns no points"), s.reason
    if trick in ("exact", "moved", "mirrored", "split_poly"):
        assert cs.scores[0].reason == f"a copy of {KIT_CELL} (score 1.00): this cell earns no points"
    assert f"a copy of {KIT_CELL}" in (out / "report.md").read_text()


def test_the_reference_under_the_threshold_keeps_its_points(tmp_path):
    """The library's inv_1 comes nearest to the kit's inv_1 (0.80, under 0.9): nothing is taken."""
    ref = reference_folder(load_lab(1)) / f"{CELL}.gds"
    report, _ = _grade(tmp_path, ref)
    [cs] = report.cells
    xor = next(r for r in cs.checks if r["check"] == "kit_xor")
    assert xor["data"]["nearest"] == KIT_CELL and 0.7 < xor["data"]["nearest_score"] < THRESHOLD
    assert cs.points == cs.max_points == 11, [(s.criterion, s.reason) for s in cs.scores]


def test_a_copy_on_the_real_engine_earns_nothing(tmp_path):
    """The kit cell as is, through every real check: whatever DRC, template or yield make of it,
    the cell scores 0 with the copy as its reason."""
    twin = copy_kit(tools.kit(KIT_GDS), KIT_CELL, CELL, tmp_path / "copy.gds", "exact")
    report, out = _grade(tmp_path, twin, real_engine=True)
    [cs] = report.cells
    assert cs.points == 0 and all(s.graded for s in cs.scores)
    assert {s.reason for s in cs.scores} == {f"a copy of {KIT_CELL} (score 1.00): this cell earns no points"}
    passed = {r["check"] for r in cs.checks if r["passed"]}
    assert {"magic_drc", "klayout_drc", "yield"} & passed, passed     # points the copy would have earned
    js = json.loads((out / "report.json").read_text())
    assert js["points"] == 0 and js["status"] == "graded"


def _li1_area(cell: gdstk.Cell) -> float:
    l, d = rules().gds("li1")
    return sum(p.area() for p in gdstk.boolean(cell.get_polygons(layer=l, datatype=d), [], "or"))


@pytest.mark.parametrize("side", ["under", "over"])
def test_the_copy_threshold_is_a_gate_on_both_sides(side, tmp_path):
    """The kit cell with one li1 strip far from its own li1 scores |kit li1| / (|kit li1| + strip)
    (every other layer is the kit's, 1.0): a strip one grid step longer than the one that reaches
    the threshold scores just under it and is own drawing; one step shorter is still a copy."""
    exact = copy_kit(tools.kit(KIT_GDS), KIT_CELL, CELL, tmp_path / "exact.gds", "exact")
    lib = gdstk.read_gds(str(exact))
    [top] = lib.top_level()
    k = _li1_area(top)
    width, grid = 0.17, 0.005                                # li1 minimum width: fine steps of score
    at = k * (1 / THRESHOLD - 1) / width                     # strip length that scores exactly the threshold
    length = (math.ceil(at / grid) + 1) * grid if side == "under" else (math.floor(at / grid) - 1) * grid
    expect = k / (k + width * length)
    l, d = rules().gds("li1")
    top.add(gdstk.rectangle((10.0, 1.0), (10.0 + length, 1.0 + width), layer=l, datatype=d))
    gds = tmp_path / "strip.gds"
    lib.write_gds(str(gds))
    r = check_kit_xor(gds, CELL)
    assert not r.error and abs(r.data["nearest_score"] - expect) < 2e-4, (r.data, expect)
    if side == "under":
        assert THRESHOLD - 2e-3 < expect < THRESHOLD and r.passed, r.line()
    else:
        assert THRESHOLD < expect < THRESHOLD + 2e-3 and not r.passed and r.data["nearest"] == KIT_CELL, r.line()
