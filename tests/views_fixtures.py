"""Shared by the views and datasheet tests: the built cells (build/manifest.json, built when missing
or older than the cell sources by cells.build.ensure_built, under the one lock of build/cells and
the manifest) and the committed views they are checked against."""
from __future__ import annotations

import functools
import os
from pathlib import Path

from splab130.cells.build import ensure_built
from splab130.characterize import views
from splab130.errors import InputError, ToolError

ROOT = Path(__file__).resolve().parents[1]
MANIFEST = Path(os.environ.get("SPLAB130_MANIFEST", ROOT / "build" / "manifest.json"))
VIEWS = ROOT / "views"
LEF = VIEWS / "lef" / "splab130.lef"
LIBS = {c: VIEWS / "lib" / f"{views.engine.CONFIG['corners'][c]['lib_name']}.lib"
        for c in views.engine.CONFIG["corners"]}


@functools.cache
def built() -> list[views.Built]:
    if "SPLAB130_MANIFEST" not in os.environ:
        try:
            ensure_built()
        except ToolError as e:     # read as a missing build: the tests then fail on it
            raise InputError(str(e)) from None
    return views.built_cells(MANIFEST)


def built_names() -> list[str]:
    try:
        return [b.cell.name for b in built()]
    except InputError as e:           # collection must not crash: the tests then fail on this
        return [f"no-cells ({e})"]


def one(name: str) -> views.Built:
    found = [b for b in built() if b.cell.name == name]
    if not found:
        raise InputError(f"{name} is not built")
    return found[0]


def netlist(b: views.Built, tmp: Path) -> Path | None:
    return views.netlist_for(b, tmp)
