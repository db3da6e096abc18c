"""Which cells the block is built from: ours (manifest + views), or the kit stand-in for development.

Both give a Library with the same fields, so the flow never asks which one it has.
"""
from __future__ import annotations

import json
import os
import re
import shutil
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from ..cells import library as cell_library
from ..errors import InputError
from ..kit import pdk_dir
from .netlist import LogicCell

HERE = Path(__file__).parent
REPO = HERE.parents[2]


@dataclass
class Library:
    tech_lef: Path
    cell_lefs: list[Path]
    libs: list[Path]
    gds: list[Path]
    schematics: list[Path]
    logic: list[LogicCell]
    tap: str
    fills: list[str]
    extra_sites: list[str] = field(default_factory=list)


def env_dir(name: str) -> Path:
    value = os.environ.get(name)
    if not value or not Path(value).is_dir():
        raise InputError(f"${name} is not set to a folder")
    return Path(value)


def platform_dir() -> Path:
    return env_dir("FLOW_HOME") / "platforms" / "sky130hd"


def need(path: Path, what: str) -> Path:
    if not path.is_file():
        raise InputError(f"missing {what}: {path}")
    return path


def standin(work: Path) -> Library:
    """The kit's sky130_fd_sc_hd cells, for developing the flow before ours exist.
    The kit LEF is copied under another name into build/: OpenROAD names a library after its
    file, and the platform tech LEF is also called sky130_fd_sc_hd, which would hide the cells."""
    data = tomllib.loads((HERE / "standin.toml").read_text())
    pdk = pdk_dir()              # the toml's paths are under $PDK_ROOT/$PDK
    lef = work / "kit_cells.lef"
    work.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(need(pdk / data["lef"], "kit LEF"), lef)
    logic = [LogicCell(c["name"], c["inputs"], c["outputs"]) for c in data["cells"]]
    return Library(need(platform_dir() / "lef/sky130_fd_sc_hd.tlef", "platform tech LEF"), [lef],
                   [need(pdk / data["lib"], "kit Liberty")], [need(pdk / data["gds"], "kit GDS")],
                   [need(pdk / data["spice"], "kit SPICE")], logic, data["tap"], data["fills"])


def lefs_for(folder: Path, names: set[str]) -> list[Path]:
    """The LEF files that hold the cells' MACROs (one file per cell or one for all: either works)."""
    found: dict[str, Path] = {}
    files = sorted(folder.glob("*.lef"))
    for f in files:
        for m in re.finditer(r"^\s*MACRO\s+(\S+)", f.read_text(), re.M):
            found.setdefault(m.group(1), f)
    missing = sorted(names - set(found))
    if missing:
        raise InputError(f"no LEF MACRO in {folder} for {', '.join(missing)}")
    return sorted({found[n] for n in names})


def _row(name: str) -> str:
    try:
        c = cell_library.load(name)
        return "exercise" if c.exercise else c.row     # a lab's exercise layout joins no block
    except InputError:
        return "std"       # not a library cell (e.g. a test's stand-in): the block's own row


def views_dir(settings: dict) -> Path:
    for d in settings["views"]:
        if (REPO / d / "lef").is_dir():
            return REPO / d
    raise InputError(f"no LEF views yet (looked in {', '.join(settings['views'])}): run `python -m splab130 views`")


def ours(settings: dict, generator: str = "gdstk") -> Library:
    """Our cells: every cell of the manifest joins the block; tap and fill are placed by the flow."""
    mpath = REPO / settings["manifest"]
    try:
        cells = json.loads(mpath.read_text())["cells"]
    except (OSError, ValueError, KeyError):
        raise InputError(f"cannot read {mpath}: run `python -m splab130 cells`") from None
    # the block is one row template: cells of another row (lab 11's hv row, `row = "hv"` in
    # their data; an hv nwell keeps 2 um from any other) stay out of it
    cells = {n: c for n, c in cells.items() if _row(n) == "std"}
    views = views_dir(settings)
    physical = {settings["tap"], *settings["fills"]}
    missing = physical - set(cells)
    if missing:
        raise InputError(f"{mpath.name} lacks {', '.join(sorted(missing))}")
    lefs = lefs_for(views / "lef", set(cells))
    gds, cdls, logic, heights = [], [], [], set()
    for name, c in sorted(cells.items()):
        gds.append(need(REPO / c["gds"][generator], f"GDS of {name}"))
        cdls.append(need(REPO / c["cdl"], f"CDL of {name}"))
        heights.add(c["height"])
        if name not in physical:
            data = cell_library.load(name)
            logic.append(LogicCell(name, list(data.inputs), list(data.outputs)))
    libs = sorted((views / "lib").glob(f"*{settings['lib_corner']}*.lib"))
    if not libs:
        raise InputError(f"no {settings['lib_corner']} Liberty in {views / 'lib'}")
    template = tomllib.loads((HERE.parent / "rules" / "template.toml").read_text())
    extra = [template["double"]["site_name"]] if template["double"]["height"] in heights else []
    return Library(need(platform_dir() / "lef/sky130_fd_sc_hd.tlef", "platform tech LEF"), lefs, libs, gds,
                   cdls, logic, settings["tap"], list(settings["fills"]), extra)


def with_kit_physical(lib: Library, settings: dict, work: Path) -> Library:
    """Our cells with the kit's tap and fill cells as the row's physical cells (block.toml
    [kit_physical]): the kit's cells abut ours in every row (issue 17). The kit's LEF, GDS and SPICE
    are read where they lie (the LEF copied under another name into the work folder, as standin())."""
    data = tomllib.loads((HERE / "standin.toml").read_text())
    pdk = pdk_dir()
    lef = work / "kit_cells.lef"
    work.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(need(pdk / data["lef"], "kit LEF"), lef)
    return Library(lib.tech_lef, [*lib.cell_lefs, lef], lib.libs, [*lib.gds, need(pdk / data["gds"], "kit GDS")],
                   [*lib.schematics, need(pdk / data["spice"], "kit SPICE")], lib.logic,
                   settings["tap"], list(settings["fills"]), lib.extra_sites)
