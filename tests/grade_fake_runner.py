"""A stand-in for splab130.verify.runner.check_cell, for tests of the grader's own logic.

SPLAB130_FAKE (JSON) says what to do per cell: {"CELL": {"fail": ["lvs"], "timeout": ["sim_tt"],
"sleep": 5, "crash": true, "real": ["kit_xor"]}}: "timeout" checks come back as a tool that ran out of
time ("<check> after 1 s"), "real" ones are run by the real engine.
Every call is appended to SPLAB130_FAKE_LOG (one JSON line) so tests can see what was run.
"""
from __future__ import annotations

import json
import os
import time
from pathlib import Path

from splab130.verify.result import CheckResult

HERE = Path(__file__).resolve().parent

ALL = ["magic_drc", "klayout_drc", "lvs", "sim_tt", "sim_ss", "sim_ff", "yield", "template", "kit_xor"]


def check_cell(gds, cell, data, workdir, checks=None, jobs=4, timeout=None):
    plan = json.loads(os.environ.get("SPLAB130_FAKE", "{}")).get(cell, {})
    log = os.environ.get("SPLAB130_FAKE_LOG")
    if log:
        with open(log, "a") as f:
            f.write(json.dumps({"cell": cell, "gds": str(gds), "checks": checks, "jobs": jobs,
                                "timeout": timeout, "exists": Path(gds).is_file()}) + "\n")
    if plan.get("sleep"):
        time.sleep(plan["sleep"])
    if plan.get("crash"):
        raise RuntimeError("engine blew up")
    if plan.get("die"):
        os._exit(3)
    checks = checks or ALL
    real = [c for c in checks if c in plan.get("real", [])]
    if real:
        from splab130.verify.runner import check_cell as engine
        done = {r.check: r for r in engine(gds, cell, data, workdir, checks=real, jobs=jobs, timeout=timeout)}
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


def fake_options(fake: dict | None = None, log: Path | None = None, **kw):
    """grader.Options whose worker processes run this stand-in (tests/ on their path), with FAKE as
    SPLAB130_FAKE and every call logged to LOG."""
    from splab130.grade.grader import Options
    env = dict(os.environ, PYTHONPATH=f"{HERE}{os.pathsep}{os.environ.get('PYTHONPATH', '')}",
               SPLAB130_FAKE=json.dumps(fake or {}))
    if log is not None:
        env["SPLAB130_FAKE_LOG"] = str(log)
    return Options(runner="grade_fake_runner:check_cell", env=env, **kw)
