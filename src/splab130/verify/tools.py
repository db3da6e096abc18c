"""Running the EDA tools: one place that owns timeouts, logs and the 'tool wrote nothing' rule.

Every tool call of every check goes through run_tool(); a timeout, a missing binary or a crash
becomes a ToolError with one line, which the checks turn into a failed CheckResult.
"""
from __future__ import annotations

import os
import platform
import shutil
import signal
import subprocess
import tomllib
from importlib import resources
from pathlib import Path

import jinja2

from ..errors import ToolError, ToolTimeout
from ..kit import kit_file as kit  # noqa: F401  (the checks' name for it)

TIMEOUTS: dict[str, float] = tomllib.loads(resources.files(__package__).joinpath("timeouts.toml").read_text())


def timeout_for(tool: str, override: float | None = None) -> float:
    return float(override) if override is not None else float(TIMEOUTS[tool])


# Tools built with OpenMP start a thread per core in every run; checks already run tools side by
# side, so one thread each (on 2 cores the extra threads only thrash). ngspice sets its own count
# and ignores this: its benches say `.options num_threads=1` (verify/templates/truth.sp.j2).
TOOL_ENV = {**os.environ, "OMP_NUM_THREADS": "1"}


def run_tool(cmd: list[str], cwd: Path, timeout: float, log: Path | None = None,
             stdin: str | None = None, env: dict | None = None, tool: str | None = None) -> str:
    """Run one tool to completion in cwd; return its stdout+stderr. Raise ToolError on failure,
    naming `tool` (default: the command's program; a tool run under a wrapper names itself)."""
    name = tool or Path(cmd[0]).name
    if shutil.which(cmd[0]) is None:
        raise ToolError(f"{Path(cmd[0]).name} not found on PATH")
    cwd.mkdir(parents=True, exist_ok=True)
    # A session of its own so a timeout can end the tool and everything it started.
    proc = subprocess.Popen(cmd, cwd=cwd, stdin=subprocess.PIPE if stdin is not None else subprocess.DEVNULL,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                            errors="replace", start_new_session=True, env=env or TOOL_ENV)
    try:
        out, _ = proc.communicate(stdin, timeout=timeout)
    except subprocess.TimeoutExpired:
        _kill(proc)
        raise ToolTimeout(name, timeout) from None
    if log is not None:
        log.write_text(out)
    if proc.returncode < 0:
        raise ToolError(f"{name} crashed (signal {-proc.returncode})")
    return out


def _kill(proc: subprocess.Popen) -> None:
    try:
        os.killpg(proc.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass
    proc.communicate()


def need_output(path: Path, tool: str) -> Path:
    if not path.is_file() or path.stat().st_size == 0:
        raise ToolError(f"{tool} wrote no {path.name}")
    return path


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
    return run_tool(cmd, cwd, timeout, log=cwd / f"{name}.log", env=env, tool="magic")


def tagged(out: str, tag: str) -> list[str]:
    """Lines a script printed as 'SPLAB <tag> ...' (Magic mixes its chatter into stdout)."""
    head = f"SPLAB {tag}"
    return [l[len(head):].strip() for l in out.splitlines() if l == head or l.startswith(head + " ")]
