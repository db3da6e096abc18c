"""The checks of the routed block: Magic full DRC, the kit's KLayout deck, and LVS (Magic extraction
against the Verilog netlist in SPICE form, compared by netgen). Each returns a CheckResult and
never raises: a tool that fails gives a failed result with a one-line error."""
from __future__ import annotations

import re
import time
import xml.etree.ElementTree as ET
from collections import Counter
from pathlib import Path

import jinja2

from ..errors import InputError, ToolError
from ..kit import kit_file
from ..verify.extract import read_netlist
from ..verify.lvs import read_lvs, verdict
from ..verify.result import CheckResult
from .library import HERE
from ..tools import need_marker, need_output, reads_output, run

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
        out = run(magic_cmd(script), work, timeout, work / "magic_drc.log")
        no_top(out, gds, top)
        n, rules = drc_count(out, work / "magic_drc.log")
        return CheckResult("magic_drc", top, n == 0, f"{n} errors",
                           details=[f"{why} ({k} boxes)" for k, why in rules], data={"count": n})
    return go()


DRC_DONE = "DRC_DONE"


@reads_output("Magic's full DRC of the merged block (magic_drc.tcl.j2: DRC_COUNT, DRC_RULE lines, DRC_DONE)")
def drc_count(out: str, log: Path) -> tuple[int, list[tuple[int, str]]]:
    """(error count, [(boxes, rule)]) of Magic's output; ToolError when it stops before DRC_DONE,
    has no count or one it cannot read, a rule line it cannot read, or a count that its rule list
    contradicts (errors with no rule named, or rules named with no error)."""
    need_marker(out, DRC_DONE, "magic drc")
    counts = re.findall(r"^DRC_COUNT\b(.*)$", out, re.M)
    if len(counts) != 1 or not counts[0].strip().isdigit():
        raise ToolError(f"magic printed {'no' if not counts else 'an unreadable'} DRC count (log {log})")
    n = int(counts[0])
    rules = []
    for line in out.splitlines():
        if line.startswith("DRC_RULE"):
            m = re.fullmatch(r"DRC_RULE (\d+) (.+)", line.strip())
            if not m:
                raise ToolError(f"magic: unreadable rule line '{line.strip()[:80]}' (log {log})")
            rules.append((int(m.group(1)), m.group(2)))
    if bool(n) != bool(rules):
        raise ToolError(f"magic counted {n} DRC errors but listed {len(rules)} rules (log {log})")
    return n, rules


ANTENNA = re.compile(r"^\[INFO ANT-000[12]\] Found (\d+) (net|pin) violations\.\s*$", re.M)
# the line the flow's scripts print after the sign-off check_antennas (flow.tcl.j2, detail_route.tcl):
# the log may hold earlier counts (antenna repair checks in a loop), the sign-off ones come just before
ANTENNA_CHECKED = "ANTENNA_CHECKED"


@reads_output("check_antennas's sign-off counts in the routing log (the net and pin counts before ANTENNA_CHECKED)")
def antenna(log: Path, top: str) -> CheckResult:
    """OpenROAD's check_antennas on the routed block (its lines in the flow's log): the ratios of
    metal to the gate area each LEF input states, against the tech LEF's antenna rules."""
    @guarded("antenna", top)
    def go() -> CheckResult:
        if not log.is_file():
            raise InputError(f"no OpenROAD log {log}: the antenna check reads the routed run's")
        text = log.read_text(errors="replace")
        mark = text.rfind(f"\n{ANTENNA_CHECKED}")
        if mark < 0:
            raise ToolError(f"check_antennas did not finish (no '{ANTENNA_CHECKED}' line in log {log})")
        before = text[:mark].rstrip("\n").splitlines()[-2:]
        found = {}
        for line in before:
            m = ANTENNA.match(line)
            if m:
                found[m.group(2)] = int(m.group(1))
        if set(found) != {"net", "pin"}:
            missing = " and ".join(k for k in ("net", "pin") if k not in found)
            raise ToolError(f"check_antennas printed no {missing} count before '{ANTENNA_CHECKED}' (log {log})")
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
        run(cmd, work, timeout, work / "klayout_drc.log")
        counts = lyrdb_counts(report, top)
        n = sum(counts.values())
        return CheckResult("klayout_drc", top, n == 0, f"{n} errors",
                           details=[f"{k}: {v}" for k, v in sorted(counts.items())],
                           data={"count": n, "switches": list(KLAYOUT_SWITCHES)})
    return go()


