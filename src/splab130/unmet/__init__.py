"""The one list of figures not yet met: reports/unmet.md.

`python -m splab130 unmet [--check] [--print]` reads the measured figures the project commits
(reports/datasheet.md, reports/pin_access.json, reports/block.json, reports/routing.json,
reports/ci.json, the committed Liberty files, the labs' criteria) against targets.toml, the Liberty
entries the independent bench disputes (disputes.toml), the sign-off corners (pnr/signoff.toml) and
what planned.toml names that is not built yet (cells, corners, views, checks), and writes the list.
--check exits 1 if the committed list is not what the figures give; --print prints it.

The list never drops what it cannot read. Its inputs come in two kinds, each with its own answer:

- What figures are held to (the project's own sources: targets.toml, planned.toml, disputes.toml,
  pnr/signoff.toml's corners) is required. One that is missing, empty, cut short (the list's TOML
  files end in an [end] table), not TOML, or lacking a key or holding a value of another kind stops
  the list with an InputError naming the file (and the line, where one is known): `python -m
  splab130 unmet` then fails with that one line. A list written from part of its targets would
  lack rows and look shorter than it is.
- What is measured (the reports and the committed Liberty) is judged, and what cannot be read of
  it is a row. A report that is missing, empty, cut short or garbled (JSON that does not parse, a
  datasheet table broken or without its closing section, a Liberty whose groups do not close) is
  the row `not measured: <file>: <why>` in place of the rows it would give. A figure in a report
  that is missing, not a number (or not finite), or a kit figure of 0 that a ratio cannot take as
  its base is a row `not measured: ...` of its own; so is a figure that should be there and is not:
  a datasheet figure of a cell that has it, a cell absent from the datasheet or the pin report, a
  sign-off corner (signoff.toml) absent for fmax, hold or the limits on either library, a routed
  design's routing figure or its sign-off verdict. Each sign-off check a routed design failed is a
  row.
"""
from __future__ import annotations

import argparse
import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from ..errors import InputError
from ..tools import reads_output
from .targets import (COUNT, NUMBER, TEXT, TEXTS, is_count, is_figure, is_text, load_toml, need, read_text,
                      shown, targets)

ROOT = Path(__file__).resolve().parents[3]
REPORT = ROOT / "reports" / "unmet.md"
DISPUTES = Path(__file__).with_name("disputes.toml")
PLANNED = Path(__file__).with_name("planned.toml")
DATASHEET = "reports/datasheet.md"
BLOCK = "reports/block.json"
ROUTING = "reports/routing.json"
PINS = "reports/pin_access.json"
CI = "reports/ci.json"


@dataclass(frozen=True)
class Row:
    what: str         # the cell, lab or block
    figure: str       # which figure
    target: str
    measured: str


def _look(data, path: tuple, ok=is_figure, kind: str = NUMBER) -> tuple[object, str | None]:
    """data[path[0]][path[1]]...: (the value, None), or (None, why it cannot be read)."""
    v = data
    for i, k in enumerate(path):
        if not isinstance(v, dict) or k not in v:
            return None, f"{' '.join(map(str, path[:i + 1]))} missing"
        v = v[k]
    if not ok(v):
        return None, f"{' '.join(map(str, path))} = {json.dumps(v)} is not {kind}"
    return v, None


# ---------------------------------------------------------------- reports/datasheet.md

# the figures held against the kit cell through our flow: figure -> (unit, targets.toml [cells] key)
FLOW_FIGURES = {"delay": ("ps", "delay_ratio_max"), "clock-to-Q": ("ps", "delay_ratio_max"),
                "data window": ("ps", "delay_ratio_max"), "energy": ("fJ", "energy_ratio_max"),
                "clock energy": ("fJ", "energy_ratio_max")}
# what a timed logic cell has through our flow (a flop's or latch's: datasheet.SEQ_FLOW)
COMBINATIONAL = ("delay", "energy")


def _views_cells(cells=None) -> list:
    """The library's cells in the views and the datasheet: the std row's, not a lab's exercise
    layout (as characterize/views.built_cells takes them)."""
    from ..cells.library import all_cells
    return [c for c in (all_cells() if cells is None else cells) if c.row == "std" and not c.exercise]


