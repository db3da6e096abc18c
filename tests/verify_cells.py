"""Small test layouts for the verification tests, drawn here with gdstk at test time.

An inverter column (the unit of `inv` and of the two-inverter `inv2` cell) and a tap cell, on the
splab130 template (2.72 um row, 0.46 um site, met1 rails 0.48 um, pins as text on li1 pin purpose).
Coordinates are design choices for these test cells; layer numbers come from the rule table.
They stand in for the project's cells where a test needs a cell the test controls (e.g. when
the library has not been built), and their CDL, TOML and damaged twins are written beside them.
"""
from __future__ import annotations

from pathlib import Path

import gdstk

from splab130.rules import rules

R = rules()
H = R.template["row"]["height"]
SITE = R.template["row"]["site_width"]
HALF_RAIL = R.template["row"]["rail_width"] / 2
INV_W = 3 * SITE
NF = R.template["row"]["device_nfet"]
PF = R.template["row"]["device_pfet"]


def rect(cell: gdstk.Cell, layer: str, x0, y0, x1, y1, purpose: str = "drawing") -> gdstk.Polygon:
    l, d = R.gds(layer, purpose)
    p = gdstk.rectangle((round(x0, 4), round(y0, 4)), (round(x1, 4), round(y1, 4)), layer=l, datatype=d)
    cell.add(p)
    return p


def label(cell: gdstk.Cell, layer: str, text: str, x, y, purpose: str = "pin") -> None:
    l, d = R.gds(layer, purpose)
    cell.add(gdstk.Label(text, (x, y), layer=l, texttype=d))


def frame(cell: gdstk.Cell, w: float) -> None:
    """Rails, boundary, areaid and well/body labels every template cell has."""
    rect(cell, "met1", 0, -HALF_RAIL, w, HALF_RAIL)
    rect(cell, "met1", 0, H - HALF_RAIL, w, H + HALF_RAIL)
    label(cell, "met1", "VGND", w / 2, 0)
    label(cell, "met1", "VPWR", w / 2, H)
    rect(cell, "nwell", -0.19, 1.305, w + 0.19, 2.91)
    label(cell, "nwell", "VPB", w / 2, 2.0, "label")
    cell.add(gdstk.Label("VNB", (w / 2, 0.6), layer=64, texttype=59))   # Magic's pwell label purpose
    rect(cell, "areaid.standardc", 0, 0, w, H)
    rect(cell, "prBoundary", 0, 0, w, H)


def inverter_column(cell: gdstk.Cell, x: float, a: str, y: str) -> None:
    """One static inverter (nfet 0.65, pfet 1.0, L 0.15) in a 1.38 um slot starting at x."""
    def r(layer, x0, y0, x1, y1, purpose="drawing"):
        return rect(cell, layer, x + x0, y0, x + x1, y1, purpose)
    r("diff", 0.265, 0.235, 1.115, 0.885)
    r("diff", 0.265, 1.485, 1.115, 2.485)
    r("nsdm", 0, 0, INV_W, 1.01)
    r("psdm", 0, 1.36, INV_W, H)
    r("hvtp", 0, 1.305, INV_W, H)
    r("poly", 0.615, 0.105, 0.765, 2.615)
    r("poly", 0.36, 1.0, 0.765, 1.33)
    r("licon1", 0.44, 1.08, 0.61, 1.25)
    r("npc", 0.34, 0.98, 0.71, 1.35)
    for cx in (0.325, 0.885):
        for cy in (0.295, 0.635, 1.565, 1.905, 2.245):
            r("licon1", cx, cy, cx + 0.17, cy + 0.17)
    r("li1", 0.325, -0.085, 0.495, 0.885)                 # source to VGND
    r("li1", 0.325, 1.485, 0.495, 2.805)                  # source to VPWR
    r("li1", 0.885, 0.215, 1.055, 2.495)                  # drain: output
    r("li1", 0.145, 1.055, 0.69, 1.315)                   # input, on the poly contact
    r("mcon", 0.325, -0.085, 0.495, 0.085)
    r("mcon", 0.325, H - 0.085, 0.495, H + 0.085)
    label(cell, "li1", a, x + 0.3, 1.185)
    label(cell, "li1", y, x + 0.97, 1.6)


