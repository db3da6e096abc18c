"""The cell checks' side of the tool runner (splab130.tools): timeouts by tool, Magic started
steady with the kit's rc file, Jinja templates for decks and scripts, and Magic's tagged lines.

A ToolError from the runner (a missing tool, a non-zero exit, a signal, a time-out, an output file
missing, empty or unfinished) becomes a failed CheckResult in verify/common.guarded.
"""
from __future__ import annotations

import os
import platform
import shutil
import tomllib
from importlib import resources
from pathlib import Path

import jinja2

from ..errors import ToolError
from ..kit import kit_file as kit  # noqa: F401  (the checks' name for it)
from ..tools import need_marker, need_output, reads_output, run  # noqa: F401  (the checks reach the runner here)

TIMEOUTS: dict[str, float] = tomllib.loads(resources.files(__package__).joinpath("timeouts.toml").read_text())


def timeout_for(tool: str, override: float | None = None) -> float:
    return float(override) if override is not None else float(TIMEOUTS[tool])


_env = jinja2.Environment(loader=jinja2.PackageLoader("splab130.verify", "templates"),
                          undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def render(template: str, **values) -> str:
    return _env.get_template(template).render(**values)


# Magic walks some tables in the order of their memory addresses (the coupling capacitances of an
# extraction, the sums extresist makes of them): where the heap lies moves a node's capacitance in
# its last printed digit (measured: 176.704 or 176.705 aF on one node of dfxtp_1, run to run).
# Magic therefore runs with address randomization off, in a fixed environment, and (extract.py) in
# a working folder of a fixed name length: the same input gives the same netlist in every run.
STEADY_ENV = {"PATH": os.pathsep.join(["/usr/local/bin", "/usr/bin", "/bin"]), "HOME": "/",
              "OMP_NUM_THREADS": "1", "LANG": "C"}


def steady(cmd: list[str]) -> tuple[list[str], dict]:
    """cmd run with address randomization off (setarch -R) and a fixed environment; the tool is
    named by its full path, and PDK_ROOT / PDK passed on as given."""
    exe = shutil.which(cmd[0])
    if exe is None:
        raise ToolError(f"{Path(cmd[0]).name} not found on PATH")
    env = {**STEADY_ENV, **{k: os.environ[k] for k in ("PDK_ROOT", "PDK") if k in os.environ}}
    env["PATH"] = os.pathsep.join([str(Path(exe).parent), env["PATH"]])
    return ["setarch", platform.machine(), "-R", exe, *cmd[1:]], env


def magic(script: str, cwd: Path, timeout: float, name: str = "magic") -> str:
    """Run a Magic Tcl script headless with the kit's rc file (steady: see STEADY_ENV); return its
    output."""
    tcl = cwd / f"{name}.tcl"
    cwd.mkdir(parents=True, exist_ok=True)
    tcl.write_text(script)
    rc = kit("libs.tech/magic/sky130A.magicrc")
    cmd, env = steady(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), tcl.name])
    return run(cmd, cwd, timeout, log=cwd / f"{name}.log", env=env, tool="magic")


def tagged(out: str, tag: str) -> list[str]:
    """Lines a script printed as 'SPLAB <tag> ...' (Magic mixes its chatter into stdout)."""
    head = f"SPLAB {tag}"
    return [l[len(head):].strip() for l in out.splitlines() if l == head or l.startswith(head + " ")]
