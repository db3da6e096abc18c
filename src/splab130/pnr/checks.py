"""The checks of the routed block: Magic full DRC, the kit's KLayout deck, and LVS (Magic extraction
against the Verilog netlist in SPICE form, compared by netgen). Each returns a CheckResult and
never raises: a tool that fails gives a failed result with a one-line error."""
from __future__ import annotations

import json
import re
import time
import xml.etree.ElementTree as ET
from collections import Counter
from pathlib import Path

import jinja2

from ..errors import InputError, ToolError
from ..kit import kit_file
from ..verify.result import CheckResult
from .library import HERE
from .tools import run

KLAYOUT_SWITCHES = ("feol", "beol", "offgrid")


def guarded(check: str, cell: str):
    """Turn InputError/ToolError into a failed CheckResult, and time the check."""
    def wrap(fn):
        def inner(*args, **kw) -> CheckResult:
            t = time.monotonic()
            try:
                res = fn(*args, **kw)
            except (InputError, ToolError, OSError) as e:
                res = CheckResult(check, cell, False, "not run", error=str(e).splitlines()[0])
            res.seconds = time.monotonic() - t
            return res
        return inner
    return wrap


def magic_cmd(script: Path) -> list[str]:
    rc = kit_file("libs.tech/magic/sky130A.magicrc")
    return ["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)]


def render(name: str, out: Path, **values) -> Path:
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(HERE), undefined=jinja2.StrictUndefined)
    out.write_text(env.get_template(name).render(**values))
    return out


def no_top(out: str, gds: Path, top: str) -> None:
    if "NO_TOP_CELL" in out:
        raise InputError(f"{gds.name}: no cell {top} (unreadable GDS or wrong top cell)")


def magic_drc(gds: Path, top: str, work: Path, timeout: float) -> CheckResult:
    @guarded("magic_drc", top)
    def go() -> CheckResult:
        work.mkdir(parents=True, exist_ok=True)
        script = render("magic_drc.tcl.j2", work / "magic_drc.tcl", gds=gds.resolve(), top=top)
        out = run(magic_cmd(script), work / "magic_drc.log", timeout, cwd=work)
        no_top(out, gds, top)
        m = re.search(r"^DRC_COUNT (\d+)", out, re.M)
        if not m:
            raise ToolError(f"magic printed no DRC count (log {work / 'magic_drc.log'})")
        rules = [l.split(" ", 2)[1:] for l in out.splitlines() if l.startswith("DRC_RULE ")]
        n = int(m.group(1))
        return CheckResult("magic_drc", top, n == 0, f"{n} errors",
                           details=[f"{why} ({k} boxes)" for k, why in rules], data={"count": n})
    return go()


ANTENNA = re.compile(r"Found (\d+) (net|pin) violations")


def antenna(log: Path, top: str) -> CheckResult:
    """OpenROAD's check_antennas on the routed block (its lines in the flow's log): the ratios of
    metal to the gate area each LEF input states, against the tech LEF's antenna rules."""
    @guarded("antenna", top)
    def go() -> CheckResult:
        if not log.is_file():
            raise InputError(f"no OpenROAD log {log}: the antenna check reads the routed run's")
        found = {kind: int(n) for n, kind in ANTENNA.findall(log.read_text())}
        if set(found) != {"net", "pin"}:
            raise ToolError(f"check_antennas reported nothing (log {log})")
        n = found["net"] + found["pin"]
        return CheckResult("antenna", top, n == 0, f"{found['net']} nets, {found['pin']} pins",
                           data={"count": n, **found})
    return go()


def klayout_drc(gds: Path, top: str, work: Path, timeout: float, threads: int = 2) -> CheckResult:
    @guarded("klayout_drc", top)
    def go() -> CheckResult:
        work.mkdir(parents=True, exist_ok=True)
        deck = kit_file("libs.tech/klayout/drc/sky130A_mr.drc")
        report = (work / "klayout_drc.lyrdb").resolve()
        report.unlink(missing_ok=True)
        cmd = ["klayout", "-b", "-r", str(deck), "-rd", f"input={gds.resolve()}", "-rd", f"top_cell={top}",
               "-rd", f"report={report}", "-rd", f"thr={threads}"]
        for s in KLAYOUT_SWITCHES:
            cmd += ["-rd", f"{s}=1"]
        run(cmd, work / "klayout_drc.log", timeout, cwd=work)
        counts = lyrdb_counts(report)
        n = sum(counts.values())
        return CheckResult("klayout_drc", top, n == 0, f"{n} errors",
                           details=[f"{k}: {v}" for k, v in sorted(counts.items())],
                           data={"count": n, "switches": list(KLAYOUT_SWITCHES)})
    return go()


def lyrdb_counts(report: Path) -> Counter:
    try:
        root = ET.parse(report).getroot()
    except (OSError, ET.ParseError):
        raise ToolError(f"KLayout wrote no readable report {report}") from None
    return Counter((item.findtext("category") or "?").strip("'") for item in root.iter("item"))


def extract(gds: Path, top: str, work: Path, timeout: float) -> Path:
    work.mkdir(parents=True, exist_ok=True)
    spice = (work / f"{top}.spice").resolve()
    spice.unlink(missing_ok=True)
    script = render("extract.tcl.j2", work / "extract.tcl", gds=gds.resolve(), top=top,
                    work=work.resolve(), spice=spice)
    no_top(run(magic_cmd(script), work / "extract.log", timeout, cwd=work), gds, top)
    if not spice.is_file():
        raise ToolError(f"magic wrote no netlist (log {work / 'extract.log'})")
    return spice


def lvs(gds: Path, top: str, schematic: Path, work: Path, timeouts: dict) -> CheckResult:
    @guarded("lvs", top)
    def go() -> CheckResult:
        layout = extract(gds, top, work / "extract", timeouts["extract"])
        setup = kit_file("libs.tech/netgen/sky130A_setup.tcl")
        report = (work / "lvs.txt").resolve()
        report.unlink(missing_ok=True)
        report.with_suffix(".json").unlink(missing_ok=True)
        run(["netgen", "-batch", "lvs", f"{layout} {top}", f"{schematic.resolve()} {top}", str(setup),
             str(report), "-json"], work / "netgen.log", timeouts["netgen"], cwd=work)
        return judge(top, report)
    return go()


def judge(top: str, report: Path) -> CheckResult:
    """netgen's exit code is always 0: the verdict is read from its report and JSON."""
    try:
        text = report.read_text()
        blocks = json.loads(report.with_suffix(".json").read_text())
    except (OSError, ValueError):
        raise ToolError(f"netgen wrote no readable report {report}") from None
    finals = re.findall(r"^Final result:\s*(.*)$", text, re.M)
    why = []
    if not finals or finals[-1].strip() != "Circuits match uniquely.":
        why.append(f"final result: {finals[-1] if finals else 'none'}")
    if "Property errors" in text:
        why.append("property errors")
    if "failed pin matching" in text or "(no matching pin)" in text:
        why.append("pin mismatch")
    for b in blocks:
        for key in ("badnets", "badelements", "properties"):
            if b.get(key):
                why.append(f"{b['name'][0]}: {len(b[key])} {key}")
        pins = b.get("pins")
        if pins and sorted(pins[0]) != sorted(pins[1]):
            why.append(f"{b['name'][0]}: pin lists differ")
    ok = not why
    top_block = blocks[-1] if blocks else {}
    return CheckResult("lvs", top, ok, "match" if ok else "mismatch", details=why,
                       data={"devices": top_block.get("devices"), "nets": top_block.get("nets")})
