"""LEF abstracts of the built cells, written from their GDS.

Own writer rather than Magic's `lef write`: the pins must be exactly the li1 shapes of each
labelled net as they are in the GDS (the same shapes the LEF check compares against), the class
must follow the kit neighbour's (tap WELLTAP, fill SPACER), and Magic would first need every
label turned into a port and would put rail li1 into the pins. Reading the GDS with gdstk takes
milliseconds and gives the same file on every machine.

Per macro: signal pins = the merged li1 polygon under the pin's label (all of it, like the kit);
VPWR / VGND = the met1 rail under their label, USE POWER / GROUND, SHAPE ABUTMENT; VPB = the
nwell under its label; VNB = the cell's p-substrate, i.e. the boundary less the nwell (no pwell is
drawn in a bulk process; the kit's LEF also gives VNB on pwell). OBS = li1 and met1 not in a pin.
Signal pins carry the antenna figures of characterize/antenna.py (gate area on inputs, diffusion
area on outputs and on any pin whose net reaches diffusion, computed from the cell's plan; the li1
partial side area of inputs, measured on the GDS).
"""
from __future__ import annotations

import functools
import re
from pathlib import Path

import gdstk

from ..errors import InputError
from ..rules import rules
from ..verify import tools
from . import antenna
from . import geometry as G

POWER = {"VPWR": "POWER", "VGND": "GROUND", "VPB": "POWER", "VNB": "GROUND"}


@functools.cache
def kit_class(kit_cell: str) -> str:
    """CLASS line of the kit neighbour in the kit's LEF (CORE when the kit has no such cell)."""
    text = tools.kit("libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef").read_text()
    m = re.search(r"^MACRO %s\s*\n\s*CLASS ([^;]+);" % re.escape(kit_cell), text, re.M)
    return m.group(1).strip() if m else "CORE"


def site_for(height: float) -> tuple[str, str | None]:
    """(site name, SITE definition or None): the template's single site, or the library's own
    double-height site (the platform's unithd has no 5.44 um sibling of our name)."""
    t = rules().template
    if abs(height - t["row"]["height"]) < 1e-6:
        return t["row"]["site_name"], None
    if abs(height - t["double"]["height"]) < 1e-6:
        name = t["double"]["site_name"]
        w = t["row"]["site_width"]
        return name, (f"SITE {name}\n  CLASS CORE ;\n  SYMMETRY Y ;\n"
                      f"  SIZE {w:.3f} BY {height:.3f} ;\nEND {name}\n")
    raise InputError(f"cell height {height} um is neither the single nor the double row height")


def net_shapes(g: G.CellGeom, cell) -> dict[str, tuple[str, list]]:
    """Pin name -> (LEF layer, polygons of that pin's net) from the GDS."""
    li1, met1, nwell = G.merged(g, "li1"), G.merged(g, "met1"), G.merged(g, "nwell")
    li_lab, m1_lab, nw_lab = G.labels(g, "li1"), G.labels(g, "met1"), G.labels(g, "nwell")
    out: dict[str, tuple[str, list]] = {}
    for pin in cell.inputs + cell.outputs:
        if pin not in li_lab:
            raise InputError(f"{cell.name}: no li1 label for pin {pin}")
        out[pin] = ("li1", G.shape_at(li1, li_lab[pin]))
    for pin in ("VPWR", "VGND"):
        if pin in cell.ports:
            if pin not in m1_lab:
                raise InputError(f"{cell.name}: no met1 label for {pin}")
            out[pin] = ("met1", G.shape_at(met1, m1_lab[pin]))
    if "VPB" in cell.ports and "VPB" in nw_lab:
        out["VPB"] = ("nwell", G.shape_at(nwell, nw_lab["VPB"]))
    if "VNB" in cell.ports:
        x0, y0, x1, y1 = g.boundary
        box = G.rect_polys([(x0, y0, x1, y1)])
        out["VNB"] = ("pwell", gdstk.boolean(box, nwell, "not", precision=1e-4))
    for pin, (layer, ps) in out.items():
        if not ps:
            raise InputError(f"{cell.name}: the label of {pin} sits on no {layer} shape")
    return out


def _rects(ps: list) -> list[tuple[int, int, int, int]]:
    return [r for p in ps for r in G.to_rects(p)]


def _rect_lines(rects, indent: str) -> list[str]:
    return [f"{indent}RECT {r[0] / G.NM:.3f} {r[1] / G.NM:.3f} {r[2] / G.NM:.3f} {r[3] / G.NM:.3f} ;"
            for r in rects]


