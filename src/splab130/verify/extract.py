"""Magic extraction: plain (for LVS) and with R and C (for simulation).

Ports are ordered as in the cell's CDL (Magic's readspice), so benches and LVS see the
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
    # Magic prints "SPLAB done" after ext2spice returned (it exits 0 on many failures)
    tools.need_marker(log, "SPLAB done", "magic extraction")
    read_netlist(out, cell)                  # whole: its .subckt, every line readable, its .ends
    (where / "aliases.json").write_text(json.dumps(aliases(log)))
    return out


# an element line: a name whose first letter is a device kind Magic or a CDL writes, then at least
# two more words that are not parameters (nodes and a model or value)
ELEMENT = re.compile(r"^[XMRCDQ]\S*(\s+[^\s=]+){2,}(\s+[^\s=]+=\S+)*\s*$", re.I)


@tools.reads_output("a SPICE netlist's .subckt blocks (Magic's ext2spice, or a CDL)")
def read_netlist(netlist: Path, cell: str) -> dict[str, tuple[list[str], list[str]]]:
    """{subckt name: (ports, element lines)} of every .subckt in a SPICE netlist, which must hold
    `cell`. Refused (ToolError) when the file is missing or empty, has no .subckt `cell`, a .subckt
    without its .ends (the file cut short), or a line that is neither blank, a comment, a dot
    command nor an element line: a device lost to a mangled line would go unchecked."""
    path = Path(netlist)
    if not path.is_file():
        raise ToolError(f"no netlist {path.name}")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise ToolError(f"netlist {path.name} is empty")
    lines = text.replace("\r\n", "\n").replace("\n+", " ").splitlines()
    found: dict[str, tuple[list[str], list[str]]] = {}
    name = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if name is not None or len(words) < 2:
                raise ToolError(f"netlist {path.name}: unreadable .subckt line: '{line.strip()}'")
            name, ports, elements = words[1], words[2:], []
        elif head == ".ends":
            if name is None:
                raise ToolError(f"netlist {path.name}: .ends without a .subckt")
            found[name] = (ports, elements)
            name = None
        elif head.startswith("."):
            continue
        elif name is not None and ELEMENT.match(line.split(" $", 1)[0].strip()):    # '$': an inline comment
            elements.append(line.strip())
        else:
            raise ToolError(f"netlist {path.name}: unreadable line: '{line.strip()[:120]}'")
    if name is not None:
        raise ToolError(f"netlist {path.name} stops inside .subckt {name} (no .ends: cut short)")
    if cell not in found:
        raise ToolError(f"netlist {path.name} has no .subckt {cell}")
    return found


SHORTED = re.compile(r'Ports "([^"]+)" and "([^"]+)" are electrically shorted\.?$')


@tools.reads_output("Magic's extraction log (merged ports)")
def aliases(log: str) -> dict[str, str]:
    """Ports Magic merged into one net ('Ports "VPB" and "VPWR" are electrically shorted'):
    {dropped name: name kept}. A tap cell's VPWR/VPB and VGND/VNB come out so. Read only from a
    log that reached ext2spice's end ('exttospice finished.'): a log cut short would lose merges;
    a line that speaks of shorted ports in another form is refused, quoted."""
    if "exttospice finished." not in log:
        raise ToolError("magic extraction log has no 'exttospice finished.': ext2spice did not finish")
    found = {}
    for line in log.splitlines():
        if "electrically shorted" not in line:
            continue
        m = SHORTED.search(line.strip())
        if not m:
            raise ToolError(f"magic extraction log: unreadable merged-port line: '{line.strip()}'")
        found[m.group(2)] = m.group(1)
    return found


def read_aliases(netlist: Path) -> dict[str, str]:
    path = Path(netlist).parent / "aliases.json"
    return json.loads(path.read_text()) if path.is_file() else {}
