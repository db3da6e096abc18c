"""Files written and read whole.

Writing: the text goes to a temporary file in the same folder (the same file system), then
os.replace puts it in place whole, so no reader, and no run beside this one, ever sees half of it;
a write that fails midway leaves the old file as it was. Reading the project's data tables: a TOML
file cut at a line boundary still parses, so each ends in an [end] table, and one without it is
refused as cut short.
"""
from __future__ import annotations

import os
import tempfile
import tomllib
from pathlib import Path

from .errors import InputError

# the process's umask, read once at import (os.umask can only be read by setting it, which is
# not safe once threads run): mkstemp makes its file 0600, a report must stay readable
_UMASK = os.umask(0)
os.umask(_UMASK)


def write_atomic(path: Path | str, text: str) -> Path:
    """Write text (UTF-8, no newline translation) to path, all of it or none of it."""
    path = Path(path)
    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
    try:
        with open(fd, "w", encoding="utf-8", newline="") as f:
            f.write(text)
        os.chmod(tmp, 0o666 & ~_UMASK)
        os.replace(tmp, path)
    except BaseException:
        try:
            os.unlink(tmp)
        except FileNotFoundError:
            pass
        raise
    return path


def toml_whole(text: str, name: str) -> dict:
    """text parsed as TOML; InputError naming `name` when it is not TOML or has no [end] table (the
    table a data file of the project ends with: without it the file was cut short)."""
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as e:
        raise InputError(f"{name}: not valid TOML ({e})") from None
    if not isinstance(data.get("end"), dict):
        raise InputError(f"{name}: cut short: no [end] table (the file's last line)")
    return data
