"""The committed Liberty files (views/lib/) against the cells and against ngspice.

Their structure (cells, pins, functions, areas from the GDS, arcs, the kit's table indices) is
regenerated here from the committed numbers, and inv_1 (a single arc) is characterized in full at
every corner and must equal its committed tables within float noise. The numbers themselves are
re-simulated by an independent bench, every entry type of every cell at every corner
(test_views_resim.py).
"""
from __future__ import annotations

import dataclasses

import numpy as np
import pytest

from splab130.characterize import compare, engine, geometry, libparse, liberty
from splab130.errors import InputError
from views_fixtures import LIBS, built, netlist, one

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
        liberty.results_from(lib, dataclasses.replace(one("splab130__inv_1").cell, name="splab130__nope"), "tt")


def test_interpolation_hits_table_points_and_lines():
    t = libparse.Table(np.array([0.0, 1.0]), np.array([0.0, 2.0]), np.array([[1.0, 3.0], [2.0, 4.0]]))
    assert t.at(0.0, 2.0) == 3.0
    assert t.at(0.5, 1.0) == pytest.approx(2.5)
    assert t.at(2.0, 0.0) == pytest.approx(3.0)      # linear extrapolation, as STA tools do
