"""reports/block.md: the synthesized block on our cells beside the kit's, one table, and a PNG of
each routed block (reports/png/block/). Written by `python -m splab130 flow --report` from the
rows the run measured (rows.json), nothing typed in."""
from __future__ import annotations

import json
import tomllib
from pathlib import Path

from ..jobs import cores
from .library import HERE, REPO

OUT = REPO / "reports" / "block.md"
# the design-rule limits OpenSTA counts violations of (sta.tcl), as the report names them
LIMITS = {"max_slew_violations": "max slew", "max_capacitance_violations": "max capacitance",
          "max_fanout_violations": "max fanout"}
FIGURES = REPO / "reports" / "block.json"
ROUTING = REPO / "reports" / "routing.json"
ROUTING_HEAD = "## Routing effort"
PNG_DIR = REPO / "reports" / "png" / "block"


def targets() -> dict:
    """The block's targets: the project's one table of them (src/splab130/unmet/targets.toml)."""
    from ..unmet.targets import targets as all_targets
    return all_targets()["block"]


def check_cell(row: dict, name: str) -> str:
    r = next((r for r in row["results"] if r["check"] == name), None)
    if r is None:
        return "not run"
    return r["figure"] + ("" if r["passed"] else " (FAIL)") + (f": {r['error']}" if r["error"] else "")


def lines_for(rows: list[dict]) -> list[str]:
    heads = [r["library"] for r in rows]
    table: list[tuple[str, list[str]]] = []

    def add(label: str, fn) -> None:
        table.append((label, [fn(r) for r in rows]))

    f = lambda k, fmt="{}": (lambda r: fmt.format(r["figures"][k]))   # noqa: E731
    add("clock period (ns)", lambda r: f"{r['period']}")
    add("cells (without taps and fill)", f("cells"))
    add("flip-flops", f("flops"))
    add("antenna diodes inserted", f("diodes"))
    add("design area (um², cells and taps)", f("design_area", "{:.0f}"))
    add("core area (um²)", f("core_area", "{:.0f}"))
    add("utilisation (%)", f("utilization", "{:.0f}"))
    corners = list(dict.fromkeys(c for r in rows for c in r["sta"]))
    for c in corners:
        at = f"{c}/{rows[0]['sta'][c]['rc']}"
        add(f"worst setup slack {at} (ns)", lambda r, c=c: f"{r['sta'][c]['wns']:.3f}")
        add(f"TNS {at} (ns)", lambda r, c=c: f"{r['sta'][c]['tns']:.2f}")
        add(f"fmax {at} (MHz)", lambda r, c=c: f"{r['sta'][c]['fmax_mhz']:.0f}")
        add(f"hold slack {at} (ns)", lambda r, c=c: f"{r['sta'][c]['hold']:.3f}")
        for k, what in LIMITS.items():
            add(f"{what} violations {at}", lambda r, c=c, k=k: f"{r['sta'][c][k]:.0f}")
        add(f"total power {at} at the clock (mW)", lambda r, c=c: f"{r['sta'][c]['power'] * 1e3:.2f}")
    for name, label in (("magic_drc", "DRC Magic (full)"), ("klayout_drc", "DRC KLayout (kit deck)"),
                        ("lvs", "LVS (netgen)"), ("antenna", "antenna (check_antennas)"),
                        ("constraints", "constraints OpenSTA held (write_sdc, SPEF read)")):
        add(label, lambda r, n=name: check_cell(r, n))
    steps = list(dict.fromkeys(k for r in rows for k in r["steps"]))
    for s in steps:
        add(f"time: {s} (s)", lambda r, s=s: f"{r['steps'].get(s, 0):.1f}" if s in r["steps"] else "-")
    add("time: total (s)", lambda r: f"{r['total']:.0f}")
    out = ["| | " + " | ".join(heads) + " |", "|---|" + "---:|" * len(heads)]
    out += [f"| {label} | " + " | ".join(vals) + " |" for label, vals in table]
    return out


