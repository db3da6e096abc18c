"""GDS -> Magic .mag (for the starter), with Magic itself so the file is one Magic opens."""
from __future__ import annotations

from pathlib import Path

from ..errors import ToolError
from . import tools


def gds_to_mag(gds: Path, cell: str, outdir: Path, timeout: float = 60.0) -> Path:
    """Magic reads gds and saves outdir/<cell>.mag. ToolError if it does not."""
    outdir.mkdir(parents=True, exist_ok=True)
    script = outdir / f"_mag_{cell}.tcl"
    script.write_text(
        "# GDS -> .mag\n"
        "gds maskhints yes\n"   # keeps marker layers Magic has no paint for (areaid.standardc)
        f"gds read {Path(gds).resolve()}\n"
        f"load {cell}\n"
        f"save {cell}\n"
        "quit -noprompt\n")
    mag = outdir / f"{cell}.mag"
    mag.unlink(missing_ok=True)
    tools.run(tools.magic_cmd(script), outdir, timeout, log=outdir / f"_mag_{cell}.log")
    script.unlink(missing_ok=True)
    if not mag.is_file():
        raise ToolError(f"Magic wrote no {mag.name} from {Path(gds).name}")
    return mag
