"""The grader's own logic (intake, scoring, report, bad input, time limits) with a fake check engine."""
from __future__ import annotations

import contextlib
import json
import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import gdstk
import pytest

import grade_gds as G
from grade_fake_runner import fake_options
from splab130.grade import grader
from splab130.grade.labdata import load_lab
from hang import HANG_S

CELLS = ["splab130__t1", "splab130__t2"]
LAB = """
lab = 99
title = "test lab"
[limits]
cell_slack_s = 5.0
max_file_bytes = 200_000
[cells.splab130__t1]
points = { drc = 2, lvs = 1, function = 1, yield = 1, template = 1 }
[cells.splab130__t2]
points = { drc = 2, lvs = 1, template = 1 }
[end]
"""


@pytest.fixture
def lab(tmp_path):
    p = tmp_path / "lab99" / "criteria.toml"
    p.parent.mkdir()
    p.write_text(LAB)
    return load_lab(99, p)


@pytest.fixture
def sub(tmp_path):
    d = tmp_path / "sub"
    for c in CELLS:
        G.good(d, c)
    return d


def run(lab, sub, tmp_path, fake=None, **kw):
    opts = fake_options(fake, tmp_path / "calls.jsonl", tmp_path / "events.txt", jobs=kw.pop("jobs", 2),
                        scratch=tmp_path / "scratch", **kw)
    report, out = grader.grade(lab, sub, tmp_path / "out", opts, progress=lambda s: None)
    return report, json.loads((out / "report.json").read_text())


def lost(js) -> dict[str, set]:
    return {c["cell"]: {s["criterion"] for s in c["scores"] if s["points"] < s["max_points"]} for c in js["cells"]}


def events(tmp_path) -> list[list[str]]:
    p = tmp_path / "events.txt"
    return [l.split() for l in p.read_text().splitlines()] if p.exists() else []


def most_at_once(tmp_path) -> int:
    """The most cells whose checks had started and not yet ended, by the order of the fake's events."""
    now = most = 0
    for ev in events(tmp_path):
        now += {"start": 1, "end": -1}.get(ev[0], 0)
        most = max(most, now)
    return most


def alive(pid: int) -> bool:
    try:
        stat = Path(f"/proc/{pid}/stat").read_text()
    except (FileNotFoundError, ProcessLookupError):
        return False
    return stat.rsplit(")", 1)[1].split()[0] != "Z"     # a zombie has ended, it only waits to be reaped


SPAWNED = {"worker", "group-child", "group-grandchild", "tool-child", "tool-grandchild"}


@contextlib.contextmanager
def spawned(tmp_path):
    """Yields left(): the processes the fake's "spawn" started (by the pids it wrote) still alive
    after grading. A failed test must not leave its sleepers behind: they are killed at the end."""
    def pids() -> dict[str, int]:
        return {ev[1]: int(ev[2]) for ev in events(tmp_path) if ev[0] == "pid"}

    def left() -> dict[str, int]:
        assert set(pids()) == SPAWNED
        for _ in range(300):   # SIGKILL lands a moment after it is sent: look again, a bounded number of times
            alive_now = {what: pid for what, pid in pids().items() if alive(pid)}
            if not alive_now:
                break
            time.sleep(0.1)
        return alive_now
    try:
        yield left
    finally:
        for pid in pids().values():
            if alive(pid):
                os.kill(pid, signal.SIGKILL)


def calls(tmp_path) -> list[dict]:
    p = tmp_path / "calls.jsonl"
    return [json.loads(l) for l in p.read_text().splitlines()] if p.exists() else []


def test_all_pass_full_marks_and_report_written(lab, sub, tmp_path):
    report, js = run(lab, sub, tmp_path)
    assert (report.points, report.max_points) == (10, 10)
    assert js["points"] == 10 and lost(js) == {c: set() for c in CELLS}
    md = (tmp_path / "out" / "report.md").read_text()
    assert "**10/10**" in md and "splab130__t2" in md


def test_only_checks_with_points_run_on_the_scratch_copy(lab, sub, tmp_path):
    run(lab, sub, tmp_path)
    got = {c["cell"]: c for c in calls(tmp_path)}
    assert set(got["splab130__t2"]["checks"]) == {"magic_drc", "klayout_drc", "lvs", "template"}
    assert "sim_tt" in got["splab130__t1"]["checks"]
    assert all(c["exists"] and str(tmp_path / "scratch") in c["gds"] for c in got.values())


def test_failed_check_loses_exactly_its_criterion(lab, sub, tmp_path):
    _, js = run(lab, sub, tmp_path, {"splab130__t1": {"fail": ["sim_ss", "klayout_drc"]}})
    assert lost(js) == {"splab130__t1": {"function", "drc"}, "splab130__t2": set()}
    reasons = [s["reason"] for c in js["cells"] for s in c["scores"] if s["reason"]]
    assert any("klayout_drc" in r for r in reasons)


