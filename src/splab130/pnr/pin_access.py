"""`python -m splab130 pin-access`: how easily the router reaches each cell's pins, ours beside the kit's.

For every cell of the library and the kit cell of the same function (its TOML's nearest_kit, pins by
kit_pins): the access points OpenROAD's detailed router finds on each signal pin (its own pin_access
stage on a small placed block of the cells, once as drawn (R0) and once flipped (MX), with the
platform's tracks and the tech LEF's vias), the pin's li1 area and the met1 tracks crossing it, and
the share of the cell's area its LEF obstructs on met1. The gates are unmet/targets.toml's [pins];
what misses is a row of reports/unmet.md. Writes reports/pin_access.md and reports/pin_access.json.
"""
from __future__ import annotations

import argparse
import json
import math
import os
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from ..cells import library as cell_library
from ..errors import InputError, ToolError
from ..kit import pdk_dir
from ..rules import rules
from .library import HERE, REPO, need, platform_dir
from ..tools import need_output, reads_output, run

SCRIPT = HERE / "scripts" / "pin_access.py"
REPORT = REPO / "reports" / "pin_access.md"
DATA = REPO / "reports" / "pin_access.json"
KIT_LEF = "libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
ORIENTS = ("R0", "MX")              # a row as drawn and a flipped row
SIDES = ("ours", "kit")


def settings() -> dict:
    return tomllib.loads((HERE / "block.toml").read_text())


def targets() -> dict:
    from ..unmet.targets import targets as all_targets
    return all_targets()["pins"]


# ------------------------------------------------------------------------------ LEF geometry
@dataclass
class Macro:
    name: str
    width: float
    height: float
    # signal pin -> (its layer, rectangles): li1 in both libraries but for a few kit pins on met1
    pins: dict[str, tuple[str, list[tuple[float, ...]]]] = field(default_factory=dict)
    met1_obs: list[tuple[float, ...]] = field(default_factory=list)

    @property
    def area(self) -> float:
        return self.width * self.height