def expected_figures(cells=None, corners: list[str] | None = None) -> dict[str, list[str]]:
    """cell -> the figures the datasheet must hold for it ('area', 'delay tt', 'clock-to-Q ss'...):
    every cell its area; a timed logic cell its delay and energy through our flow, a flop or latch
    its clock-to-Q, data window and clock energy, at every corner of verify/corners.toml. A cell
    with no arc (fill, tap, tie, diode) has its area alone."""
    from ..characterize.datasheet import SEQ_FLOW
    from ..characterize.kitflow import corners as flow_corners
    corners = flow_corners() if corners is None else corners
    out = {}
    for c in _views_cells(cells):
        figs = SEQ_FLOW if c.sequential else COMBINATIONAL if c.truth else ()
        out[c.name] = ["area"] + [f"{f} {k}" for f in figs for k in corners]
    return out


def cell_rows(datasheet_md: str, t: dict, *, expect: dict[str, list[str]]) -> list[Row]:
    """Area against the kit cell's; delay (a flop's clock-to-Q and data window: setup + hold) and
    energy (a flop's clock edge's) against the kit cell run through our own flow (the datasheet's
    "flow" columns: ours / kit through our flow), at every corner the datasheet has and every one
    `expect` (expected_figures) names. A figure `expect` names that the datasheet lacks or gives as
    '-', a cell it has no row for, a figure that is no number and a kit figure a ratio cannot be
    taken over (0 or less) are rows `not measured`."""
    from ..characterize.datasheet import ours_kit, parse
    table = parse(datasheet_md, DATASHEET)
    out = [Row(cell, f"its row in {DATASHEET}", "measured", f"not measured: no row in {DATASHEET}")
           for cell in expect if cell not in table]
    for cell, row in table.items():
        need_ = expect.get(cell, [])
        checks = [("area", "area um2", t["area_ratio_max"], "")]
        for what, (unit, key) in FLOW_FIGURES.items():
            corners = _corners(row, f"flow {what}")
            corners += [n[len(what) + 1:] for n in need_ if n.startswith(what + " ")
                        and n[len(what) + 1:] not in corners]
            checks += [(f"{what} {c}", f"flow {what} {c} {unit}", t[key], " through our flow") for c in corners]
        for name, col, limit, how in checks:
            figure, target = f"{name} / {row.get('nearest kit cell', '?')}{how}", f"<= {limit:g}x"
            text = row.get(col)
            try:
                ours, kit = ours_kit(text) if text is not None else (None, None)
            except ValueError:
                out.append(Row(cell, figure, target, f"not measured: {DATASHEET}: {col} {text!r} is not a figure"))
                continue
            if ours is None:
                if name in need_:
                    out.append(Row(cell, figure, target, f"not measured: {name}"))
            elif kit is None:
                out.append(Row(cell, figure, target, "kit cell not measured"))
            elif kit <= 0:
                out.append(Row(cell, figure, target, f"not measured: kit figure {kit:g}"))
            elif ours / kit > limit + 1e-9:
                out.append(Row(cell, figure, target, f"{ours / kit:.2f}x ({ours:g} / {kit:g})"))
    return out


def _corners(row: dict, what: str) -> list[str]:
    return [h[len(what) + 1:].split()[0] for h in row if h.startswith(what + " ")]


def lab_rows(t: dict) -> list[Row]:
    from ..grade.labdata import available_labs, load_lab
    offered = set(available_labs())
    out = []
    for n, cell in sorted(((int(k), v) for k, v in t.items()), key=lambda kv: kv[0]):
        if n not in offered:
            out.append(Row(f"lab {n}", "offered and graded", f"grades {cell}", "not offered"))
        elif cell not in load_lab(n).cells:
            out.append(Row(f"lab {n}", "offered and graded", f"grades {cell}",
                           f"offered without it ({', '.join(load_lab(n).cells)})"))
    return out


# ---------------------------------------------------------------- the JSON reports