def draw_inv(name: str, columns: list[tuple[str, str]]) -> gdstk.Cell:
    cell = gdstk.Cell(name)
    for k, (a, y) in enumerate(columns):
        inverter_column(cell, k * INV_W, a, y)
    frame(cell, len(columns) * INV_W)
    return cell


def draw_tap(name: str = "splab130__tap") -> gdstk.Cell:
    """Tap cell: ptap to VGND, ntap (in nwell) to VPWR, one site wide."""
    cell = gdstk.Cell(name)
    rect(cell, "tap", 0.135, 0.145, 0.325, 0.555)
    rect(cell, "psdm", 0, 0, SITE, 0.68)
    rect(cell, "tap", 0.135, 2.165, 0.325, 2.575)
    rect(cell, "nsdm", 0, 2.04, SITE, H)
    for cy in (0.265, 2.285):
        rect(cell, "licon1", 0.145, cy, 0.315, cy + 0.17)
    rect(cell, "li1", 0.145, -0.085, 0.315, 0.515)
    rect(cell, "li1", 0.145, 2.205, 0.315, H + 0.085)
    rect(cell, "mcon", 0.145, -0.085, 0.315, 0.085)
    rect(cell, "mcon", 0.145, H - 0.085, 0.315, H + 0.085)
    frame(cell, SITE)
    return cell


def write(cell: gdstk.Cell, path: Path) -> Path:
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(path))
    return path


INV_CDL = """.SUBCKT {name} A VGND VNB VPB VPWR Y
XN Y A VGND VNB {nf} w=0.65 l=0.15
XP Y A VPWR VPB {pf} w=1.0 l=0.15
.ENDS
"""
INV2_CDL = """.SUBCKT {name} A B VGND VNB VPB VPWR Y Z
XNA Y A VGND VNB {nf} w=0.65 l=0.15
XPA Y A VPWR VPB {pf} w=1.0 l=0.15
XNB Z B VGND VNB {nf} w=0.65 l=0.15
XPB Z B VPWR VPB {pf} w=1.0 l=0.15
.ENDS
"""
TAP_CDL = """.SUBCKT {name} VGND VNB VPB VPWR
.ENDS
"""
INV_TOML = """name = "{name}"
height = 2.72
ports = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
inputs = ["A"]
outputs = ["Y"]
[truth]
columns = ["A", "Y"]
rows = [[0, 1], [1, 0]]
"""
INV2_TOML = """name = "{name}"
height = 2.72
ports = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y", "Z"]
inputs = ["A", "B"]
outputs = ["Y", "Z"]
[truth]
columns = ["A", "B", "Y", "Z"]
rows = [[0, 0, 1, 1], [0, 1, 1, 0], [1, 0, 0, 1], [1, 1, 0, 0]]
"""
TAP_TOML = """name = "{name}"
height = 2.72
ports = ["VGND", "VNB", "VPB", "VPWR"]
inputs = []
outputs = []
# the tap ties the wells: VPB holds at VPWR and VNB at VGND against a pull the other way
[dc]
VPB = "VPWR"
VNB = "VGND"
margin = 0.05
"""


def make(kind: str, where: Path, name: str | None = None) -> dict:
    """Write GDS, CDL and TOML of a test cell ('inv', 'inv2' or 'tap'); return their paths."""
    draw, cdl, toml = {"inv": (lambda n: draw_inv(n, [("A", "Y")]), INV_CDL, INV_TOML),
                       "inv2": (lambda n: draw_inv(n, [("A", "Y"), ("B", "Z")]), INV2_CDL, INV2_TOML),
                       "tap": (draw_tap, TAP_CDL, TAP_TOML)}[kind]
    name = name or f"splab130__t{kind}"
    if kind == "tap":
        name = name if name else "splab130__tap"
    where.mkdir(parents=True, exist_ok=True)
    gds = write(draw(name), where / f"{name}.gds")
    (where / f"{name}.cdl").write_text(cdl.format(name=name, nf=NF, pf=PF))
    (where / f"{name}.toml").write_text(toml.format(name=name))
    return {"gds": gds, "cell": name, "cdl": where / f"{name}.cdl", "data": where / f"{name}.toml"}
