"""Nothing from a submission is run or sourced: a .magicrc, Tcl or Python file in SUB is ignored,
and a .mag is turned into GDS by Magic started with the kit's rc file in the scratch folder."""
from __future__ import annotations

import json
import os
from pathlib import Path

import pytest


import grade_gds as G
from grade_fake_runner import fake_options
from splab130.grade import grader
from splab130.grade.labdata import load_lab
from splab130.grade.magic_io import gds_to_mag
from hang import HANG_S

TESTS = Path(__file__).resolve().parent
LAB = """
lab = 98
title = "safety"
[cells.splab130__t1]
points = { drc = 1, lvs = 1, template = 1 }
[end]
"""


def test_submission_scripts_are_never_run(tmp_path):
    lab_toml = tmp_path / "lab98" / "criteria.toml"
    lab_toml.parent.mkdir()
    lab_toml.write_text(LAB)
    lab = load_lab(98, lab_toml)
    src = G.good(tmp_path / "draw", "splab130__t1")
    sub = tmp_path / "sub"
    gds_to_mag(src, "splab130__t1", sub)
    marker = tmp_path / "PWNED"
    trap = f"exec touch {marker}\n"
    (sub / ".magicrc").write_text(trap)
    (sub / "magicrc").write_text(trap)
    (sub / "splab130__t1.tcl").write_text(trap)
    (sub / "conftest.py").write_text(f"open({str(marker)!r}, 'w').close()\n")
    (sub / "sitecustomize.py").write_text(f"open({str(marker)!r}, 'w').close()\n")
    opts = fake_options({}, tmp_path / "calls.jsonl", jobs=1, scratch=tmp_path / "scratch")
    report, out = grader.grade(lab, sub, tmp_path / "out", opts, progress=lambda s: None)
    assert not marker.exists()
    scratch = tmp_path / "scratch" / "s0001" / "splab130__t1"
    assert sorted(p.name for p in scratch.iterdir() if not p.name.startswith("_")) == ["checks", "splab130__t1.gds", "splab130__t1.mag"]
    call = json.loads((tmp_path / "calls.jsonl").read_text().splitlines()[0])
    assert call["gds"] == str(scratch / "splab130__t1.gds")
    assert report.points == report.max_points == 3


def test_mag_pointing_at_another_file_is_stripped(tmp_path):
    lab_toml = tmp_path / "lab98" / "criteria.toml"
    lab_toml.parent.mkdir()
    lab_toml.write_text(LAB)
    lab = load_lab(98, lab_toml)
    src = G.good(tmp_path / "draw", "splab130__t1")
    sub = tmp_path / "sub"
    mag = gds_to_mag(src, "splab130__t1", sub)
    secret = tmp_path / "secret.gds"
    G.write(secret, G.frame_cell("splab130__t1", width=9.2))
    text = mag.read_text().replace("<< end >>", f"string GDS_FILE {secret}\nstring GDS_START 0\n<< end >>")
    mag.write_text(text)
    opts = fake_options({}, jobs=1, scratch=tmp_path / "scratch")
    grader.grade(lab, sub, tmp_path / "out", opts, progress=lambda s: None)
    copied = (tmp_path / "scratch" / "s0001" / "splab130__t1" / "splab130__t1.mag").read_text()
    assert "GDS_FILE" not in copied and str(secret) not in copied
    import gdstk
    (x0, _), (x1, _) = gdstk.read_gds(str(tmp_path / "scratch" / "s0001" / "splab130__t1" / "splab130__t1.gds")).top_level()[0].bounding_box()
    assert x1 - x0 < 2.0     # the cell's own drawing, not the 9.2 um file it pointed at


def test_a_tool_past_its_timeout_leaves_the_cell_not_graded_not_zero(tmp_path):
    """The real engine with a timeout no tool meets: the criteria that run a tool are "not graded:
    the machine was too slow (magic after 0.001 s), grade it again", the rest graded as usual."""
    lab = load_lab(2).only("splab130__mux2_1")
    sub = tmp_path / "sub"
    G.good(sub, "splab130__mux2_1", width=4.6)
    opts = grader.Options(jobs=2, tool_timeout=0.001, scratch=tmp_path / "scratch")   # the real engine
    report, out = grader.grade(lab, sub, tmp_path / "out", opts, progress=lambda s: None)
    assert (out / "report.md").is_file()
    scores = {s.criterion: s for s in report.cells[0].scores}
    for crit in ("drc", "lvs", "function", "template"):    # Magic (DRC, extraction) runs out of time
        assert scores[crit].status == "not graded", scores[crit]
        assert scores[crit].reason == "not graded: the machine was too slow (magic after 0.001 s), grade it again"
    for crit in ("yield", "original"):                     # no tool: graded as usual
        assert scores[crit].status == "graded", scores[crit]
    js = json.loads((out / "report.json").read_text())
    assert js["status"] == "incomplete" and js["cells"][0]["status"] == "not graded"


