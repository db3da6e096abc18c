"""A stand-in for splab130.verify.runner.check_cell, for tests of the grader's own logic.

SPLAB130_FAKE (JSON) says what to do per cell: {"CELL": {"fail": ["lvs"], "timeout": ["sim_tt"],
"sleep": 5, "crash": true, "real": ["kit_xor"]}}: "timeout" checks come back as a tool that ran out of
time ("<check> after 1 s"), "real" ones are run by the real engine.
Every call is appended to SPLAB130_FAKE_LOG (one JSON line) so tests can see what was run.
"""
from __future__ import annotations

import json
import os
import shlex
import subprocess
import threading
import time
from pathlib import Path

from splab130.verify.result import CheckResult

HERE = Path(__file__).resolve().parent

# the verify engine this stand-in replaced (set by tests/fake_engine/sitecustomize.py)
REAL_ENGINE = None
ALL = ["magic_drc", "klayout_drc", "lvs", "sim_tt", "sim_ss", "sim_ff", "yield", "template", "kit_xor"]


def check_cell(gds, cell, data, workdir, checks=None, jobs=4, timeout=None):
    plan = json.loads(os.environ.get("SPLAB130_FAKE", "{}")).get(cell, {})
    log = os.environ.get("SPLAB130_FAKE_LOG")
    if log:
        with open(log, "a") as f:
            f.write(json.dumps({"cell": cell, "gds": str(gds), "checks": checks, "jobs": jobs,
                                "timeout": timeout, "exists": Path(gds).is_file()}) + "\n")
    events = os.environ.get("SPLAB130_FAKE_EVENTS")
    if events:
        _event(events, f"start {cell} {os.getpid()}")
    if plan.get("meet"):
        _meet(events, plan["meet"]["n"], plan["meet"]["s"])
    if plan.get("spawn"):
        _spawn(events, Path(workdir))
    if plan.get("sleep"):
        time.sleep(plan["sleep"])
    if plan.get("crash"):
        raise RuntimeError("engine blew up")
    if plan.get("die"):
        os._exit(3)
    try:
        return _results(gds, cell, data, workdir, checks, jobs, timeout, plan)
    finally:
        if events:
            _event(events, f"end {cell} {os.getpid()}")


def _results(gds, cell, data, workdir, checks, jobs, timeout, plan):
    checks = checks or ALL
    real = [c for c in checks if c in plan.get("real", [])]
    if real:
        done = {r.check: r for r in REAL_ENGINE(gds, cell, data, workdir, checks=real, jobs=jobs, timeout=timeout)}
    out = []
    for c in checks:
        if c in real:
            out.append(done[c])
        elif c in plan.get("timeout", []):
            out.append(CheckResult(c, cell, False, figure="not run", error=f"{c} timed out after 1 s",
                                   timed_out=f"{c} after 1 s"))
        else:
            out.append(CheckResult(c, cell, c not in plan.get("fail", []), figure="fake"))
    return out


def _event(path: str, line: str) -> None:
    with open(path, "a") as f:   # one short write in append mode: lines of several processes never mix
        f.write(line + "\n")


def _lines(path: str) -> list[str]:
    try:
        return Path(path).read_text().splitlines()
    except FileNotFoundError:
        return []


def _meet(events: str, n: int, seconds: float) -> None:
    for _ in range(int(seconds / 0.05)):
        if sum(l.startswith("start ") for l in _lines(events)) >= n:
            return
        time.sleep(0.05)


def _spawn(events: str, workdir: Path) -> None:
    from splab130.tools import run as run_tool
    ev = shlex.quote(events)
    script = 'sleep 300 & echo "pid {0}-grandchild $!" >> {1}; echo "pid {0}-child $$" >> {1}; wait'
    subprocess.Popen(["sh", "-c", script.format("group", ev)], stdin=subprocess.DEVNULL,
                     stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    workdir.mkdir(parents=True, exist_ok=True)
    threading.Thread(target=run_tool, args=(["sh", "-c", script.format("tool", ev)], workdir, 300),
                     daemon=True).start()
    _event(events, f"pid worker {os.getpid()}")
    for _ in range(400):   # all five pid lines, so the test knows every process before the kill
        if sum(l.startswith("pid ") for l in _lines(events)) >= 5:
            return
        time.sleep(0.05)


def fake_options(fake: dict | None = None, log: Path | None = None, events: Path | None = None, **kw):
    """grader.Options, and this process's environment set so the grader's worker processes run this
    stand-in (tests/fake_engine/sitecustomize.py, tests/ on their path), with FAKE as
    SPLAB130_FAKE, every call logged to LOG and start/end/pid events to EVENTS. The environment is
    restored after each test (conftest.py)."""
    from splab130.grade.grader import Options
    os.environ["PYTHONPATH"] = os.pathsep.join(
        [str(HERE / "fake_engine"), str(HERE)] + [p for p in [os.environ.get("PYTHONPATH")] if p])
    os.environ["SPLAB130_FAKE"] = json.dumps(fake or {})
    for key, value in (("SPLAB130_FAKE_LOG", log), ("SPLAB130_FAKE_EVENTS", events)):
        if value is not None:
            os.environ[key] = str(value)
        else:
            os.environ.pop(key, None)
    return Options(**kw)
