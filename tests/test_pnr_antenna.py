"""Issue 15: OpenROAD's check_antennas on the block of our cells beside the project's antenna
check (verify/antenna.py) on the merged GDS: they agree on every net and layer OpenROAD reports;
a LEF that understates the gate areas makes OpenROAD disagree with the drawing, and the
cross-check says so."""
from __future__ import annotations

import json
import re
import shutil

import pytest

from splab130.cells.build import ensure_built
from splab130.pnr import antenna_cross, block, library
from splab130.pnr.library import REPO

TOP = "splab130_block"


def _route(work):
    rc = block.main(["--work", str(work), "-j", "3", "--checks", "antenna"])
    summary = json.loads((work / "block.json").read_text())
    return rc, summary


def _cross(work):
    return antenna_cross.check(work / f"{TOP}.odb", work / f"{TOP}.def", work / f"{TOP}.gds", TOP,
                               work / "antenna_cross")


def test_openroad_and_our_check_agree_on_the_block(tmp_path):
    ensure_built()
    rc, summary = _route(tmp_path)
    assert rc == 0, summary["results"]
    res = _cross(tmp_path)
    assert not res.error, res.error
    rows = res.data["rows"]
    # every signal net reaching a gate is reported, on met1 and met2 at least
    assert len({r["net"] for r in rows}) >= 10 and {"met1", "met2"} <= {r["layer"] for r in rows}
    assert res.passed, res.details
    plain = min(r["openroad_limit"] for r in rows if r["layer"] == "met2")
    for r in rows:
        assert r["ours"] is not None and r["ours_pass"] == r["openroad_pass"]
        # OpenROAD's thickness is the document's (0.35 on met2), ours the kit's 0.36: a few per cent.
        # On a net with a driver's diffusion (its limit raised by the diode term) each side takes its
        # own worst piece, which need not be the same piece: there only pass/fail is compared.
        if r["layer"] == "met2" and r["openroad_limit"] == plain:
            assert r["openroad"] <= r["ours"] <= 1.15 * r["openroad"] + 0.5, r


def test_understated_gate_areas_make_the_two_disagree(tmp_path, monkeypatch):
    """Damaged twin: a LEF stating gate areas 10^4 times too small. OpenROAD now finds violations
    the drawing does not have; the cross-check must fail on them."""
    ensure_built()
    views = tmp_path / "views"
    shutil.copytree(REPO / "views", views)
    lef = views / "lef" / "splab130.lef"
    lef.write_text(re.sub(r"ANTENNAGATEAREA ([0-9.]+)",
                          lambda m: f"ANTENNAGATEAREA {float(m.group(1)) * 1e-4:.8f}", lef.read_text()))
    monkeypatch.setattr(library, "views_dir", lambda settings: views)
    _route(tmp_path / "w")
    res = _cross(tmp_path / "w")
    assert not res.error, res.error
    assert not res.passed and res.details
    assert any(not r["openroad_pass"] and r["ours_pass"] for r in res.data["rows"])


def test_verbose_report_parses_the_worst_pin():
    text = """Net: n1
  Pin:   u0/A (c)
    Layer: met1
      Partial area ratio:    2.00
      Required ratio:    0.00 (Gate area)
      Partial area ratio:   10.00
      Required ratio:  400.00 (Side area) (VIOLATED)
  Pin:   u1/A (c)
    Layer: met1
      Partial area ratio:   30.00
      Required ratio: 2600.00 (Side area)
END_OF_ANTENNA_REPORT
"""
    assert antenna_cross.parse_verbose(text) == {"n1": {"met1": (10.0, 400.0)}}