def test_sub_missing_gives_zero_and_a_report(lab, tmp_path):
    report, js = run(lab, tmp_path / "nope", tmp_path)
    assert js["points"] == 0 and "does not exist" in js["messages"][0]
    assert calls(tmp_path) == []


def test_sub_empty(lab, tmp_path):
    (tmp_path / "empty").mkdir()
    _, js = run(lab, tmp_path / "empty", tmp_path)
    assert js["points"] == 0 and "is empty" in js["messages"][0]


def test_cell_missing_costs_that_cell_only(lab, sub, tmp_path):
    (sub / "splab130__t2.gds").rename(sub / "t2.gds")
    _, js = run(lab, sub, tmp_path)
    t2 = js["cells"][1]
    assert t2["points"] == 0 and "name it splab130__t2.gds" in t2["faults"][0]
    assert js["cells"][0]["points"] == js["cells"][0]["max_points"]


def test_unreadable_gds(lab, sub, tmp_path):
    (sub / "splab130__t1.gds").write_bytes(b"this is not a GDS stream at all" * 10)
    _, js = run(lab, sub, tmp_path)
    assert js["cells"][0]["points"] == 0 and "not a readable GDS" in js["cells"][0]["faults"][0]


def test_truncated_gds(lab, sub, tmp_path):
    p = sub / "splab130__t1.gds"
    p.write_bytes(p.read_bytes()[:100])
    _, js = run(lab, sub, tmp_path)
    assert js["cells"][0]["points"] == 0 and js["cells"][0]["faults"]


def test_wrong_top_cell_name(lab, sub, tmp_path):
    G.write(sub / "splab130__t1.gds", G.frame_cell("inv"))
    _, js = run(lab, sub, tmp_path)
    assert js["cells"][0]["points"] == 0
    assert "top cell inv; expected exactly one top cell named splab130__t1" in js["cells"][0]["faults"][0]


def test_two_top_cells(lab, sub, tmp_path):
    G.write(sub / "splab130__t1.gds", G.frame_cell("splab130__t1"), G.frame_cell("other"))
    _, js = run(lab, sub, tmp_path)
    assert js["cells"][0]["points"] == 0 and "top cells other, splab130__t1" in js["cells"][0]["faults"][0]


def test_empty_cell(lab, sub, tmp_path):
    G.write(sub / "splab130__t1.gds", gdstk.Cell("splab130__t1"))
    _, js = run(lab, sub, tmp_path)
    assert js["cells"][0]["points"] == 0 and "holds no shapes" in js["cells"][0]["faults"][0]


def test_unknown_layer_blocks_drc_template_yield(lab, sub, tmp_path):
    c = G.frame_cell("splab130__t1")
    c.add(gdstk.rectangle((0, 0), (1, 1), layer=250, datatype=7))
    G.write(sub / "splab130__t1.gds", c)
    _, js = run(lab, sub, tmp_path)
    assert lost(js)["splab130__t1"] == {"drc", "template", "yield"}
    assert "250/7" in js["cells"][0]["faults"][0]
    t1 = next(c for c in calls(tmp_path) if c["cell"] == "splab130__t1")
    assert set(t1["checks"]) == {"lvs", "sim_tt", "sim_ss", "sim_ff"}


def test_off_grid_blocks_drc_template_yield(lab, sub, tmp_path):
    c = G.frame_cell("splab130__t1")
    G.box(c, "li1", 0.3, 1.0, 0.5023, 1.5)
    G.write(sub / "splab130__t1.gds", c)
    _, js = run(lab, sub, tmp_path)
    assert lost(js)["splab130__t1"] == {"drc", "template", "yield"}
    assert "off the 0.005 um grid" in js["cells"][0]["faults"][0]