def _json(root: Path, rel: str):
    text = read_text(root / rel, rel)
    try:
        return json.loads(text)
    except json.JSONDecodeError as e:
        raise InputError(f"{rel}: line {e.lineno}: not JSON (cut short or garbled): {e.msg}") from None


def _object(data, rel: str, what: str) -> dict:
    if not isinstance(data, dict) or not data:
        raise InputError(f"{rel}: not {what}")
    return data


@reads_output("reports/block.json: each library's block as `make block` measured it")
def read_block(root: Path = ROOT) -> dict:
    return _object(_json(root, BLOCK), BLOCK, "an object of each library's block")


@reads_output("reports/routing.json: each design's routing effort and sign-off, per library")
def read_routing(root: Path = ROOT) -> dict:
    return _object(_json(root, ROUTING), ROUTING, "an object of each design's routing")


@reads_output("reports/pin_access.json: each cell's access points and met1 share beside the kit's")
def read_pin_access(root: Path = ROOT) -> dict:
    data = _object(_json(root, PINS), PINS, "a pin-access report")
    if not isinstance(data.get("cells"), dict) or not data["cells"]:
        raise InputError(f"{PINS}: no cells")
    return data


@reads_output("reports/ci.json: the wall time of a fresh clone's CI run")
def read_ci(root: Path = ROOT) -> dict:
    return _object(_json(root, CI), CI, "a CI run's figures")


# ---------------------------------------------------------------- reports/block.json

SIGNOFF_TARGET = "every check passes"


@reads_output("src/splab130/pnr/signoff.toml: the sign-off corners (a Liberty corner with its RC corner)")
def signoff_corners(path: Path | None = None) -> list[tuple[str, str]]:
    """[(corner, RC corner)] of pnr/signoff.toml, each judged for fmax, hold and the limits."""
    import tomllib
    from ..pnr.signoff import SPEC_FILE, spec
    path = path or SPEC_FILE
    name = shown(path)
    read_text(path, name)
    try:
        s = spec(path)
    except tomllib.TOMLDecodeError as e:
        raise InputError(f"{name}: not TOML: {e}") from None
    pairs = s.get("corners")
    if not isinstance(pairs, list) or not pairs:
        raise InputError(f"{name}: no [[corners]] (cut short?)")
    for c in pairs:
        if not (isinstance(c, dict) and is_text(c.get("name")) and is_text(c.get("rc"))):
            raise InputError(f"{name}: a [[corners]] entry without its name and rc: {c!r}")
    return [(c["name"], c["rc"]) for c in pairs]


def _failures(what: str, r: dict, rel: str, where: str) -> list[Row]:
    """Each sign-off check a routed block failed, a row; a verdict that cannot be read, a row."""
    failed = r.get("signoff_failed")
    if isinstance(failed, list) and all(is_text(f) for f in failed):
        return [Row(what, "sign-off", SIGNOFF_TARGET, f"{f} (FAIL)") for f in failed]
    why = "missing" if failed is None else f"= {json.dumps(failed)} is not a list of failed checks"
    return [Row(what, "sign-off", SIGNOFF_TARGET, f"not measured: {rel}: {where} signoff_failed {why}")]