@reads_output("the kit deck's KLayout report database (.lyrdb) of the merged block")
def lyrdb_counts(report: Path, top: str) -> Counter:
    """Errors per rule; ToolError when the report is missing, empty, not whole XML, of another top
    cell, without its categories or items, or with an item of no declared rule."""
    need_output(report, "klayout")
    try:
        root = ET.parse(report).getroot()
    except ET.ParseError as e:
        raise ToolError(f"KLayout's report {report.name} is not whole XML ({e}): the run did not finish") from None
    if root.tag != "report-database":
        raise ToolError(f"{report.name} is no KLayout report database (root <{root.tag}>)")
    if (root.findtext("top-cell") or "").strip() != top:
        raise ToolError(f"{report.name} reports top cell '{(root.findtext('top-cell') or '').strip()}', not {top}")
    declared = {(c.findtext("name") or "").strip("'") for c in root.iter("category")}
    items = root.find("items")
    if not declared or items is None:
        raise ToolError(f"{report.name} has no {'categories' if not declared else 'items'} section: the run did not finish")
    counts = Counter((item.findtext("category") or "").strip("'") for item in items.iter("item"))
    unknown = sorted(c for c in counts if c not in declared)
    if unknown:
        raise ToolError(f"{report.name}: items of no declared rule: {', '.join(unknown[:3])}")
    return counts


def extract(gds: Path, top: str, work: Path, timeout: float) -> Path:
    work.mkdir(parents=True, exist_ok=True)
    spice = (work / f"{top}.spice").resolve()
    spice.unlink(missing_ok=True)
    script = render("extract.tcl.j2", work / "extract.tcl", gds=gds.resolve(), top=top,
                    work=work.resolve(), spice=spice)
    out = run(magic_cmd(script), work, timeout, work / "extract.log")
    no_top(out, gds, top)
    return extracted(out, spice, top)


@reads_output("Magic's extraction of the merged block: its EXTRACTED line and the netlist's .subckt blocks")
def extracted(out: str, spice: Path, top: str) -> Path:
    """spice, when Magic reached the script's last line and wrote a netlist holding the top cell
    whole (verify.extract.read_netlist refuses one cut short or with a line it cannot read)."""
    need_marker(out, f"EXTRACTED {spice}", "magic extraction")
    read_netlist(spice, top)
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
             str(report), "-json"], work, timeouts["netgen"], work / "netgen.log")
        return judge(top, report)
    return go()


@reads_output("netgen's LVS report and JSON of the merged block")
def judge(top: str, report: Path) -> CheckResult:
    """netgen's exit code is always 0: the verdict is read from its report and JSON, which must be
    whole (verify.lvs.read_lvs) and end in the block's own comparison."""
    text, blocks = read_lvs(report, report.with_suffix(".json"))
    _, why = verdict(text, blocks)
    names = blocks[-1].get("name")
    if names != [top, top]:
        why.append(f"the last comparison is of {names}, not of {top}")
    for b in blocks:
        name = (b.get("name") or ["a device class"])[0]
        for key in ("badnets", "badelements", "properties"):
            if b.get(key):
                why.append(f"{name}: {len(b[key])} {key}")
        pins = b.get("pins")
        if pins and sorted(pins[0]) != sorted(pins[1]):
            why.append(f"{name}: pin lists differ")
    ok = not why
    top_block = blocks[-1] if blocks else {}
    return CheckResult("lvs", top, ok, "match" if ok else "mismatch", details=why,
                       data={"devices": top_block.get("devices"), "nets": top_block.get("nets")})
