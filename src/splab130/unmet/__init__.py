"""The one list of figures not yet met: reports/unmet.md.

`python -m splab130 unmet [--check] [--print]` reads the measured figures the project commits
(reports/datasheet.md, reports/pin_access.json, reports/block.json, reports/routing.json,
reports/ci.json, the labs' criteria) against targets.toml, the Liberty entries the independent bench
disputes (disputes.toml) and what planned.toml names that is not built yet (cells, corners, views,
checks), and writes the list. --check exits 1 if the committed list is not what the figures give; --print prints it.
"""
from __future__ import annotations

import argparse
import json
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .targets import targets

ROOT = Path(__file__).resolve().parents[3]
REPORT = ROOT / "reports" / "unmet.md"
DISPUTES = Path(__file__).with_name("disputes.toml")
PLANNED = Path(__file__).with_name("planned.toml")


@dataclass(frozen=True)
class Row:
    what: str         # the cell, lab or block
    figure: str       # which figure
    target: str
    measured: str


def _num(text: str) -> tuple[float | None, float | None]:
    """'343 / *186*' -> (343.0, 186.0); '-' -> None."""
    a, _, b = text.partition(" / ")
    f = lambda s: None if s.strip("* ") in ("-", "") else float(s.strip("* "))
    return f(a), f(b)


def cell_rows(datasheet_md: str, t: dict) -> list[Row]:
    """Area against the kit cell's; delay (a flop's clock-to-Q and data window: setup + hold) and
    energy (a flop's clock edge's) against the kit cell run through our own flow (the datasheet's "flow" columns: ours / kit through our flow), at
    every corner the datasheet has."""
    from ..characterize.datasheet import parse
    out = []
    for cell, row in parse(datasheet_md).items():
        checks = [("area", "area um2", t["area_ratio_max"], "")]
        for what, unit, key in (("delay", "ps", "delay_ratio_max"), ("clock-to-Q", "ps", "delay_ratio_max"),
                                ("data window", "ps", "delay_ratio_max"), ("energy", "fJ", "energy_ratio_max"),
                                ("clock energy", "fJ", "energy_ratio_max")):
            checks += [(f"{what} {c}", f"flow {what} {c} {unit}", t[key], " through our flow")
                       for c in _corners(row, f"flow {what}")]
        for name, col, limit, how in checks:
            ours, kit = _num(row[col])
            if ours is None:
                continue
            if kit is None:
                out.append(Row(cell, f"{name} / {row['nearest kit cell']}{how}", f"<= {limit:g}x",
                               "kit cell not measured"))
            elif kit and ours / kit > limit + 1e-9:
                out.append(Row(cell, f"{name} / {row['nearest kit cell']}{how}", f"<= {limit:g}x",
                               f"{ours / kit:.2f}x ({ours:g} / {kit:g})"))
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


def block_rows(block: dict | None, t: dict) -> list[Row]:
    """reports/block.json (written by `make block`): {"ours": {...}, "kit": {...}} with figures and fmax."""
    if block is None:
        return [Row("block gcd", "area and fmax beside the kit", "measured", "not run (no reports/block.json)")]
    ours, kit = block.get("ours"), block.get("kit")
    if ours is None or kit is None:
        return [Row("block gcd", "area and fmax beside the kit", "measured", "no row for both libraries")]
    what = f"block {ours.get('design', 'gcd')}"
    out = []
    a, k = ours["figures"]["design_area"], kit["figures"]["design_area"]
    if a / k > t["area_ratio_max"] + 1e-9:
        out.append(Row(what, "design area / kit", f"<= {t['area_ratio_max']:g}x", f"{a / k:.2f}x ({a:g} / {k:g} um2)"))
    for corner, f in ours["fmax_mhz"].items():
        k = kit["fmax_mhz"].get(corner)
        if k and f / k < t["fmax_ratio_min"] - 1e-9:
            out.append(Row(what, f"fmax {corner} / kit", f">= {t['fmax_ratio_min']:g}x",
                           f"{f / k:.2f}x ({f:.0f} / {k:.0f} MHz)"))
    # hold and the design-rule limits at every sign-off corner (pnr/signoff.toml: each is judged),
    # each library's own block (the kit's too: the same scripts)
    for key, r in (("ours", ours), ("kit", kit)):
        name = f"{what} {r.get('library', key)}"
        if not r.get("hold_ns") or not r.get("limit_violations"):
            out.append(Row(name, "hold slack and limits", "measured at every sign-off corner",
                           "no hold or limit figures in reports/block.json"))
            continue
        for corner, h in r["hold_ns"].items():
            at = f"{corner}/{r.get('rc', {}).get(corner, '?')}"
            if h < t["hold_slack_min_ns"] - 1e-9:
                out.append(Row(name, f"hold slack {at}", f">= {t['hold_slack_min_ns']:g} ns", f"{h:.3f} ns"))
            for limit, n in r["limit_violations"].get(corner, {}).items():
                if n > 0:
                    out.append(Row(name, f"{limit} violations {at}", "0 (pnr/signoff.toml [limits])", f"{n}"))
    return out


def pin_rows(report: dict | None, t: dict) -> list[Row]:
    """reports/pin_access.json (written by `python -m splab130 pin-access`): each cell's pins and met1
    share against the kit cell's (pnr/pin_access.py judges them by targets.toml [pins])."""
    if report is None:
        return [Row("pin access", "access points and met1 share beside the kit", "measured",
                    "not run (no reports/pin_access.json)")]
    from ..pnr.pin_access import misses
    return [Row(m.cell, m.figure, m.target, m.measured) for m in misses(report, t)]


