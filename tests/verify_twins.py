"""Damaged twins for the verification tests: copies of a good cell with one defect each.

Each function reads the good GDS, changes one thing and writes a new GDS (tmp_path); the cell
keeps its name so the same CDL and data apply.
"""
from __future__ import annotations

from pathlib import Path

import gdstk

from splab130.rules import rules

R = rules()


def _load(gds: Path, cell: str) -> tuple[gdstk.Library, gdstk.Cell]:
    lib = gdstk.read_gds(str(gds))
    c = next(x for x in lib.cells if x.name == cell)
    c.flatten()
    out = gdstk.Library(unit=1e-6, precision=1e-9)
    out.add(c)
    return out, c


def _save(lib: gdstk.Library, path: Path) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(path))
    return path


def _box(c: gdstk.Cell) -> tuple[float, float, float, float]:
    l, d = R.gds("prBoundary")
    al, ad = R.gds("areaid.standardc")
    polys = c.get_polygons(layer=l, datatype=d) or c.get_polygons(layer=al, datatype=ad)
    (x0, y0), (x1, y1) = gdstk.Cell("b").add(*polys).bounding_box()
    return x0, y0, x1, y1


def spacing_cut(gds: Path, cell: str, out: Path) -> Path:
    """A met1 square just above the VGND rail, closer than met1 spacing allows."""
    lib, c = _load(gds, cell)
    x0, y0, x1, _ = _box(c)
    gap = R.met1_space - 0.04
    top = y0 + R.template["row"]["rail_width"] / 2
    side = 0.3
    cx = round((x0 + x1) / 2 / 0.005) * 0.005
    l, d = R.gds("met1")
    c.add(gdstk.rectangle((cx - side / 2, top + gap), (cx + side / 2, top + gap + side), layer=l, datatype=d))
    return _save(lib, out)


def open_ground(gds: Path, cell: str, out: Path) -> Path:
    """Every mcon under the VGND rail removed: the pull-down sources lose ground."""
    lib, c = _load(gds, cell)
    _, y0, _, _ = _box(c)
    half = R.template["row"]["rail_width"] / 2
    l, d = R.gds("mcon")
    gone = [p for p in c.polygons if (p.layer, p.datatype) == (l, d)
            and y0 - half <= p.bounding_box()[0][1] and p.bounding_box()[1][1] <= y0 + half]
    assert gone, "no mcon on the VGND rail to remove"
    c.remove(*gone)
    return _save(lib, out)


def swap_labels(gds: Path, cell: str, a: str, b: str, out: Path) -> Path:
    """The pin labels of two inputs exchanged."""
    lib, c = _load(gds, cell)
    la = [x for x in c.labels if x.text == a and (x.layer, x.texttype) in _li_text()]
    lb = [x for x in c.labels if x.text == b and (x.layer, x.texttype) in _li_text()]
    assert la and lb, f"labels {a}, {b} not found on li1"
    for x in la:
        x.text = b
    for x in lb:
        x.text = a
    return _save(lib, out)


def label_off_li(gds: Path, cell: str, name: str, out: Path) -> Path:
    """A pin label moved off every li1 shape (to the left of the cell, at mid height)."""
    lib, c = _load(gds, cell)
    x0, y0, _, y1 = _box(c)
    moved = [x for x in c.labels if x.text == name and (x.layer, x.texttype) in _li_text()]
    assert moved
    for x in moved:
        x.origin = (x0 - 1.0, (y0 + y1) / 2)
    return _save(lib, out)


