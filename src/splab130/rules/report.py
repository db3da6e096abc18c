"""`make rules`: write reports/yield_rules.md and reports/antenna_rules.md from the tech file and the
rule-criteria document."""
from __future__ import annotations

import argparse
from pathlib import Path

from .antenna_table import AntennaTable, antenna_table
from .refdoc import REPO
from .yield_table import yield_table


def markdown(table) -> str:
    out = ["# Relaxed yield rules", "",
           "Each figure of the SKY130 document *Design Rule Criteria & Assumptions* (its section named "
           "beside it) tied to the kit rule it bounds (read from the Magic tech file). Enforced: the stricter "
           f"of the two plus one grid step ({table.grid:g} um, the document's GSF).", "",
           "| figure | section of the document | what | document (um) | kit rule | kit (um) | enforced (um) | why |",
           "|---|---|---|---:|---|---:|---:|---|"]
    for r in table.rows:
        if r.enforced is None:
            out.append(f"| {r.doc} | {r.doc_section} | {r.note} | {r.doc_value:g} | - | - | reported, not enforced | "
                       f"{r.reason} |")
        else:
            out.append(f"| {r.doc} | {r.doc_section} | {r.note} | {r.doc_value:g} | {r.kit_rule} | {r.kit_value:g} | "
                       f"{r.enforced:g} | {r.reason} |")
    out += ["", "## Two cuts where the width allows", "",
            "Cuts are counted per hop: per connected pair of conductors a cut joins (a piece of the lower and a "
            "piece of the upper conductor), wherever on the pair the cuts sit. Room for two is judged on each "
            "conductor that bounds it, by that conductor's own enclosure of the cut: a cut may sit where every "
            "such conductor encloses it by its `along` figure on two opposite sides (the one-direction rule, in "
            "x or in y) and its `across` figure on the other two. A hop must hold two cuts when two such places "
            "lie the enforced cut spacing apart, in one overlap of its conductors or in two (for two cuts side "
            "by side, each bounding conductor's room below); a node with no cut is not counted (it is an "
            "uncontacted series node).", "",
            "| requirement | node | conductors | cut (um) | spacing (um) | bounded by | enclosure along / across (um) | kit rules | room needed (um) |",
            "|---|---|---|---:|---:|---|---:|---|---:|"]
    for c in table.double_cuts:
        for e in c.enclosures:
            L, W = c.room(e.conductor)
            out.append(f"| {c.id} | {c.region} | {' / '.join(c.conductors)} | {c.size:g} | {c.space:g} | "
                       f"{e.conductor} | {e.along:g} / {e.across:g} | {e.along_rule} / {e.across_rule} | "
                       f"{L:.3f} x {W:.3f} |")
    free = [(c.id, x) for c in table.double_cuts for x in c.conductors if c.enclosure(x) is None]
    out += ["", *[f"- {i}: {x} does not bound the room (it can grow over the node at no cost)." for i, x in free]]
    return "\n".join(out) + "\n"


def _g(v) -> str:
    return "-" if v is None else f"{v:g}"


def antenna_markdown(t: AntennaTable) -> str:
    out = ["# Antenna rules", "",
           "Each layer's antenna rule as the Magic tech file states it (extract section: `antenna` and "
           "`height` lines), beside the thickness figure for antenna ratio calculations of the document "
           "*Design Rule Criteria & Assumptions* (its section named with it) "
           f"where it gives one. Model: **{t.model}** (each layer judged on what reaches the "
           "gate through it and the layers below); diffusion that counts: "
           f"`{', '.join(t.tiedown)}`.", "",
           "A wire's antenna area is its side wall: perimeter x thickness. The check uses the larger "
           "thickness of the two sources (more side area: the stricter). Cuts count by their drawn "
           "surface. With diffusion of area A (um2) on the net the limit is ratio + const + slope x A.", "",
           "| layer | model | ratio | diode const | diode slope | document figure | document (um) | "
           "kit height (um) | used (um) | from | tech line |",
           "|---|---|---:|---:|---:|---|---:|---:|---:|---|---:|"]
    for l in t.layers:
        doc = f"{l.doc} ({l.doc_text}; {l.doc_section})" if l.doc else "-"
        out.append(f"| {l.kit} | {l.model} | {l.ratio:g} | {_g(l.diff_const)} | {_g(l.diff_slope)} | {doc} | "
                   f"{_g(l.doc_thickness)} | {_g(l.kit_thickness)} | {_g(l.thickness)} | {l.used_from} | "
                   f"{l.tech_line} |")
    diff = [l for l in t.layers if l.doc_thickness is not None and l.kit_thickness is not None
            and l.doc_thickness != l.kit_thickness]
    out += ["", "## Where the two sources differ", ""]
    out += [f"- {l.kit}: document {l.doc} {l.doc_thickness:g} um, kit height {l.kit_thickness:g} um; "
            f"the check uses {l.thickness:g} um ({l.used_from})." for l in diff] or ["- nowhere"]
    return "\n".join(out) + "\n"


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="splab130 rules")
    ap.add_argument("--doc", help="rule-criteria document (default tests/fixtures/sky130-design-rule-criteria-and-assumptions.txt)")
    ap.add_argument("--tech", help="Magic tech file (default under PDK_ROOT)")
    ap.add_argument("--out", default=str(REPO / "reports" / "yield_rules.md"))
    ap.add_argument("--antenna-out", default=str(REPO / "reports" / "antenna_rules.md"))
    a = ap.parse_args(argv)
    table = yield_table(a.doc, a.tech)
    Path(a.out).parent.mkdir(parents=True, exist_ok=True)
    Path(a.out).write_text(markdown(table))
    print(f"[rules] {len(table.rows)} figures, {sum(r.enforced is not None for r in table.rows)} enforced -> {a.out}")
    ant = antenna_table(a.doc, a.tech)
    Path(a.antenna_out).write_text(antenna_markdown(ant))
    print(f"[rules] {len(ant.layers)} antenna layers, {sum(l.doc is not None for l in ant.layers)} tied to "
          f"the document -> {a.antenna_out}")
    return 0