def block_rows(block: dict, t: dict, corners: list[tuple[str, str]] | None = None) -> list[Row]:
    """reports/block.json (written by `make block`): {"ours": {...}, "kit": {...}} with area, fmax,
    hold and limit violations per corner. Every sign-off corner (corners: signoff_corners()) is
    judged on both libraries: a corner the file lacks is a row, as is a figure that is no number, a
    kit figure a ratio cannot be taken over, a corner timed with another RC corner than
    signoff.toml pairs it with, and each sign-off check a library's row lists as failed."""
    from ..pnr.flow_report import LIMITS
    corners = signoff_corners() if corners is None else corners
    what = f"block {t['design']}"
    out, libs = [], {}
    for key in ("ours", "kit"):
        r = block.get(key)
        if not isinstance(r, dict):
            out.append(Row(what, f"the {key} library's block", "measured", f"not measured: {BLOCK}: no {key} row"))
        elif r.get("design") != t["design"]:
            out.append(Row(what, f"the {key} library's block", "measured",
                           f"not measured: {BLOCK}: the {key} row is of design {json.dumps(r.get('design'))}"))
        else:
            libs[key] = r
    rc_of = dict(corners)
    sections = ("fmax_mhz", "hold_ns", "rc", "limit_violations")
    names = list(dict.fromkeys(list(rc_of) + [c for r in libs.values() for sec in sections
                                              if isinstance(r.get(sec), dict) for c in r[sec]]))

    def section(key: str, sec: str, figure: str, target: str) -> bool:
        """Whether a library's row has the table sec; if not, one row says so for every corner."""
        if isinstance(libs[key].get(sec), dict):
            return True
        why = "missing" if sec not in libs[key] else f"= {json.dumps(libs[key][sec])} is not a table of corners"
        out.append(Row(f"{what} {libs[key].get('library', key)}" if figure != "fmax" else what,
                       f"{figure} at every sign-off corner", target, f"not measured: {BLOCK}: {key} {sec} {why}"))
        return False

    def ratio(figure: str, target: str, pa: tuple, pb: tuple, judge) -> None:
        """ours / the kit's figure judged, or the reason it cannot be taken."""
        (a, why_a), (k, why_b) = _look(block, pa), _look(block, pb)
        if why_a or why_b:
            out.extend(Row(what, figure, target, f"not measured: {BLOCK}: {w}") for w in (why_a, why_b) if w)
        elif k <= 0:
            out.append(Row(what, figure, target, f"not measured: kit figure {k:g}"))
        else:
            out.extend(r for r in [judge(a, k)] if r is not None)

    if len(libs) == 2:
        lim, fmin = t["area_ratio_max"], t["fmax_ratio_min"]
        ratio("design area / kit", f"<= {lim:g}x", ("ours", "figures", "design_area"), ("kit", "figures", "design_area"),
              lambda a, k: Row(what, "design area / kit", f"<= {lim:g}x", f"{a / k:.2f}x ({a:g} / {k:g} um2)")
              if a / k > lim + 1e-9 else None)
        if all([section(key, "fmax_mhz", "fmax", f">= {fmin:g}x") for key in libs]):
            for c in names:
                fig = f"fmax {c} / kit"
                ratio(fig, f">= {fmin:g}x", ("ours", "fmax_mhz", c), ("kit", "fmax_mhz", c),
                      lambda f, k, fig=fig: Row(what, fig, f">= {fmin:g}x", f"{f / k:.2f}x ({f:.0f} / {k:.0f} MHz)")
                      if f / k < fmin - 1e-9 else None)
    # hold and the design-rule limits at every sign-off corner (pnr/signoff.toml: each is judged),
    # each library's own block (the kit's too: the same scripts), each timed with its RC corner
    hold, zero = f">= {t['hold_slack_min_ns']:g} ns", "0 (pnr/signoff.toml [limits])"
    for key, r in libs.items():
        name = f"{what} {r.get('library', key)}"
        if "signoff_failed" in r:
            out += _failures(name, r, BLOCK, key)
        has_rc = section(key, "rc", "RC corner", "timed as pnr/signoff.toml pairs it")
        has_hold = section(key, "hold_ns", "hold slack", hold)
        has_limits = section(key, "limit_violations", "design-rule limits", zero)
        for c in names:
            rc, why = _look(r, ("rc", c), is_text, TEXT) if has_rc else (None, None)
            at = f"{c}/{rc_of.get(c, rc or '?')}"
            paired = f"timed with RC {rc_of.get(c, '?')} (pnr/signoff.toml)"
            if why:
                out.append(Row(name, f"sign-off corner {c}", paired, f"not measured: {BLOCK}: {key} {why}"))
            elif rc is not None and c in rc_of and rc != rc_of[c]:
                out.append(Row(name, f"sign-off corner {c}", paired, f"timed with RC {rc}"))
            if has_hold:
                h, why = _look(r, ("hold_ns", c))
                if why:
                    out.append(Row(name, f"hold slack {at}", hold, f"not measured: {BLOCK}: {key} {why}"))
                elif h < t["hold_slack_min_ns"] - 1e-9:
                    out.append(Row(name, f"hold slack {at}", hold, f"{h:.3f} ns"))
            if not has_limits:
                continue
            found, why = _look(r, ("limit_violations", c), lambda v: isinstance(v, dict), "a table of limits")
            if why:
                out.append(Row(name, f"design-rule limits {at}", zero, f"not measured: {BLOCK}: {key} {why}"))
                continue
            for limit in dict.fromkeys(list(LIMITS.values()) + list(found)):
                n, why = _look(r, ("limit_violations", c, limit), is_count, COUNT)
                if why:
                    out.append(Row(name, f"{limit} violations {at}", zero, f"not measured: {BLOCK}: {key} {why}"))
                elif n > 0:
                    out.append(Row(name, f"{limit} violations {at}", zero, f"{n}"))
    return out


