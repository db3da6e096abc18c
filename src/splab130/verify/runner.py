"""check_cell(): every check of one cell, in parallel, extraction shared.

Tool runs are subprocesses, so a thread pool gives real parallelism. Extractions are submitted
first: a check that waits for one is always queued behind it, so no pool size can deadlock.
"""
from __future__ import annotations

import importlib
import time
from concurrent.futures import Future, ThreadPoolExecutor
from pathlib import Path

from ..errors import InputError, ToolError, ToolTimeout
from .celldata import as_dict
from .common import guarded
from .context import TAP_CELL, build_contexts, row_tap
from .extract import extract
from .kit_xor import check_kit_xor
from .klayout_drc import check_klayout_drc
from .lvs import check_lvs
from .magic_drc import check_magic_drc
from .result import CheckResult
from .sim import CORNERS, check_sim
from .template_check import check_template

# one sim check per corner of verify/corners.toml (sim_tt, sim_ss, sim_ff)
SIMS = tuple(f"sim_{c}" for c in CORNERS)
CHECKS = ("magic_drc", "klayout_drc", "lvs", *SIMS, "yield", "template", "kit_xor")
# run only when named (lab 10 scores them): each layer's antenna ratio, ours and Magic's (verify/antenna.py)
ON_REQUEST = ("antenna_li1", "antenna_met1")


def _cdl_of(data: dict, cdl: Path | None) -> Path | None:
    if cdl is not None:
        return Path(cdl)
    return Path(data["cdl"]) if data.get("cdl") else None


def _extraction(pool, gds, cell, cdl, workdir, rc, timeout) -> Future:
    def run():
        t0 = time.monotonic()
        try:
            return extract(gds, cell, cdl, workdir, rc=rc, timeout=timeout), None, time.monotonic() - t0
        except (ToolError, InputError) as e:
            return None, e, time.monotonic() - t0
    return pool.submit(run)


def _yield(gds: Path, cell: str) -> CheckResult:
    def body() -> CheckResult:
        try:
            mod = importlib.import_module("splab130.verify.yield_check")
        except ImportError as e:
            raise ToolError(f"yield check not available ({e})") from None
        return mod.check_yield(gds, cell)
    return guarded("yield", cell, body)


def check_cell(gds, cell: str, data, workdir, checks=None, jobs: int = 4, cdl=None,
               tap_gds=None, tap_cell: str = TAP_CELL, timeout: float | None = None) -> list[CheckResult]:
    """Run the named checks (all by default) on one cell; results in CHECKS order."""
    gds, workdir = Path(gds).resolve(), Path(workdir).resolve()
    wanted = [c for c in CHECKS if checks is None or c in checks] + [c for c in ON_REQUEST if c in (checks or ())]
    unknown = set(checks or ()) - set(CHECKS) - set(ON_REQUEST)
    if unknown:
        raise InputError(f"unknown check(s) {', '.join(sorted(unknown))}; known: {', '.join(CHECKS + ON_REQUEST)}")
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        d = as_dict(data)
    except InputError as e:
        return [CheckResult(c, cell, False, figure="not run", error=str(e)) for c in wanted]
    cdl = _cdl_of(d, cdl)
    if tap_cell == TAP_CELL and row_tap(d.get("row")) != TAP_CELL:
        # a cell of another row (lab 11's hv row) sits between that row's taps, not the 1.8 V one
        tap_cell, tap_gds = row_tap(d.get("row")), None
    futures: dict[str, Future] = {}
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        plain = rcx = None
        if cdl is not None and {"lvs", "template"} & set(wanted):
            plain = _extraction(pool, gds, cell, cdl, workdir, False, timeout)
        if cdl is not None and set(SIMS) & set(wanted):
            rcx = _extraction(pool, gds, cell, cdl, workdir, True, timeout)
        ctx = None
        if {"magic_drc", "klayout_drc"} & set(wanted):
            ctx = pool.submit(_contexts, gds, cell, workdir, tap_gds, tap_cell, d.get("row") or "std")
        for name in wanted:
            futures[name] = pool.submit(_one, name, gds, cell, d, cdl, workdir, timeout, plain, rcx, ctx)
        results = {n: f.result() for n, f in futures.items()}
    return [results[n] for n in wanted]