# ---------------------------------------------------------------- hostile submissions
def _fake_grade(tmp_path, sub, lab=None, **fake):
    """Grade SUB on the stand-in engine (every check it is asked for passes): what intake lets through."""
    if lab is None:
        lab_toml = tmp_path / "lab98" / "criteria.toml"
        lab_toml.parent.mkdir(exist_ok=True)
        lab_toml.write_text(LAB)
        lab = load_lab(98, lab_toml)
    opts = fake_options(fake, tmp_path / "calls.jsonl", jobs=1, scratch=tmp_path / "scratch")
    report, out = grader.grade(lab, sub, tmp_path / "out", opts, progress=lambda s: None)
    assert (out / "report.md").is_file()
    return report


def _faults(report) -> str:
    return " | ".join(s.reason for c in report.cells for s in c.scores if s.reason)


def test_a_reference_marker_in_a_student_folder_grades_the_student(tmp_path):
    """A file named REFERENCE (the old marker) never makes the grader grade the project's cells."""
    lab = load_lab(2)
    sub = tmp_path / "sub"
    sub.mkdir()
    (sub / "REFERENCE").write_text('backend = "../../../tmp"\n')
    report = _fake_grade(tmp_path, sub, lab)
    assert report.points == 0
    assert all(s.reason for c in report.cells for s in c.scores)
    assert not (tmp_path / "scratch").exists() or not any((tmp_path / "scratch").glob("*/*.gds"))


def test_the_reference_is_the_lab_folder_itself_not_a_copy_or_a_link(tmp_path):
    from splab130.grade.labdata import labs_dir
    from splab130.grade.reference import is_reference_folder
    lab = load_lab(2)
    own = labs_dir() / "lab2" / "reference"
    assert is_reference_folder(lab, own)
    copy = tmp_path / "reference"
    copy.mkdir()
    for p in own.iterdir():
        (copy / p.name).write_bytes(p.read_bytes())
    assert not is_reference_folder(lab, copy)
    link = tmp_path / "link"
    link.symlink_to(own)
    assert not is_reference_folder(lab, link)
    assert not is_reference_folder(load_lab(3), own)      # another lab's reference folder


def test_reference_path_name_is_checked():
    import pytest
    from splab130.errors import InputError
    from splab130.grade.reference import reference_folder
    with pytest.raises(InputError):
        reference_folder(load_lab(2), "../../x")


def test_subcell_names_never_reach_a_tool(tmp_path):
    """A subcell named with ../ is flattened away: Magic sees one flat cell and writes nothing outside."""
    import gdstk
    inner = G.frame_cell("../../escaped")
    top = gdstk.Cell("splab130__t1")
    top.add(gdstk.Reference(inner))
    sub = tmp_path / "sub"
    G.write(sub / "splab130__t1.gds", top, inner)
    report = _fake_grade(tmp_path, sub)
    graded = tmp_path / "scratch" / "s0001" / "splab130__t1" / "splab130__t1.gds"
    lib = gdstk.read_gds(str(graded))
    assert [c.name for c in lib.cells] == ["splab130__t1"] and not lib.cells[0].references
    assert report.points == report.max_points      # the instance draws the cell: graded as that cell


def test_deep_nesting_and_huge_arrays_are_bounded(tmp_path):
    import gdstk
    cells = [G.frame_cell("splab130__leaf")]
    for k in range(40):                              # 40 levels
        c = gdstk.Cell(f"lvl{k}")
        c.add(gdstk.Reference(cells[-1]))
        cells.append(c)
    top = gdstk.Cell("splab130__t1")
    top.add(gdstk.Reference(cells[-1]))
    sub = tmp_path / "deep"
    G.write(sub / "splab130__t1.gds", top, *cells)
    (tmp_path / "a").mkdir()
    report = _fake_grade(tmp_path / "a", sub)
    assert report.points == 0 and "nested" in _faults(report)
    for n, why in ((30_000, "shapes once subcells and arrays"), (60_000, "array whose column or row count")):
        arr = gdstk.Cell("splab130__t1")       # 60 000 does not fit GDS's field: read back as 2**64-1
        arr.add(gdstk.Reference(G.frame_cell("blob"), columns=n, rows=n, spacing=(2, 3)))
        sub = tmp_path / f"array{n}"
        G.write(sub / "splab130__t1.gds", arr, G.frame_cell("blob"))
        assert (sub / "splab130__t1.gds").stat().st_size < 4000
        (tmp_path / f"b{n}").mkdir()
        report = _fake_grade(tmp_path / f"b{n}", sub)
        assert report.points == 0 and why in _faults(report)