def pin_rows(report: dict | None, t: dict, expect: list[str] = ()) -> list[Row]:
    """reports/pin_access.json (written by `python -m splab130 pin-access`): each cell's pins and met1
    share against the kit cell's (pnr/pin_access.py judges them by targets.toml [pins]). A cell
    `expect` names (the list passes pin_cells()) that the report lacks, and a cell whose figures
    cannot be read, are rows; the rest go to the report's own gates."""
    from ..pnr.pin_access import ORIENTS, misses
    what, target = "access points and met1 share beside the kit", "measured"
    if report is None:
        return [Row("pin access", what, target, f"not run (no {PINS})")]
    cells = report["cells"]
    out = [Row(c, what, target, f"not measured: {PINS}: no entry for the cell") for c in expect if c not in cells]
    good = {}
    for name, c in cells.items():
        why = _pin_problem(c, ORIENTS)
        if why:
            out.append(Row(name, what, target, f"not measured: {PINS}: {why}"))
        else:
            good[name] = c
    return out + [Row(m.cell, m.figure, m.target, m.measured) for m in misses({**report, "cells": good}, t)]


def pin_cells(cells=None) -> list[str]:
    """The cells the pin report must hold: the views' cells with a signal pin (as
    pnr/pin_access.library_cells measures them)."""
    return [c.name for c in _views_cells(cells) if c.inputs or c.outputs]


def _pin_problem(c, orients) -> str | None:
    """Why a cell's pin-access entry cannot be judged, or None."""
    checks = [(("kit",), is_text, TEXT), (("kit_same_function",), lambda v: isinstance(v, bool), "true or false"),
              (("met1_share", "ours"), is_figure, NUMBER), (("met1_share", "kit"), is_figure, NUMBER),
              (("pins",), lambda v: isinstance(v, dict) and bool(v), "a table of pins")]
    for path, ok, kind in checks:
        _, why = _look(c, path, ok, kind)
        if why:
            return why
    for p in c["pins"]:
        for side in ("ours", "kit"):
            for o in orients:
                _, why = _look(c["pins"], (p, side, "access", o, "on_grid"), is_count, COUNT)
                if why:
                    return f"pins {why}"
    return None


# ---------------------------------------------------------------- reports/routing.json

