"""Lab 1 cells: the build, the manifest, the plans and the data files (fast; no EDA tool but yosys)."""
from __future__ import annotations

import dataclasses
import json

import gdstk
import pytest

from splab130.cells import build, template_cells
from splab130.cells.backends import gdstk_backend
from splab130.cells.backends.plan_nets import assign_nets
from splab130.cells.library import all_cells, load, port_mismatches, verilog_mismatches
from splab130.cells.plan import Box
from splab130.cells.report import kit_sizes
from splab130.errors import InputError
from splab130.rules import rules

LAB1 = [c.short for c in all_cells(1)]
R = rules()


def test_lab1_has_the_family():
    assert set(LAB1) == {"inv_1", "inv_2", "buf_2", "tap", "fill_1", "fill_2", "conb_1"}


@pytest.fixture
def tmp_build(tmp_path, monkeypatch):
    monkeypatch.setattr(build, "BUILD", tmp_path / "build")
    monkeypatch.setattr(build, "ROOT", tmp_path)
    return tmp_path


def test_build_writes_every_cell_and_the_manifest(tmp_build, monkeypatch, capsys):
    rc = build.main(["-j", "2", "--path", "gdstk", "--lab", "1"])
    out = capsys.readouterr().out
    assert rc == 0, out
    assert f"[cells] 1/{len(LAB1)} gdstk splab130__" in out
    data = json.loads((tmp_build / "build" / "manifest.json").read_text())["cells"]
    assert set(data) == {load(s).name for s in LAB1}
    for name, entry in data.items():
        gds = tmp_build / entry["gds"]["gdstk"]
        assert (build.Path(entry["cdl"])).is_file() and entry["cdl"].endswith(f"{name.split('__')[1]}.cdl")
        lib = gdstk.read_gds(str(gds))
        assert [c.name for c in lib.top_level()] == [entry["top"]["gdstk"]] == [name]
        assert entry["height"] == R.template["row"]["height"]
        sites = entry["width"] / R.template["row"]["site_width"]
        assert abs(sites - round(sites)) < 1e-9
        (x0, y0), (x1, y1) = lib.top_level()[0].bounding_box()
        assert x0 <= 0 and x1 >= entry["width"] - 1e-9


def test_a_missing_family_fails_one_line_and_the_build_goes_on(tmp_build, monkeypatch, capsys):
    real = build.load
    monkeypatch.setattr(build, "load", lambda n: dataclasses.replace(real(n), family="nosuch") if n == "inv_1" else real(n))
    rc = build.main(["-j", "1", "--path", "gdstk", "inv_1", "tap"])
    out = capsys.readouterr().out
    assert rc == 1
    assert "FAILED: no generator module splab130.cells.nosuch" in out
    assert "gdstk splab130__tap" in out


@pytest.mark.parametrize("short", LAB1)
def test_plan_nets_pins_and_frame(short):
    c = load(short)
    plan = template_cells.plan(c)
    nodes, nets = assign_nets(plan)           # raises on a short between two named nets
    assert set(p.name for p in plan.pins) == set(c.ports)
    for m in plan.mos:
        assert {m.d, m.s, m.g} <= set(nets) | set(c.ports)
        want = c.devices
        assert any(abs(m.w - d["w"]) < 1e-9 and abs(m.l - d["l"]) < 1e-9 for d in want.values()), m
    row = R.template["row"]
    assert plan.height == row["height"]
    for name in ("VGND", "VPWR"):
        rail = next(p for p in plan.pins if p.name == name)
        assert rail.layer == "met1" and abs(rail.box.h - row["rail_width"]) < 1e-9 and rail.box.w == plan.width
    for p in plan.pins:
        if p.name in c.inputs + c.outputs:
            assert p.layer == row["pin_layer"]


@pytest.mark.parametrize("short", LAB1)
def test_no_cell_larger_than_its_kit_neighbour(short):
    c = load(short)
    plan = template_cells.plan(c)
    kw, kh = kit_sizes()[c.nearest_kit]
    assert plan.width * plan.height <= kw * kh + 1e-9


def test_devices_match_the_cdl():
    for short in LAB1:
        c = load(short)
        plan = template_cells.plan(c)
        cdl = [l.split() for l in c.cdl.read_text().splitlines() if l.startswith("X")]
        ws = sorted(round(float(next(t for t in l if t.startswith("w="))[2:]), 3) for l in cdl)
        assert ws == sorted(round(m.w, 3) for m in plan.mos), short


@pytest.mark.parametrize("short", LAB1)
def test_data_files_agree(short):
    c = load(short)
    assert port_mismatches(c) == []
    assert verilog_mismatches(c) == []


def test_verilog_check_catches_a_wrong_truth_row():
    c = load("inv_1")
    bad = dataclasses.replace(c, truth={"columns": ["A", "Y"], "rows": [[0, 0], [1, 0]]})
    assert len(verilog_mismatches(bad)) == 1


def test_port_check_catches_a_reordered_cdl(tmp_path):
    c = load("inv_1")
    cdl = tmp_path / "inv_1.cdl"
    cdl.write_text(c.cdl.read_text().replace("A VGND VNB VPB VPWR Y", "Y VGND VNB VPB VPWR A"))
    assert port_mismatches(dataclasses.replace(c, cdl=cdl))


def test_plan_check_catches_a_short():
    plan = template_cells.plan(load("inv_1"))
    y = next(p for p in plan.pins if p.name == "Y")
    plan.add("li1", Box(y.box.x0, -0.1, y.box.x1, y.box.y0))      # Y wire down into the VGND rail
    with pytest.raises(InputError, match="joins nets"):
        assign_nets(plan)


def test_gdstk_labels_pins_on_kit_purposes(tmp_path):
    plan = template_cells.plan(load("inv_1"))
    gds = tmp_path / "inv_1.gds"
    gdstk_backend.render(plan, gds)
    cell = gdstk.read_gds(str(gds)).top_level()[0]
    texts = {(l.text, l.layer, l.texttype) for l in cell.labels}
    assert ("A", *R.gds("li1", "label")) in texts
    assert ("VPWR", *R.gds("met1", "label")) in texts
    assert ("VNB", *R.gds("pwell", "label")) in texts
    assert ("VPB", *R.gds("nwell", "label")) in texts
    pin = R.gds("li1", "pin")
    assert cell.get_polygons(layer=pin[0], datatype=pin[1])


def test_gdstk_rejects_an_unknown_layer(tmp_path):
    plan = template_cells.plan(load("tap"))
    plan.add("nosuchlayer", Box(0, 0, 1, 1))
    with pytest.raises(InputError, match="nosuchlayer"):
        gdstk_backend.render(plan, tmp_path / "x.gds")


def test_a_failed_library_build_names_its_error(tmp_build, monkeypatch):
    """ensure_built runs the builder in a subprocess: when it fails, the one-line error names what
    the builder said on stderr (its stdout holds only progress)."""
    fake = tmp_build / "fake_python"
    fake.write_text("#!/bin/sh\necho '[cells] 1/2 gdstk splab130__inv_1'\necho 'cells: error: no module x' >&2\nexit 1\n")
    fake.chmod(0o755)
    monkeypatch.setattr(build.sys, "executable", str(fake))
    monkeypatch.setattr(build, "stale", lambda *a, **k: True)
    with pytest.raises(build.ToolError, match="no module x"):
        build.ensure_built(jobs=1)