def copy_kit(kit_gds: Path, kit_cell: str, name: str, out: Path, trick: str = "exact") -> Path:
    """A kit cell's shapes under our name, with a prBoundary on its areaid (a copy, made at test
    time), disguised by one trick: "exact"; "moved" (every shape 5 nm right and up, the boundary
    kept); "mirrored" (left-right, in its boundary); "extra_li1" (one more li1 square, 0.17 um, in
    the middle of the cell); "split_poly" (every poly shape redrawn as two pieces, cut across at its
    middle)."""
    lib = gdstk.read_gds(str(kit_gds))
    k = next(x for x in lib.cells if x.name == kit_cell)
    al, ad = R.gds("areaid.standardc")
    polys = k.get_polygons(layer=al, datatype=ad)
    (x0, y0), (x1, y1) = gdstk.Cell("b").add(*polys).bounding_box()
    shapes = k.get_polygons()                      # paths included
    labels = [x.copy() for x in k.labels]
    if trick == "moved":
        for p in shapes:
            p.translate(0.005, 0.005)
    elif trick == "mirrored":
        for p in shapes:
            p.mirror(((x0 + x1) / 2, 0), ((x0 + x1) / 2, 1))
        for lb in labels:
            lb.origin = (x0 + x1 - lb.origin[0], lb.origin[1])
    elif trick == "extra_li1":
        l, d = R.gds("li1")
        cx, cy = round((x0 + x1) / 2 / 0.005) * 0.005, round((y0 + y1) / 2 / 0.005) * 0.005
        shapes.append(gdstk.rectangle((cx - 0.085, cy - 0.085), (cx + 0.085, cy + 0.085), layer=l, datatype=d))
    elif trick == "split_poly":
        l, d = R.gds("poly")
        poly = [p for p in shapes if (p.layer, p.datatype) == (l, d)]
        shapes = [p for p in shapes if (p.layer, p.datatype) != (l, d)]
        for p in poly:
            (_, py0), (_, py1) = p.bounding_box()
            cut = round((py0 + py1) / 2 / 0.005) * 0.005
            pieces = [q for part in gdstk.slice(p, cut, "y") for q in part]
            assert len(pieces) == 2
            shapes += pieces
    elif trick != "exact":
        raise ValueError(trick)
    c = gdstk.Cell(name)
    c.add(*shapes, *labels)
    l, d = R.gds("prBoundary")
    c.add(gdstk.rectangle((x0, y0), (x1, y1), layer=l, datatype=d))
    o = gdstk.Library(unit=1e-6, precision=1e-9)
    o.add(c)
    return _save(o, out)


def _li_text() -> set[tuple[int, int]]:
    return {R.gds("li1", "pin"), R.gds("li1", "label")}


def met1_hair_inside_right_edge(gds: Path, cell: str, out: Path, hair: float = 0.03) -> Path:
    """A met1 square at mid height whose right side is `hair` inside the cell's right edge: clean
    beside a tap or the cell's own left side, but a left-right mirrored neighbour brings its twin
    2 * hair away (met1.2)."""
    lib, c = _load(gds, cell)
    x0, y0, x1, y1 = _box(c)
    side = 0.3
    cy = round((y0 + y1) / 2 / 0.005) * 0.005
    l, d = R.gds("met1")
    c.add(gdstk.rectangle((x1 - hair - side, cy - side / 2), (x1 - hair, cy + side / 2), layer=l, datatype=d))
    return _save(lib, out)


def drop_cut_of_doubled_hop(gds: Path, cell: str, out: Path, cut: str = "mcon", lower: str = "li1",
                            upper: str = "met1") -> tuple[Path, tuple[float, float, float, float]]:
    """One cut of a doubled hop removed: of the cuts grouped by the (lower piece, upper piece) they
    join, the first group (by its lowest, then leftmost cut) holding exactly two loses its first.
    Returns the twin and the removed cut's box."""
    lib, c = _load(gds, cell)

    def polys(layer: str) -> list[gdstk.Polygon]:
        l, d = R.gds(layer)
        return [p for p in c.polygons if (p.layer, p.datatype) == (l, d)]

    pieces = {k: gdstk.boolean(polys(k), [], "or") for k in (lower, upper)}
    groups: dict[tuple[int, int], list[gdstk.Polygon]] = {}
    for p in polys(cut):
        (x0, y0), (x1, y1) = p.bounding_box()
        at = ((x0 + x1) / 2, (y0 + y1) / 2)
        a, b = (next((i for i, q in enumerate(pieces[k]) if q.contain(at)), None) for k in (lower, upper))
        if a is not None and b is not None:
            groups.setdefault((a, b), []).append(p)
    key = lambda p: (round(p.bounding_box()[0][1], 4), round(p.bounding_box()[0][0], 4))  # noqa: E731
    pairs = sorted((sorted(g, key=key) for g in groups.values() if len(g) == 2), key=lambda g: key(g[0]))
    if not pairs:
        raise ValueError(f"{cell}: no {lower}-{upper} hop holds exactly two {cut}s")
    gone = pairs[0][0]
    c.remove(gone)
    (x0, y0), (x1, y1) = gone.bounding_box()
    return _save(lib, out), (x0, y0, x1, y1)
