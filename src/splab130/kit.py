"""Where the process kit lies: $PDK_ROOT/sky130A (PDK, if set, must say sky130A). Every kit file is found through here."""
from __future__ import annotations

import os
from pathlib import Path

from .errors import InputError


KIT = "sky130A"


def pdk_dir() -> Path:
    """$PDK_ROOT/sky130A, or one line (InputError) saying why not. PDK may name only sky130A: the
    checks read its files by their sky130A names, so any other kit folder would fail deep in a tool."""
    name = os.environ.get("PDK") or KIT
    if name != KIT:
        raise InputError(f"PDK={name}: splab130 works with the {KIT} kit only (set PDK={KIT} or leave PDK unset)")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise InputError(f"PDK_ROOT is not set: cannot find the {KIT} kit")
    pdk = Path(root) / KIT
    if not pdk.is_dir():
        raise InputError(f"PDK_ROOT {root} has no {KIT}")
    return pdk


def kit_file(rel: str) -> Path:
    """A file of the kit, by its path under $PDK_ROOT/sky130A."""
    return pdk_dir() / rel


def sc_hd(kind: str, suffix: str) -> Path:
    """The sky130_fd_sc_hd library's file of one view: sc_hd("lef", "lef"), sc_hd("gds", "gds")."""
    return kit_file(f"libs.ref/sky130_fd_sc_hd/{kind}/sky130_fd_sc_hd.{suffix}")
