"""Run one external tool with a hard timeout, in its own process group so a kill takes its children."""
from __future__ import annotations

import os
import signal
import subprocess
from pathlib import Path

from ..errors import ToolError, ToolTimeout
from ..kit import pdk_dir


def kit_magicrc() -> Path:
    pdk = pdk_dir()
    return pdk / "libs.tech" / "magic" / f"{pdk.name}.magicrc"


def magic_cmd(script: Path) -> list[str]:
    """Magic as the grader always starts it: no display, no console, the kit's rc file and nothing else."""
    return ["magic", "-dnull", "-noconsole", "-rcfile", str(kit_magicrc()), str(script)]


def run(cmd: list[str], cwd: Path, timeout: float, log: Path | None = None,
        env: dict | None = None) -> subprocess.CompletedProcess:
    """Run cmd in cwd; stdout+stderr go to log (if given). ToolError on a missing tool or timeout."""
    try:
        proc = subprocess.Popen(cmd, cwd=cwd, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True, errors="replace",
                                start_new_session=True, env=env)
    except FileNotFoundError:
        raise ToolError(f"{cmd[0]}: not found on PATH") from None
    try:
        out, _ = proc.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        kill_group(proc)
        raise ToolTimeout(Path(cmd[0]).name, timeout) from None
    finally:
        if proc.poll() is None:
            kill_group(proc)
    if log is not None:
        log.write_text(out or "")
    return subprocess.CompletedProcess(cmd, proc.returncode, out, "")


def kill_group(proc: subprocess.Popen) -> None:
    try:
        os.killpg(proc.pid, signal.SIGKILL)
    except (ProcessLookupError, PermissionError):
        pass
    try:
        proc.communicate(timeout=5)
    except (subprocess.TimeoutExpired, ValueError):
        pass
