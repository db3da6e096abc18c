"""What the per-lab damaged-twin tests share: a tap to check beside, and the check engine by name."""
from __future__ import annotations

from pathlib import Path

import pytest

from splab130.cells.backends.gdstk_backend import render
from splab130.cells.build import plan_of
from splab130.cells.library import load
from splab130.verify.runner import check_cell


@pytest.fixture(scope="module")
def tap_gds(tmp_path_factory) -> Path:
    path = tmp_path_factory.mktemp("tap") / "splab130__tap.gds"
    render(plan_of(load("tap")), path)
    return path


def render_per_path(short: str, folder: Path) -> dict[str, Path]:
    """One cell rendered by each generator path into folder/<path>/: generator path -> GDS."""
    from splab130.cells.backends import available
    out = {}
    for path, render_fn in available().items():
        out[path] = folder / path / f"{load(short).name}.gds"
        render_fn(plan_of(load(short)), out[path])
    return out


def results(gds: Path, d, work: Path, tap: Path, checks=None) -> dict:
    """check name -> CheckResult of the engine on one GDS."""
    return {r.check: r for r in check_cell(gds, d.name, d, work, checks=checks, jobs=4, tap_gds=tap)}
