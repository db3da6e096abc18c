"""The grader's own readers refuse what they cannot read: the check process's results.json, and
Magic's conversions between .mag and GDS (its output's completion line and the file it wrote)."""
from __future__ import annotations

import json
import shutil
from pathlib import Path

import pytest

from splab130.errors import ToolError
from splab130.grade.grader import read_results
from splab130.grade.intake import CONVERTED, mag_to_gds, read_conversion
from splab130.grade.magic_io import SAVED, gds_to_mag, read_saved_mag
from splab130.verify.result import CheckResult

from garble import damage, garbled_text, truncated_text

CELL = "splab130__inv_1"
CHECKS = ["magic_drc", "lvs", "template"]


@pytest.fixture(scope="module")
def conversions(tmp_path_factory) -> dict:
    """Magic's real output and files for one cell, both ways (GDS -> .mag -> GDS)."""
    from splab130.cells.build import ensure_built
    ensure_built()
    gds = Path(__file__).resolve().parents[1] / "build" / "cells" / "gdstk" / f"{CELL}.gds"
    root = tmp_path_factory.mktemp("magic_io")
    mag = gds_to_mag(gds, CELL, root / "to_mag")
    back = root / "to_gds"
    back.mkdir()
    shutil.copy(mag, back)
    out_gds = mag_to_gds(CELL, back, 60)
    return {"mag": mag, "mag_out": (root / "to_mag" / f"_mag_{CELL}.log").read_text(),
            "gds": out_gds, "gds_out": (back / f"_convert_{CELL}.log").read_text()}


def results_file(tmp_path: Path) -> Path:
    path = tmp_path / "results.json"
    path.write_text(json.dumps([CheckResult(c, CELL, True, figure="ok").to_dict() for c in CHECKS], indent=1))
    return path


def test_results_read_whole(tmp_path):
    got = read_results(results_file(tmp_path), CHECKS)
    assert [r.check for r in got] == CHECKS and all(r.passed for r in got)


@pytest.mark.garbled("splab130.grade.grader.read_results", "removed", "truncated", "garbled")
@pytest.mark.parametrize("kind,why", [("removed", r"wrote no results\.json"),
                                      ("truncated", r"results\.json unreadable"),
                                      ("garbled", r"results\.json unreadable")])
def test_results_damaged_are_refused(tmp_path, kind, why):
    path = results_file(tmp_path)
    damage(path, kind, r'"passed": true')
    with pytest.raises(ToolError, match=why):
        read_results(path, CHECKS)


def test_results_lacking_a_check_or_a_verdict_are_refused(tmp_path):
    path = results_file(tmp_path)
    rows = json.loads(path.read_text())
    path.write_text(json.dumps(rows[:-1]))
    with pytest.raises(ToolError, match="no result for template"):
        read_results(path, CHECKS)
    rows[0]["passed"] = "yes"
    path.write_text(json.dumps(rows))
    with pytest.raises(ToolError, match="without a check name or a verdict"):
        read_results(path, CHECKS)


def test_conversions_read_whole(conversions):
    assert read_saved_mag(conversions["mag_out"], conversions["mag"], "x.gds") == conversions["mag"]
    assert read_conversion(conversions["gds_out"], conversions["gds"], CELL) == conversions["gds"]


@pytest.mark.garbled("splab130.grade.magic_io.read_saved_mag", "removed", "truncated", "garbled")
@pytest.mark.parametrize("kind,why", [("removed", r"Magic wrote no splab130__inv_1\.mag"),
                                      ("truncated", r"without its 'magic' header or '<< end >>' line"),
                                      ("garbled", r"without its 'magic' header or '<< end >>' line")])
def test_saved_mag_damaged_is_refused(conversions, tmp_path, kind, why):
    mag = tmp_path / conversions["mag"].name
    shutil.copy(conversions["mag"], mag)
    damage(mag, kind, r"^<< end >>")
    with pytest.raises(ToolError, match=why):
        read_saved_mag(conversions["mag_out"], mag, "x.gds")


def test_saved_mag_without_magic_finishing_is_refused(conversions):
    for out in (truncated_text(conversions["mag_out"]), garbled_text(conversions["mag_out"], SAVED), ""):
        with pytest.raises(ToolError, match="did not finish saving"):
            read_saved_mag(out, conversions["mag"], "x.gds")


@pytest.mark.garbled("splab130.grade.intake.read_conversion", "removed", "truncated", "garbled")
@pytest.mark.parametrize("kind", ["removed", "truncated", "garbled"])
def test_conversion_damaged_is_refused(conversions, tmp_path, kind):
    gds = tmp_path / conversions["gds"].name
    shutil.copy(conversions["gds"], gds)
    out = conversions["gds_out"]
    if kind == "removed":
        gds.unlink()
        why = "Magic wrote no GDS from splab130__inv_1.mag"
    elif kind == "truncated":
        out, why = truncated_text(out), "did not finish converting"
    else:
        out, why = garbled_text(out, CONVERTED), "did not finish converting"
    with pytest.raises(ToolError, match=why):
        read_conversion(out, gds, CELL)