def test_a_boundary_millimetres_wide_is_refused(tmp_path):
    sub = tmp_path / "sub"
    c = G.frame_cell("splab130__t1")
    G.box(c, "prBoundary", 0, 0, 3000.0, 2.72)
    G.write(sub / "splab130__t1.gds", c)
    report = _fake_grade(tmp_path, sub)
    assert report.points == 0 and "beyond the" in _faults(report)


def test_any_database_unit_grades_the_same_cell(tmp_path):
    """The same cell saved with a 1 nm user unit is read in um: full marks, same graded geometry."""
    import gdstk
    sub = tmp_path / "sub"
    cell = G.frame_cell("splab130__t1")
    sub.mkdir()
    lib = gdstk.Library(unit=1e-9, precision=1e-9)
    big = cell.copy("splab130__t1")
    for p in big.polygons:
        p.scale(1000)
    lib.add(big)
    lib.write_gds(str(sub / "splab130__t1.gds"))
    report = _fake_grade(tmp_path, sub)
    assert report.points == report.max_points, _faults(report)
    graded = gdstk.read_gds(str(tmp_path / "scratch" / "s0001" / "splab130__t1" / "splab130__t1.gds"))
    assert graded.unit == 1e-6
    (x0, y0), (x1, y1) = graded.top_level()[0].bounding_box()
    assert abs(x1 - x0 - 1.38 - 0.38) < 1e-6 and abs(y1 - 2.91 - 0.24 + 0.24) < 1


def test_a_stray_shape_on_the_starter_is_not_a_drawing(tmp_path):
    """Starter plus one met2 square scores nothing: the criteria need a device."""
    sub = tmp_path / "sub"
    c = G.frame_cell("splab130__t1", drawn=False)
    G.box(c, "met2", 0.3, 0.5, 0.8, 1.0)
    G.write(sub / "splab130__t1.gds", c)
    report = _fake_grade(tmp_path, sub)
    assert report.points == 0 and "devices its schematic needs" in _faults(report)


def test_shapes_far_outside_the_boundary_lose_template(tmp_path):
    sub = tmp_path / "sub"
    c = G.frame_cell("splab130__t1")
    G.box(c, "met2", 20.0, 0.5, 20.5, 1.0)
    G.write(sub / "splab130__t1.gds", c)
    report = _fake_grade(tmp_path, sub)
    lost = {s.criterion for s in report.cells[0].scores if s.points < s.max_points}
    assert lost == {"template", "drc"}, _faults(report)
    assert "outside the prBoundary" in _faults(report)


def test_gds_and_mag_both_says_which_was_graded(tmp_path):
    sub = tmp_path / "sub"
    src = G.good(sub, "splab130__t1")
    gds_to_mag(src, "splab130__t1", sub)
    report = _fake_grade(tmp_path, sub)
    md = (tmp_path / "out" / "report.md").read_text()
    assert "splab130__t1.gds is graded" in md and report.points == report.max_points


def test_mag_use_line_with_a_path_is_refused(tmp_path):
    sub = tmp_path / "sub"
    mag = gds_to_mag(G.good(tmp_path / "draw", "splab130__t1"), "splab130__t1", sub)
    mag.write_text(mag.read_text().replace("<< end >>", "use secret secret_0 /etc\ntransform 1 0 0 0 1 0\nbox 0 0 1 1\n<< end >>"))
    report = _fake_grade(tmp_path, sub)
    assert report.points == 0 and "subcells must be plain names" in _faults(report)


