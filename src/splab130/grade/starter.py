"""`python -m splab130 starter --lab N`: the empty frame of every cell of a lab, as GDS and Magic .mag,
into build/starter/labN/.

The frame is cut from the reference cell the generators drew (cells/frame.py draws every cell's
frame), so there is one frame: boundary, areaid.standardc, nwell, the met1 VPWR/VGND rails (without
mcons: joining li1 to the rails is the student's work) with their labels, and the signal pins on li1
at the reference's (the handout's) positions. pins.md lists the pin boxes for the handout.
"""
from __future__ import annotations

import argparse
import json
from pathlib import Path

import gdstk

from ..errors import InputError
from ..rules import rules
from .labdata import Lab, build_dir, load_lab, repo_root
from .magic_io import gds_to_mag
from ..cells.build import MANIFEST
from ..cells.build import ensure_built
from ..jobs import cores

BACKEND = "gdstk"
SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")
FRAME_LAYERS = ("prBoundary", "areaid.standardc", "nwell")   # copied whole


def _pair(layer: str, purpose: str = "drawing") -> tuple[int, int]:
    return rules().gds(layer, purpose)


def _polys_on(cell: gdstk.Cell, pair: tuple[int, int]) -> list[gdstk.Polygon]:
    return [p for p in cell.get_polygons() if (p.layer, p.datatype) == pair]


def _rail_bands(height: float) -> list[tuple[float, float]]:
    """y ranges of the rails: a rail is centred on every row edge."""
    T = rules().template
    half = T["row"]["rail_width"] / 2
    rows = round(height / T["row"]["height"])
    return [(i * T["row"]["height"] - half, i * T["row"]["height"] + half) for i in range(rows + 1)]


def _rails(ref: gdstk.Cell, height: float) -> list[gdstk.Polygon]:
    met1 = _polys_on(ref, _pair("met1"))
    (x0, _), (x1, _) = ref.bounding_box()
    out = []
    for y0, y1 in _rail_bands(height):
        band = gdstk.rectangle((x0, y0), (x1, y1))
        out += gdstk.boolean(met1, band, "and", layer=met1[0].layer, datatype=met1[0].datatype) if met1 else []
    return out


def _pins(ref: gdstk.Cell, signal: set[str]) -> tuple[list, list]:
    """li1 pin boxes under a signal label, the signal labels on li1, and the supply and body labels."""
    li_texts = {_pair("li1", "pin"), _pair("li1", "label")}
    labels = [l for l in ref.get_labels()
              if (l.text in signal and (l.layer, l.texttype) in li_texts) or l.text in SUPPLIES]
    on_li = [l for l in labels if (l.layer, l.texttype) in li_texts]
    boxes = [p for p in _polys_on(ref, _pair("li1", "pin")) if any(p.contain(l.origin) for l in on_li)]
    return boxes, labels


def frame_of(ref: gdstk.Cell, name: str, height: float, signal: set[str]) -> gdstk.Cell:
    """The starter cell: the reference's frame layers, rails and pins, nothing else."""
    out = gdstk.Cell(name)
    for layer in FRAME_LAYERS:
        out.add(*[p.copy() for p in _polys_on(ref, _pair(layer))])
    out.add(*_rails(ref, height))
    boxes, labels = _pins(ref, signal)
    li = _pair("li1")
    for b in boxes:
        out.add(b.copy(), gdstk.Polygon(b.points, layer=li[0], datatype=li[1]))   # the pin and the li1 under it
    out.add(*[l.copy() for l in labels])
    return out


def _reference(cell: str) -> tuple[gdstk.Cell, dict]:
    entry = json.loads(MANIFEST.read_text())["cells"].get(cell)
    if not entry:
        raise InputError(f"{cell}: not in {MANIFEST} (run make cells)")
    lib = gdstk.read_gds(str(repo_root() / entry["gds"][BACKEND]))
    top = next((c for c in lib.top_level() if c.name == entry["top"][BACKEND]), None)
    if top is None:
        raise InputError(f"{cell}: the reference GDS has no top cell {entry['top'][BACKEND]}")
    return top, entry


def _signals(cell: str) -> set[str]:
    from .worker import cell_data   # the cell's data (inputs, outputs) as the checks read it
    from ..verify.celldata import as_dict
    d = as_dict(cell_data(cell))
    return set(d.get("inputs", [])) | set(d.get("outputs", []))


def build_starter(lab: Lab, out: Path, jobs: int = 4) -> list[dict]:
    ensure_built(jobs)
    out.mkdir(parents=True, exist_ok=True)
    rows = []
    for cell in lab.cells:
        ref, entry = _reference(cell)
        signal = _signals(cell)
        gds = out / f"{cell}.gds"
        if not exercise(cell, gds):
            lib = gdstk.Library()
            lib.add(frame_of(ref, cell, entry["height"], signal))
            lib.write_gds(str(gds))
        lib = gdstk.read_gds(str(gds))
        gds_to_mag(gds, cell, out)
        rows.append({"cell": cell, "width": entry["width"], "height": entry["height"],
                     "pins": _pin_table(lib.cells[0], signal)})
    (out / "pins.md").write_text(pins_markdown(rows))
    return rows


def exercise(cell: str, gds: Path) -> bool:
    """A cell whose family draws a starter of its own (lab 10's antinv_1: the layout to fix) gets
    that drawing instead of the empty frame; True when it was written."""
    from ..cells.backends import gdstk_backend
    from ..cells.build import family_module
    from ..cells.library import load
    data = load(cell)
    make = getattr(family_module(data.family), "STARTERS", {}).get(data.short)
    if make is None:
        return False
    gdstk_backend.render(make(data), gds)
    return True


def _pin_table(cell: gdstk.Cell, signal: set[str]) -> list[dict]:
    boxes = _polys_on(cell, _pair("li1", "pin"))
    li_texts = {_pair("li1", "pin"), _pair("li1", "label")}
    out = []
    for l in sorted(cell.get_labels(), key=lambda l: l.text):
        if l.text in signal and (l.layer, l.texttype) in li_texts:
            b = next((p for p in boxes if p.contain(l.origin)), None)
            if b is not None:
                (x0, y0), (x1, y1) = b.bounding_box()
                out.append({"pin": l.text, "box": [round(v, 3) for v in (x0, y0, x1, y1)]})
    return out


def pins_markdown(rows: list[dict]) -> str:
    lines = ["| cell | width x height (um) | pin | li1 pin box x0, y0, x1, y1 (um) |", "|---|---|---|---|"]
    for r in rows:
        for p in r["pins"]:
            lines.append(f"| {r['cell']} | {r['width']:g} x {r['height']:g} | {p['pin']} | "
                         + ", ".join(f"{v:g}" for v in p["box"]) + " |")
    return "\n".join(lines) + "\n"


def main(argv: list[str]) -> int:
    p = argparse.ArgumentParser(prog="splab130 starter", description="build a lab's starter frames")
    p.add_argument("--lab", type=int, required=True)
    p.add_argument("--out", type=Path, help="default build/starter/labN")
    p.add_argument("-j", "--jobs", type=int, default=cores())
    a = p.parse_args(argv)
    lab = load_lab(a.lab)
    out = a.out or build_dir() / "starter" / f"lab{lab.number}"
    rows = build_starter(lab, out, a.jobs)
    print(f"[starter] lab {lab.number}: {len(rows)} cells as .gds and .mag in {out}; pin boxes in {out / 'pins.md'}")
    return 0
