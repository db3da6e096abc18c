"""House rule: CI stops before any test when a program, the kit or the flow is missing, and says which.

`.ci/run` installs the Debian packages of `.ci/tools` whose program is missing (`.ci/install-tools`),
checks every program, the kit and OpenROAD-flow-scripts (`.ci/check-tools`), and only then runs
`make test`. Here the check runs with each program in turn off PATH (a PATH of links to every other
program), with PDK_ROOT and FLOW_HOME wrong, and on this machine as it is; the install step runs
against a stand-in apt-get and apt-cache, so no test changes what the machine has installed.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from test_house_negative_tests import path_without

ROOT = Path(__file__).resolve().parents[1]
CI = ROOT / ".ci"
# What the tests and the make targets start, read here from the sources, not from .ci/tools: the
# EDA tools, the Verilog simulator, setarch (Magic runs under setarch -R), the Makefile's own needs.
NEEDED = ["magic", "netgen", "ngspice", "klayout", "openroad", "sta", "yosys", "iverilog", "vvp", "setarch",
          "python3.11", "make", "git", "md5sum", "bash"]
MISSING_LINE = re.compile(r"^\[check-tools\] missing: (.*)$", re.M)
SUMMARY = re.compile(r"^\[check-tools\] (\d+) missing, no test run: (.*)$", re.M)


def listed() -> list[tuple[str, str]]:
    """(program, Debian package or "-") of every line of .ci/tools."""
    rows = []
    for line in (CI / "tools").read_text().splitlines():
        words = line.split("#", 1)[0].split()
        if words:
            assert len(words) == 2, f".ci/tools: not 'program package': {line!r}"
            rows.append((words[0], words[1]))
    return rows


PROGRAMS = [p for p, _ in listed()]


def check(env: dict, tmp_path: Path) -> subprocess.CompletedProcess:
    # bash by its full path: the PATH under test may lack bash itself
    return subprocess.run([shutil.which("bash") or "/bin/bash", str(CI / "check-tools")], env=env, cwd=tmp_path,
                          capture_output=True, text=True, timeout=120, stdin=subprocess.DEVNULL)


def named(out: str) -> set[str]:
    """The items the summary line names as missing."""
    m = SUMMARY.search(out)
    assert m, f"no summary line:\n{out}"
    items = m.group(2).split()
    assert int(m.group(1)) == len(items) == len(MISSING_LINE.findall(out)), out
    return set(items)


def runs_through(prog: str, tool: str) -> bool:
    """A program that is a script started through `env tool` (pyenv's python3.11 is `env bash`) goes
    missing with the tool, as env finds its interpreter on PATH."""
    path = shutil.which(prog)
    head = Path(path).read_bytes()[:200].split(b"\n", 1)[0].decode(errors="replace").split() if path else []
    return len(head) == 2 and head[0] == "#!/usr/bin/env" and head[1] == tool


# the programs the check starts (the others it only finds on PATH)
STARTED_BY_CHECK = ("python3.11", "setarch")


def test_ci_tools_lists_everything_the_tests_call():
    assert set(NEEDED) <= set(PROGRAMS), f".ci/tools lacks {sorted(set(NEEDED) - set(PROGRAMS))}"
    assert len(PROGRAMS) == len(set(PROGRAMS)), "a program listed twice in .ci/tools"


def test_readme_setup_names_what_ci_checks_and_installs():
    readme = (ROOT / "README.md").read_text()
    setup = " ".join(readme.split("## Set-up", 1)[1].split("\n## ", 1)[0].split())
    words = set(re.findall(r"[\w.$/-]+", setup))
    assert not [p for p in PROGRAMS if p not in words], [p for p in PROGRAMS if p not in words]
    for item in ("$PDK_ROOT/sky130A", "$FLOW_HOME", ".ci/check-tools", ".ci/install-tools"):
        assert item in setup, item
    installs = setup.split("`.ci/install-tools`", 1)[1].split("A program already on PATH", 1)[0]
    served = sorted({pkg for _, pkg in listed() if pkg != "-"})
    assert not [p for p in served if p not in installs], [p for p in served if p not in installs]
    # what Debian does not serve is said so, Python by its name
    said = setup.split("Debian serves no", 1)[1].split(":", 1)[0]
    unserved = ["Python 3.11" if p == "python3.11" else p for p, pkg in listed() if pkg == "-"]
    assert not [p for p in unserved if p not in said], (unserved, said)


def test_check_passes_here(tmp_path):
    """On this machine as it is, with an empty HOME (CI's clean clone has nothing there)."""
    p = check(dict(os.environ, HOME=str(tmp_path)), tmp_path)
    assert p.returncode == 0, p.stdout + p.stderr
    assert not MISSING_LINE.search(p.stdout), p.stdout
    for prog in PROGRAMS:
        assert re.search(rf"^\[check-tools\] {re.escape(prog)}: /", p.stdout, re.M), (prog, p.stdout)
    assert f"kit: {os.environ['PDK_ROOT']}/sky130A" in p.stdout
    assert f"flow: {os.environ['FLOW_HOME']}" in p.stdout
    assert p.stdout.rstrip().endswith("every program, the kit and the flow are here")


@pytest.mark.parametrize("tool", PROGRAMS)
def test_check_names_a_missing_program(tool, tmp_path):
    path = path_without(tool, tmp_path / "bin")
    assert subprocess.run(["sh", "-c", f"command -v {tool}"], env={"PATH": path}, capture_output=True).returncode != 0
    home = tmp_path / "home"
    home.mkdir()
    p = check(dict(os.environ, PATH=path, HOME=str(home)), tmp_path)
    assert p.returncode == 1, p.stdout + p.stderr
    assert re.search(rf"^\[check-tools\] missing: {re.escape(tool)} is not on PATH$", p.stdout, re.M), p.stdout
    also = {prog for prog in STARTED_BY_CHECK if prog != tool and runs_through(prog, tool)}
    assert named(p.stdout) == {tool} | also, p.stdout


@pytest.mark.parametrize("case, env, reason, item", [
    ("PDK_ROOT without sky130A", {"PDK_ROOT": "{tmp}"}, r"\$PDK_ROOT/sky130A: {tmp} has no sky130A", "PDK_ROOT/sky130A"),
    ("PDK_ROOT unset", {"PDK_ROOT": None}, r"PDK_ROOT is not set", "PDK_ROOT"),
    ("another kit", {"PDK": "nokit"}, r"PDK=nokit: the project works with sky130A only", "PDK"),
    ("FLOW_HOME unset", {"FLOW_HOME": None}, r"FLOW_HOME is not set", "FLOW_HOME"),
    ("FLOW_HOME wrong", {"FLOW_HOME": "{tmp}"}, r"FLOW_HOME={tmp} has no platforms/sky130hd", "FLOW_HOME"),
])
def test_check_names_a_missing_kit_or_flow(case, env, reason, item, tmp_path):
    run_env = dict(os.environ, HOME=str(tmp_path))
    for k, v in env.items():
        if v is None:
            run_env.pop(k, None)
        else:
            run_env[k] = v.format(tmp=tmp_path)
    p = check(run_env, tmp_path)
    assert p.returncode == 1, (case, p.stdout)
    assert re.search(r"^\[check-tools\] missing: " + reason.format(tmp=re.escape(str(tmp_path))), p.stdout, re.M), \
        (case, p.stdout)
    assert named(p.stdout) == {item}, (case, p.stdout)


def test_check_names_a_missing_kit_file(tmp_path):
    """A kit folder without one of the files the checks read is named by that file."""
    kit = tmp_path / "sky130A"
    src = Path(os.environ["PDK_ROOT"]) / "sky130A"
    for entry in src.iterdir():
        if entry.name != "libs.tech":
            (kit / entry.name).parent.mkdir(parents=True, exist_ok=True)
            (kit / entry.name).symlink_to(entry)
    for entry in (src / "libs.tech").iterdir():
        if entry.name != "netgen":
            (kit / "libs.tech").mkdir(parents=True, exist_ok=True)
            (kit / "libs.tech" / entry.name).symlink_to(entry)
    p = check(dict(os.environ, PDK_ROOT=str(tmp_path), HOME=str(tmp_path)), tmp_path)
    assert p.returncode == 1, p.stdout
    assert named(p.stdout) == {"PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl"}, p.stdout


# --- the install step, against a stand-in apt-get and apt-cache -------------------------------------

STAND_IN = """#!/bin/sh
echo "$(basename "$0") $*" >> {log}
case "$(basename "$0") $1" in
  "apt-cache madison") for unserved in {unserved}; do [ "$2" = "$unserved" ] && exit 0; done
                       echo " $2 | 1.0 | stand-in Packages" ;;
esac
exit 0
"""


def install(tmp_path: Path, path: str, unserved: str = "none") -> tuple[subprocess.CompletedProcess, list[str]]:
    stand = tmp_path / "apt"
    stand.mkdir()
    log = tmp_path / "apt.log"
    for name in ("apt-get", "apt-cache"):
        (stand / name).write_text(STAND_IN.format(log=log, unserved=unserved))
        (stand / name).chmod(0o755)
    env = dict(os.environ, PATH=f"{stand}{os.pathsep}{path}", HOME=str(tmp_path))
    p = subprocess.run(["bash", str(CI / "install-tools")], env=env, capture_output=True, text=True, timeout=120,
                       stdin=subprocess.DEVNULL)
    return p, (log.read_text().splitlines() if log.exists() else [])


def test_install_touches_nothing_when_nothing_is_missing(tmp_path):
    p, calls = install(tmp_path, os.environ["PATH"])
    assert p.returncode == 0, p.stdout + p.stderr
    assert calls == [], calls
    assert "nothing to install from Debian" in p.stdout


def test_install_brings_only_what_is_missing_and_served(tmp_path):
    bin_dir = tmp_path / "bin"
    path_without("yosys", bin_dir)
    (bin_dir / "magic").unlink()
    (bin_dir / "vvp").unlink()
    (bin_dir / "iverilog").unlink()
    assert os.geteuid() == 0, "CI runs as root; the install step refuses otherwise"
    p, calls = install(tmp_path, str(bin_dir))
    assert p.returncode == 0, p.stdout + p.stderr
    assert "missing, and Debian serves no package for it: magic" in p.stdout
    # the lists updated once, before the look-ups; iverilog once for both of its programs
    assert calls[0] == "apt-get update -q" and calls.count("apt-get update -q") == 1, calls
    assert calls[-1] == "apt-get install -y -q --no-install-recommends iverilog yosys", calls


def test_install_says_what_debian_does_not_serve(tmp_path):
    p, calls = install(tmp_path, path_without("yosys", tmp_path / "bin"), unserved="yosys")
    assert p.returncode == 1, p.stdout
    assert "Debian serves no yosys here" in p.stdout
    assert not any(c.startswith("apt-get install") for c in calls), calls


# --- .ci/run: install, check, and only then make test -----------------------------------------------

def ci_run(tmp_path: Path, path: str, make_rc: int) -> tuple[subprocess.CompletedProcess, bool]:
    """.ci/run with a stand-in make (that notes it ran and exits make_rc) first on PATH."""
    stand = tmp_path / "stand"
    stand.mkdir()
    ran = tmp_path / "make.ran"
    (stand / "make").write_text(f'#!/bin/sh\necho "$*" > {ran}\nexit {make_rc}\n')
    (stand / "make").chmod(0o755)
    env = dict(os.environ, PATH=f"{stand}{os.pathsep}{path}", HOME=str(tmp_path / "home"), CI="true")
    (tmp_path / "home").mkdir()
    p = subprocess.run(["bash", str(CI / "run")], env=env, capture_output=True, text=True, timeout=120,
                       stdin=subprocess.DEVNULL)
    return p, ran.exists() and ran.read_text().strip() == "test"


def test_ci_run_stops_before_the_tests_without_a_tool(tmp_path):
    # magic: Debian serves none, so the install step leaves it missing without touching apt
    p, made = ci_run(tmp_path, path_without("magic", tmp_path / "bin"), 0)
    assert p.returncode != 0 and not made, p.stdout
    assert "[check-tools] missing: magic is not on PATH" in p.stdout


def test_ci_run_runs_make_test_after_the_check(tmp_path):
    p, made = ci_run(tmp_path, os.environ["PATH"], 0)
    assert p.returncode == 0 and made, p.stdout + p.stderr
    assert p.stdout.rstrip().endswith("[check-tools] every program, the kit and the flow are here"), p.stdout


def test_ci_run_fails_when_no_test_ran(tmp_path):
    """pytest's exit 5 (no test ran) fails `make test`, and so .ci/run: the real make and Makefile,
    with a stand-in for the venv's Python (given to make as PY) that exits as pytest does on no test."""
    ran = tmp_path / "python.ran"
    python = tmp_path / "python"
    python.write_text(f'#!/bin/sh\necho "$*" > {ran}\nexit 5\n')
    python.chmod(0o755)
    (tmp_path / "home").mkdir()
    env = dict(os.environ, MAKEFLAGS=f"PY={python}", HOME=str(tmp_path / "home"), CI="true")
    env.pop("MAKELEVEL", None)
    p = subprocess.run(["bash", str(CI / "run")], env=env, capture_output=True, text=True, timeout=300,
                       stdin=subprocess.DEVNULL)
    assert ran.exists() and ran.read_text().startswith("-m pytest"), p.stdout + p.stderr
    assert p.returncode != 0, p.stdout + p.stderr
    assert re.search(r"\[Makefile:\d+: test\] Error 5", p.stderr), p.stderr


def test_ci_run_holds_the_literal_make_test_after_the_check():
    lines = [ln.strip() for ln in (CI / "run").read_text().splitlines() if ln.strip() and not ln.startswith("#")]
    assert "set -euo pipefail" in lines
    order = [next(i for i, ln in enumerate(lines) if key in ln) for key in (".ci/install-tools", ".ci/check-tools")]
    assert order[0] < order[1] < lines.index("make test"), lines
