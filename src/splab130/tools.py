"""The one tool runner: every EDA tool the cell checks, the characterization, the grader and the
block flow start goes through run(), and every function that reads a tool's output registers with
reads_output().

A run that cannot be trusted is an error, never an empty result: a tool not on PATH, a non-zero
exit, a signal, a time-out (ToolTimeout), and an output file that is missing, empty or lacks its
completion marker (need_output) each raise a ToolError that names the tool and quotes the last
lines it printed. A tool runs in a session of its own, and a time-out kills it with everything it
started.
"""
from __future__ import annotations

import os
import shutil
import signal
import subprocess
import threading
from pathlib import Path
from typing import Callable

from .errors import ToolError, ToolTimeout


def tool_env() -> dict:
    """The environment a tool gets unless the caller gives one: this process's, with one OpenMP
    thread (tools built with OpenMP start a thread per core in every run; checks already run tools
    side by side, and on 2 cores the extra threads only thrash). ngspice sets its own count and
    ignores this: its benches say `.options num_threads=1`."""
    return {**os.environ, "OMP_NUM_THREADS": "1"}

TAIL_LINES = 3        # how many of a tool's last non-blank lines an error quotes
TAIL_CHARS = 300


def tail(text: str, lines: int = TAIL_LINES) -> str:
    """A tool's last non-blank lines as one quoted line ('"a" / "b"'), for an error message."""
    last = [l.strip() for l in text.splitlines() if l.strip()][-lines:]
    quoted = " / ".join(f'"{l}"' for l in last)
    return quoted if len(quoted) <= TAIL_CHARS else "..." + quoted[-TAIL_CHARS:]


def _failure(name: str, what: str, out: str) -> ToolError:
    said = tail(out)
    err = ToolError(f"{name} {what}; its last lines: {said}" if said else f"{name} {what} and printed nothing")
    err.output = out
    return err


def run(cmd: list[str], cwd: Path | None, timeout: float, log: Path | None = None, *,
        stdin: str | None = None, env: dict | None = None, tool: str | None = None,
        on_line: Callable[[str], None] | None = None) -> str:
    """Run cmd in cwd to completion; return its stdout+stderr (also written to log, line by line,
    and each line handed to on_line). `tool` names the tool in errors (default: the program; a
    tool run under a wrapper such as setarch names itself)."""
    name = tool or Path(cmd[0]).name
    if shutil.which(cmd[0]) is None:
        raise ToolError(f"{name}: {Path(cmd[0]).name} not found on PATH")
    if cwd is not None:
        Path(cwd).mkdir(parents=True, exist_ok=True)
    if log is not None:
        Path(log).parent.mkdir(parents=True, exist_ok=True)
    try:
        proc = subprocess.Popen(cmd, cwd=cwd, stdin=subprocess.PIPE if stdin is not None else subprocess.DEVNULL,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                errors="replace", start_new_session=True, env=env or tool_env())
    except OSError as e:
        raise ToolError(f"{name}: cannot start {cmd[0]}: {e.strerror}") from None
    if stdin is not None:
        threading.Thread(target=_feed, args=(proc, stdin), daemon=True).start()
    expired = threading.Event()
    timer = threading.Timer(timeout, lambda: (expired.set(), kill_group(proc, reap=False)))
    timer.start()
    out: list[str] = []
    fh = open(log, "w") if log is not None else None
    try:
        for line in proc.stdout:
            out.append(line)
            if fh:
                fh.write(line)
            if on_line:
                on_line(line.rstrip("\n"))
        proc.wait()
    finally:
        timer.cancel()
        if fh:
            fh.close()
        if proc.poll() is None:
            kill_group(proc)
    text = "".join(out)
    if expired.is_set():
        raise ToolTimeout(name, timeout)
    if proc.returncode < 0:
        raise _failure(name, f"crashed (signal {-proc.returncode})", text)
    if proc.returncode > 0:
        raise _failure(name, f"exited with code {proc.returncode}", text)
    return text


def _feed(proc: subprocess.Popen, text: str) -> None:
    try:
        proc.stdin.write(text)
        proc.stdin.close()
    except (BrokenPipeError, OSError, ValueError):
        pass


def need_output(path: Path, tool: str, marker: str | None = None) -> Path:
    """path, if the tool wrote it whole: present, not empty and (given a marker) holding the line the
    tool writes last. ToolError otherwise, naming the file and what it lacks."""
    path = Path(path)
    if not path.is_file():
        raise ToolError(f"{tool} wrote no {path.name}")
    if path.stat().st_size == 0:
        raise ToolError(f"{tool} wrote an empty {path.name}")
    if marker is not None and marker not in path.read_text(errors="replace"):
        raise ToolError(f"{tool} did not finish {path.name} (no '{marker}' in it)")
    return path


def need_marker(out: str, marker: str, tool: str) -> str:
    """out, if the tool printed its completion line; ToolError quoting its last lines if not."""
    if marker not in out:
        raise _failure(tool, f"did not finish (no '{marker}' in its output)", out)
    return out


# Every function that reads a tool's output (or a report a tool wrote): qualified name -> what it
# reads. tests/test_house_parsers.py holds each to a test that removes its input, one that cuts it
# short and one that garbles a line, each failing with the reason it names.
READERS: dict[str, str] = {}


def reads_output(what: str):
    """Decorator: the function reads `what` (a tool's output or report) and refuses what it cannot read."""
    def mark(fn):
        READERS[f"{fn.__module__}.{fn.__qualname__}"] = what
        return fn
    return mark


def kill_group(proc: subprocess.Popen, reap: bool = True) -> None:
    """SIGKILL proc's group and every process descended from proc, each with its group; reap proc.

    A tool may start others in sessions of their own (the grader's worker starts every check's
    tool so), which a kill of proc's group misses, so the descendants are found by their parent
    links in /proc, all before any is killed: a killed parent's children are handed to another
    parent and their chain back to proc is lost."""
    targets = [(os.killpg, proc.pid)]
    for pid, group in _descendants(proc.pid):
        targets += [(os.kill, pid), (os.killpg, group)]
    for kill, pid in targets:
        try:
            kill(pid, signal.SIGKILL)
        except (ProcessLookupError, PermissionError):
            pass
    if reap:
        try:
            proc.wait(timeout=5)
        except subprocess.TimeoutExpired:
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
