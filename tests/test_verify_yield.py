"""The yield check's two-cut rule judged per conductor (#23 part 6).

Room for two cuts on a hop is judged on each conductor by its own enclosure of the cut: for an mcon,
li1's on the li1 and met1's on the met1. Asked for met1's enclosure across the li1-and-met1 overlap,
a 0.17 um li1 strip under a wide met1 never had room for two, so a doubled mcon halved there kept
its Yield point. Gate twins on both sides: the built reference passes, the same cell with one mcon
of a doubled hop removed fails; and synthetic strips one grid step each side of li1's own room.
"""
from __future__ import annotations

import json
from pathlib import Path

import klayout.db as kdb
import pytest

import verify_twins
from cases.yield_shapes import strip_case
from splab130.rules import rules
from splab130.rules.yield_table import yield_table
from splab130.verify.yield_check import check_yield

ROOT = Path(__file__).resolve().parents[1]
MANIFEST = ROOT / "build" / "manifest.json"
MCON = "mcon_per_li1_met1_hop"
# cells whose doubled mcons sit on a minimum-width li1 strip under a wider met1 (issue #23)
HALVED = ["splab130__buf_8", "splab130__clkbuf_4", "splab130__diode_2", "splab130__gdi_and2_1",
          "splab130__hv_tap"]


@pytest.fixture(scope="module")
def manifest() -> dict:
    from splab130.cells.build import ensure_built
    ensure_built()
    return json.loads(MANIFEST.read_text())["cells"]


def _gdstk_cell(manifest: dict, name: str) -> tuple[Path, str]:
    entry = manifest[name]
    return ROOT / entry["gds"]["gdstk"], entry["top"]["gdstk"]


def _li1_across(gds: Path, cell: str, box: tuple[float, float, float, float]) -> float:
    """The li1 under a cut measured through the cut's centre, across x and across y: the narrower
    (um), i.e. the width of the li1 strip the cut sits on."""
    ly = kdb.Layout()
    ly.read(str(gds))
    li1 = kdb.Region(ly.cell(cell).begin_shapes_rec(ly.find_layer(*rules().gds("li1")))).merged()
    x0, y0, x1, y1 = (round(v / ly.dbu) for v in box)
    cx, cy, far = (x0 + x1) // 2, (y0 + y1) // 2, 10 ** 7
    cut = kdb.Region(kdb.Box(x0, y0, x1, y1))
    cols = (li1 & kdb.Region(kdb.Box(cx - 1, -far, cx + 1, far))).interacting(cut)
    rows = (li1 & kdb.Region(kdb.Box(-far, cy - 1, far, cy + 1))).interacting(cut)
    assert cols.count() == 1 and rows.count() == 1, (cols, rows)
    return min(cols.bbox().height(), rows.bbox().width()) * ly.dbu


@pytest.mark.parametrize("name", HALVED)
def test_a_doubled_mcon_halved_loses_yield(name, manifest, tmp_path):
    gds, cell = _gdstk_cell(manifest, name)
    ref = check_yield(gds, cell)
    assert ref.passed and not ref.error, ref.details
    twin, gone = verify_twins.drop_cut_of_doubled_hop(gds, cell, tmp_path / f"{cell}.gds")
    # the case of the issue: the cut sits on a minimum-width li1 strip, narrower than met1's own
    # room for one cut across (cut + 2 x met1.4): met1's enclosure across the li1-and-met1 overlap
    # could never be met there
    dc = next(d for d in yield_table().double_cuts if d.id == MCON)
    narrow = _li1_across(gds, cell, gone)
    assert narrow == pytest.approx(rules().li_width) and narrow < dc.room("met1")[1] - 1e-9, (gone, narrow)
    res = check_yield(twin, cell)
    assert not res.passed and any(d.startswith(MCON) for d in res.details), (gone, res.details)


@pytest.mark.parametrize("cuts, short_by, passes", [(2, 0, True), (1, 0, False), (1, 1, True)])
def test_a_li1_strip_under_wide_met1_is_judged_by_li1s_own_enclosure(cuts, short_by, passes):
    """A 0.17 um li1 strip under a wide met1, exactly as long as two mcons need by li1's own
    enclosure: two pass, one falls short; one grid step shorter, one passes (two do not fit)."""
    p = strip_case(MCON, "li1", cuts, short_by)
    res = check_yield(p, p.stem)
    assert not res.error
    assert res.passed == passes, res.details
    if not passes:
        assert any(d.startswith(MCON) for d in res.details), res.details


@pytest.mark.parametrize("cuts, short_by, passes", [(2, 0, True), (1, 0, False), (1, 1, True)])
def test_a_met1_strip_over_wide_li1_is_judged_by_met1s_own_enclosure(cuts, short_by, passes):
    """The other side: a met1 strip only as wide as met1's enclosure across an mcon asks, over a
    wide li1, as long as two need by met1's own enclosure along (met1.5 at both ends)."""
    p = strip_case(MCON, "met1", cuts, short_by)
    res = check_yield(p, p.stem)
    assert not res.error
    assert res.passed == passes, res.details


def test_li1_encloses_mcon_by_the_tech_files_rule():
    """li1's enclosure of mcon comes from the kit rule table: the tech file states no surround for
    mcon on li (exact_overlap mcon/li), so none; met1's are met1.4 and met1.5."""
    R = rules()
    dc = next(d for d in yield_table().double_cuts if d.id == MCON)
    li, m1 = dc.enclosure("li1"), dc.enclosure("met1")
    assert (li.along, li.across) == (R.li_over_mcon, R.li_over_mcon) == (0.0, 0.0)
    assert R.source("li_over_mcon") == "exact_overlap mcon/li"
    assert (m1.along, m1.across) == (R.met1_over_mcon_1dir, R.met1_over_mcon)


def test_every_built_cell_passes_yield(manifest):
    """Every library cell on both generator paths (the whole-cell checks run yield among the rest;
    this is the quick look at the rule alone)."""
    bad = []
    for name, entry in sorted(manifest.items()):
        for path, gds in entry["gds"].items():
            res = check_yield(ROOT / gds, entry["top"][path])
            if not res.passed:
                bad.append((name, path, res.error or res.details))
    assert not bad, bad
