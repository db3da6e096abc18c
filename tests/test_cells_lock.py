"""Issue 24: one lock guards build/cells and build/manifest.json. Every step that writes either is
probed while it writes: a fresh open of each file of the build folder tries that file's flock
without waiting (flock conflicts across open files, within one process too), so the files it
cannot take are the locks held at that moment. Every step must hold the same one."""
from __future__ import annotations

import fcntl
import json
import re
import subprocess
import sys
import types
from pathlib import Path

import pytest

from splab130.cells import build
from splab130.cells.library import load

REPO = Path(__file__).resolve().parents[1]


def held(folder: Path) -> list[str]:
    out = []
    for p in sorted(folder.iterdir()):
        if p.is_file():
            with open(p, "rb") as f:
                try:
                    fcntl.flock(f, fcntl.LOCK_EX | fcntl.LOCK_NB)
                except BlockingIOError:
                    out.append(p.name)
    return out


@pytest.fixture
def tmp_build(tmp_path, monkeypatch):
    monkeypatch.setattr(build, "BUILD", tmp_path / "build")
    (tmp_path / "build").mkdir()
    return tmp_path / "build"


def test_one_lock_guards_the_cells_and_the_manifest(tmp_build, tmp_path, monkeypatch):
    seen: dict[str, list[str]] = {}

    # ensure_built: what is held while its builder runs
    def fake_run(cmd, **kw):
        seen["ensure_built builder"] = held(tmp_build)
        return subprocess.CompletedProcess(cmd, 0, "", "")
    monkeypatch.setattr(build, "stale", lambda *a, **k: True)
    monkeypatch.setattr(build, "subprocess", types.SimpleNamespace(run=fake_run, TimeoutExpired=subprocess.TimeoutExpired))
    build.ensure_built(jobs=1)

    # the manifest: what is held when its text is made (after reading the old one, before writing)
    where = {"step": ""}

    def dumps(*a, **k):
        seen[where["step"]] = held(tmp_build)
        return json.dumps(*a, **k)
    monkeypatch.setattr(build, "json", types.SimpleNamespace(loads=json.loads, dumps=dumps))
    where["step"] = "write_manifest"
    build.write_manifest({"cells": {}})

    # a build: what is held while a worker draws a cell into build/cells (workers are forked, the
    # probe is patched in before), and when main writes the manifest
    probe = tmp_path / "render.json"
    real_plan_of = build.plan_of

    def plan_of(data, *a, **k):
        probe.write_text(json.dumps(held(tmp_build)))
        return real_plan_of(data, *a, **k)
    monkeypatch.setattr(build, "plan_of", plan_of)
    where["step"] = "main manifest"
    assert build.main(["-j", "1", "--path", "gdstk", "tap"]) == 0
    seen["main render"] = json.loads(probe.read_text())
    assert (tmp_build / "cells" / "gdstk").is_dir()

    assert set(seen) == {"ensure_built builder", "write_manifest", "main manifest", "main render"}
    locks = {name: tuple(h) for name, h in seen.items()}
    assert all(len(h) == 1 for h in locks.values()) and len(set(locks.values())) == 1, locks


def test_a_builder_started_under_the_lock_uses_it(tmp_build, tmp_path, monkeypatch):
    """ensure_built holds the lock while its builder (another process) builds: the builder takes
    the lock it is handed instead of waiting for its parent, and writes the manifest."""
    driver = tmp_path / "driver.py"
    driver.write_text("import sys\nfrom pathlib import Path\nfrom splab130.cells import build\n"
                      "build.BUILD = Path(sys.argv[1])\n"
                      "sys.exit(build.main(['-j', '1', '--path', 'gdstk', 'tap']))\n")
    fake = tmp_path / "fake_python"
    fake.write_text(f"#!/bin/sh\nexec '{sys.executable}' '{driver}' '{tmp_build}'\n")
    fake.chmod(0o755)
    monkeypatch.setattr(build.sys, "executable", str(fake))
    monkeypatch.setattr(build, "stale", lambda *a, **k: True)
    build.ensure_built(jobs=1)
    cells = json.loads((tmp_build / "manifest.json").read_text())["cells"]
    assert list(cells) == [load("tap").name], cells
    assert not held(tmp_build)          # released with the parent's hold


def test_no_other_lock_file_is_named():
    """build/.manifest.lock (the views tests') and build/.cells.lock (the build's) were two locks
    of one thing: a lock file is named in one place only."""
    names: dict[str, list[str]] = {}
    for root in (REPO / "src" / "splab130", REPO / "tests"):
        for p in root.rglob("*.py"):
            if p == Path(__file__).resolve():
                continue
            for m in re.findall(r"""["'](\.[\w.-]*lock)["']""", p.read_text()):
                names.setdefault(m, []).append(str(p.relative_to(REPO)))
    assert len(names) == 1 and len(next(iter(names.values()))) == 1, names
