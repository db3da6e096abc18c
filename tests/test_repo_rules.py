"""House rules of the repository itself: layout, extraction and tool output never enter it."""
from __future__ import annotations

import subprocess

import pytest

from conftest import REPO

# What the tools write that must stay out of git, wherever it lands in the tree
HIDDEN = ["x.gds", "x.mag", "x.ext", "x.raw", "x.lyrdb", "x.spef", "x.def", "x.odb", "x.vcd", "x.log",
          "build/anything.txt", "src/splab130/pnr/results/6_final.spef"]
# and what must stay in it: sources, small views, reports (twins: .gitignore hiding too much)
KEPT = ["views/lef/splab130.lef", "views/lib/splab130__tt_025C_1v80.lib", "reports/block.md",
        "src/splab130/pnr/signoff.toml", "src/splab130/pnr/scripts/sta.tcl", "tests/cases/flow/counter.v"]


def ignored(paths: list[str]) -> set[str]:
    p = subprocess.run(["git", "check-ignore", "--no-index", "--stdin"], cwd=REPO, input="\n".join(paths),
                       capture_output=True, text=True)
    assert p.returncode in (0, 1), p.stderr       # 1: none ignored; anything else: git failed
    return set(p.stdout.split())


@pytest.mark.parametrize("path", HIDDEN)
def test_tool_output_is_ignored(path):
    assert path in ignored([path]), f".gitignore does not hide {path}"


@pytest.mark.parametrize("path", KEPT)
def test_sources_and_views_are_kept(path):
    assert path not in ignored([path]), f".gitignore hides {path}"


def test_nothing_ignored_is_tracked():
    tracked = subprocess.run(["git", "ls-files"], cwd=REPO, capture_output=True, text=True, check=True).stdout.split()
    assert tracked, "git lists the repository's files"
    assert not ignored(tracked), "tracked files that .gitignore hides"