def verdicts(rows: list[dict]) -> list[str]:
    """The block's targets (targets.toml [block]), splab130 against the kit, as measured."""
    ours = next((r for r in rows if r["key"] == "ours"), None)
    kit = next((r for r in rows if r["key"] == "kit"), None)
    if not (ours and kit):
        return []
    t = targets()
    area = ours["figures"]["design_area"] / kit["figures"]["design_area"]
    out = [f"- design area {area:.2f}x the kit's (target at most {t['area_ratio_max']}x): "
           f"{'met' if area <= t['area_ratio_max'] else 'not met'}"]
    for c in ours["sta"]:
        if c not in kit["sta"]:
            continue
        f = ours["sta"][c]["fmax_mhz"] / kit["sta"][c]["fmax_mhz"]
        out.append(f"- fmax at {c} {f:.2f}x the kit's (target at least {t['fmax_ratio_min']}x): "
                   f"{'met' if f >= t['fmax_ratio_min'] else 'not met'}")
    for r in (ours, kit):
        for c, s in r["sta"].items():
            h = s["hold"]
            out.append(f"- hold slack at {c}/{s['rc']} on {r['library']} {h:.3f} ns (target at least "
                       f"{t['hold_slack_min_ns']} ns): {'met' if h >= t['hold_slack_min_ns'] else 'not met'}")
            n = {LIMITS[k]: int(s[k]) for k in LIMITS if s[k]}
            out.append(f"- design-rule limits at {c}/{s['rc']} on {r['library']}: "
                       + (", ".join(f"{v} {k} violations" for k, v in n.items()) + ": not met" if n else "met"))
    return out


def spec_lines(spec: dict) -> list[str]:
    """The sign-off constraints the run used (pnr/signoff.toml), as a block designer reads them."""
    c, d, lim = spec["clock"], spec["derate"], spec["limits"]
    pairs = ", ".join(f"{k['name']} with {k['rc']}" for k in spec["corners"])
    return [f"Sign-off constraints (`src/splab130/pnr/signoff.toml`, the same for both libraries): "
            f"clock source transition {c['source_transition']} ns, uncertainty {c['uncertainty_setup']} ns setup, "
            f"{c['uncertainty_hold']} ns hold, input and "
            f"output delays {c['io_pct']:.0%} of the period; derates cells {d['cell_early']} early / {d['cell_late']} "
            f"late, nets {d['net_early']} / {d['net_late']}; limits max transition {lim['max_transition']} ns, "
            f"max capacitance {lim['max_capacitance']} pF, max fanout {lim['max_fanout']}. Corners (Liberty with "
            f"the kit's OpenRCX corner, one SPEF each): {pairs}, each judged for setup, hold and the limits. "
            f"Hold is repaired at every corner; placement, the clock tree, setup and the limits at "
            f"{', '.join(spec['repair']['setup_corners'])} (why: signoff.toml [repair]). Detailed routing on "
            f"{spec['route']['threads']} threads whatever the machine."]


def draw(rows: list[dict]) -> list[Path]:
    from ..cells.png import draw as draw_png
    PNG_DIR.mkdir(parents=True, exist_ok=True)
    pairs = [(Path(r["gds"]), PNG_DIR / f"{r['design']}_{r['library']}.png") for r in rows]
    draw_png(pairs, timeout=300)
    return [p for _, p in pairs]


def record_routing(design: str, found: dict) -> None:
    """Merge one design's routing figures (per library: the routed run's effort, or a sweep's
    utilisations) into reports/routing.json and rewrite block.md's routing section from it."""
    data = json.loads(ROUTING.read_text()) if ROUTING.is_file() else {}
    for key, figures in found.items():
        data.setdefault(design, {}).setdefault(key, {}).update(figures)
    ROUTING.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    text = OUT.read_text() if OUT.is_file() else ""
    head = text.split(ROUTING_HEAD)[0].rstrip("\n")
    OUT.write_text((head + "\n\n" if head else "") + "\n".join(routing_lines(data)) + "\n")


def _ratio(a, b) -> float | None:
    return a / b if a is not None and b else None


