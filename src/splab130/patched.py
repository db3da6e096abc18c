"""A copy of the package with a patch applied: how a planted fault reaches the code without a
switch in it. The lab's seed mutants (grade/mutants.py `patched`, patches in labs/labN/mutants/)
and the tests' planted bugs both run the copy in a Python of their own."""
from __future__ import annotations

import os
import shutil
import subprocess
import sys
from pathlib import Path

from .errors import InputError

PACKAGE = Path(__file__).resolve().parent
CHECKOUT = PACKAGE.parents[1]


def checkout(patch: Path, into: Path) -> Path:
    """The checkout mirrored under `into`: src/splab130 copied and `patch` applied to it (a unified
    diff, paths relative to src/splab130, `git apply -p1`), every other top-level entry linked
    (read only: the generators read the rule document in tests/fixtures), no build/. Returns the
    folder to put first on PYTHONPATH."""
    patch = Path(patch)
    if not patch.is_file():
        raise InputError(f"{patch}: no such patch")
    into.mkdir(parents=True, exist_ok=True)
    for entry in CHECKOUT.iterdir():
        if entry.name not in ("src", "build", ".git", ".venv") and not (into / entry.name).exists():
            (into / entry.name).symlink_to(entry)
    copy = into / "src" / "splab130"
    shutil.copytree(PACKAGE, copy, ignore=shutil.ignore_patterns("__pycache__"))
    r = subprocess.run(["git", "apply", "-p1", str(patch.resolve())], cwd=copy, capture_output=True, text=True)
    if r.returncode:
        why = (r.stderr or r.stdout).strip().splitlines()
        raise InputError(f"{patch.name} does not apply to src/splab130: {why[0] if why else r.returncode}")
    return copy.parent


def run(patch: Path, into: Path, code: str, *args: str, timeout: float) -> subprocess.CompletedProcess:
    """`python -c code args...` on the patched copy (made under `into`)."""
    path = checkout(patch, into)
    env = {**os.environ, "PYTHONPATH": os.pathsep.join([str(path)] + [p for p in [os.environ.get("PYTHONPATH")] if p])}
    return subprocess.run([sys.executable, "-c", code, *args], cwd=into, env=env, capture_output=True,
                          text=True, timeout=timeout)
