"""GDS -> Magic .mag (for the starter), with Magic itself so the file is one Magic opens."""
from __future__ import annotations

from pathlib import Path

from ..errors import ToolError
from ..tools import need_output, reads_output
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
        f"puts \"{SAVED}\"\n"
        "quit -noprompt\n")
    mag = outdir / f"{cell}.mag"
    mag.unlink(missing_ok=True)
    out = tools.run(tools.magic_cmd(script), outdir, timeout, log=outdir / f"_mag_{cell}.log")
    script.unlink(missing_ok=True)
    return read_saved_mag(out, mag, Path(gds).name)


SAVED = "SPLAB130 saved"   # the script's last line: Magic ran it to the end


@reads_output("Magic's GDS -> .mag conversion (its output and the .mag)")
def read_saved_mag(out: str, mag: Path, source: str) -> Path:
    """The .mag Magic saved, if the script ran to its end and the file is whole (Magic ends every
    .mag with '<< end >>'); ToolError otherwise."""
    if not any(l.strip() == SAVED for l in out.splitlines()):
        raise ToolError(f"Magic did not finish saving {mag.name} from {source} (no '{SAVED}' line)")
    need_output(mag, "Magic")
    lines = mag.read_text(errors="replace").splitlines()
    if not lines or lines[0].strip() != "magic" or lines[-1].strip() != "<< end >>":
        raise ToolError(f"Magic wrote {mag.name} from {source} without its 'magic' header or '<< end >>' line")
    return mag