# the routing targets of targets.toml [block]: (figure, key of the route's figures, target key)
ROUTING_TARGETS = (("detailed routing CPU time", "cpu_s", "route_time_ratio_max"),
                   ("routed wire length", "wire_um", "wire_length_ratio_max"))
NOT_MEASURED = "not measured"


def routing_verdicts(data: dict) -> list[tuple[str, str, float, float, str]]:
    """(design, figure, ratio, limit, measured) for the routing targets of targets.toml [block],
    ours against the kit where both were routed and both figures measured (routing_unmeasured
    names the others)."""
    t, out = targets(), []
    for design, libs in sorted(data.items()):
        ours, kit = (libs.get(k, {}).get("route") for k in ("ours", "kit"))
        if not (ours and kit):
            continue
        for figure, key, limit in ROUTING_TARGETS:
            r = _ratio(ours.get(key), kit.get(key))
            if r is not None:
                out.append((design, figure, r, t[limit], f"{ours[key]:.0f} / {kit[key]:.0f}"))
    return out


def routing_unmeasured(data: dict) -> list[tuple[str, str, str, str]]:
    """(design, library, figure, why) of every routed run whose figure a routing target needs is
    not measured (absent, or null in an older reports/routing.json), or is 0 on the kit's run (no
    ratio can be formed): such a target is undecided, never met."""
    out = []
    for design, libs in sorted(data.items()):
        for key in ("ours", "kit"):
            route = libs.get(key, {}).get("route")
            if not route:
                continue
            for figure, k, _ in ROUTING_TARGETS:
                v = route.get(k)
                if not isinstance(v, (int, float)) or isinstance(v, bool):
                    out.append((design, libs[key].get("library", key), figure, NOT_MEASURED))
                elif key == "kit" and v == 0:
                    out.append((design, libs[key].get("library", key), figure, "0: no ratio to the kit's"))
    return out


def _setting(util: str, run: dict) -> str:
    """One point of a sweep: the floorplan's setting and what came of it."""
    return f"{util}: {run['reached']:.0f} %" if run["verdict"] == "routes" and run.get("reached") else f"{util}: {run['verdict']}"


def routing_lines(data: dict) -> list[str]:
    L = [ROUTING_HEAD, "",
         "Each design on both libraries through the same scripts (`python -m splab130 flow --design D "
         "--libs ours,kit --report`): the detailed router's iterations on its first run and the "
         "violations each left (first iterations, then the last), further runs for antenna repair, "
         "its CPU time (every stage and run, its 4 threads summed: what the routing costs, whatever "
         "else the machine runs) and the step's wall time, the routed wire length and vias, and the "
         "sign-off checks that failed (Magic and KLayout DRC, LVS, antennas, constraints). The highest "
         "utilisation at which the block global-routes without congestion comes from `make block-sweep` "
         "(placed, repaired and globally routed at each floorplan setting, density the setting plus "
         "flow.toml's margin): the utilisation its cells reach after repair at the best setting that "
         "routes, then each setting and what came of it (the utilisation reached; congested; does not "
         "place: the cells, grown by timing repair, do not fit). Targets "
         "(`src/splab130/unmet/targets.toml` [block]): routing CPU time and wire length at most the kit's "
         "times the limit; a miss is a row of reports/unmet.md.", "",
         "| design | library | cells | utilisation (%) | iterations | violations per iteration | antenna reroutes | "
         "detailed route wall (s) | CPU (s) | wire length (um) | vias | sign-off | highest uncongested utilisation (%) |",
         "|---|---|---:|---:|---:|---|---:|---:|---:|---:|---:|---|---:|"]
    for design, libs in sorted(data.items(), key=lambda kv: (kv[0] != "gcd", kv[0])):
        for key in ("ours", "kit"):
            r = libs.get(key)
            if not r:
                continue
            route, sw = r.get("route"), r.get("sweep")
            v = route["violations"] if route else []
            shown = ", ".join(map(str, v if len(v) <= 8 else v[:5] + ["..."] + v[-2:]))
            tried = "not swept"
            if sw:
                points = "; ".join(_setting(u, v) for u, v in sw["utilizations"].items())
                tried = f"{'none' if sw['max_util'] is None else format(sw['max_util'], '.0f')} ({points})"
            cell = (lambda k, f="{}": (f.format(route[k]) if isinstance(route.get(k), (int, float))
                                       else NOT_MEASURED) if route else "-")
            L.append(f"| {design} | {r.get('library', key)} | {r.get('cells', '-')} | {r.get('utilization', '-')} | "
                     f"{cell('iterations')} | {shown or '-'} | {cell('reroutes')} | {cell('wall_s', '{:.0f}')} | "
                     f"{cell('cpu_s')} | {cell('wire_um', '{:.0f}')} | {cell('vias')} | "
                     f"{'; '.join(r['signoff_failed']) + ' (FAIL)' if r.get('signoff_failed') else 'clean' if route else '-'} | {tried} |")
    L.append("")
    for design, figure, r, limit, measured in routing_verdicts(data):
        L.append(f"- {design}: {figure} {r:.2f}x the kit's ({measured}; target at most {limit:g}x): "
                 f"{'met' if r <= limit + 1e-9 else 'not met'}")
    for design, lib, figure, why in routing_unmeasured(data):
        L.append(f"- {design}: {figure} on {lib} {why}: its target is undecided")
    return L