# the figures pnr/flow_report.routing_verdicts judges, as it names them, and their targets.toml
# [block] limits (tests/test_unmet_garbled.py holds the two to each other)
def routing_rows(data: dict, t: dict) -> list[Row]:
    """reports/routing.json (written by `python -m splab130 flow --report` for each design): routing
    time and wire length ours / the kit's, a row for each design of targets.toml's routed_designs
    not yet routed on both, each sign-off check a routed design failed, and a `not measured` row for
    each routing figure or sign-off verdict that cannot be read (a router log without its lines
    leaves a figure null) and each kit figure a ratio cannot be taken over."""
    from ..pnr.flow_report import ROUTING_TARGETS, routing_verdicts
    figures = {key: (figure, limit) for figure, key, limit in ROUTING_TARGETS}
    out, clean = [], {}
    for d in t["routed_designs"]:
        libs = data.get(d)
        if not (isinstance(libs, dict) and all(isinstance(libs.get(k), dict) and libs[k].get("route")
                                               for k in ("ours", "kit"))):
            out.append(Row(f"block {d}", "routing effort beside the kit", "routed on both libraries", "not routed"))
    for design, libs in sorted(data.items()):
        what = f"block {design}"
        if not isinstance(libs, dict):
            out.append(Row(what, "routing effort beside the kit", "measured",
                           f"not measured: {ROUTING}: {design} = {json.dumps(libs)} is no design's figures"))
            continue
        for key in ("ours", "kit"):
            r = libs.get(key)
            if r is None:
                continue
            route = r.get("route") if isinstance(r, dict) else r
            if isinstance(r, dict) and route is None:
                continue          # not routed (a sweep alone): the "not routed" row above says so
            if not isinstance(r, dict) or not isinstance(route, dict) or not route:
                out.append(Row(what, "routing effort beside the kit", "measured",
                               f"not measured: {ROUTING}: {design} {key} route = {json.dumps(route)} "
                               "is not a table of figures"))
                continue
            kept = {}
            for fkey, (figure, limit) in figures.items():
                v, why = _look(route, (fkey,))
                kept[fkey] = v
                if why:
                    out.append(Row(what, f"{figure} / kit", f"<= {t[limit]:g}x",
                                   f"not measured: {ROUTING}: {design} {key} route {why}"))
            clean.setdefault(design, {})[key] = {"route": kept}
            out += _failures(f"{what} {r.get('library', key)}", r, ROUTING, f"{design} {key}")
        both = clean.get(design, {})
        if "ours" in both and "kit" in both:
            for fkey, (figure, limit) in figures.items():
                a, k = both["ours"]["route"][fkey], both["kit"]["route"][fkey]
                if a is not None and k is not None and k <= 0:
                    out.append(Row(what, f"{figure} / kit", f"<= {t[limit]:g}x", f"not measured: kit figure {k:g}"))
    for design, figure, r, limit, measured in routing_verdicts(clean):
        if r > limit + 1e-9:
            out.append(Row(f"block {design}", f"{figure} / kit", f"<= {limit:g}x", f"{r:.2f}x ({measured})"))
    return out


# ---------------------------------------------------------------- the project's own lists

@reads_output("src/splab130/unmet/disputes.toml: the Liberty entries the independent bench disputes")
def disputes(path: Path = DISPUTES) -> list[dict]:
    """The Liberty entries the independent bench does not confirm yet (disputes.toml)."""
    data, text, name = load_toml(path)
    entries = data.get("entry", [])
    if not isinstance(entries, list):
        raise InputError(f"{name}: entry is not a list of [[entry]] tables")
    for e in entries:
        for key in ("cell", "corner", "entry", "reason"):
            if not isinstance(e, dict) or key not in e:
                raise InputError(f"{name}: an [[entry]] without its {key}")
            need(e[key], TEXT, f"[[entry]] {key}", text, key, name)
    return entries


def dispute_rows(entries: list[dict]) -> list[Row]:
    return [Row(e["cell"], f"Liberty {e['corner']} {e['entry']}", "confirmed by the independent bench "
                "(tests/liberty_bench.py)", f"disputed: {e['reason']}") for e in entries]


def ci_rows(ci: dict, t: dict) -> list[Row]:
    """reports/ci.json (written by `make ci-time`: a fresh clone's CI run on t["cores"] cores): its
    wall time against the budget. A run on more cores says nothing of the budget, so it is a row;
    so is a figure of the run that cannot be read (its failed count is required, never taken as 0)."""
    what, figure, target = "CI", "wall time of a fresh clone", f"<= {t['minutes_max']:g} min on {t['cores']} cores"
    whys = [why for key, ok, kind in (("cores", is_count, COUNT), ("wall_s", is_figure, NUMBER),
                                      ("failed", is_count, COUNT), ("commit", is_text, TEXT))
            for why in [_look(ci, (key,), ok, kind)[1]] if why]
    if whys:
        return [Row(what, figure, target, f"not measured: {CI}: {w}") for w in whys]
    if ci["cores"] != t["cores"]:
        return [Row(what, figure, target, f"measured on {ci['cores']} cores")]
    minutes = ci["wall_s"] / 60
    if ci["failed"] or minutes > t["minutes_max"] + 1e-9:
        return [Row(what, figure, target, f"{minutes:.1f} min, {ci['failed']} failed ({ci['commit']})")]
    return []


