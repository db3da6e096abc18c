"""Writing a file so that no reader, and no run beside this one, ever sees half of it: the text goes
to a temporary file in the same folder (the same file system), then os.replace puts it in place
whole. A write that fails midway leaves the old file as it was."""
from __future__ import annotations

import os
import tempfile
from pathlib import Path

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
