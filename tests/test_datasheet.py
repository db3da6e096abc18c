"""reports/datasheet.md and reports/plots/ against the committed Liberty, the kit and the GDS."""
from __future__ import annotations

import gdstk
import pytest

from splab130.characterize import datasheet, engine, geometry
from splab130.rules import rules
from views_fixtures import LIBS, ROOT, built

REPORT = ROOT / "reports" / "datasheet.md"


def test_every_built_cell_has_a_row_beside_its_kit_cell():
    table = datasheet.parse(REPORT.read_text())
    for b in built():
        assert b.cell.name in table, b.cell.name
        assert table[b.cell.name]["nearest kit cell"] == b.cell.nearest_kit


def test_figures_agree_with_the_committed_liberty_and_the_kit():
    assert datasheet.check_against_liberty(REPORT.read_text(), LIBS, [b.cell for b in built()]) == []


def test_every_corner_has_its_columns():
    """delay, energy and leakage columns for each corner of characterize.toml (tt, ss, ff)."""
    heads = next(l for l in REPORT.read_text().splitlines() if l.startswith("| cell"))
    for c in engine.CONFIG["corners"]:
        for col in (f"delay {c} ps", f"energy {c} fJ", f"leakage {c} nW"):
            assert f"| {col} |" in heads, col


@pytest.mark.parametrize("corner", ["tt", "ff"])
def test_changed_figure_is_caught(corner):
    """Twin: inv_1's delay at tt (or ff, against the kit's ff Liberty) edited in a copy of the datasheet."""
    md = REPORT.read_text()
    row = next(l for l in md.splitlines() if l.startswith("| splab130__inv_1 |"))
    cols = row.split("|")
    heads = [h.strip() for h in next(l for l in md.splitlines() if l.startswith("| cell")).split("|")]
    k = heads.index(f"delay {corner} ps")
    ours, kit = cols[k].split(" / ")
    cols[k] = f" {int(ours) + 7} / {kit}"
    bad = md.replace(row, "|".join(cols))
    problems = datasheet.check_against_liberty(bad, LIBS, [b.cell for b in built() if b.cell.name == "splab130__inv_1"])
    assert len(problems) == 1 and f"delay {corner} ps ours" in problems[0], problems


@pytest.mark.parametrize("column", ["clock energy tt fJ", "clock pin energy ss fJ", "clock-to-Q ff ps"])
def test_changed_flop_figure_is_caught(column):
    """Twin: one of dfxtp_1's figures in the flops' table (energy beside the kit's included) moved
    by ten of its printed units in a copy of the datasheet."""
    md = REPORT.read_text()
    start = md.index("## Flip-flops and latches")
    head = next(l for l in md[start:].splitlines() if l.startswith("| cell"))
    row = next(l for l in md[start:].splitlines() if l.startswith("| splab130__dfxtp_1 |"))
    heads, cols = [h.strip() for h in head.split("|")], row.split("|")
    k = heads.index(column)
    ours, kit = cols[k].split(" / ")
    step = 1.0 if column.endswith("fJ") else 10.0
    cols[k] = f" {float(ours) + step:.{1 if column.endswith('fJ') else 0}f} / {kit}"
    bad = md[:start] + md[start:].replace(row, "|".join(cols), 1)
    problems = datasheet.check_against_liberty(bad, LIBS, [b.cell for b in built() if b.cell.name == "splab130__dfxtp_1"])
    assert len(problems) == 1 and f"{column} ours" in problems[0], problems


def test_contacts_and_area_match_the_gds():
    table = datasheet.parse(REPORT.read_text())
    for b in built():
        g = geometry.read(b.gds, b.top)
        want = "/".join(str(geometry.count(g, k)) for k in datasheet.CONTACTS)
        assert table[b.cell.name]["contacts licon/mcon/via"].startswith(want + " / "), b.cell.name
        assert table[b.cell.name]["area um2"].startswith(f"{g.width_um * g.height_um:.2f} / ")


def test_swing_nodes_are_reported():
    table = datasheet.parse(REPORT.read_text())
    for b in built():
        for s in b.cell.swing:
            assert f"{s['node'].lower()}: " in table[b.cell.name]["reduced-swing nodes (DC levels)"]


def test_plots_exist_for_timed_cells():
    for b in built():
        p = ROOT / "reports" / "plots" / f"{b.cell.name}.png"
        if b.cell.truth:
            assert p.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n", p


def test_contact_count_on_a_drawn_cell(tmp_path):
    R = rules()
    c = gdstk.Cell("t")
    for i in range(3):
        c.add(gdstk.rectangle((i, 0), (i + 0.17, 0.17), *R.gds("licon1")))
    c.add(gdstk.rectangle((0, 1), (0.17, 1.17), *R.gds("mcon")))
    c.add(gdstk.rectangle((0, 0), (1, 2.72), *R.gds("prBoundary")))
    lib = gdstk.Library()
    lib.add(c)
    lib.write_gds(tmp_path / "t.gds")
    g = geometry.read(tmp_path / "t.gds", "t")
    assert [geometry.count(g, k) for k in datasheet.CONTACTS] == [3, 1, 0]


def test_kit_figure_at_a_table_point_is_the_table_value():
    kit = datasheet.kit_cell("sky130_fd_sc_hd__inv_1", "tt")
    tg = kit.one("pin", "Y").find("timing")[0]
    rise, fall = tg.one("cell_rise").table(), tg.one("cell_fall").table()
    s, l = rise.index_1[3], rise.index_2[3]
    assert datasheet.kit_delay(kit, s, l) == pytest.approx(max(rise.values[3, 3], fall.values[3, 3]))


def test_our_delay_is_the_worst_arc():
    i = [0.01, 0.1]
    res = engine.Result("x", "tt", 1.8, 25, i, i, arcs=[
        dict(cell_rise=[[1, 1], [1, 1]], cell_fall=[[2, 2], [2, 2]]),
        dict(cell_rise=[[3, 3], [3, 3]], cell_fall=[[0, 0], [0, 0]])])
    assert datasheet.our_delay(res, 0.05, 0.05) == 3
