"""The OpenROAD stage: render flow.tcl.j2 and run it in one openroad process."""
from __future__ import annotations

import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

import jinja2

from ..errors import InputError, ToolError
from . import signoff
from .library import HERE, Library, platform_dir
from ..tools import need_marker, reads_output, run


@dataclass
class Routed:
    def_: Path
    verilog: Path
    stages: dict[str, float]


def tap_distance() -> str:
    """The platform's tap spacing (its reading of the kit's latch-up rule), read at run time."""
    text = (platform_dir() / "tapcell.tcl").read_text()
    m = re.search(r"-distance\s+([\d.]+)", text)
    if not m:
        raise InputError(f"no -distance in {platform_dir() / 'tapcell.tcl'}")
    return m.group(1)


def render(lib: Library, settings: dict, verilog: Path, top: str, work: Path) -> str:
    template = tomllib.loads((HERE.parent / "rules" / "template.toml").read_text())
    fp, pdn, rt = settings["floorplan"], settings["pdn"], settings["route"]
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(HERE), undefined=jinja2.StrictUndefined)
    return env.get_template("flow.tcl.j2").render(
        # the detailed router's threads fixed (signoff.toml [route]): the result never depends on the cores
        threads=signoff.spec()["route"]["threads"], tech_lef=lib.tech_lef, cell_lefs=lib.cell_lefs, libs=lib.libs,
        verilog=verilog, top=top, utilization=fp["utilization"], aspect_ratio=fp["aspect_ratio"],
        core_margin=fp["core_margin"], min_core=fp["min_core"], extra_sites=lib.extra_sites,
        make_tracks=platform_dir() / "make_tracks.tcl", pin_hor=settings["pins"]["hor_layer"],
        pin_ver=settings["pins"]["ver_layer"], tap_distance=tap_distance(), tap=lib.tap,
        pdn_pin_layer=pdn["pin_layer"], rail_layer=pdn["rail_layer"],
        rail_width=template["row"]["rail_width"], strap_layer=pdn["strap_layer"],
        strap_width=pdn["strap_width"], strap_pitch=pdn["strap_pitch"], strap_offset=pdn["strap_offset"],
        density=settings["place"]["density"], min_layer=rt["min_layer"], max_layer=rt["max_layer"],
        global_adjustment=rt["global_adjustment"], droute_end_iter=rt["droute_end_iter"],
        fills=lib.fills, work=work, def_=work / f"{top}.def", routed_v=work / f"{top}_routed.v",
        odb=work / f"{top}.odb")


def first_error(log: Path) -> str:
    """OpenROAD's first [ERROR ...] line, which names the cause (e.g. a pin without access)."""
    try:
        lines = log.read_text(errors="replace").splitlines()
    except OSError:
        return ""
    errors = [l.strip() for l in lines if l.startswith("[ERROR")]
    return f"openroad: {errors[0]} (log {log})" if errors else ""


# detailed_route's log: a run starts "Start detail routing", each iteration "Start 0th optimization
# iteration." (later kinds: guide tiles, stubborn tiles) and ends in its violation count; a run ends
# "Complete detail routing", its totals (wire length, vias) and its CPU and wall time
DR_START = re.compile(r"^\[INFO DRT-0194\] Start detail routing\.\s*$", re.M)
DR_ITER = re.compile(r"^\[INFO DRT-0195\] Start \d+(?:st|nd|rd|th) [\w ]+ iteration\.\s*$", re.M)
DR_VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", re.M)
DR_DONE = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.\s*$", re.M)
DR_WIRE = re.compile(r"^Total wire length = ([\d.]+) um\.\s*$", re.M)
DR_VIAS = re.compile(r"^Total number of vias = (\d+)\.\s*$", re.M)
DR_CPU = re.compile(r"^\[INFO DRT-0267\] cpu time = (\d+):(\d+):(\d+), elapsed time = (\d+):(\d+):(\d+)", re.M)


