"""A stand-in for splab130.verify.runner.check_cell, for tests of the grader's own logic.

SPLAB130_FAKE (JSON) says what to do per cell: {"CELL": {"fail": ["lvs"], "sleep": 5, "crash": true}}.
Every call is appended to SPLAB130_FAKE_LOG (one JSON line) so tests can see what was run.
"""
from __future__ import annotations

import json
import os
import time
from pathlib import Path

from splab130.verify.result import CheckResult

ALL = ["magic_drc", "klayout_drc", "lvs", "sim_tt", "sim_ss", "yield", "template", "kit_xor"]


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
    return [CheckResult(c, cell, c not in plan.get("fail", []), figure="fake") for c in (checks or ALL)]
