"""netgen LVS of the plain extraction against the cell's CDL (4-terminal: bodies count).

netgen exits 0 whatever it finds, so the verdict is read from its report and JSON:
a match is a last "Final result:" of "Circuits match uniquely.", no property errors, no bad
nets or elements, equal pin lists with no "(no matching pin)", and no "failed pin matching"
(what swapped inputs give: the netlists match as graphs but the pins land on the wrong nets).
netgen matches pins by name, so a CDL whose .subckt line lists two ports swapped still matches;
every netlist that instantiates the cell by position (the characterization decks, a block's SPICE
netlist) would then connect the wrong pins. The verdict so also holds the CDL's port order to the
cell's (its data's `ports`, the order the LEF, Liberty, Verilog and decks use).
A report without its "Final result:" line or a JSON that is not whole means netgen did not finish:
the check then has no verdict and fails as not run (read_lvs).
"""
from __future__ import annotations

import json
import re
import shutil
from pathlib import Path

from ..errors import InputError, ToolError
from . import tools
from .common import guarded
from .extract import read_aliases, read_netlist
from .result import CheckResult

NAME = "lvs"
SETUP = "libs.tech/netgen/sky130A_setup.tcl"
FINAL = re.compile(r"^Final result:\s*(.*\S)\s*$", re.M)


def run_lvs(layout: Path, cell: str, cdl: Path, workdir: Path, timeout: float | None = None) -> tuple[str, list]:
    """Run netgen; return (report text, JSON list)."""
    where = Path(workdir).resolve() / "lvs"
    where.mkdir(parents=True, exist_ok=True)
    cdl = Path(cdl)
    if not cdl.is_file():
        raise InputError(f"{cdl}: no such CDL file")
    # netgen picks its reader by file extension and does not know .cdl.
    sch = where / f"{cell}.sch.spice"
    shutil.copyfile(cdl, sch)
    report, js = where / "lvs.txt", where / "lvs.json"
    report.unlink(missing_ok=True)
    js.unlink(missing_ok=True)
    cmd = ["netgen", "-batch", "lvs", f"{Path(layout).resolve()} {cell}", f"{sch} {cell}",
           str(tools.kit(SETUP)), str(report), "-json"]
    tools.run(cmd, where, tools.timeout_for("lvs", timeout), log=where / "netgen.log")
    return read_lvs(report, js)


@tools.reads_output("netgen's LVS report and its JSON")
def read_lvs(report: Path, js: Path) -> tuple[str, list]:
    """(report text, JSON list) of one netgen run. netgen exits 0 whatever happened, so what it
    wrote must show that the comparison finished: the report its "Final result:" line (netgen
    writes it last), the JSON whole and a non-empty list of circuit records. ToolError otherwise."""
    text = tools.need_output(report, "netgen").read_text(errors="replace")
    if not FINAL.search(text):
        raise ToolError(f"netgen report {Path(report).name} has no 'Final result:' line: the comparison did not finish")
    try:
        data = json.loads(tools.need_output(js, "netgen").read_text(errors="replace"))
    except ValueError as e:
        raise ToolError(f"netgen JSON {Path(js).name} unreadable: {e}") from None
    if not isinstance(data, list) or not data or not all(isinstance(d, dict) for d in data):
        raise ToolError(f"netgen JSON {Path(js).name} is not a list of circuit records")
    return text, data


def verdict(text: str, data: list) -> tuple[bool, list[str]]:
    """(match, reasons it is not a match)."""
    why = []
    finals = FINAL.findall(text)
    if not finals:
        why.append("no final result in the netgen report")
    elif finals[-1].strip() != "Circuits match uniquely.":
        why.append(f"final result: {finals[-1].strip()}")
    if "Property errors" in text:
        why.append("property errors (device sizes differ)")
    if "failed pin matching" in text:
        why.append("top level cell failed pin matching")
    if "(no matching pin)" in text:
        why.append("pins without a match")
    top = data[-1] if isinstance(data, list) and data else {}
    for key in ("badnets", "badelements", "properties"):
        if top.get(key):
            why.append(f"{key}: {_names(top[key])}")
    pins = top.get("pins")
    if pins and len(pins) == 2 and sorted(pins[0]) != sorted(pins[1]):
        why.append(f"pin lists differ: {pins[0]} vs {pins[1]}")
    return not why, why


def _names(entries) -> str:
    """The first few net or device names of a netgen JSON 'bad' list, for a readable line."""
    found = re.findall(r'"([^"]+)"', json.dumps(entries))
    seen = []
    for n in found:
        if n not in seen and not n.isdigit():
            seen.append(n)
    return ", ".join(seen[:6])


def _body(netlist: Path, cell: str) -> tuple[list[str], list[str]]:
    """(ports, element lines) of a .subckt (extract.read_netlist: refused unless whole)."""
    return read_netlist(netlist, cell)[cell]


def deviceless(layout: Path, cell: str, cdl: Path) -> tuple[bool, list[str]]:
    """A cell without devices (tap, fill): netgen has nothing to compare ('Not checked').
    It matches when the layout has no devices either and every schematic port is a layout port
    or merged into one (Magic reports merged ports, e.g. a tap's VPB onto VPWR)."""
    sch_ports, _ = _body(cdl, cell)
    lay_ports, lay_elements = _body(layout, cell)
    merged = read_aliases(layout)
    why = [f"layout has {len(lay_elements)} device(s), schematic none"] if lay_elements else []
    missing = [p for p in sch_ports if p not in lay_ports and p not in merged]
    why += [f"schematic port {p} not in the layout" for p in missing]
    return not why, why


def port_order(cdl: Path, cell: str, ports: list[str]) -> list[str]:
    """Why the CDL's .subckt port order is not the cell's (empty when it is)."""
    if not ports:
        return ["port order: the cell's data states no ports to hold the CDL's .subckt line to"]
    have = _body(cdl, cell)[0]
    if have == list(ports):
        return []
    return [f"port order: the CDL's .subckt line has {' '.join(have)}, the cell's views {' '.join(ports)}"]


def check_lvs(layout: Path | None, cell: str, cdl: Path, workdir: Path, ports: list[str],
              timeout: float | None = None, extract_error: str = "") -> CheckResult:
    """ports: the cell's port order (its data's), which the CDL's .subckt line must follow."""
    def body() -> CheckResult:
        if layout is None:
            raise ToolError(f"no extraction: {extract_error}")
        order = port_order(cdl, cell, ports)
        if not _body(cdl, cell)[1]:
            ok, why = deviceless(layout, cell, cdl)
            merged = ", ".join(f"{a}={b}" for a, b in read_aliases(layout).items())
            note, more = " (no devices)", [f"merged ports {merged}"] if merged else []
        else:
            ok, why = verdict(*run_lvs(layout, cell, cdl, workdir, timeout))
            note, more = "", []
        ok = ok and not order
        return CheckResult(NAME, cell, ok, figure=("match" if ok else "mismatch") + note, details=why + order + more)
    return guarded(NAME, cell, body)
