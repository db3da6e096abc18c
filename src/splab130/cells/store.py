"""Where the built cells live (build/cells/<path>/, build/manifest.json) and the one lock that
guards both: whoever renders cells or writes the manifest holds build/.cells.lock (flock)."""
from __future__ import annotations

import fcntl
import os
import threading
from contextlib import contextmanager
from pathlib import Path
from typing import Iterator

ROOT = Path(__file__).resolve().parents[3]
BUILD = ROOT / "build"
MANIFEST = BUILD / "manifest.json"
LOCK = ".cells.lock"
# a builder started by a process that holds the lock is handed the locked file's descriptor here:
# it holds the lock through it rather than wait for its own parent
LOCK_FD_ENV = "SPLAB130_CELLS_LOCK_FD"

# lock file -> descriptor held by this thread, so a nested use (write_manifest inside a build) does
# not wait on itself; another thread opens its own and waits like another process
_local = threading.local()


def _inherited(path: Path) -> int | None:
    """The descriptor handed down by the parent, if it is this lock file."""
    fd = os.environ.get(LOCK_FD_ENV, "")
    if not fd.isdigit():
        return None
    try:
        a, b = os.fstat(int(fd)), os.stat(path)
    except OSError:
        return None
    return int(fd) if (a.st_dev, a.st_ino) == (b.st_dev, b.st_ino) else None


@contextmanager
def locked(build: Path | None = None) -> Iterator[int]:
    """Hold the lock of the build folder (default build/); yields the locked descriptor, which a
    child builder may be handed (pass_fds and LOCK_FD_ENV)."""
    build = Path(BUILD if build is None else build)
    build.mkdir(parents=True, exist_ok=True)
    path = build / LOCK
    key = str(path.resolve())
    held = _local.__dict__.setdefault("held", {})
    if key in held:
        yield held[key]
        return
    fd = _inherited(path)
    own = fd is None
    if own:
        fd = os.open(path, os.O_RDWR | os.O_CREAT, 0o666)
    try:
        # on a handed-down descriptor this is immediate (the parent's lock is the same lock); it is
        # never unlocked here, which would release the parent's
        fcntl.flock(fd, fcntl.LOCK_EX)
        held[key] = fd
        yield fd
    finally:
        held.pop(key, None)
        if own:
            os.close(fd)          # releases the lock
