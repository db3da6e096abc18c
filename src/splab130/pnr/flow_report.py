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
FIGURES = REPO / "reports" / "block.json"
PNG_DIR = REPO / "reports" / "png" / "block"


def targets() -> dict:
    """The block's targets: the project's one table of them (src/splab130/unmet/targets.toml)."""
    from ..unmet import targets as all_targets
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
        add(f"worst setup slack {c} (ns)", lambda r, c=c: f"{r['sta'][c]['wns']:.3f}")
        add(f"TNS {c} (ns)", lambda r, c=c: f"{r['sta'][c]['tns']:.2f}")
        add(f"fmax {c} (MHz)", lambda r, c=c: f"{r['sta'][c]['fmax_mhz']:.0f}")
        add(f"hold slack {c} (ns)", lambda r, c=c: f"{r['sta'][c]['hold']:.3f}")
        add(f"total power {c} at the clock (mW)", lambda r, c=c: f"{r['sta'][c]['power'] * 1e3:.2f}")
    for name, label in (("magic_drc", "DRC Magic (full)"), ("klayout_drc", "DRC KLayout (kit deck)"),
                        ("lvs", "LVS (netgen)"), ("antenna", "antenna (check_antennas)")):
        add(label, lambda r, n=name: check_cell(r, n))
    steps = list(dict.fromkeys(k for r in rows for k in r["steps"]))
    for s in steps:
        add(f"time: {s} (s)", lambda r, s=s: f"{r['steps'].get(s, 0):.1f}" if s in r["steps"] else "-")
    add("time: total (s)", lambda r: f"{r['total']:.0f}")
    out = ["| | " + " | ".join(heads) + " |", "|---|" + "---:|" * len(heads)]
    out += [f"| {label} | " + " | ".join(vals) + " |" for label, vals in table]
    return out


def verdicts(rows: list[dict]) -> list[str]:
    """The issue's targets, splab130 against the kit, as measured."""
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
    hc = ours.get("hold_corner")
    if hc in ours["sta"]:
        for r in (ours, kit):
            h = r["sta"][hc]["hold"]
            out.append(f"- hold slack at {hc} on {r['library']} {h:.3f} ns (target at least "
                       f"{t['hold_slack_min_ns']} ns): {'met' if h >= t['hold_slack_min_ns'] else 'not met'}")
    return out


def draw(rows: list[dict]) -> list[Path]:
    from ..cells.png import draw as draw_png
    PNG_DIR.mkdir(parents=True, exist_ok=True)
    pairs = [(Path(r["gds"]), PNG_DIR / f"{r['design']}_{r['library']}.png") for r in rows]
    draw_png(pairs, timeout=300)
    return [p for _, p in pairs]


def write(rows: list[dict], root: Path) -> Path:
    pngs = draw(rows)
    d = rows[0]
    text = [f"# The {d['design']} block on splab130 cells beside the kit",
            "",
            f"Written by `make block DESIGN={d['design']}` (`python -m splab130 flow --libs "
            f"{','.join(r['key'] for r in rows)} --report`): the RTL of OpenROAD-flow-scripts, one clock, "
            "the same scripts (`src/splab130/pnr/scripts/`), utilisation and density for every library. "
            "Slack and power from OpenSTA on the OpenRCX parasitics with each library's Liberty at that corner; "
            "fmax is 1 / (period - worst setup slack). Sign-off on the merged GDS.",
            "",
            f"Wall times on a {cores()}-core machine shared with other jobs (under load, detailed routing's "
            "time is mostly waiting: see `[time]` lines and cpu times in its log). A run resumed with "
            "`--from` keeps the earlier steps' times.",
            "",
            *lines_for(rows), "", *verdicts(rows), ""]
    text += [f"![{p.stem}](png/block/{p.name})" for p in pngs] + [""]
    OUT.write_text("\n".join(text))
    # the figures reports/unmet.md reads, beside the table a person reads
    FIGURES.write_text(json.dumps({r["key"]: {"library": r["library"], "design": r["design"], "figures": r["figures"],
                                               "fmax_mhz": {c: r["sta"][c]["fmax_mhz"] for c in r["sta"]},
                                               "hold_ns": {c: r["sta"][c]["hold"] for c in r["sta"]},
                                               "hold_corner": r.get("hold_corner")}
                                   for r in rows}, indent=1) + "\n")
    print(f"[flow] wrote {OUT.relative_to(REPO)} and {len(pngs)} PNG(s)")
    return OUT