MACRO = re.compile(r"^MACRO\s+(\S+)\s*$(.*?)^END\s+\1\s*$", re.M | re.S)
PIN = re.compile(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", re.M | re.S)
OBS = re.compile(r"^\s*OBS\s*$(.*?)^\s*END\s*$", re.M | re.S)


def _rects(body: str, layer: str) -> list[tuple[float, ...]]:
    out, on = [], False
    for line in body.splitlines():
        w = line.replace(";", " ").split()
        if w and w[0] == "LAYER":
            on = w[1] == layer
        elif w and w[0] == "RECT" and on:
            out.append(tuple(float(v) for v in w[1:5]))
    return out


def read_lef(text: str) -> dict[str, Macro]:
    """MACRO -> its size, signal pins' shapes on their lowest layer and met1 obstructions."""
    out = {}
    for name, body in MACRO.findall(text):
        size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", body, re.M)
        if not size:
            continue
        m = Macro(name, float(size.group(1)), float(size.group(2)))
        for pin, pbody in PIN.findall(body):
            if not re.search(r"^\s*USE\s+(POWER|GROUND)\b", pbody, re.M):
                layer = next(l for l in ("li1", "met1", "met2") if _rects(pbody, l) or l == "met2")
                m.pins[pin] = (layer, _rects(pbody, layer))
        obs = OBS.search(body)
        m.met1_obs = _rects(obs.group(1), "met1") if obs else []
        out[name] = m
    return out


def union_area(rects: list[tuple[float, ...]], clip: tuple[float, ...] | None = None) -> float:
    polys = [gdstk.rectangle(r[:2], r[2:]) for r in rects]
    if not polys:
        return 0.0
    merged = gdstk.boolean(polys, [], "or")
    if clip:
        merged = gdstk.boolean(merged, gdstk.rectangle(clip[:2], clip[2:]), "and")
    return sum(p.area() for p in merged)


def met1_share(m: Macro) -> float:
    """The share of the cell's area its LEF obstructs on met1 (the rails are pins, not obstructions)."""
    return union_area(m.met1_obs, (0.0, 0.0, m.width, m.height)) / m.area


def tracks() -> dict[str, tuple[float, float]]:
    """The platform's grid a pin is reached on (make_tracks.tcl): the li1 tracks in x (li1 runs
    vertically; met2's lie on the same lines) and the met1 tracks in y (met1 runs horizontally), each
    as (offset, pitch). An access point on both is on the grid: a via the router needs no jog for."""
    text = (platform_dir() / "make_tracks.tcl").read_text()
    grid = {}
    for layer, axis in (("li1", "x"), ("met1", "y")):
        m = re.search(rf"make_tracks\s+{layer}\s+.*-{axis}_offset\s+([\d.]+)\s+-{axis}_pitch\s+([\d.]+)", text)
        if not m:
            raise InputError(f"no {layer} {axis} tracks in {platform_dir() / 'make_tracks.tcl'}")
        grid[axis] = (float(m.group(1)), float(m.group(2)))
    return grid


def on_grid(point: list[int], dbu: int, grid: dict) -> bool:
    """A point (database units, the cell's own frame: its origin sits on a track origin) on both grids."""
    return all(round(point[i] - grid[a][0] * dbu) % round(grid[a][1] * dbu) == 0 for i, a in enumerate("xy"))


def crossing(rects: list[tuple[float, ...]], axis: str, grid: tuple[float, float]) -> int:
    """Tracks of one direction whose centre line runs through the pin (y: horizontal ones)."""
    off, pitch = grid
    lo, hi = (1, 3) if axis == "y" else (0, 2)
    lines = set()
    for r in rects:
        k = math.ceil((r[lo] - off) / pitch - 1e-9)
        while off + k * pitch < r[hi] - 1e-9:
            if off + k * pitch > r[lo] + 1e-9:
                lines.add(k)
            k += 1
    return len(lines)


def pin_geometry(m: Macro, pin: str, grid: dict) -> dict:
    layer, rects = m.pins[pin]
    return {"layer": layer, "area_um2": round(union_area(rects), 4),
            "tracks": [crossing(rects, "y", grid["y"]), crossing(rects, "x", grid["x"])]}


# ------------------------------------------------------------------------------ OpenROAD's count
def _step() -> float:
    """A column step on both the site grid and the met1 track grid: their least common multiple."""
    t = rules().template["row"]
    site, pitch = round(t["site_width"] * 1000), round(t["track_pitch"] * 1000)
    return math.lcm(site, pitch) / 1000


def write_netlist(macros: list[Macro], path: Path, top: str) -> None:
    lines = [f"module {top} ();"]
    for i, m in enumerate(macros):
        pins = sorted(m.pins)
        lines.append(f"  wire {', '.join(f'n{i}_{j}' for j in range(len(pins)))};")
        conns = ", ".join(f".{p}(n{i}_{j})" for j, p in enumerate(pins))
        lines.append(f"  {m.name} u{i} ({conns});")
    path.write_text("\n".join(lines + ["endmodule", ""]))


def count(lefs: list[Path], macros: list[Macro], orient: str, work: Path, timeout: float) -> dict[str, dict[str, dict]]:
    """OpenROAD's access points per pin of every macro, all placed in one orientation: all of them
    and those on the grid."""
    work.mkdir(parents=True, exist_ok=True)
    top = "pin_access_block"
    write_netlist(macros, work / f"{top}.v", top)
    rt, t = settings()["route"], rules().template
    env = dict(os.environ)
    heights = {round(m.height, 3) for m in macros}
    extra = [t["double"]["site_name"]] if round(t["double"]["height"], 3) in heights else []
    env.update({"TECH_LEF": str(need(platform_dir() / "lef/sky130_fd_sc_hd.tlef", "platform tech LEF")),
                "SC_LEF": " ".join(map(str, lefs)), "PA_VERILOG": str(work / f"{top}.v"), "PA_TOP": top,
                "PA_ORIENT": orient, "PA_JSON": str(work / "access_points.json"),
                "PA_COLUMN_STEP": str(_step()), "PA_BAND": str(t["double"]["height"]),
                "PA_ROW_WIDTH": str(settings()["pin_access"]["row_width"]),
                "PLATFORM_DIR": str(platform_dir()), "PLACE_SITE": t["row"]["site_name"],
                "ADDITIONAL_SITES": " ".join(extra),
                "MIN_ROUTING_LAYER": rt["min_layer"], "MAX_ROUTING_LAYER": rt["max_layer"]})
    log = work / "pin_access.log"
    (work / "access_points.json").unlink(missing_ok=True)
    run(["openroad", "-python", "-no_splash", "-exit", str(SCRIPT)], work, timeout, log, env=env)
    return read_access_points(work / "access_points.json", macros, orient, log)


def _point(q) -> bool:
    return isinstance(q, list) and len(q) == 2 and all(isinstance(v, int) and not isinstance(v, bool) for v in q)


@reads_output("OpenROAD's access points per pin (scripts/pin_access.py's JSON: orient, dbu, every "
              "instance's signal pins with their points, 'complete')")
def read_access_points(path: Path, macros: list[Macro], orient: str, log: Path) -> dict[str, dict[str, dict]]:
    """Per macro and signal pin of the LEF: the access points OpenROAD found, all and on the grid.
    Refused (ToolError) when the JSON is missing, empty, not whole, lacks 'complete', is of another
    orientation, or lacks a cell or a pin the LEF gives it (a pin the output does not list is not a
    pin without access: counted as 0 it would pass against a kit pin also read as 0)."""
    need_output(path, "openroad pin_access")
    try:
        raw = json.loads(path.read_text(errors="replace"))
    except ValueError as e:
        raise ToolError(f"pin_access wrote an unreadable {path.name} ({e.msg}, line {e.lineno}; log {log})") from None
    if not isinstance(raw, dict) or raw.get("complete") is not True:
        raise ToolError(f"pin_access did not finish {path.name} (no 'complete' in it; log {log})")
    data, dbu = raw.get("access_points"), raw.get("dbu")
    if raw.get("orient") != orient or not isinstance(data, dict) or not isinstance(dbu, int) or dbu <= 0:
        raise ToolError(f"pin_access: {path.name} has no access points, database unit or orientation {orient} "
                        f"(log {log})")
    grid, out = tracks(), {}
    for m in macros:
        got = data.get(m.name)
        if not isinstance(got, dict):
            raise ToolError(f"pin_access reported nothing for {m.name} (log {log})")
        out[m.name] = {}
        for p in m.pins:
            points = got.get(p)
            if points is None:
                raise ToolError(f"pin_access reported no pin {p} of {m.name}, which its LEF has (log {log})")
            if not isinstance(points, list) or not all(_point(q) for q in points):
                raise ToolError(f"pin_access: unreadable access points of {m.name} pin {p} (log {log})")
            out[m.name][p] = {"all": len(points), "on_grid": sum(on_grid(q, dbu, grid) for q in points)}
    return out


# ------------------------------------------------------------------------------ the two libraries
def our_lef() -> Path:
    from .library import views_dir
    return views_dir(settings()["library"]) / "lef" / "splab130.lef"


def library_cells() -> list[cell_library.CellData]:
    """The cells a router places: the library's cells with a signal pin, in the views LEF."""
    names = set(read_lef(our_lef().read_text()))
    return [c for c in cell_library.all_cells() if c.name in names and (c.inputs or c.outputs)]


def kit_pin(cell: cell_library.CellData, pin: str) -> str:
    return cell.kit_pins.get(pin, pin)


def entry(c: cell_library.CellData, m: Macro, k: Macro, ours: dict, kit: dict, grid: dict) -> dict:
    """One cell's figures: per pin ours and the kit pin of its role (geometry, and the counts of
    ours / kit: orientation -> macro -> pin -> counts), and both met1 shares."""
    pins = {}
    for p in sorted(m.pins):
        kp = kit_pin(c, p)
        if kp not in k.pins:
            raise InputError(f"{c.name} pin {p}: {k.name} has no pin {kp} (kit_pins in its TOML)")
        pins[p] = {"kit_pin": kp,
                   "ours": {**pin_geometry(m, p, grid), "access": {o: ours[o][m.name][p] for o in ORIENTS}},
                   "kit": {**pin_geometry(k, kp, grid), "access": {o: kit[o][k.name][kp] for o in ORIENTS}}}
    return {"kit": k.name, "kit_same_function": c.kit_same_function,
            "met1_share": {"ours": round(met1_share(m), 4), "kit": round(met1_share(k), 4)}, "pins": pins}


def measure(work: Path, jobs: int, timeout: float | None = None) -> dict:
    """Every figure of the report, both libraries, as reports/pin_access.json holds them."""
    timeout = timeout or settings()["timeout"]["openroad"]
    cells = library_cells()
    ours_lef, kit_lef = our_lef(), need(pdk_dir() / KIT_LEF, "kit LEF")
    ours = read_lef(ours_lef.read_text())
    kit = read_lef(kit_lef.read_text())
    # OpenROAD names a library after its file: the kit's cells under a name of their own
    kit_copy = work / "kit_cells.lef"
    work.mkdir(parents=True, exist_ok=True)
    kit_copy.write_text(kit_lef.read_text())
    kit_names = sorted({c.nearest_kit for c in cells})
    missing = [k for k in kit_names if k not in kit]
    if missing:
        raise InputError(f"nearest_kit not in the kit LEF: {', '.join(missing)}")
    runs = {(side, o): (lefs, ms) for o in ORIENTS for side, lefs, ms in (
        ("ours", [ours_lef], [ours[c.name] for c in cells]), ("kit", [kit_copy], [kit[k] for k in kit_names]))}
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, len(runs)))) as pool:
        futures = {key: pool.submit(count, lefs, ms, key[1], work / f"{key[0]}_{key[1]}", timeout)
                   for key, (lefs, ms) in runs.items()}
        counts = {key: f.result() for key, f in futures.items()}
    grid = tracks()
    by_side = {side: {o: counts[side, o] for o in ORIENTS} for side in SIDES}
    out = {c.name: entry(c, ours[c.name], kit[c.nearest_kit], by_side["ours"], by_side["kit"], grid) for c in cells}
    return {"tracks": grid, "column_step_um": _step(), "cells": out}


