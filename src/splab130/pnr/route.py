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
from .tools import run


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


def place_and_route(lib: Library, settings: dict, verilog: Path, top: str, work: Path, say) -> Routed:
    script = work / "flow.tcl"
    script.write_text(render(lib, settings, verilog, top, work))
    stages: dict[str, float] = {}

    def on_line(line: str) -> None:
        if line.startswith("[stage] "):
            _, name, secs = line.split()
            stages[name] = float(secs)
            say(f"  openroad {name:15} {float(secs):6.1f} s")

    log = work / "openroad.log"
    try:
        out = run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], log,
                  settings["timeout"]["openroad"], cwd=work, on_line=on_line)
    except ToolError as e:
        raise ToolError(first_error(log) or str(e)) from None
    if first_error(log):
        raise ToolError(first_error(log))
    left = re.findall(r"Number of violations = (\d+)", out)
    if left and int(left[-1]):
        say(f"  openroad left {left[-1]} routing violations (see {work / 'route_drc.rpt'}); the DRC checks judge")
    routed = Routed(work / f"{top}.def", work / f"{top}_routed.v", stages)
    if not routed.def_.is_file():
        raise ToolError(f"openroad wrote no DEF (log {work / 'openroad.log'})")
    return routed
