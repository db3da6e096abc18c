"""House rule: a negative test fails when its tool is missing.

Every negative test marks the tools its verdict comes from (`uses_magic`, `uses_netgen`,
`uses_ngspice`, `uses_klayout`, `uses_openroad`; pyproject.toml) and asserts the reason it expects (tests/verdicts.py),
so "tool not found" cannot pass for a caught fault. Here each tool in turn is taken off PATH (a PATH
of links to every other program on it) and the tests marked for it run in a pytest of their own:
each one must fail, none pass or skip.
"""
from __future__ import annotations

import os
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TOOLS = ["magic", "netgen", "ngspice", "klayout", "openroad"]


def path_without(tool: str, where: Path) -> str:
    """A PATH holding links to every program the current PATH finds, but `tool`."""
    where.mkdir(parents=True, exist_ok=True)
    for d in os.environ["PATH"].split(os.pathsep):
        if not d or not Path(d).is_dir():
            continue
        for f in Path(d).iterdir():
            link = where / f.name
            if f.name != tool and not link.exists() and os.access(f, os.X_OK) and f.is_file():
                link.symlink_to(f)
    return str(where)


@pytest.mark.parametrize("tool", TOOLS)
def test_negative_tests_fail_without_their_tool(tool, tmp_path):
    path = path_without(tool, tmp_path / "bin")
    assert subprocess.run(["sh", "-c", f"command -v {tool}"], env={"PATH": path}, capture_output=True).returncode != 0
    xml = tmp_path / "junit.xml"
    env = dict(os.environ, PATH=path, SPLAB130_INNER_RUN="1")
    # the inner run's own timeout only guards against a hang: without the tool every test stops at
    # its first check
    proc = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "-p", "no:xdist",
                           "-m", f"uses_{tool}", f"--junitxml={xml}", "--basetemp", str(tmp_path / "inner"),
                           "tests"], cwd=ROOT, env=env, capture_output=True, text=True, timeout=3600)
    assert xml.is_file(), proc.stdout[-3000:] + proc.stderr[-3000:]
    cases = ET.parse(xml).getroot().iter("testcase")
    outcome = {f"{c.get('classname')}::{c.get('name')}":
               ("failed" if c.find("failure") is not None or c.find("error") is not None
                else "skipped" if c.find("skipped") is not None else "passed") for c in cases}
    assert outcome, (tool, proc.stdout[-2000:])
    not_failed = sorted(k for k, v in outcome.items() if v != "failed")
    assert not not_failed, f"with {tool} off PATH these negative tests did not fail: {not_failed}"
