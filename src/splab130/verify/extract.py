"""Magic extraction: plain (for LVS) and with R and C (for simulation).

Ports are ordered as in the hand-written CDL (Magic's readspice), so benches and LVS see the
kit order. Each flavour gets its own folder: Magic writes .ext/.sim files into the working dir.
"""
from __future__ import annotations

import json
import re
import shutil
import tempfile
from pathlib import Path

from ..errors import InputError, ToolError
from . import tools
from .context import read_cell


def extract(gds: Path, cell: str, cdl: Path, workdir: Path, rc: bool = False,
            timeout: float | None = None) -> Path:
    """Extract cell from gds into workdir/extract[_rc]/; return the SPICE netlist's path."""
    gds, cdl = Path(gds).resolve(), Path(cdl).resolve()
    read_cell(gds, cell)                     # bad GDS or cell name: InputError before Magic
    if not cdl.is_file():
        raise InputError(f"{cdl}: no such CDL file")
    where = Path(workdir).resolve() / ("extract_rc" if rc else "extract")
    shutil.rmtree(where, ignore_errors=True)
    where.mkdir(parents=True)
    out = where / (f"{cell}_rc.spice" if rc else f"{cell}.spice")
    # Magic runs in a folder whose path is as long wherever the caller works (the heap it lays
    # out, and so its sums, follow the path's length: verify/tools.py STEADY_ENV), on the inputs
    # under fixed names; its files are then copied to `where`.
    with tempfile.TemporaryDirectory(prefix="splab130-magic-") as scratch:
        run = Path(scratch)
        (run / f"{cell}.gds").symlink_to(gds)
        # Magic's readspice wants a .spice-looking file; a copy keeps the CDL itself untouched.
        shutil.copyfile(cdl, run / f"{cell}.sch.spice")
        script = tools.render("magic_extract.tcl.j2", gds=f"{cell}.gds", cell=cell, cdl=f"{cell}.sch.spice",
                              rc=rc, out=out.name)
        try:
            log = tools.magic(script, run, tools.timeout_for("extract", timeout),
                              name="extract_rc" if rc else "extract")
        finally:
            for f in run.iterdir():
                if f.is_file() and not f.is_symlink():
                    shutil.copyfile(f, where / f.name)
    if not tools.tagged(log, "done"):
        raise ToolError(f"magic extraction stopped early (see {where / (out.stem + '.log')})")
    tools.need_output(out, "magic ext2spice")
    if f".subckt {cell}" not in out.read_text():
        raise ToolError(f"magic extraction of {cell} has no .subckt {cell}")
    (where / "aliases.json").write_text(json.dumps(aliases(log)))
    return out


def aliases(log: str) -> dict[str, str]:
    """Ports Magic merged into one net ('Ports "VPB" and "VPWR" are electrically shorted'):
    {dropped name: name kept}. A tap cell's VPWR/VPB and VGND/VNB come out so."""
    found = {}
    for a, b in re.findall(r'Ports "([^"]+)" and "([^"]+)" are electrically shorted', log):
        found[b] = a
    return found


def read_aliases(netlist: Path) -> dict[str, str]:
    path = Path(netlist).parent / "aliases.json"
    return json.loads(path.read_text()) if path.is_file() else {}
