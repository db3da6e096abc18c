"""Running the EDA tools: every call has a timeout and ends in a ToolError, never a hang."""
from __future__ import annotations

import os
import signal
import subprocess
import threading
import time
from pathlib import Path
from typing import Callable

from ..errors import ToolError


def run(cmd: list[str], log: Path, timeout: float, cwd: Path | None = None,
        on_line: Callable[[str], None] | None = None, env: dict | None = None) -> str:
    """Run cmd, copy its output to log (and each line to on_line), return the output.
    A timeout kills the tool's whole process group."""
    log.parent.mkdir(parents=True, exist_ok=True)
    start, out = time.monotonic(), []
    try:
        proc = subprocess.Popen(cmd, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL, text=True, errors="replace",
                                start_new_session=True, env=env)
    except OSError as e:
        raise ToolError(f"cannot start {cmd[0]}: {e.strerror}") from None
    with open(log, "w") as fh:
        try:
            for line in _lines(proc, start + timeout):
                fh.write(line)
                out.append(line)
                if on_line:
                    on_line(line.rstrip("\n"))
        except TimeoutError:
            proc.wait()
            raise ToolError(f"{Path(cmd[0]).name} timed out after {timeout:.0f} s (log {log})") from None
    if proc.wait() != 0:
        raise ToolError(f"{Path(cmd[0]).name} failed with code {proc.returncode} (log {log})")
    return "".join(out)


def _lines(proc: subprocess.Popen, deadline: float):
    """Yield output lines until the tool ends; a watchdog kills it past the deadline."""
    timer = threading.Timer(max(0.0, deadline - time.monotonic()), lambda: _expire(proc))
    timer.start()
    try:
        for line in proc.stdout:
            yield line
    finally:
        timer.cancel()
    if getattr(proc, "_expired", False):
        raise TimeoutError


def _expire(proc: subprocess.Popen) -> None:
    proc._expired = True
    try:
        os.killpg(proc.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass
