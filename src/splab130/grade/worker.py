"""Run the checks of one cell in a child process: `python -m splab130.grade.worker SPEC.json`.

The grader runs each cell in its own process group so a hung tool can be killed with everything it
started, and a crash in one cell's checks cannot take the others or the report down.
SPEC holds gds, cell, workdir, checks, jobs, timeout and out (where the list of CheckResult dicts
is written); the checks are the verify engine's (splab130.verify.runner.check_cell).
"""
from __future__ import annotations

import inspect
import json
import sys
import time
import tomllib
import traceback
from pathlib import Path

from ..verify.result import CheckResult

def cell_data(cell: str):
    """The cell's CellData from the cells library, else its TOML with the CDL beside it (None if neither)."""
    short = cell.split("__", 1)[-1]
    try:
        from ..cells.library import load
    except ImportError:
        load = None
    if load is not None:
        for name in (short, cell):
            try:
                return load(name)
            except Exception:   # the library's own error for an unknown name; try the other form
                continue
    return _from_files(short)


def _from_files(short: str) -> dict | None:
    folder = Path(__file__).resolve().parents[1] / "cells" / "library"
    toml = folder / f"{short}.toml"
    if not toml.is_file():
        return None
    data = tomllib.loads(toml.read_text())
    for key, suffix in (("cdl", ".cdl"), ("verilog", ".v")):
        if (folder / f"{short}{suffix}").is_file():
            data[key] = str(folder / f"{short}{suffix}")
    return data


def call_runner(runner, spec: dict) -> list[CheckResult]:
    kwargs = dict(checks=spec["checks"], jobs=spec["jobs"])
    params = inspect.signature(runner).parameters
    if "timeout" in params:
        kwargs["timeout"] = spec["timeout"]
    return list(runner(Path(spec["gds"]), spec["cell"], cell_data(spec["cell"]), Path(spec["workdir"]), **kwargs))


def failed(spec: dict, why: str, seconds: float = 0.0) -> list[CheckResult]:
    return [CheckResult(c, spec["cell"], False, error=why, seconds=seconds) for c in spec["checks"]]


def run_spec(spec: dict) -> list[CheckResult]:
    t0 = time.monotonic()
    try:
        from ..verify import runner
        return call_runner(runner.check_cell, spec)
    except Exception as e:   # any failure inside the engine is a failed check, never a lost report
        Path(spec["workdir"]).mkdir(parents=True, exist_ok=True)
        (Path(spec["workdir"]) / "worker_traceback.txt").write_text(traceback.format_exc())
        line = (str(e).strip().splitlines() or [type(e).__name__])[0]
        return failed(spec, f"checks could not run: {type(e).__name__}: {line}", time.monotonic() - t0)


def main(argv: list[str]) -> int:
    spec = json.loads(Path(argv[0]).read_text())
    results = run_spec(spec)
    Path(spec["out"]).write_text(json.dumps([r.to_dict() for r in results], indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