def routing_rows(data: dict | None, t: dict) -> list[Row]:
    """reports/routing.json (written by `python -m splab130 flow --report` for each design): routing
    time and wire length ours / the kit's, and a row for each design not yet routed on both."""
    from ..pnr.flow_report import routing_verdicts
    data = data or {}
    out = [Row(f"block {d}", "routing effort beside the kit", "routed on both libraries", "not routed")
           for d in t["routed_designs"] if not all(data.get(d, {}).get(k, {}).get("route") for k in ("ours", "kit"))]
    for design, figure, r, limit, measured in routing_verdicts(data):
        if r > limit + 1e-9:
            out.append(Row(f"block {design}", f"{figure} / kit", f"<= {limit:g}x", f"{r:.2f}x ({measured})"))
    return out


def disputes(path: Path = DISPUTES) -> list[dict]:
    """The Liberty entries the independent bench does not confirm yet (disputes.toml)."""
    return tomllib.loads(path.read_text()).get("entry", [])


def dispute_rows(entries: list[dict]) -> list[Row]:
    return [Row(e["cell"], f"Liberty {e['corner']} {e['entry']}", "confirmed by the independent bench "
                "(tests/liberty_bench.py)", f"disputed: {e['reason']}") for e in entries]


def ci_rows(ci: dict | None, t: dict) -> list[Row]:
    """reports/ci.json (written by `make ci-time`: a fresh clone's CI run on t["cores"] cores): its
    wall time against the budget. A run on more cores says nothing of the budget, so it is a row."""
    what, target = "CI", f"<= {t['minutes_max']:g} min on {t['cores']} cores"
    if ci is None:
        return [Row(what, "wall time of a fresh clone", target, "not measured (no reports/ci.json)")]
    if ci.get("cores") != t["cores"]:
        return [Row(what, "wall time of a fresh clone", target, f"measured on {ci.get('cores')} cores")]
    minutes = ci["wall_s"] / 60
    if ci.get("failed") or minutes > t["minutes_max"] + 1e-9:
        return [Row(what, "wall time of a fresh clone", target,
                    f"{minutes:.1f} min, {ci.get('failed', 0)} failed ({ci.get('commit', '?')})")]
    return []


def planned(path: Path = PLANNED) -> dict:
    return tomllib.loads(path.read_text())


def _liberty_cells(root: Path) -> dict[str, set[str]]:
    """Committed Liberty file stem -> the cell names it holds."""
    return {p.stem: set(re.findall(r"^\s*cell\s*\(\s*\"?([\w]+)\"?\s*\)", p.read_text(), re.M))
            for p in sorted((root / "views" / "lib").glob("*.lib"))}


def planned_rows(plan: dict, root: Path = ROOT) -> list[Row]:
    """A "not built" row for every planned cell, corner, view or check the repository lacks
    (planned.toml says what built means for each)."""
    from ..characterize.engine import CONFIG
    from ..rules import rules
    prefix = rules().template["row"]["library_prefix"]
    libs = _liberty_cells(root)
    out = []
    for group in plan.get("cells", []):
        for short in group["names"]:
            name = prefix + short
            have_data = (root / "src" / "splab130" / "cells" / "library" / f"{short}.toml").is_file()
            if not have_data or not libs or any(name not in cells for cells in libs.values()):
                out.append(Row(name, f"cell: {group['goal']}", "built",
                               "not built" if not have_data else "not in every committed Liberty"))
    lib_names = [c["lib_name"] for c in CONFIG["corners"].values()]
    for group in plan.get("corners", []):
        for corner in group["names"]:
            have = [n for n in lib_names if n.endswith("__" + corner)]
            if not have or not all(n in libs for n in have):
                out.append(Row(f"corner {corner}", f"Liberty of every cell: {group['goal']}", "built",
                               "not built"))
    for item in plan.get("items", []):
        if not (root / item["path"]).exists():
            out.append(Row(item["name"], f"{item['path']}: {item['goal']}", "built", "not built"))
    return out


def rows(root: Path = ROOT, t: dict | None = None) -> list[Row]:
    t = t or targets()
    ds = root / "reports" / "datasheet.md"
    block, ci = root / "reports" / "block.json", root / "reports" / "ci.json"
    pins, routing = root / "reports" / "pin_access.json", root / "reports" / "routing.json"
    return (lab_rows(t["labs"]) + cell_rows(ds.read_text(), t["cells"])
            + pin_rows(json.loads(pins.read_text()) if pins.is_file() else None, t["pins"])
            + dispute_rows(disputes())
            + block_rows(json.loads(block.read_text()) if block.is_file() else None, t["block"])
            + routing_rows(json.loads(routing.read_text()) if routing.is_file() else None, t["block"])
            + ci_rows(json.loads(ci.read_text()) if ci.is_file() else None, t["ci"])
            + planned_rows(planned(), root))


def markdown(rs: list[Row]) -> str:
    L = ["# Figures not yet met", "",
         "Written by `python -m splab130 unmet` from the measured figures (reports/datasheet.md, "
         "reports/pin_access.json, reports/block.json, reports/routing.json, reports/ci.json, labs/) against `src/splab130/unmet/targets.toml`, and what "
         "`src/splab130/unmet/planned.toml` names that is not built yet; do not edit by hand. "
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
