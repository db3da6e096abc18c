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


# A planted fault is a patch a test (or a lab's mutant data) applies to a copy; the product holds no
# switch for one: no fault parameter, no hidden engine option, no parameter only a twin sets.
SWITCHES = [r"\bfault\s*:\s*str\s*\|\s*None", r"\bfault\s*=\s*fault\b", r"\bFAULTS\b", r"--runner",
            r"argparse\.SUPPRESS", r"\*\*twin\b", r"\btag\s*:\s*str\s*=\s*\"\""]


def test_no_fault_switch_in_the_product():
    import re
    hits = []
    for path in sorted((REPO / "src" / "splab130").rglob("*.py")):
        for n, line in enumerate(path.read_text().splitlines(), 1):
            if any(re.search(p, line) for p in SWITCHES):
                hits.append(f"{path.relative_to(REPO)}:{n}: {line.strip()}")
    assert not hits, "\n".join(hits)


def test_the_switch_check_sees_a_planted_switch(tmp_path):
    """Twin: each pattern finds the line it stands for."""
    import re
    lines = ["def plan(data, fault: str | None = None):", "plan(data, fault=fault)", "FAULTS = {}",
             'p.add_argument("--runner")', "help=argparse.SUPPRESS", "def timing(fl, corner, **twin):",
             'def sta(self, corner, tag: str = ""):']
    assert all(any(re.search(p, l) for p in SWITCHES) for l in lines)
    assert not any(re.search(p, l) for p in SWITCHES for l in ["faults = []", "files, fault = find(sub)"])