@reads_output("src/splab130/unmet/planned.toml: the cells, corners and items the library is to have")
def planned(path: Path = PLANNED) -> dict:
    data, text, name = load_toml(path)
    shapes = {"cells": {"goal": TEXT, "names": TEXTS}, "corners": {"goal": TEXT, "names": TEXTS},
              "items": {"goal": TEXT, "name": TEXT, "path": TEXT},
              "gaps": {"what": TEXT, "check": TEXT, "reason": TEXT}}
    for group, keys in shapes.items():
        entries = data.get(group, [])
        if not isinstance(entries, list):
            raise InputError(f"{name}: {group} is not a list of [[{group}]] tables")
        for e in entries:
            for key, kind in keys.items():
                if not isinstance(e, dict) or key not in e:
                    raise InputError(f"{name}: a [[{group}]] without its {key}")
                need(e[key], kind, f"[[{group}]] {key}", text, key, name)
    return data


@reads_output("views/lib/*.lib: the cells a committed Liberty file holds")
def liberty_cells(path: Path) -> set[str]:
    """The cell names of one Liberty file. Refused (InputError) when it is missing or empty, has no
    library group, or its groups do not close (cut short, or a line with a brace garbled)."""
    name = shown(path)
    text = read_text(path, name)
    depth = 0
    for n, line in enumerate(text.splitlines(), 1):
        depth += line.count("{") - line.count("}")
        if depth < 0:
            raise InputError(f"{name}: line {n}: a '}}' that closes no group (garbled)")
    if depth:
        raise InputError(f"{name}: cut short or garbled: {depth} group(s) left open at its end")
    if not re.search(r"^\s*library\s*\(", text, re.M):
        raise InputError(f"{name}: no library group")
    return set(re.findall(r"^\s*cell\s*\(\s*\"?([\w]+)\"?\s*\)", text, re.M))


def _liberty_cells(root: Path) -> tuple[dict[str, set[str] | None], list[Row]]:
    """Committed Liberty file stem -> the cell names it holds; a file that cannot be read: None
    (it holds no cell and builds no corner), and a row of its own."""
    libs, unread = {}, []
    for p in sorted((root / "views" / "lib").glob("*.lib")):
        try:
            libs[p.stem] = liberty_cells(p)
        except InputError as e:
            libs[p.stem] = None
            unread.append(Row(f"views/lib/{p.name}", "the cells it holds", "read whole", f"not measured: {e}"))
    return libs, unread


def planned_rows(plan: dict, root: Path = ROOT) -> list[Row]:
    """A "not built" row for every planned cell, corner, view or check the repository lacks
    (planned.toml says what built means for each), and an "open" row for each weakness found in a
    check and not mended yet ([[gaps]])."""
    from ..characterize.engine import CONFIG
    from ..rules import rules
    prefix = rules().template["row"]["library_prefix"]
    libs, out = _liberty_cells(root)
    for group in plan.get("cells", []):
        for short in group["names"]:
            name = prefix + short
            have_data = (root / "src" / "splab130" / "cells" / "library" / f"{short}.toml").is_file()
            if not have_data or not libs or any(cells is None or name not in cells for cells in libs.values()):
                out.append(Row(name, f"cell: {group['goal']}", "built",
                               "not built" if not have_data else "not in every committed Liberty"))
    lib_names = [c["lib_name"] for c in CONFIG["corners"].values()]
    for group in plan.get("corners", []):
        for corner in group["names"]:
            have = [n for n in lib_names if n.endswith("__" + corner)]
            if not have or not all(libs.get(n) is not None for n in have):
                out.append(Row(f"corner {corner}", f"Liberty of every cell: {group['goal']}", "built",
                               "not built"))
    for item in plan.get("items", []):
        if not (root / item["path"]).exists():
            out.append(Row(item["name"], f"{item['path']}: {item['goal']}", "built", "not built"))
    out += [Row(g["what"], g["check"], "mended", f"open: {g['reason']}") for g in plan.get("gaps", [])]
    return out


