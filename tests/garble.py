"""Damaging a tool's output the three ways every reader of it must refuse (tests/test_house_parsers.py
holds each reader in splab130.tools.READERS to one test of each kind):

- removed: the output is not there (a file deleted, a text empty);
- truncated: the output stops short (the tool died mid-write): its last half is cut off;
- garbled: one line the reader needs is replaced by a line it cannot read.

A test of a kind carries `@pytest.mark.garbled("<module>.<function>", "<kind>", ...)`, naming the
reader it damages, and asserts the reason the reader gives (not just that it raised).
"""
from __future__ import annotations

import os
import re
from pathlib import Path

KINDS = ("removed", "truncated", "garbled")
JUNK = "#?! \x7f garbled line ~~~ 1e9e9 nan"


def truncated_text(text: str) -> str:
    """The first half of text's lines (at least one line gone)."""
    lines = text.splitlines(keepends=True)
    return "".join(lines[: max(0, min(len(lines) - 1, len(lines) // 2))])


def garbled_text(text: str, pattern: str, junk: str = JUNK) -> str:
    """text with the first line matching the regular expression `pattern` replaced by junk."""
    lines = text.splitlines(keepends=True)
    for i, line in enumerate(lines):
        if re.search(pattern, line):
            lines[i] = junk + ("\n" if line.endswith("\n") else "")
            return "".join(lines)
    raise AssertionError(f"no line matches {pattern!r}: the test garbles nothing")


def remove(path: Path) -> None:
    Path(path).unlink()


def truncate(path: Path) -> None:
    p = Path(path)
    p.write_text(truncated_text(p.read_text(errors="replace")))


def garble(path: Path, pattern: str, junk: str = JUNK) -> None:
    p = Path(path)
    p.write_text(garbled_text(p.read_text(errors="replace"), pattern, junk))


def damage(path: Path, kind: str, pattern: str) -> None:
    """Damage path in place the named way (KINDS); `pattern` picks the line a garble replaces."""
    {"removed": lambda: remove(path), "truncated": lambda: truncate(path),
     "garbled": lambda: garble(path, pattern)}[kind]()


def stand_in(tmp_path: Path, monkeypatch, tool: str, body: str) -> Path:
    """A shell script named `tool` first on PATH (for this test only): a tool that misbehaves on
    purpose, where the real one cannot be made to."""
    bin_dir = Path(tmp_path) / "bin"
    bin_dir.mkdir(exist_ok=True)
    exe = bin_dir / tool
    exe.write_text("#!/bin/sh\n" + body)
    exe.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    return exe