def test_label_text_that_is_not_a_net_name_is_dropped_and_said(tmp_path):
    import gdstk
    sub = tmp_path / "sub"
    c = G.frame_cell("splab130__t1")
    l, d = __import__("splab130.rules", fromlist=["rules"]).rules().gds("li1", "label")
    c.add(gdstk.Label("[exec touch pwned]", (0.5, 0.5), layer=l, texttype=d))
    G.write(sub / "splab130__t1.gds", c)
    _fake_grade(tmp_path, sub)
    md = (tmp_path / "out" / "report.md").read_text()
    assert "dropped" in md
    graded = gdstk.read_gds(str(tmp_path / "scratch" / "s0001" / "splab130__t1" / "splab130__t1.gds"))
    assert not graded.top_level()[0].labels


def test_non_utf8_file_names_give_a_report_not_a_traceback(tmp_path):
    sub = tmp_path / "sub"
    sub.mkdir()
    os.mkdir(os.path.join(os.fsencode(sub), b"x"))
    open(os.path.join(os.fsencode(sub), b"splab130__t1\xff.gds"), "wb").write(b"junk")
    open(os.path.join(os.fsencode(sub), b"t1_\xfe\xff.mag"), "wb").write(b"junk")
    report = _fake_grade(tmp_path, sub)
    assert report.points == 0
    assert "no splab130__t1.gds" in (tmp_path / "out" / "report.md").read_text()


def test_make_grade_keeps_a_hostile_folder_name_as_text(tmp_path):
    """make expands $(...) and the shell runs backticks: neither may happen to SUB."""
    import subprocess
    root = TESTS.parent
    sub = tmp_path / "a b`touch splab130_pwn1`$(shell touch splab130_pwn2)"
    sub.mkdir()
    res = subprocess.run(["make", "-s", "-C", str(root), "grade", "LAB=2", f"SUB={sub}", "JOBS=1"],
                         capture_output=True, text=True, timeout=HANG_S)
    assert not list(root.glob("splab130_pwn*")) and not list(Path.cwd().glob("splab130_pwn*"))
    assert res.returncode != 0 and "is empty" in res.stdout + res.stderr, res.stdout + res.stderr


def test_a_mag_magic_cannot_read_is_said_so(tmp_path):
    """Not "the top cell holds no shapes": the file itself is at fault, in Magic's words."""
    sub = tmp_path / "sub"
    sub.mkdir()
    (sub / "splab130__t1.mag").write_text("garbage line\n<< nonsense >>\nrect 1 2\n")
    report = _fake_grade(tmp_path, sub)
    assert report.points == 0
    assert "Magic could not read splab130__t1.mag" in _faults(report) and "no shapes" not in _faults(report)


@pytest.mark.parametrize("key,what", [("max_shapes", "shapes"), ("max_vertices", "vertices"),
                                      ("max_labels", "labels"), ("max_depth", "nested")])
def test_every_count_bound_is_a_gate_on_both_sides(key, what, tmp_path):
    """The work a tool gets is bounded by counts before it runs (never by seconds): a cell drawn as
    a 3 x 2 array of a labelled subcell, two levels deep, passes with each limit at its own count
    and fails with the limit one below it."""
    import gdstk
    from splab130.grade.intake import flatten
    from splab130.grade.labdata import load_lab
    leaf = G.frame_cell("leaf")
    l, d = __import__("splab130.rules", fromlist=["rules"]).rules().gds("li1", "label")
    leaf.add(gdstk.Label("A", (0.5, 0.5), layer=l, texttype=d), gdstk.FlexPath([(0.1, 1.0), (1.0, 1.0)], 0.17))
    mid = gdstk.Cell("mid").add(gdstk.Reference(leaf, columns=3, rows=2, spacing=(1.38, 2.72)))
    top = gdstk.Cell("splab130__t1").add(gdstk.Reference(mid))
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(top, mid, leaf)
    n_leaf_polys = len(leaf.polygons)
    path_vertices = sum(q.size for q in leaf.paths[0].to_polygons())
    exact = {"max_shapes": 6 * (n_leaf_polys + 1), "max_vertices": 6 * (4 * n_leaf_polys + path_vertices),
             "max_labels": 6, "max_depth": 2}
    base = dict(load_lab(2).limits, max_extent_um=50.0)
    for limit, ok in ((exact[key], True), (exact[key] - 1, False)):
        flat, faults = flatten(lib, "splab130__t1", tmp_path / f"{limit}.gds", {**base, key: limit})
        assert (flat is not None) is ok, (key, limit, [f.message for f in faults])
        if not ok:
            assert faults[0].kind == "too_large" and what in faults[0].message, faults[0].message