def test_file_over_size_limit(lab, sub, tmp_path):
    c = G.frame_cell("splab130__t1")
    for i in range(6000):   # many small on-grid boxes: a valid GDS over the lab's 200 kB limit
        G.box(c, "li1", 0.01 * (i % 100), 0.01 * (i // 100), 0.01 * (i % 100) + 0.005, 0.01 * (i // 100) + 0.005)
    G.write(sub / "splab130__t1.gds", c)
    _, js = run(lab, sub, tmp_path)
    assert js["cells"][0]["points"] == 0 and "over the 0.2 MB limit" in js["cells"][0]["faults"][0]


def test_frame_with_nothing_drawn_earns_nothing(lab, sub, tmp_path):
    c = G.frame_cell("splab130__t1", drawn=False)
    c.add(gdstk.Label("VNB", (0.5, 0.5), layer=64, texttype=59))   # a label is not a drawing
    G.write(sub / "splab130__t1.gds", c)
    _, js = run(lab, sub, tmp_path)
    assert js["cells"][0]["points"] == 0
    assert all("none of the devices its schematic needs is drawn" in s["reason"] for s in js["cells"][0]["scores"])


def test_engine_exception_is_a_failed_check(lab, sub, tmp_path):
    _, js = run(lab, sub, tmp_path, {"splab130__t1": {"crash": True}})
    t1 = js["cells"][0]
    assert t1["points"] == 0 and "engine blew up" in t1["scores"][0]["reason"]
    assert js["cells"][1]["points"] == js["cells"][1]["max_points"]


def test_engine_process_dies(lab, sub, tmp_path):
    _, js = run(lab, sub, tmp_path, {"splab130__t2": {"die": True}})
    assert js["cells"][1]["points"] == 0 and "crashed" in js["cells"][1]["scores"][0]["reason"]


def test_hung_engine_is_killed_in_time_and_the_cell_is_not_graded(lab, sub, tmp_path):
    """Killed for its time, the cell is "not graded: the machine was too slow", not 0 points earned;
    the kill reaches the hung worker and every process it started, those of a session of their own
    (as the engine starts every tool) included."""
    fake = {"splab130__t1": {"sleep": 300, "spawn": True}}
    with spawned(tmp_path) as left:
        report, js = run(lab, sub, tmp_path, fake, tool_timeout=0.01)
        assert left() == {}
    t1, t2 = js["cells"]
    assert t1["status"] == "not graded" and all(s["status"] == "not graded" for s in t1["scores"])
    assert all(s["reason"].startswith("not graded: the machine was too slow (the cell's checks after ")
               and s["reason"].endswith("grade it again") for s in t1["scores"])
    assert t2["status"] == "graded" and t2["points"] == t2["max_points"]       # the other cell is graded
    assert js["status"] == "incomplete" and report.not_graded == [("splab130__t1", s["criterion"]) for s in t1["scores"]]
    md = (tmp_path / "out" / "report.md").read_text()
    assert "not graded" in md and "incomplete" in md
    assert calls(tmp_path)[0]["timeout"] == 0.01     # the per-tool timeout reaches the engine


def test_a_timed_out_check_is_not_graded_but_a_failed_one_beside_it_decides(lab, sub, tmp_path):
    """Twins: one check timed out (criterion not graded), the same with the other check of the
    criterion failing (graded: 0 earned), and nothing timed out (graded, full)."""
    _, js = run(lab, sub, tmp_path, {"splab130__t1": {"timeout": ["magic_drc", "lvs"], "fail": ["klayout_drc"]},
                                     "splab130__t2": {"timeout": ["lvs"]}})
    t1 = {s["criterion"]: s for s in js["cells"][0]["scores"]}
    t2 = {s["criterion"]: s for s in js["cells"][1]["scores"]}
    assert t1["drc"]["status"] == "graded" and t1["drc"]["points"] == 0 and "klayout_drc" in t1["drc"]["reason"]
    assert t1["lvs"]["status"] == t2["lvs"]["status"] == "not graded"
    assert "(lvs after 1 s)" in t2["lvs"]["reason"]
    assert t2["drc"]["status"] == "graded" and t2["drc"]["points"] == 2
    assert js["status"] == "incomplete"
    _, js = run(lab, sub, tmp_path)
    assert js["status"] == "graded" and all(s["status"] == "graded" for c in js["cells"] for s in c["scores"])


def test_cells_run_in_parallel(lab, sub, tmp_path):
    """Counted, not timed: each cell waits after its start for the other to start too (at most 60 s,
    so a serial grader goes on and is seen running one at a time)."""
    run(lab, sub, tmp_path, {c: {"meet": {"n": 2, "s": 60}} for c in CELLS}, jobs=2)
    assert most_at_once(tmp_path) == 2
    assert [e[0] for e in events(tmp_path)].count("end") == 2


def test_one_job_runs_cells_one_at_a_time(tmp_path, lab, sub):
    """The twin of test_cells_run_in_parallel: with one lane the same count gives 1 (the first cell
    waits its 2 s alone), so the count tells a serial grader from a parallel one."""
    run(lab, sub, tmp_path, {c: {"meet": {"n": 2, "s": 2}} for c in CELLS}, jobs=1)
    assert most_at_once(tmp_path) == 1
    assert [e[0] for e in events(tmp_path)].count("end") == 2


def test_cli_missing_sub_one_line_exit_2(tmp_path):
    out = tmp_path / "rep"
    p = subprocess.run([sys.executable, "-m", "splab130", "grade", "--lab", "1", "--sub", str(tmp_path / "nope"),
                        "--out", str(out), "-j", "2"], capture_output=True, text=True, timeout=HANG_S)
    assert p.returncode == 2
    assert p.stderr.strip().count("\n") == 0 and "does not exist" in p.stderr and "Traceback" not in p.stderr
    assert json.loads((out / "report.json").read_text())["points"] == 0


def test_cli_unknown_lab_one_line(tmp_path):
    p = subprocess.run([sys.executable, "-m", "splab130", "grade", "--lab", "77", "--sub", str(tmp_path)],
                       capture_output=True, text=True, timeout=HANG_S)
    assert p.returncode == 2 and "lab 77" in p.stderr and "Traceback" not in p.stderr