def write(rows: list[dict], root: Path) -> Path:
    record_routing(rows[0]["design"], {r["key"]: {"library": r["library"], "cells": r["figures"]["cells"],
                                                  "utilization": r["figures"]["utilization"], "route": r["routing"],
                                                  "signoff_failed": [f"{c['check']} {c['figure']}" for c in r["results"]
                                                                     if not c["passed"]]}
                                       for r in rows})
    if rows[0]["design"] != targets()["design"]:
        print(f"[flow] wrote {rows[0]['design']}'s routing figures into {ROUTING.relative_to(REPO)} and "
              f"{OUT.relative_to(REPO)}")
        return OUT
    pngs = draw(rows)
    d = rows[0]
    text = [f"# The {d['design']} block on splab130 cells beside the kit",
            "",
            f"Written by `make block DESIGN={d['design']}` (`python -m splab130 flow --libs "
            f"{','.join(r['key'] for r in rows)} --report`): the RTL of OpenROAD-flow-scripts, one clock, "
            "the same scripts (`src/splab130/pnr/scripts/`), utilisation and density for every library. "
            "Slack and power from OpenSTA on the OpenRCX parasitics of each corner's RC corner with each "
            "library's Liberty at that corner; fmax is 1 / (period - worst setup slack). Sign-off on the merged GDS.",
            "",
            *spec_lines(d["signoff"]),
            "",
            f"Wall times on a {cores()}-core machine shared with other jobs (under load, detailed routing's "
            "time is mostly waiting: see `[time]` lines and cpu times in its log). A run resumed with "
            "`--from` keeps the earlier steps' times.",
            "",
            *lines_for(rows), "", *verdicts(rows), ""]
    text += [f"![{p.stem}](png/block/{p.name})" for p in pngs] + [""]
    text += routing_lines(json.loads(ROUTING.read_text())) + [""]
    OUT.write_text("\n".join(text))
    # the figures reports/unmet.md reads, beside the table a person reads
    FIGURES.write_text(json.dumps({r["key"]: {"library": r["library"], "design": r["design"], "figures": r["figures"],
                                               "fmax_mhz": {c: r["sta"][c]["fmax_mhz"] for c in r["sta"]},
                                               "hold_ns": {c: r["sta"][c]["hold"] for c in r["sta"]},
                                               "rc": {c: r["sta"][c]["rc"] for c in r["sta"]},
                                               "limit_violations": {c: {LIMITS[k]: int(r["sta"][c][k]) for k in LIMITS}
                                                                    for c in r["sta"]}}
                                   for r in rows}, indent=1) + "\n")
    print(f"[flow] wrote {OUT.relative_to(REPO)} and {len(pngs)} PNG(s)")
    return OUT
