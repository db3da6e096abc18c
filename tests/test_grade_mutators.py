"""The mutators on kit cells read at run time (test input only, nothing copied into the repo)."""
from __future__ import annotations

import os
from pathlib import Path

import klayout.db as kdb
import pytest

from splab130.grade import mutants
from splab130.rules import rules

KIT_GDS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"


def kit_cell(name: str, tmp_path: Path) -> Path:
    src = kdb.Layout()
    src.read(str(KIT_GDS))
    out = kdb.Layout()
    out.dbu = src.dbu
    out.create_cell(name).copy_tree(src.cell(name))
    p = tmp_path / f"{name}.gds"
    out.write(str(p))
    return p


def texts(p: Path) -> list[tuple[str, int, int]]:
    ly = kdb.Layout()
    ly.read(str(p))
    top = ly.top_cell()
    out = []
    for purpose in ("pin", "label"):
        li = ly.find_layer(*rules().gds("li1", purpose))
        if li is not None:
            out += [(s.text_string, s.text.x, s.text.y) for s in top.shapes(li).each(kdb.Shapes.STexts)]
    return sorted(out)


def count(p: Path, layer: str) -> int:
    ly = kdb.Layout()
    ly.read(str(p))
    return ly.top_cell().shapes(ly.layer(*rules().gds(layer))).size()


def test_swap_labels(tmp_path):
    src = kit_cell("sky130_fd_sc_hd__mux2_1", tmp_path)
    dst = mutants.make("swap_labels", src, "sky130_fd_sc_hd__mux2_1", tmp_path / "m.gds", a="A0", b="A1")
    before, after = texts(src), texts(dst)
    swap = {"A0": "A1", "A1": "A0"}
    assert after == sorted((swap.get(t, t), x, y) for t, x, y in before) != before


def test_move_pin_off_leaves_li1(tmp_path):
    src = kit_cell("sky130_fd_sc_hd__inv_1", tmp_path)
    dst = mutants.make("move_pin_off", src, "sky130_fd_sc_hd__inv_1", tmp_path / "m.gds", pin="A")
    ly = kdb.Layout()
    ly.read(str(dst))
    li = kdb.Region(ly.top_cell().begin_shapes_rec(ly.layer(*rules().gds("li1"))))
    (_, x, y), = [t for t in texts(dst) if t[0] == "A"]
    assert not li.interacting(kdb.Region(kdb.Box(x - 1, y - 1, x + 1, y + 1))).count()
    assert [t for t in texts(dst) if t[0] != "A"] == [t for t in texts(src) if t[0] != "A"]


def test_single_licon_removes_one(tmp_path):
    src = kit_cell("sky130_fd_sc_hd__inv_1", tmp_path)
    dst = mutants.make("single_licon", src, "sky130_fd_sc_hd__inv_1", tmp_path / "m.gds")
    assert count(dst, "licon1") == count(src, "licon1") - 1


def test_open_node_removes_every_licon_of_the_net(tmp_path):
    src = kit_cell("sky130_fd_sc_hd__mux2_1", tmp_path)
    dst = mutants.make("open_node", src, "sky130_fd_sc_hd__mux2_1", tmp_path / "m.gds", net="X")
    assert count(dst, "licon1") < count(src, "licon1")
    ly, top = mutants._open(dst, "sky130_fd_sc_hd__mux2_1")
    assert mutants._net_shapes(ly, top, "X", "licon1").is_empty()


def test_unknown_mutator_one_line(tmp_path):
    with pytest.raises(Exception, match="unknown mutator"):
        mutants.make("nope", tmp_path / "x.gds", "c", tmp_path / "y.gds")


def _ours(short: str, tmp_path: Path) -> tuple[Path, str]:
    """One of our cells drawn from its plan (the gdstk path) into tmp_path."""
    from splab130.cells.backends.gdstk_backend import render
    from splab130.cells.build import plan_of
    from splab130.cells.library import load
    d = load(short)
    p = tmp_path / f"{short}.gds"
    render(plan_of(d), p)
    return p, d.name


def test_contact_series_node_adds_one_cut_on_the_series_node(tmp_path):
    src, cell = _ours("nand2_1", tmp_path)
    dst = mutants.make("contact_series_node", src, cell, tmp_path / "m.gds")
    assert count(dst, "licon1") == count(src, "licon1") + 1
    ly, top = mutants._open(dst, cell)
    # the new cut joins the series node to Y: Y's net now holds one more licon
    before = mutants._net_shapes(*mutants._open(src, cell), "Y", "licon1").count()
    assert mutants._net_shapes(ly, top, "Y", "licon1").count() == before + 1


def test_contact_series_node_twin_without_series_node_fails(tmp_path):
    """An inverter has no contactless node between gates: the mutator says so in one line."""
    src, cell = _ours("inv_1", tmp_path)
    with pytest.raises(Exception, match="no series node"):
        mutants.make("contact_series_node", src, cell, tmp_path / "m.gds")


def test_open_column_removes_one_nfet_column(tmp_path):
    src, cell = _ours("buf_4", tmp_path)
    dst = mutants.make("open_column", src, cell, tmp_path / "m.gds", net="X", index=0)
    removed = count(src, "licon1") - count(dst, "licon1")
    assert removed == 2           # the column's two cuts (yield: two per column)
    with pytest.raises(Exception, match="no column 2"):
        mutants.make("open_column", src, cell, tmp_path / "m2.gds", net="X", index=2)