# ---------------------------------------------------------------- the list

def _or_row(rows_of, *unread: tuple[str, str, str]) -> list[Row]:
    """rows_of(), or where a report cannot be read (InputError), a `not measured` row in its place
    for each (what, figure, target) it would have judged."""
    try:
        return rows_of()
    except InputError as e:
        return [Row(what, figure, target, f"not measured: {e}") for what, figure, target in unread]


def rows(root: Path = ROOT, t: dict | None = None) -> list[Row]:
    # what figures are held to: required (InputError stops the list)
    t = t or targets()
    plan, entries, corners = planned(), disputes(), signoff_corners()
    expect = expected_figures()
    # what is measured: what cannot be read is a row
    b, ci = t["block"], t["ci"]
    out = lab_rows(t["labs"])
    out += _or_row(lambda: cell_rows(read_text(root / DATASHEET, DATASHEET), t["cells"], expect=expect),
                   ("datasheet", "every cell's area, delay and energy beside the kit", "measured"))
    out += _or_row(lambda: pin_rows(read_pin_access(root), t["pins"], pin_cells()),
                   ("pin access", "access points and met1 share beside the kit", "measured"))
    out += dispute_rows(entries)
    out += _or_row(lambda: block_rows(read_block(root), b, corners),
                   (f"block {b['design']}", "area, fmax, hold and limits beside the kit", "measured"))
    out += _or_row(lambda: routing_rows(read_routing(root), b),
                   *[(f"block {d}", "routing effort beside the kit", "routed on both libraries")
                     for d in b["routed_designs"]])
    out += _or_row(lambda: ci_rows(read_ci(root), ci),
                   ("CI", "wall time of a fresh clone", f"<= {ci['minutes_max']:g} min on {ci['cores']} cores"))
    out += planned_rows(plan, root)
    return list(dict.fromkeys(out))     # a sign-off failure both block.json and routing.json hold: once


def markdown(rs: list[Row]) -> str:
    L = ["# Figures not yet met", "",
         "Written by `python -m splab130 unmet` from the measured figures (reports/datasheet.md, "
         "reports/pin_access.json, reports/block.json, reports/routing.json, reports/ci.json, views/lib, labs/) "
         "against `src/splab130/unmet/targets.toml` and the sign-off corners of `src/splab130/pnr/signoff.toml`, "
         "and what `src/splab130/unmet/planned.toml` names that is not built yet; do not edit by hand. "
         "A figure that cannot be read is a row (`not measured`). "
         "CI prints it at the end of every run; `make release` refuses while it has a row.", ""]
    if not rs:
        return "\n".join(L + ["None: every target is met.", ""])
    L += [f"{len(rs)} rows.", "", "| what | figure | target | measured |", "|---|---|---|---|"]
    L += [f"| {r.what} | {r.figure} | {r.target} | {r.measured} |" for r in rs]
    return "\n".join(L) + "\n"


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="python -m splab130 unmet", description=__doc__.split("\n")[0])
    ap.add_argument("--check", action="store_true", help="exit 1 if reports/unmet.md is not current")
    ap.add_argument("--print", action="store_true", help="print the list")
    ap.add_argument("--release", action="store_true", help="exit 1 while the list holds a row")
    a = ap.parse_args(argv)
    rs = rows()
    text = markdown(rs)
    if a.check:
        if not REPORT.is_file() or REPORT.read_text() != text:
            print("reports/unmet.md is not what the measured figures give: run `python -m splab130 unmet`")
            return 1
    else:
        REPORT.write_text(text)
    if a.print or a.release:
        print(text, end="")
    if a.release and rs:
        print(f"release refused: {len(rs)} figures not met (above)", file=sys.stderr)
        return 1
    return 0