def _run_iterations(text: str, start: int, end: int, where: str) -> list[int]:
    """The violation count of each iteration of one run (text[start:end]); ToolError when an
    iteration has none, or a count stands without its iteration (a line lost or garbled)."""
    starts = list(DR_ITER.finditer(text, start, end))
    counts = list(DR_VIOLATIONS.finditer(text, start, end))
    if not starts:
        raise ToolError(f"detailed routing ran no iteration ({where})")
    if len(counts) != len(starts) or counts[0].start() < starts[0].end():
        raise ToolError(f"detailed routing: {len(counts)} violation counts for {len(starts)} iterations ({where})")
    out = []
    for i, it in enumerate(starts):
        stop = starts[i + 1].start() if i + 1 < len(starts) else end
        mine = [c for c in counts if it.end() <= c.start() < stop]
        if len(mine) != 1:
            raise ToolError(f"detailed routing: iteration {i} printed {len(mine)} violation counts ({where})")
        out.append(int(mine[0].group(1)))
    return out


@reads_output("the detailed router's log: iterations and their violations, completion, wire length, "
              "vias, CPU time of each run")
def detail_route_figures(text: str, where: str) -> dict:
    """The detailed router's effort: the iterations of its first run and the violations each left
    (antenna repair may route again: counted as reroutes, the violations of the last run's last
    iteration are what is left), the CPU time of every run (its threads summed: unlike the wall
    time, no other job on the machine moves it), the routed wire length and vias of the last run.
    Every figure is required: ToolError naming the one missing (a run without its completion line,
    an iteration without its count, totals or CPU time not printed)."""
    starts = [m.end() for m in DR_START.finditer(text)]
    dones = [m for m in DR_DONE.finditer(text)]
    if not starts:
        raise ToolError(f"detailed routing did not start (no 'Start detail routing' in {where})")
    if len(dones) != len(starts):
        raise ToolError(f"detailed routing did not complete: {len(starts)} runs started, {len(dones)} "
                        f"'Complete detail routing' lines ({where})")
    runs, cpu = [], 0
    for i, (s, d) in enumerate(zip(starts, dones)):
        if d.start() < s or (i + 1 < len(starts) and d.start() > starts[i + 1]):
            raise ToolError(f"detailed routing: run {i + 1} has no completion line of its own ({where})")
        runs.append(_run_iterations(text, s, d.start(), where))
        stop = starts[i + 1] if i + 1 < len(starts) else len(text)
        c = DR_CPU.search(text, d.end(), stop)
        if not c:
            raise ToolError(f"detailed routing: run {i + 1} printed no cpu time after its completion ({where})")
        cpu += int(c.group(1)) * 3600 + int(c.group(2)) * 60 + int(c.group(3))
    last = dones[-1].end()
    wire, vias = DR_WIRE.search(text, last), DR_VIAS.search(text, last)
    if not wire or not vias:
        raise ToolError(f"detailed routing printed no total {'wire length' if not wire else 'vias'} after "
                        f"its completion ({where})")
    return {"iterations": len(runs[0]), "violations": runs[0], "reroutes": len(runs) - 1,
            "violations_left": runs[-1][-1], "wire_um": float(wire.group(1)), "vias": int(vias.group(1)),
            "cpu_s": cpu}


# the line flow.tcl.j2 prints last
LAST_STAGE = "[stage] write "


@reads_output("the block's OpenROAD log (flow.tcl.j2): the detailed router's figures and the last stage line")
def routed_log(out: str, log: Path) -> dict:
    """The detailed router's figures of the block's run, once the script reached its last stage."""
    need_marker(out, LAST_STAGE, "openroad")
    return detail_route_figures(out, f"log {log}")


def place_and_route(lib: Library, settings: dict, verilog: Path, top: str, work: Path, say) -> Routed:
    script = work / "flow.tcl"
    script.write_text(render(lib, settings, verilog, top, work))
    stages: dict[str, float] = {}

    def on_line(line: str) -> None:
        m = re.fullmatch(r"\[stage\] (\w+) ([\d.]+)", line.strip())
        if m:
            stages[m.group(1)] = float(m.group(2))
            say(f"  openroad {m.group(1):15} {float(m.group(2)):6.1f} s")

    log = work / "openroad.log"
    try:
        out = run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], work,
                  settings["timeout"]["openroad"], log, on_line=on_line)
    except ToolError as e:
        raise ToolError(first_error(log) or str(e)) from None
    if first_error(log):
        raise ToolError(first_error(log))
    left = routed_log(out, log)["violations_left"]
    if left:
        say(f"  openroad left {left} routing violations (see {work / 'route_drc.rpt'}); the DRC checks judge")
    routed = Routed(work / f"{top}.def", work / f"{top}_routed.v", stages)
    if not routed.def_.is_file():
        raise ToolError(f"openroad wrote no DEF (log {work / 'openroad.log'})")
    return routed
