"""Nothing from a submission is run or sourced: a .magicrc, Tcl or Python file in SUB is ignored,
and a .mag is turned into GDS by Magic started with the kit's rc file in the scratch folder."""
from __future__ import annotations

import json
import os
from pathlib import Path


import grade_gds as G
from splab130.grade import grader
from splab130.grade.labdata import load_lab
from splab130.grade.magic_io import gds_to_mag

TESTS = Path(__file__).resolve().parent
LAB = """
lab = 98
title = "safety"
[cells.splab130__t1]
points = { drc = 1, lvs = 1, template = 1 }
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
    env = dict(os.environ, PYTHONPATH=f"{TESTS}{os.pathsep}{os.environ.get('PYTHONPATH', '')}",
               SPLAB130_FAKE="{}", SPLAB130_FAKE_LOG=str(tmp_path / "calls.jsonl"))
    opts = grader.Options(jobs=1, runner="grade_fake_runner:check_cell", env=env, scratch=tmp_path / "scratch")
    report, out = grader.grade(lab, sub, tmp_path / "out", opts, progress=lambda s: None)
    assert not marker.exists()
    scratch = tmp_path / "scratch" / "splab130__t1"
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
    env = dict(os.environ, PYTHONPATH=f"{TESTS}{os.pathsep}{os.environ.get('PYTHONPATH', '')}", SPLAB130_FAKE="{}")
    opts = grader.Options(jobs=1, runner="grade_fake_runner:check_cell", env=env, scratch=tmp_path / "scratch")
    grader.grade(lab, sub, tmp_path / "out", opts, progress=lambda s: None)
    copied = (tmp_path / "scratch" / "splab130__t1" / "splab130__t1.mag").read_text()
    assert "GDS_FILE" not in copied and str(secret) not in copied
    import gdstk
    (x0, _), (x1, _) = gdstk.read_gds(str(tmp_path / "scratch" / "splab130__t1" / "splab130__t1.gds")).top_level()[0].bounding_box()
    assert x1 - x0 < 2.0     # the cell's own drawing, not the 9.2 um file it pointed at


def test_absurdly_small_tool_timeout_fails_checks_not_the_grade(tmp_path):
    lab = load_lab(2).only("splab130__mux2_1")
    sub = tmp_path / "sub"
    G.good(sub, "splab130__mux2_1", width=4.6)
    opts = grader.Options(jobs=2, tool_timeout=0.001, scratch=tmp_path / "scratch")   # the real engine
    report, out = grader.grade(lab, sub, tmp_path / "out", opts, progress=lambda s: None)
    assert (out / "report.md").is_file()
    scores = {s.criterion: s for s in report.cells[0].scores}
    assert scores["drc"].points == 0
    for crit in ("lvs", "function"):    # extraction (Magic) times out before netgen and ngspice
        assert scores[crit].points == 0 and "timed out" in scores[crit].reason, scores[crit]