# ------------------------------------------------------------------------------ the gates
@dataclass(frozen=True)
class Miss:
    cell: str
    figure: str
    target: str
    measured: str


def limit(cell: dict, pin: dict, orient: str, t: dict) -> int:
    """The on-grid access points a pin needs: the kit cell's pin of the same role, or the floor."""
    return pin["kit"]["access"][orient]["on_grid"] if cell["kit_same_function"] else t["access_points_min_without_kit"]


def short_sides(cell: dict, pin: dict, t: dict) -> list[str]:
    """The orientations in which a pin has fewer points on the grid than its limit."""
    return [o for o in ORIENTS if pin["ours"]["access"][o]["on_grid"] < limit(cell, pin, o, t)]


def short_pins(cell: dict, t: dict) -> list[str]:
    return [f"{p} {o} {d['ours']['access'][o]['on_grid']} < {limit(cell, d, o, t)}"
            for p, d in cell["pins"].items() for o in short_sides(cell, d, t)]


def met1_over(cell: dict, t: dict) -> bool:
    s = cell["met1_share"]
    return s["ours"] > s["kit"] + t["met1_share_over_kit_max"] + 1e-9


def misses(report: dict, t: dict | None = None) -> list[Miss]:
    """Where a cell misses a gate of targets.toml [pins]: a pin with fewer on-grid access points
    than the kit cell's pin of the same role in either orientation (with no kit cell of the
    function: fewer than the floor), and a met1 obstruction share above the kit cell's."""
    t = t or targets()
    out = []
    for name, c in report["cells"].items():
        short = short_pins(c, t)
        if short:
            target = (f">= {c['kit']}'s per pin" if c["kit_same_function"]
                      else f">= {t['access_points_min_without_kit']} per pin")
            out.append(Miss(name, "on-grid access points (OpenROAD pin_access)", target, "; ".join(short)))
        if met1_over(c, t):
            s = c["met1_share"]
            out.append(Miss(name, f"met1 obstruction share / {c['kit']}",
                            f"<= {100 * (s['kit'] + t['met1_share_over_kit_max']):.1f} %", f"{100 * s['ours']:.1f} %"))
    return out