def _contexts(gds, cell, workdir, tap_gds, tap_cell, row):
    try:
        return build_contexts(gds, cell, workdir / "context", tap_gds, tap_cell, row), ""
    except (InputError, ToolError) as e:
        return None, str(e).splitlines()[0]


def _need(fut: Future | None, what: str) -> tuple[Path | None, str, float]:
    """(netlist, why there is none, seconds) of an extraction; an extraction that ran out of time
    is raised again, so the check that waited on it is timed out too, not failed."""
    if fut is None:
        raise InputError(f"no CDL given: {what} needs one")
    net, err, secs = fut.result()
    if isinstance(err, ToolTimeout):
        raise err
    return net, str(err).splitlines()[0] if err else "", secs


def _one(name, gds, cell, d, cdl, workdir, timeout, plain, rcx, ctx) -> CheckResult:
    if name in ("magic_drc", "klayout_drc"):
        c, err = ctx.result()
        if c is None:
            return CheckResult(name, cell, False, figure="not run", error=f"no DRC context: {err}")
        fn = check_magic_drc if name == "magic_drc" else check_klayout_drc
        return fn(c, cell, workdir / name, timeout)
    if name == "lvs":
        return guarded(name, cell, lambda: _lvs(plain, cell, cdl, d.get("ports") or [], workdir, timeout))
    if name in SIMS:
        return guarded(name, cell, lambda: _sim(rcx, cell, d, name[4:], workdir, timeout))
    if name == "template":
        return guarded(name, cell, lambda: _template(plain, gds, cell, d))
    if name == "kit_xor":
        return check_kit_xor(gds, cell, timeout)
    if name in ON_REQUEST:
        from .antenna import check_layer
        return guarded(name, cell, lambda: check_layer(gds, cell, name.removeprefix("antenna_"),
                                                       workdir / name, timeout))
    return _yield(gds, cell)


def _lvs(plain, cell, cdl, ports, workdir, timeout) -> CheckResult:
    net, err, secs = _need(plain, "lvs")
    res = check_lvs(net, cell, cdl, workdir, ports, timeout, extract_error=err)
    res.data["extract_seconds"] = round(secs, 3)
    return res


def _sim(rcx, cell, d, corner, workdir, timeout) -> CheckResult:
    net, err, secs = _need(rcx, f"sim_{corner}")
    res = check_sim(net, cell, d, corner, workdir, timeout, extract_error=err)
    res.data["extract_seconds"] = round(secs, 3)
    return res


def _template(plain, gds, cell, d) -> CheckResult:
    # The template's devices come from the plain extraction: without one (no CDL to extract
    # against, or the extraction failed) the check still reports the layers but fails as not run,
    # naming why, since a device outside the template would go unseen.
    if plain is None:
        return check_template(gds, cell, d, None, no_netlist="no CDL given to extract against")
    net, err, _ = _need(plain, "template")
    return check_template(gds, cell, d, net, no_netlist=None if net is not None else f"extraction failed: {err}")


def bench(gds, cell: str, data, workdir, cdl=None, jobs: int = 4, tap_gds=None,
          tap_cell: str = TAP_CELL) -> dict:
    """Time every check alone (serial, one job) and all checks together (jobs in parallel)."""
    workdir = Path(workdir)
    serial = {}
    for name in CHECKS:
        t0 = time.monotonic()
        [res] = check_cell(gds, cell, data, workdir / "serial" / name, checks=[name], jobs=1, cdl=cdl,
                           tap_gds=tap_gds, tap_cell=tap_cell)
        serial[name] = {"wall": round(time.monotonic() - t0, 3), "check": round(res.seconds, 3),
                        "passed": res.passed, "error": res.error}
    t0 = time.monotonic()
    results = check_cell(gds, cell, data, workdir / "parallel", jobs=jobs, cdl=cdl,
                         tap_gds=tap_gds, tap_cell=tap_cell)
    return {"cell": cell, "jobs": jobs, "serial": serial,
            "serial_total": round(sum(v["wall"] for v in serial.values()), 3),
            "parallel_wall": round(time.monotonic() - t0, 3),
            "parallel": {r.check: round(r.seconds, 3) for r in results}}
