"""Where the process kit lies: $PDK_ROOT/$PDK (sky130A). Every kit file is found through here."""
from __future__ import annotations

import os
from pathlib import Path

from .errors import InputError


def pdk_dir() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise InputError("PDK_ROOT is not set: cannot find the sky130A kit")
    pdk = Path(root) / os.environ.get("PDK", "sky130A")
    if not pdk.is_dir():
        raise InputError(f"PDK_ROOT {root} has no {pdk.name}")
    return pdk


def kit_file(rel: str) -> Path:
    """A file of the kit, by its path under $PDK_ROOT/$PDK."""
    return pdk_dir() / rel


def sc_hd(kind: str, suffix: str) -> Path:
    """The sky130_fd_sc_hd library's file of one view: sc_hd("lef", "lef"), sc_hd("gds", "gds")."""
    return kit_file(f"libs.ref/sky130_fd_sc_hd/{kind}/sky130_fd_sc_hd.{suffix}")
