"""`make rules`: write reports/yield_rules.md from the tech file and the rule-criteria document."""
from __future__ import annotations

import argparse
from pathlib import Path

from .refdoc import REPO
from .yield_table import yield_table


def markdown(table) -> str:
    out = ["# Relaxed yield rules", "",
           "Each figure of the SKY130 rule-criteria document tied to the kit rule it bounds (read from "
           "the Magic tech file). Enforced: the stricter of the two plus one grid step "
           f"({table.grid:g} um, the document's GSF).", "",
           "| figure | what | document (um) | kit rule | kit (um) | enforced (um) | why |",
           "|---|---|---:|---|---:|---:|---|"]
    for r in table.rows:
        if r.enforced is None:
            out.append(f"| {r.doc} | {r.note} | {r.doc_value:g} | - | - | reported, not enforced | {r.reason} |")
        else:
            out.append(f"| {r.doc} | {r.note} | {r.doc_value:g} | {r.kit_rule} | {r.kit_value:g} | "
                       f"{r.enforced:g} | {r.reason} |")
    out += ["", "## Two cuts where the width allows", "",
            "Cuts are counted per hop: per connected pair of conductors a cut joins (a piece of the lower and a "
            "piece of the upper conductor), wherever on the pair the cuts sit. A hop must hold two cuts when a box "
            "of (2 x cut + enforced cut spacing + 2 x enclosure along) by (cut + 2 x enclosure across) fits inside "
            "its node, in either orientation, or two of its separate overlaps each hold one cut's box; a node with "
            "no cut is not counted (it is an uncontacted series node).", "",
            "| requirement | node | conductors | cut (um) | spacing (um) | enclosure along / across (um) | room needed (um) |",
            "|---|---|---|---:|---:|---:|---:|"]
    for c in table.double_cuts:
        out.append(f"| {c.id} | {c.region} | {' / '.join(c.conductors)} | {c.size:g} | {c.space:g} | "
                   f"{c.along:g} / {c.across:g} | {c.room_along:.3f} x {c.room_across:.3f} |")
    return "\n".join(out) + "\n"


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="splab130 rules")
    ap.add_argument("--doc", help="rule-criteria document (default tests/fixtures/rule_criteria.html)")
    ap.add_argument("--tech", help="Magic tech file (default under PDK_ROOT)")
    ap.add_argument("--out", default=str(REPO / "reports" / "yield_rules.md"))
    a = ap.parse_args(argv)
    table = yield_table(a.doc, a.tech)
    Path(a.out).parent.mkdir(parents=True, exist_ok=True)
    Path(a.out).write_text(markdown(table))
    print(f"[rules] {len(table.rows)} figures, {sum(r.enforced is not None for r in table.rows)} enforced -> {a.out}")
    return 0