# ------------------------------------------------------------------------------ the report
def markdown(report: dict, t: dict | None = None) -> str:
    t = t or targets()
    g = report["tracks"]
    L = ["# Pin access: splab130 beside sky130_fd_sc_hd", "",
         "Written by `python -m splab130 pin-access` (`src/splab130/pnr/pin_access.py`) from OpenROAD's own "
         "count: its detailed router's pin_access stage, as the router runs it, on a block of every cell and "
         "of the kit cell of the same function (the cell's nearest_kit, pins matched by kit_pins), each cell "
         "alone, placed once as drawn (R0) and once flipped (MX), with the platform's tracks (make_tracks.tcl), "
         "the tech LEF's vias and block.toml's routing layers. Every cell's origin sits on a site and on a "
         f"track origin (columns {report['column_step_um']:g} um apart).", "",
         f"- access: the points the router finds on the pin, on the grid (x on an li1 track, {g['x'][0]:g} + "
         f"k {g['x'][1]:g} um; y on a met1 track, {g['y'][0]:g} + k {g['y'][1]:g} um: a via with no jog) and "
         "in all (its first pass takes every point on the grid, then off-grid kinds only until a pin has a "
         "few, so the total is no measure of ease), as drawn / flipped.",
         "- tracks h / v: the met1 tracks (horizontal) and li1 tracks (vertical) whose centre line runs through "
         "the pin's shape; area: the pin's shape on its layer.",
         "- met1 share: the cell's met1 obstructions (LEF OBS) over its area.", "",
         "Gates (`src/splab130/unmet/targets.toml` [pins]): each pin at least as many access points on the grid "
         "as the kit cell's pin of the same role, as drawn and flipped (a cell the kit has no cell of the "
         f"function for: at least {t['access_points_min_without_kit']}); met1 share at most the kit cell's"
         + (f" plus {100 * t['met1_share_over_kit_max']:g} %" if t["met1_share_over_kit_max"] else "")
         + ". A miss is a row of reports/unmet.md; bold marks it here.", "",
         "| cell | pin | on grid | all | area um2 | tracks h / v | kit cell, pin | kit on grid | kit all | "
         "kit area um2 | kit tracks h / v | met1 share | kit met1 share |",
         "|---|---|---:|---:|---:|---:|---|---:|---:|---:|---:|---:|---:|"]

    def pair(a: dict, key: str) -> str:
        return " / ".join(str(a["access"][o][key]) for o in ORIENTS)

    def area(a: dict) -> str:
        return f"{a['area_um2']:.3f}" + ("" if a["layer"] == "li1" else f" ({a['layer']})")

    for name, c in report["cells"].items():
        first = True
        for p, d in c["pins"].items():
            o, k = d["ours"], d["kit"]
            short = short_sides(c, d, t)
            share = (f"{100 * c['met1_share']['ours']:.1f} %", f"{100 * c['met1_share']['kit']:.1f} %") if first else ("", "")
            if first and met1_over(c, t):
                share = (f"**{share[0]}**", share[1])
            L.append(f"| {name if first else ''} | {p} | {'**' + pair(o, 'on_grid') + '**' if short else pair(o, 'on_grid')} | "
                     f"{pair(o, 'all')} | {area(o)} | {o['tracks'][0]} / {o['tracks'][1]} | "
                     f"{c['kit'] + ' ' if first else ''}{d['kit_pin']} | {pair(k, 'on_grid')} | {pair(k, 'all')} | "
                     f"{area(k)} | {k['tracks'][0]} / {k['tracks'][1]} | {share[0]} | {share[1]} |")
            first = False
    ms = misses(report, t)
    L += ["", f"{len(ms)} misses:" if ms else "Every cell meets both gates.", ""]
    L += [f"- {m.cell}: {m.figure}: {m.measured} (target {m.target})" for m in ms]
    return "\n".join(L) + ("\n" if ms else "")


