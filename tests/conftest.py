import json
import os
import sys
import time
from collections import defaultdict
from pathlib import Path

# tests/cases holds the project's own generated inputs; make it importable as `cases`.
sys.path.insert(0, str(Path(__file__).parent))

REPO = Path(__file__).resolve().parents[1]
# CI stage of each test file, by file-name prefix: printed with its result and time at the end.
STAGES = {"test_rules": "rules and yield table", "test_verify": "check engine", "test_cells": "cells (both paths)",
          "test_grade": "grader", "test_views": "views (LEF, Liberty)", "test_datasheet": "datasheet",
          "test_pnr_flow": "synthesized block (gcd)", "test_pnr": "OpenROAD block", "test_ci": "CI damage suite",
          "test_unmet": "unmet list", "test_imports": "house rules", "test_repo": "house rules",
          "test_kit": "house rules", "test_house": "house rules"}
_stats = defaultdict(lambda: {"tests": 0, "failed": 0, "seconds": 0.0})
_t0 = time.monotonic()


def _stage(nodeid: str) -> str:
    name = Path(nodeid.split("::")[0]).stem
    return next((v for k, v in STAGES.items() if name.startswith(k)), name)


def pytest_runtest_logreport(report):
    s = _stats[_stage(report.nodeid)]
    s["seconds"] += report.duration
    if report.when == "call" or (report.when == "setup" and report.outcome != "passed"):
        s["tests"] += 1
        s["failed"] += report.outcome == "failed"


def pytest_terminal_summary(terminalreporter):
    # a run started by a test (test_house_negative_tests.py) leaves the outer run's stages alone
    if hasattr(terminalreporter.config, "workerinput") or not _stats or os.environ.get("SPLAB130_INNER_RUN"):
        return
    wall = time.monotonic() - _t0
    tr = terminalreporter
    tr.section("CI stages")
    for name, s in sorted(_stats.items()):
        mark = "FAIL" if s["failed"] else "ok"
        tr.write_line(f"{mark:4} {name:28} {s['tests']:4} tests {s['seconds']:8.1f} s (summed over workers)")
    out = REPO / "build" / "test_stages.json"
    out.parent.mkdir(exist_ok=True)
    workers = getattr(tr.config.option, "numprocesses", None) or 1
    out.write_text(json.dumps({"wall": wall, "workers": workers, "stages": dict(_stats)}, indent=1))
    # The one list of figures not yet met, from the measured figures, last in every run (CI prints it).
    from splab130 import unmet
    from splab130.errors import InputError
    tr.section("Figures not yet met (reports/unmet.md)")
    try:
        text = unmet.markdown(unmet.rows())
    except InputError as e:      # a file that sets the targets cannot be read: one line, no traceback
        tr.write_line(f"the list cannot be made: {e}")
        return
    for line in text.splitlines()[4:]:
        tr.write_line(line)


import pytest  # noqa: E402


@pytest.fixture(autouse=True)
def _environment_restored():
    """Whatever a test sets in os.environ (the fake grading engine, tests/grade_fake_runner.py)
    ends with it."""
    saved = dict(os.environ)
    yield
    os.environ.clear()
    os.environ.update(saved)


@pytest.fixture(scope="session")
def gcd(tmp_path_factory):
    """ORFS's gcd on our cells through the whole flow, once per worker: the tests that read it are
    in xdist group flow_gcd (test_pnr_flow.py, test_pnr_flow_signoff.py, test_pnr_flow_garbled.py), so
    they share one run.
    (work folder, exit code, flow.json's row)"""
    from splab130.cells.build import ensure_built
    from splab130.pnr import flow
    ensure_built()
    root = tmp_path_factory.mktemp("flow")
    rc = flow.main(["--libs", "ours", "--work", str(root), "-j", "2"])
    return root / "ours", rc, json.loads((root / "ours" / "flow.json").read_text())


@pytest.fixture(scope="session")
def routed(tmp_path_factory):
    """The block of every kit stand-in cell through OpenROAD and its sign-off (block.main --standin),
    once per worker: the tests that read it are in xdist group standin_block (test_pnr_block.py,
    test_pnr_garbled.py), so they share one run. (work folder, exit code)"""
    from splab130.pnr import block
    work = tmp_path_factory.mktemp("block")
    rc = block.main(["--standin", "--work", str(work), "-j", "4"])
    return work, rc
