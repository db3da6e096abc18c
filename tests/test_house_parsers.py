"""House rule: every function that reads a tool's output refuses what it cannot read, and a test
shows it for each way output goes wrong.

The readers are the functions registered with splab130.tools.reads_output (READERS). Each must have
a test marked `garbled(<reader>, <kind>)` for every kind of tests/garble.py (removed, truncated,
garbled). A function that starts a tool through the runner and is no reader itself must hand the
output to a reader in its own body: otherwise its output is read by nothing that has been tested.
"""
from __future__ import annotations

import ast
import importlib
import re
from pathlib import Path

from splab130.tools import READERS

from garble import KINDS

ROOT = Path(__file__).resolve().parents[1]
SRC = ROOT / "src" / "splab130"
# how a function starts a tool: the runner and the wrappers around it that return a tool's output
RUNNER_CALLS = {"run", "magic"}


def all_readers() -> dict[str, str]:
    """READERS once every module of the package is imported (folders without an __init__.py too:
    pkgutil does not walk those; the scripts OpenROAD and KLayout run are not modules of it)."""
    for path in sorted(SRC.rglob("*.py")):
        parts = path.relative_to(SRC.parent).with_suffix("").parts
        if "scripts" not in parts and parts[-1] != "__main__":
            importlib.import_module(".".join(parts).removesuffix(".__init__"))
    return dict(READERS)


def _marks(tree: ast.AST) -> list[tuple[str, tuple[str, ...]]]:
    """(reader, kinds) of every `...garbled("reader", "kind", ...)` call in a test module."""
    out = []
    for node in ast.walk(tree):
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Attribute) and node.func.attr == "garbled" \
                and isinstance(node.func.value, ast.Attribute) and node.func.value.attr == "mark":
            args = [a.value for a in node.args if isinstance(a, ast.Constant) and isinstance(a.value, str)]
            assert len(args) == len(node.args) >= 2, f"line {node.lineno}: garbled() takes literal names"
            out.append((args[0], tuple(args[1:])))
    return out


def covered() -> dict[str, set[str]]:
    got: dict[str, set[str]] = {}
    for path in sorted((ROOT / "tests").glob("test_*.py")):
        for reader, kinds in _marks(ast.parse(path.read_text(), str(path))):
            got.setdefault(reader, set()).update(kinds)
    return got


def test_every_reader_has_a_test_of_each_kind():
    readers, tested = all_readers(), covered()
    assert len(readers) >= 20, f"only {len(readers)} readers registered: {sorted(readers)}"
    missing = [f"{r} ({readers[r]}): no {k} test" for r in sorted(readers) for k in KINDS
               if k not in tested.get(r, set())]
    assert not missing, "\n".join(missing)


def test_marks_name_real_readers_and_kinds():
    readers = all_readers()
    bad = [f"{r}: {k}" for r, ks in covered().items() for k in ks if k not in KINDS] + \
          [f"{r}: not a registered reader" for r in covered() if r not in readers]
    assert not bad, "\n".join(bad)


def _runner_names(tree: ast.AST) -> set[str]:
    """The bare names under which a module imports the runner or a wrapper of it from a tools module."""
    return {a.asname or a.name for node in ast.walk(tree) if isinstance(node, ast.ImportFrom)
            and (node.module or "").split(".")[-1] == "tools" for a in node.names if a.name in RUNNER_CALLS}


def _starts_tool(call: ast.Call, bare: set[str]) -> bool:
    f = call.func
    if isinstance(f, ast.Attribute):
        return f.attr in RUNNER_CALLS and isinstance(f.value, ast.Name) and f.value.id == "tools"
    return isinstance(f, ast.Name) and f.id in bare


def unread_runs(source: str, module: str, readers: dict[str, str]) -> list[str]:
    """The functions of a module that start a tool and neither are a registered reader nor call one
    by name (nested functions are judged on their own)."""
    tree = ast.parse(source)
    bare, short = _runner_names(tree), {n.rsplit(".", 1)[1] for n in readers}
    out = []
    for fn in ast.walk(tree):
        if not isinstance(fn, (ast.FunctionDef, ast.AsyncFunctionDef)) or fn.name in RUNNER_CALLS:
            continue    # a wrapper of the runner hands its output on: its callers are judged
        own = [n for n in ast.walk(fn) if n is fn or not isinstance(n, (ast.FunctionDef, ast.AsyncFunctionDef))]
        nested = {id(n) for d in ast.walk(fn) if d is not fn and isinstance(d, (ast.FunctionDef, ast.AsyncFunctionDef))
                  for n in ast.walk(d)}
        calls = [n for n in own if isinstance(n, ast.Call) and id(n) not in nested]
        if not any(_starts_tool(c, bare) for c in calls):
            continue
        names = {c.func.attr if isinstance(c.func, ast.Attribute) else getattr(c.func, "id", "") for c in calls}
        registered = any(r.startswith(module + ".") and r.endswith("." + fn.name) for r in readers)
        if not registered and not names & short:
            out.append(f"{module}.{fn.name}")
    return out


def test_every_tool_run_is_read_by_a_reader():
    readers = all_readers()
    unread, starters = [], 0
    for path in sorted(SRC.rglob("*.py")):
        if path == SRC / "tools.py":
            continue
        mod = ".".join(path.relative_to(SRC.parent).with_suffix("").parts).removesuffix(".__init__")
        text = path.read_text()
        starters += "run(" in text or "magic(" in text
        unread += unread_runs(text, mod, readers)
    assert starters >= 10
    assert not unread, "functions that start a tool but hand its output to no registered reader:\n" + "\n".join(unread)


def test_the_house_rule_sees_an_unread_tool_run():
    """A function that runs a tool and counts its output itself is found; one that hands the output
    to a registered reader, or is one, is not."""
    readers = {"m.parse_count": "a tool's count"}
    src = ("from ..tools import run\n"
           "def bare(cwd):\n    return run(['magic'], cwd, 1).count('x')\n"
           "def handed(cwd):\n    return parse_count(run(['magic'], cwd, 1))\n"
           "def via(cwd):\n    return tools.magic('x', cwd, 1).count('y')\n"
           "def parse_count(out):\n    return run(['x'], None, 1)\n")
    assert unread_runs(src, "m", readers) == ["m.bare", "m.via"]


# Modules that may start a process other than through the runner, and why: none starts an EDA tool.
OWN_PROCESSES = {
    "splab130/tools.py": "the runner itself",
    "splab130/cells/build.py": "the project's own cell builder in a child Python, under the build lock",
    "splab130/patched.py": "git apply on a copy of the package, and the copy's own Python",
}


def test_only_the_runner_starts_tools():
    users = sorted(str(p.relative_to(SRC.parent)) for p in SRC.rglob("*.py")
                   if re.search(r"^\s*(import subprocess|from subprocess import)", p.read_text(), re.M))
    assert users and set(users) <= set(OWN_PROCESSES), \
        f"modules that start processes outside the runner: {sorted(set(users) - set(OWN_PROCESSES))}"