def write(report: dict) -> None:
    DATA.write_text(json.dumps(report, indent=1, sort_keys=True) + "\n")
    REPORT.write_text(markdown(report))


def main(argv: list[str]) -> int:
    from ..jobs import cores
    p = argparse.ArgumentParser(prog="splab130 pin-access", description=__doc__.splitlines()[0])
    p.add_argument("-j", "--jobs", type=int, default=cores(), help="OpenROAD runs side by side (at most 4)")
    p.add_argument("--work", type=Path, default=REPO / "build" / "pin_access", help="run folder")
    p.add_argument("--check", action="store_true", help="exit 1 if reports/pin_access.json is not what is measured")
    a = p.parse_args(argv)
    report = measure(a.work.resolve(), a.jobs)
    if a.check:
        same = DATA.is_file() and json.loads(DATA.read_text()) == json.loads(json.dumps(report, sort_keys=True))
        print("reports/pin_access.json is current" if same else
              "reports/pin_access.json is not what is measured: run `python -m splab130 pin-access`")
        return 0 if same else 1
    write(report)
    for m in misses(report):
        print(f"[pin-access] {m.cell}: {m.figure}: {m.measured} (target {m.target})")
    print(f"[pin-access] {len(report['cells'])} cells; {len(misses(report))} misses; {REPORT.relative_to(REPO)}")
    return 0
