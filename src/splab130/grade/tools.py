"""Run one external tool with a hard timeout, in its own process group; a kill takes it and all it started."""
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
    """SIGKILL proc's group and every process descended from proc, each with its group; reap proc.

    The check engine starts every tool in a session of its own, which a kill of proc's group misses,
    so the descendants are found by their parent links in /proc, all before any is killed: a killed
    parent's children are handed to another parent and their chain back to proc is lost."""
    targets = [(os.killpg, proc.pid)]
    for pid, group in _descendants(proc.pid):
        targets += [(os.kill, pid), (os.killpg, group)]
    for kill, pid in targets:
        try:
            kill(pid, signal.SIGKILL)
        except (ProcessLookupError, PermissionError):
            pass
    try:
        proc.communicate(timeout=5)
    except (subprocess.TimeoutExpired, ValueError):
        pass


def _descendants(root: int) -> list[tuple[int, int]]:
    """(pid, process group) of every process below root, from each /proc/<pid>/stat's ppid and pgrp."""
    below: dict[int, list[tuple[int, int]]] = {}
    for name in os.listdir("/proc") if os.path.isdir("/proc") else []:
        try:
            _, ppid, pgrp = Path(f"/proc/{name}/stat").read_text().rsplit(")", 1)[1].split()[:3]
            below.setdefault(int(ppid), []).append((int(name), int(pgrp)))
        except (OSError, ValueError, IndexError):   # not a process, or gone while we looked
            continue
    out, todo = [], [root]
    while todo:
        kids = below.get(todo.pop(), [])
        out += kids
        todo += [pid for pid, _ in kids]
    return out
