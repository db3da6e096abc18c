"""How the grader starts Magic; every tool runs through the one runner (splab130.tools.run)."""
from __future__ import annotations

from pathlib import Path

from ..kit import pdk_dir
from ..tools import run  # noqa: F401  (the grader reaches the runner here)


def kit_magicrc() -> Path:
    pdk = pdk_dir()
    return pdk / "libs.tech" / "magic" / f"{pdk.name}.magicrc"


def magic_cmd(script: Path) -> list[str]:
    """Magic as the grader always starts it: no display, no console, the kit's rc file and nothing else."""
    return ["magic", "-dnull", "-noconsole", "-rcfile", str(kit_magicrc()), str(script)]
