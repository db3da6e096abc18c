"""The kit's row conventions, measured from sky130_fd_sc_hd's GDS where it lies (never copied).

    python -m splab130.cells.kit_rows            # print the figures as kit_rows.toml holds them
    python -m splab130.cells.kit_rows --check    # compare them with kit_rows.toml (exit 1 on a difference)

Every single-height kit cell (its outline: areaid.standardc, 2.72 um high) is cut along its two side
edges (a line 1 nm inside each): the y intervals nwell, nsdm, psdm, hvtp and npc cover there are its edge
profile, the one a neighbour abuts. The figures kept (cells/kit_rows.toml) are the profile most cells
share ([edge]), the extremes over all cells of the levels a neighbour's implants must keep clear of
([extremes]), the tap cell's profile ([tap]: the one cell that swaps the implants), how far the
nwell reaches past the outline, and the rails. cells/frame.py draws every cell's edges from them.
"""
from __future__ import annotations

import argparse
import functools
import sys
import tomllib
from collections import Counter
from importlib import resources
from pathlib import Path

from ..kit import sc_hd
from ..rules import rules

LAYERS = ("nwell", "nsdm", "psdm", "hvtp", "npc")
TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
DATA = "kit_rows.toml"
EPS = 0.001          # um inside the outline where a side edge is cut


def data() -> dict:
    """The recorded figures (cells/kit_rows.toml)."""
    return tomllib.loads(resources.files(__package__).joinpath(DATA).read_text())


def _r(v: float) -> float:
    return round(float(v), 3)


def _cover(polys, x: float) -> list[list[float]]:
    """Merged y intervals where the polygons cross the vertical line at x."""
    import gdstk
    spans = []
    for p in polys:
        (x0, _), (x1, _) = p.bounding_box()
        if not x0 <= x <= x1:
            continue
        for piece in gdstk.slice(p, [x - EPS / 2, x + EPS / 2], "x", precision=1e-4)[1]:
            (_, a), (_, b) = piece.bounding_box()
            spans.append((a, b))
    spans.sort()
    out: list[list[float]] = []
    for a, b in spans:
        if out and a <= out[-1][1] + 1e-6:
            out[-1][1] = max(out[-1][1], b)
        else:
            out.append([a, b])
    return [[_r(a), _r(b)] for a, b in out]


def profile(cell, layers: dict[str, tuple[int, int]]) -> dict | None:
    """One kit cell's figures relative to its outline's lower-left corner; None without an outline."""
    import gdstk
    R = rules()
    sc = cell.get_polygons(layer=R.gds("areaid.standardc")[0], datatype=R.gds("areaid.standardc")[1])
    if not sc:
        return None
    (x0, y0), (x1, y1) = gdstk.Polygon([pt for p in sc for pt in p.points]).bounding_box()
    out = {"width": _r(x1 - x0), "height": _r(y1 - y0), "left": {}, "right": {}}
    for name, (l, d) in layers.items():
        polys = [p.copy().translate(-x0, -y0) for p in cell.get_polygons(layer=l, datatype=d)]
        out["left"][name] = _cover(polys, EPS)
        out["right"][name] = _cover(polys, x1 - x0 - EPS)
        if name == "nwell" and polys:
            (a, b), (c, e) = gdstk.Polygon([pt for p in polys for pt in p.points]).bounding_box()
            out["nwell_past"] = {"left": _r(-a), "right": _r(c - (x1 - x0)), "top": _r(e - (y1 - y0))}
    for name in ("met1", "li1"):      # the VGND rail where it crosses the left edge
        l, d = R.gds(name)
        polys = [p.copy().translate(-x0, -y0) for p in cell.get_polygons(layer=l, datatype=d)]
        out[f"{name}_rail"] = next((iv for iv in _cover(polys, EPS) if iv[0] < 0 < iv[1]), None)
    return out


@functools.lru_cache(maxsize=2)
def _kit_cells(gds: str):
    import gdstk
    return gdstk.read_gds(gds).cells


def measure(gds: Path | None = None, progress: bool = False) -> dict:
    """The figures kit_rows.toml records, measured from the kit GDS (default: the kit's own)."""
    R = rules()
    gds = Path(gds) if gds else sc_hd("gds", "gds")
    layers = {n: R.gds(n) for n in LAYERS}
    row_h = R.template["row"]["height"]
    profs = {}
    cells = _kit_cells(str(gds))
    for i, c in enumerate(cells):
        if progress and i % 100 == 0:
            print(f"[kit_rows] {i}/{len(cells)} cells read", file=sys.stderr, flush=True)
        p = profile(c, layers)
        if p and abs(p["height"] - row_h) < 1e-6:
            profs[c.name] = p
    if TAP not in profs:
        raise ValueError(f"{gds}: no {TAP}")

    def key(p):
        return tuple((side, n, tuple(map(tuple, p[side][n]))) for side in ("left", "right") for n in LAYERS)
    logic = {n: p for n, p in profs.items() if n != TAP}
    counts = Counter(key(p) for p in logic.values())
    mode, sharing = counts.most_common(1)[0]
    edge = next(p for p in logic.values() if key(p) == mode)
    past = Counter(tuple(sorted(p["nwell_past"].items())) for p in profs.values() if "nwell_past" in p)
    # a neighbour's implants meet these: nsdm's highest top and psdm's lowest bottom on any side edge
    sides = [p[s] for p in logic.values() for s in ("left", "right")]
    nsdm_top = max(iv[1] for s in sides for iv in s["nsdm"] if iv[0] < row_h / 2)
    psdm_bottom = min(iv[0] for s in sides for iv in s["psdm"] if iv[1] > row_h / 2)
    tap = profs[TAP]
    return {
        "measured": {"single_height_cells": len(profs), "sharing_edge": sharing},
        "edge": {n: edge["left"][n] for n in LAYERS},
        "extremes": {"nsdm_top": nsdm_top, "psdm_bottom": psdm_bottom},
        "nwell_past": dict(past.most_common(1)[0][0]),
        "tap": {n: tap["left"][n] for n in LAYERS},
        "rails": {"met1": edge["met1_rail"], "li1": edge["li1_rail"]},
    }


def compare(measured: dict, recorded: dict) -> list[str]:
    """Differences between two sets of figures, one line each (empty: equal)."""
    out = []
    for sec, vals in measured.items():
        for k, v in vals.items():
            r = recorded.get(sec, {}).get(k)
            if r != v:
                out.append(f"[{sec}] {k}: kit GDS {v}, kit_rows.toml {r}")
    return out


def _toml(figs: dict) -> str:
    lines = []
    for sec, vals in figs.items():
        lines.append(f"[{sec}]")
        lines += [f"{k} = {v!r}".replace("'", '"') for k, v in vals.items()]
        lines.append("")
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m splab130.cells.kit_rows", description=__doc__.splitlines()[0])
    ap.add_argument("--check", action="store_true", help="compare with kit_rows.toml; exit 1 on a difference")
    ap.add_argument("--gds", type=Path, help="another GDS to measure (default: the kit's)")
    a = ap.parse_args(argv)
    figs = measure(a.gds, progress=True)
    if not a.check:
        print(_toml(figs))
        return 0
    diff = compare(figs, data())
    print("\n".join(diff) or "kit_rows.toml agrees with the kit GDS")
    return 1 if diff else 0


if __name__ == "__main__":
    sys.exit(main())
