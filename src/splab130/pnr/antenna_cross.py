"""OpenROAD's check_antennas beside the project's antenna check, on the same routed block.

OpenROAD reads the gate and diffusion areas (and the cells' own li1 side area) from the LEF and
the wires from its database; the project's check (verify/antenna.py) reads the merged GDS, gates
and all. Each routed net is named in a copy of the GDS by a text on every segment of its DEF
routing (on the segment's metal), so the two can be set side by side per net and layer: for every
net and metal layer OpenROAD reports, the worst partial side-area ratio of the net's pins beside
the project's worst piece of that net on that layer, and whether each is within its limit. They
must agree on pass/fail. (OpenROAD takes the tech LEF's thickness, 0.35 um for met1 as the
rule-criteria document; the project the stricter 0.36 of the kit's tech file: its ratios run a few
per cent higher.)
"""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as kdb

from ..errors import InputError, ToolError
from ..rules import rules
from ..verify.antenna import net_ratios
from .checks import guarded
from ..verify.result import CheckResult
from ..tools import reads_output, run

METALS = ("met1", "met2", "met3", "met4", "met5")


def openroad_ratios(odb: Path, work: Path, timeout: float) -> dict[str, dict[str, tuple[float, float]]]:
    """net -> layer -> (worst partial side-area ratio over the net's pins, its required ratio),
    from `check_antennas -verbose` on the routed database."""
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    rpt = work / "antenna_verbose.rpt"
    tcl = work / "antenna_verbose.tcl"
    rpt.unlink(missing_ok=True)
    # the report has no last line of its own: one is appended once check_antennas has returned
    tcl.write_text(f"read_db {odb}\ncheck_antennas -verbose -report_file {rpt}\n"
                   f"set f [open {rpt} a]\nputs $f \"{REPORT_END}\"\nclose $f\n")
    run(["openroad", "-no_init", "-no_splash", "-exit", str(tcl)], work, timeout, work / "antenna_verbose.log")
    if not rpt.is_file():
        raise ToolError(f"check_antennas wrote no report {rpt}")
    return parse_verbose(rpt.read_text(errors="replace"))


REPORT_END = "END_OF_ANTENNA_REPORT"
# the lines of check_antennas -verbose: a net, its pins, each pin's layers, and per layer pairs of a
# ratio and the ratio required of its kind (gate area, side area, cumulative)
_NUMBER = r"(-?[\d.]+(?:[eE][+-]?\d+)?)"
RATIO = re.compile(rf"(Partial|Cumulative) area ratio:\s*{_NUMBER}$")
REQUIRED = re.compile(rf"Required ratio:\s*{_NUMBER} \(([\w ]+)\)( \(VIOLATED\))?$")


@reads_output("OpenROAD's check_antennas -verbose report (net, pin, layer, each ratio and the one "
              "required of it; END_OF_ANTENNA_REPORT appended last)")
def parse_verbose(text: str) -> dict[str, dict[str, tuple[float, float]]]:
    """net -> layer -> (worst partial side-area ratio over the net's pins, its required ratio).
    ToolError when the report stops before its last line, a line is none of the report's kinds or
    has a number it cannot read, or a required ratio comes without the ratio it judges."""
    lines = [l.strip() for l in text.splitlines()]
    while lines and not lines[-1]:
        lines.pop()
    if not lines or lines[-1] != REPORT_END:
        raise ToolError(f"check_antennas report cut short (no '{REPORT_END}' line after it)")
    out: dict[str, dict[str, tuple[float, float]]] = {}
    net = layer = None
    ratio: tuple[str, float] | None = None
    for s in lines[:-1]:
        if not s:
            continue
        if s.startswith("Net:") and len(s.split()) == 2:
            net, layer, ratio = s.split()[1], None, None
            out.setdefault(net, {})
        elif s.startswith("Pin:") and net:
            layer, ratio = None, None
        elif s.startswith("Layer:") and len(s.split()) == 2 and net:
            layer, ratio = s.split()[1], None
        elif (m := RATIO.fullmatch(s)) and layer:
            ratio = (m.group(1), float(m.group(2)))
        elif (m := REQUIRED.fullmatch(s)) and ratio:
            kind, value = ratio
            ratio = None
            if m.group(2) == "Side area" and kind == "Partial":
                req = float(m.group(1))
                prev = out[net].get(layer)
                if prev is None or (req and value / req > prev[0] / (prev[1] or 1)):
                    out[net][layer] = (value, req)
        else:
            raise ToolError(f"check_antennas report: unreadable line '{s[:80]}'")
    return out


