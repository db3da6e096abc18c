"""The model library an ngspice run loads: the kit's own, trimmed to the devices the netlist uses.

Loading libs.tech/combined/sky130.lib.spice costs about 5 s of CPU a run, nearly all of it parsing
models_fet.spice (every FET of the kit) and the BJT, diode, R, C and legacy files a cell netlist
never names; the simulation itself takes well under a second. Every check, grade and Liberty
point is an ngspice run, so on a 2-core CI machine this load was most of the time.

lib_for(corner, netlists) writes, under build/models/, a .lib with one section per kit corner. Each
section keeps the kit section's own .param lines and parameter files, and the kit's models_global;
of models_fet.spice it keeps the file-level .param lines and only the .subckt blocks of the devices
the netlists name. Nothing is retyped: the lines are the kit's, read at run time, and the derived
file lives in the ignored build/ (the kit stays where it lies). A netlist naming a kit device that
is neither a FET of models_fet.spice nor a diode of models_diodes.spice (kept whole: it is small)
gets the full kit library.
"""
from __future__ import annotations

import functools
import hashlib
import os
import re
import tempfile
from pathlib import Path

from ..errors import InputError
from . import tools

KIT_LIB = "libs.tech/combined/sky130.lib.spice"
FET_FILE = "continuous/models_fet.spice"
# a small kit file kept whole where a netlist names one of its devices (an antenna diode)
DIODE_FILE = "continuous/models_diodes.spice"
# kit includes a trimmed section keeps besides the trimmed FETs: the per-corner parameters and
# the global models; the rest (BJT, diodes, R, C, legacy RF/SONOS/SRAM) belongs to other devices
KEEP = re.compile(r"^continuous/(parameters_\w+|models_global)\.spice$")
DEVICE = re.compile(r"\b(sky130_fd_pr__\w+)\b")
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.I | re.M)


def devices_in(netlists: list[Path]) -> set[str]:
    """The kit device names the netlists instantiate (as X lines' model or in a .subckt body)."""
    found: set[str] = set()
    for n in netlists:
        for line in Path(n).read_text(errors="replace").splitlines():
            if line[:1] in "Xx":
                found.update(DEVICE.findall(line))
    return found


def _fet_blocks(fet_text: str) -> tuple[list[str], dict[str, list[str]]]:
    """models_fet.spice split into its file-level .param lines (with continuations) and its
    .subckt blocks by device name."""
    head, blocks, cur, name, in_param = [], {}, None, None, False
    for line in fet_text.splitlines():
        m = SUBCKT.match(line)
        if m:
            name, cur = m.group(1), []
        if cur is not None:
            cur.append(line)
            if line.lower().startswith(".ends"):
                blocks[name], cur = cur, None
            continue
        if line.lower().startswith(".param"):
            head.append(line)
            in_param = True
        elif in_param and line.startswith("+"):
            head.append(line)
        else:
            in_param = False
    return head, blocks


def _sections(lib_text: str) -> dict[str, list[str]]:
    out, cur = {}, None
    for line in lib_text.splitlines():
        s = line.strip()
        if s.lower().startswith(".lib ") and cur is None:
            cur = out.setdefault(s.split()[1], [])
        elif s.lower().startswith(".endl"):
            cur = None
        elif cur is not None:
            cur.append(s)
    return out


def _trimmed(devices: set[str], fets_path: Path) -> tuple[str, str] | None:
    """(library text, FET file text), or None when a device is neither a FET of models_fet.spice
    nor a diode of models_diodes.spice.
    The FETs go in a file of their own, which every corner section includes."""
    base = tools.kit(KIT_LIB).parent
    head, blocks = _fet_blocks((base / FET_FILE).read_text())
    diodes = devices - blocks.keys()
    if diodes and not diodes <= set(SUBCKT.findall((base / DIODE_FILE).read_text())):
        return None
    fets = [f"* the kit's {base / FET_FILE}, only: " + ", ".join(sorted(devices - diodes)), *head]
    for d in sorted(devices - diodes):
        fets += blocks[d]
    whole = {DIODE_FILE} if diodes else set()
    out = [f"* derived by splab130.verify.models from {tools.kit(KIT_LIB)}; not a source file"]
    for corner, lines in _sections(tools.kit(KIT_LIB).read_text()).items():
        body = []
        for s in lines:
            inc = re.match(r"\.include\s+(\S+)", s, re.I)
            if not inc:
                if s.lower().startswith(".param"):
                    body.append(s)
            elif inc.group(1) == FET_FILE:
                body.append(f".include {fets_path}")
            elif KEEP.match(inc.group(1)) or inc.group(1) in whole:
                body.append(f".include {base / inc.group(1)}")
        out += [f".lib {corner}", *body, f".endl {corner}", ""]
    return "\n".join(out) + "\n", "\n".join(fets) + "\n"


def kit_sections() -> list[str]:
    """The corner sections of the kit's combined model library, in its order."""
    return list(_sections(tools.kit(KIT_LIB).read_text()))


def check_section(name: str, where: str) -> None:
    """A corner table's model section must be one the kit has: ngspice would otherwise stop with
    a bare "could not find library section" deep in a run (or, worse, load none)."""
    have = _kit_sections_cached()
    if name not in have:
        raise InputError(f"{where} = {name!r}: the kit's {KIT_LIB} has no section {name!r} "
                         f"(it has {', '.join(have)})")


@functools.cache
def _kit_sections_cached() -> tuple[str, ...]:
    return tuple(kit_sections())


def _write(path: Path, text: str) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    # atomic: checks in parallel processes and threads may write the same file at once
    fd, tmp = tempfile.mkstemp(dir=path.parent, suffix=".tmp")
    with os.fdopen(fd, "w") as f:
        f.write(text)
    os.replace(tmp, path)


def lib_for(netlists: list[Path], build: Path | None = None) -> Path:
    """The .lib file to load for these netlists (sections named as the kit's corners)."""
    devices = devices_in(netlists)      # none (a fill, a tap): the parameters alone
    kit_lib = tools.kit(KIT_LIB)
    build = build or Path(__file__).resolve().parents[3] / "build"
    stamp = f"{sorted(devices)}|{kit_lib}|{kit_lib.stat().st_mtime_ns}|{(kit_lib.parent / FET_FILE).stat().st_mtime_ns}"
    stem = build / "models" / f"sky130_{hashlib.sha1(stamp.encode()).hexdigest()[:12]}"
    path, fets_path = stem.with_suffix(".lib.spice"), stem.with_suffix(".fets.spice")
    if path.is_file():
        return path
    texts = _trimmed(devices, fets_path)
    if texts is None:
        return kit_lib
    _write(fets_path, texts[1])
    _write(path, texts[0])       # last: its presence says both are complete
    return path
