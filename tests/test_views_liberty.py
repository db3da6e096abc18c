"""The committed Liberty files (views/lib/) against the cells and against ngspice.

Their structure (cells, pins, functions, areas from the GDS, arcs, the kit's table indices) is
regenerated here from the committed numbers; the numbers themselves are checked by re-simulating
one arc per cell at one table point (within 10 %), and inv_1 (a single arc) is characterized in
full at every corner and must equal its committed tables within float noise.
"""
from __future__ import annotations

import numpy as np
import pytest

from splab130.characterize import compare, engine, geometry, libparse, liberty, resim
from splab130.errors import InputError
from views_fixtures import LIBS, built, built_names, netlist, one

CORNERS = list(engine.CONFIG["corners"])


def area(b) -> float:
    g = geometry.read(b.gds, b.top)
    return round(g.width_um * g.height_um, 6)


def regenerated(path, corner: str) -> list[str]:
    """The Liberty written again from its own numbers and today's cells: the differences, and
    each built cell the file lacks."""
    lib = libparse.read_library(path)
    cells, missing = [], []
    for b in built():
        try:
            res, _ = liberty.results_from(lib, b.cell, corner)
        except KeyError:
            missing.append(f"{path.name}: no cell {b.cell.name}")
            continue
        cells.append((b.cell, res, area(b)))
    return missing + compare.texts(path.read_text(), liberty.library(corner, cells), path.name)


@pytest.mark.parametrize("corner", CORNERS)
def test_liberty_structure_regenerates(corner):
    """Written again from its own numbers and today's cells, the file is the same text: one
    Liberty per corner of characterize.toml (tt, ss, ff), each holding every built cell."""
    assert LIBS[corner].is_file(), f"no {corner} Liberty: {LIBS[corner]}"
    assert regenerated(LIBS[corner], corner) == []


def test_twin_ff_liberty_missing_a_cell(tmp_path):
    """Damaged twin: the ff Liberty with one cell's group (a flop's) cut out fails the check."""
    text = LIBS["ff"].read_text()
    start = text.index('    cell ("splab130__dfxtp_1")')
    end = text.index("\n    }\n", start) + 7
    bad = tmp_path / LIBS["ff"].name
    bad.write_text(text[:start] + text[end:])
    problems = regenerated(bad, "ff")
    assert problems and problems[0] == f"{bad.name}: no cell splab130__dfxtp_1", problems[:3]


@pytest.mark.parametrize("corner", CORNERS)
def test_table_indices_are_the_kits(corner):
    lib = libparse.read_library(LIBS[corner])
    for b in built():
        if b.cell.sequential:
            continue        # 3 x 3 tables of their own (test_views_seq.py)
        g = lib.one("cell", b.cell.name)
        for pin in g.find("pin"):
            for tg in pin.find("timing"):
                t = tg.one("cell_rise").table()
                i1, i2 = engine.kit_index(b.cell.nearest_kit, corner)
                assert np.allclose(t.index_1, i1, rtol=1e-6) and np.allclose(t.index_2, i2, rtol=1e-6)
                assert t.values.shape == (7, 7)


def timed_names() -> list[str]:
    names = built_names()
    return names if names[0].startswith("no-cells") else [n for n in names if one(n).cell.truth]


TIMED = timed_names()


# re-simulated corners: tt, and the fast corner ff (its Liberty's numbers checked the same way)
RESIM = ["tt", "ff"]


@pytest.mark.parametrize("corner", RESIM)
@pytest.mark.parametrize("name", TIMED)
def test_one_arc_resimulates_within_10_percent(name, corner, tmp_path):
    b = one(name)
    net = netlist(b, tmp_path)
    problems, figures = resim.check(LIBS[corner], b.cell, net, b.top, corner, tmp_path)
    assert figures, f"{name}: no timing arc in the Liberty"
    assert problems == [], problems


def _halved(text: str, cell: str, point=(3, 3)) -> str:
    """The Liberty with the cell's first cell_rise entry at `point` halved."""
    start = text.index(f'cell ("{cell}")')
    t = text.index("cell_rise", start)
    v = text.index("values(", t)
    rows_end = text.index(");", v)
    rows = text[v:rows_end].split('"')[1::2]
    vals = [[float(x) for x in r.split(",")] for r in rows]
    vals[point[0]][point[1]] /= 2
    body = "values( \\\n" + ", \\\n".join(
        " " * 24 + '"' + ", ".join(liberty._num(x) for x in r) + '"' for r in vals)
    return text[:v] + body + text[rows_end:]


def test_halved_delay_is_caught(tmp_path):
    """Twin: inv_1's cell_rise at the checked point halved in a copy of the tt Liberty."""
    b = one("splab130__inv_1")
    bad = tmp_path / "damaged.lib"
    bad.write_text(_halved(LIBS["tt"].read_text(), b.cell.name))
    net = netlist(b, tmp_path)
    problems, _ = resim.check(bad, b.cell, net, b.top, "tt", tmp_path / "sim")
    assert len(problems) == 1 and "cell_rise" in problems[0], problems


def test_inv_1_full_characterization_equals_committed(tmp_path):
    b = one("splab130__inv_1")
    net = netlist(b, tmp_path)
    for corner in CORNERS:
        res = engine.characterize(b.cell, net, b.top, corner, tmp_path / corner)
        fresh = "\n".join(liberty.cell_group(b.cell, res, area(b)))
        text = LIBS[corner].read_text()
        start = text.index(f'    cell ("{b.cell.name}")')
        committed = text[start:text.index("\n    }\n", start) + 6]
        assert compare.texts(committed, fresh, f"{corner} {b.cell.name}") == []


def test_unknown_cell_in_liberty_and_missing_file(tmp_path):
    with pytest.raises(InputError, match="cannot read Liberty"):
        libparse.read_library(tmp_path / "none.lib")
    lib = libparse.read_library(LIBS["tt"])
    with pytest.raises(KeyError):
        resim.first_arc(lib, "splab130__nope")


def test_interpolation_hits_table_points_and_lines():
    t = libparse.Table(np.array([0.0, 1.0]), np.array([0.0, 2.0]), np.array([[1.0, 3.0], [2.0, 4.0]]))
    assert t.at(0.0, 2.0) == 3.0
    assert t.at(0.5, 1.0) == pytest.approx(2.5)
    assert t.at(2.0, 0.0) == pytest.approx(3.0)      # linear extrapolation, as STA tools do