SEGMENT = re.compile(r"(?:ROUTED|NEW)\s+(\w+)\s+(?:\d+\s+)?\(\s*(-?\d+)\s+(-?\d+)")


def def_labels(def_text: str) -> dict[str, list[tuple[str, float, float]]]:
    """net -> [(metal, x um, y um)]: the first point of each routed segment on met1 to met5."""
    m = re.search(r"UNITS DISTANCE MICRONS (\d+)", def_text)
    dbu = 1.0 / int(m.group(1)) if m else 0.001
    nets = re.search(r"^NETS \d+ ;(.*?)^END NETS", def_text, re.M | re.S)
    if not nets:
        raise InputError("the DEF has no NETS section")
    out: dict[str, list] = {}
    for block in re.split(r"^\s*- ", nets.group(1), flags=re.M)[1:]:
        name = block.split()[0]
        pts = [(lay, int(x) * dbu, int(y) * dbu) for lay, x, y in SEGMENT.findall(block) if lay in METALS]
        if pts:
            out[name] = pts
    return out


def labelled_gds(gds: Path, top: str, def_: Path, out: Path) -> dict:
    """A copy of the merged GDS with each net's name on its routed segments (texts on the metal's
    drawing layer, which no cell uses for text); returns the text layers for net_ratios."""
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise InputError(f"{gds}: no cell {top}")
    R = rules()
    pairs = {m: R.gds(m) for m in METALS}
    for net, pts in def_labels(def_.read_text()).items():
        for lay, x, y in pts:
            cell.shapes(ly.layer(*pairs[lay])).insert(kdb.Text(net, kdb.Trans(round(x / ly.dbu), round(y / ly.dbu))))
    ly.write(str(out))
    return {m: [pairs[m]] for m in METALS}


def compare(ours, theirs: dict[str, dict[str, tuple[float, float]]]) -> list[dict]:
    """One row per net and metal OpenROAD reports a side-area ratio for."""
    by_net = {n.net: n for n in ours}
    rows = []
    for net, layers in sorted(theirs.items()):
        for layer, (ratio, req) in sorted(layers.items()):
            if layer not in METALS or not req:
                continue
            mine = by_net.get(net)
            r = mine.layers.get(layer) if mine else None
            rows.append({"net": net, "layer": layer, "openroad": ratio, "openroad_limit": req,
                         "openroad_pass": ratio <= req,
                         "ours": round(r.ratio, 3) if r else None, "ours_limit": round(r.limit, 3) if r else None,
                         "ours_pass": r.passed if r else None})
    return rows


def check(odb: Path, def_: Path, gds: Path, top: str, work: Path, timeout: float = 300.0) -> CheckResult:
    """The cross-check as a result: passes when every reported net and layer is found by the
    project's check and the two agree on pass/fail."""
    @guarded("antenna_cross", top)
    def go() -> CheckResult:
        work.mkdir(parents=True, exist_ok=True)
        theirs = openroad_ratios(Path(odb).resolve(), work, timeout)
        labelled = work / f"{top}_netlabels.gds"
        texts = labelled_gds(Path(gds), top, Path(def_), labelled)
        rows = compare(net_ratios(labelled, top, texts), theirs)
        bad = [r for r in rows if r["ours"] is None or r["ours_pass"] != r["openroad_pass"]]
        details = [f"{r['net']} {r['layer']}: OpenROAD {r['openroad']:.2f} / {r['openroad_limit']:.0f}, "
                   f"ours {r['ours']} / {r['ours_limit']}" for r in bad]
        return CheckResult("antenna_cross", top, bool(rows) and not bad,
                           f"{len(rows)} net layers compared, {len(bad)} disagree", details=details,
                           data={"rows": rows})
    return go()
