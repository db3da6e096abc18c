"""The figures of lab 10's handout: the antenna table's li1 and met1 rows (document and kit), and
each layer's ratio of antinv_1 before, half-way and after the fix, by the project's check and by
Magic's antennacheck. The handout holds this text between its `antenna-figures` markers; a test
regenerates it and compares, so no figure in the handout is typed.

    python -m splab130.cells.lab10_report [--write]     # print it, or write it into the handout
"""
from __future__ import annotations

import argparse
import re
from pathlib import Path

from ..rules.antenna_table import antenna_table
from ..verify.antenna import check_antenna
from . import antenna
from .backends.gdstk_backend import render
from .build import BUILD, ROOT
from .library import load

HANDOUT = ROOT / "labs" / "lab10" / "README.md"
BEGIN, END = "<!-- antenna-figures: begin -->", "<!-- antenna-figures: end -->"
LAYERS = ("li1", "met1")
# (variant, what it is): the drawings of antenna.py, in the order a student fixes the layout
VARIANTS = [("starter", "handed out: li1 run on the gate's stub, no diode", antenna.antinv_1_starter),
            ("jumped", "li1 run removed: the route jumps to met1 at the gate", antenna.antinv_1_jumped),
            ("fixed", "and a diode of diode_2's kind on the met1 (the reference)", antenna.antinv_1)]


def measure(workdir: Path | None = None) -> list[dict]:
    """Each variant's worst ratio per layer: ours (ratio, limit) and Magic's (ratio or None: passes)."""
    data = load("antinv_1")
    work = Path(workdir or BUILD / "lab10_report")
    work.mkdir(parents=True, exist_ok=True)
    rows = []
    for key, what, make in VARIANTS:
        gds = work / f"{key}.gds"
        render(make(data), gds)
        res = check_antenna(gds, data.name, magic=True, workdir=work / key)
        row = {"variant": key, "what": what, "passed": res.passed}
        for layer in LAYERS:
            rs = [v[layer] for v in res.data["nets"].values() if layer in v]
            worst = max(rs, key=lambda r: r["ratio"] / r["limit"])
            mag = [v for v in res.data["magic"]["violations"] if v["layer"] == layer]
            row[layer] = (worst["ratio"], worst["limit"], worst["diff"], mag[0]["ratio"] if mag else None)
        rows.append(row)
    return rows


def text(rows: list[dict] | None = None) -> str:
    rows = rows if rows is not None else measure()
    t = antenna_table()
    out = ["| layer | tech file limit (no diode) | with diffusion A um2 | document thickness | kit height | used |",
           "|---|---:|---|---|---:|---:|"]
    for layer in LAYERS:
        l = t.layer(layer)
        out.append(f"| {layer} | {l.ratio:g} | {l.ratio:g} + {l.diff_const:g} + {l.diff_slope:g} x A | "
                   f"{l.doc} = {l.doc_thickness:g} um | {l.kit_thickness:g} um | {l.thickness:g} um |")
    out += ["", "| layout | li1 ratio / limit | Magic li1 | met1 ratio / limit | Magic met1 |",
            "|---|---:|---:|---:|---:|"]
    for r in rows:
        cells = []
        for layer in LAYERS:
            ratio, limit, diff, mag = r[layer]
            mark = "" if ratio <= limit else " **over**"
            cells += [f"{ratio:.1f} / {limit:.0f}{mark}", f"{mag:.1f}" if mag is not None else "under its limit"]
        out.append(f"| {r['what']} | " + " | ".join(cells) + " |")
    return "\n".join(out) + "\n"


def handout_section(handout: str) -> str:
    m = re.search(re.escape(BEGIN) + r"\n(.*?)" + re.escape(END), handout, re.S)
    return m.group(1) if m else ""


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m splab130.cells.lab10_report")
    ap.add_argument("--write", action="store_true", help=f"write the figures into {HANDOUT}")
    a = ap.parse_args(argv)
    body = text()
    if a.write:
        h = HANDOUT.read_text()
        if BEGIN not in h:
            raise SystemExit(f"{HANDOUT}: no {BEGIN} marker")
        HANDOUT.write_text(re.sub(re.escape(BEGIN) + r"\n.*?" + re.escape(END),
                                  lambda _: f"{BEGIN}\n{body}{END}", h, flags=re.S))
        print(f"[lab10] figures written into {HANDOUT}")
    else:
        print(body, end="")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