def _obs(g: G.CellGeom, pins: dict[str, tuple[str, list]]) -> list[str]:
    lines = []
    for layer in ("li1", "met1"):
        # a merged polygon is an obstruction unless it is (geometrically) one of the pin shapes
        pin_polys = [p for lay, ps in pins.values() if lay == layer for p in ps]
        rest = [p for p in G.merged(g, layer)
                if not any(G.difference_area([p], [q]) < 1e-9 for q in pin_polys)]
        if rest:
            lines.append(f"      LAYER {layer} ;")
            lines += _rect_lines(_rects(rest), "        ")
    return lines


def macro(cell, gds: Path, top: str | None = None) -> tuple[str, str | None]:
    """LEF MACRO text of one cell and the SITE definition it needs (None for the template site)."""
    g = G.read(gds, top or cell.name)
    pins = net_shapes(g, cell)
    site, site_def = site_for(g.height_um)
    areas = antenna.pin_areas(cell)
    sides = antenna.side_areas(cell, gds, top)
    lines = [f"MACRO {cell.name}", f"  CLASS {kit_class(cell.nearest_kit)} ;",
             f"  FOREIGN {cell.name} ;", "  ORIGIN 0.000 0.000 ;",
             f"  SIZE {g.width_um:.3f} BY {g.height_um:.3f} ;", "  SYMMETRY X Y ;", f"  SITE {site} ;"]
    for pin in sorted(pins):
        layer, ps = pins[pin]
        direction = "INPUT" if pin in cell.inputs else "OUTPUT" if pin in cell.outputs else "INOUT"
        lines += [f"  PIN {pin}", f"    DIRECTION {direction} ;", f"    USE {POWER.get(pin, 'SIGNAL')} ;"]
        lines += antenna.lef_lines(cell, pin, areas, sides=sides)
        if layer == "met1":
            lines.append("    SHAPE ABUTMENT ;")
        lines += ["    PORT", f"      LAYER {layer} ;"] + _rect_lines(_rects(ps), "        ")
        lines += ["    END", f"  END {pin}"]
    obs = _obs(g, pins)
    if obs:
        lines += ["  OBS"] + obs + ["  END"]
    lines.append(f"END {cell.name}")
    return "\n".join(lines) + "\n", site_def


def library(cells_and_gds: list[tuple[object, Path, str]]) -> str:
    """The whole LEF file: header, any library SITE, then one MACRO per cell."""
    macros, sites = [], {}
    for cell, gds, top in cells_and_gds:
        text, site_def = macro(cell, gds, top)
        macros.append(text)
        if site_def:
            sites[site_def.split()[1]] = site_def
    head = ["VERSION 5.7 ;", "NOWIREEXTENSIONATPIN ON ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;',
            "UNITS", "  DATABASE MICRONS 1000 ;", "END UNITS", ""]
    return "\n".join(head) + "".join(s + "\n" for s in sites.values()) + "\n".join(macros) + "\nEND LIBRARY\n"


# ---------------------------------------------------------------- reading back (for the checks)

def read_pins(text: str) -> dict[str, dict[str, list[tuple[str, tuple[float, ...]]]]]:
    """macro -> pin -> [(layer, rect)] from LEF text (pins only, as our writer emits them)."""
    out: dict[str, dict[str, list]] = {}
    macro_name = pin = layer = None
    for line in text.splitlines():
        w = line.split()
        if not w:
            continue
        if w[0] == "MACRO":
            macro_name = w[1]
            out[macro_name] = {}
        elif w[0] == "PIN" and macro_name:
            pin = w[1]
            out[macro_name][pin] = []
        elif w[0] == "END" and pin and len(w) > 1 and w[1] == pin:
            pin = None
        elif w[0] == "LAYER" and pin:
            layer = w[1]
        elif w[0] == "RECT" and pin:
            out[macro_name][pin].append((layer, tuple(float(v) for v in w[1:5])))
    return out


def check_pins(text: str, cell, gds: Path, top: str | None = None) -> list[str]:
    """Where the LEF pins of one cell leave their GDS net shapes (or miss part of them): a list of
    problems, empty when every pin rectangle lies on its net's shapes and covers them."""
    g = G.read(gds, top or cell.name)
    want = net_shapes(g, cell)
    got = read_pins(text).get(cell.name)
    if got is None:
        return [f"{cell.name}: no MACRO in the LEF"]
    problems = []
    for pin, (layer, ps) in sorted(want.items()):
        rects = [r for lay, r in got.get(pin, []) if lay == layer]
        if not rects:
            problems.append(f"{cell.name} {pin}: no {layer} rectangle in the LEF")
            continue
        lef_polys = G.rect_polys([tuple(round(v * G.NM) for v in r) for r in rects])
        off = G.difference_area(lef_polys, ps)
        missed = G.difference_area(ps, lef_polys)
        if off > 1e-6:
            problems.append(f"{cell.name} {pin}: {off:.4f} um2 of LEF pin off its {layer} shape")
        if missed > 1e-6:
            problems.append(f"{cell.name} {pin}: {missed:.4f} um2 of the {layer} shape not in the LEF pin")
    return problems
