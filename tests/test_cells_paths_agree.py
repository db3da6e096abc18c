"""The two generator paths (gdstk and PDKMaster) draw the same cells.

For every cell in build/manifest.json: the same size, the same pins at the same places, the same
extracted netlist (netgen of one path's Magic extraction against the other's) and both clean in
Magic full DRC (in the verify runner's tapped and abutted contexts, each path with its own tap).
Each check also meets a damaged twin: inv_1's plan damaged in one way, rendered by the PDKMaster
path only, which that check must catch while the others still hold.

The manifest is built here (cells.build.ensure_built) when it is missing or older than the cell
sources.
"""
from __future__ import annotations

import dataclasses
import json
import os
import re
from pathlib import Path

import klayout.db as kdb
import pytest

from splab130.cells.build import ensure_built
from splab130.cells.plan import Box, CellPlan
from splab130.errors import InputError
from splab130.rules import LAYERS, rules
from splab130.verify.extract import extract
from splab130.verify.lvs import run_lvs, verdict
from splab130.verify.runner import check_cell

ROOT = Path(__file__).resolve().parents[1]
# SPLAB130_MANIFEST: check another build's manifest (paths in it are relative to the repo root)
MANIFEST = Path(os.environ.get("SPLAB130_MANIFEST", ROOT / "build" / "manifest.json"))
PATHS = ("gdstk", "pdkmaster")
TAP = "splab130__tap"


# ------------------------------------------------------------------ the manifest
def manifest() -> dict:
    """The manifest's cells; the default one is (re)built first if older than the cell sources."""
    if "SPLAB130_MANIFEST" not in os.environ:
        ensure_built()
    try:
        return json.loads(MANIFEST.read_text())["cells"]
    except (OSError, ValueError, KeyError) as e:
        raise InputError(f"{MANIFEST}: no usable manifest ({e})") from None


CELLS = manifest()


def gds_of(cell: str, path: str) -> Path:
    return ROOT / CELLS[cell]["gds"][path]


# ------------------------------------------------------------------ the four comparisons
def size(gds: Path, cell: str) -> tuple:
    """(prBoundary box, extent of everything drawn), in database units."""
    ly = kdb.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    if c is None:
        raise InputError(f"{gds}: no cell {cell}")
    b = c.bbox_per_layer(ly.layer(*rules().gds("prBoundary")))
    return (b.left, b.bottom, b.right, b.top), (c.bbox().left, c.bbox().bottom, c.bbox().right, c.bbox().top)


def pins(gds: Path, cell: str) -> dict[tuple[str, str], tuple]:
    """(pin name, kit layer) -> box of the pin shape under its label (or the label point if the
    layer has no pin purpose, like the substrate's VNB), in database units."""
    R = rules()
    ly = kdb.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    out = {}
    for layer in LAYERS["label"]:
        texts = kdb.Texts(c.shapes(ly.layer(*R.gds(layer, "label"))))
        shapes = kdb.Region(c.shapes(ly.layer(*R.gds(layer, "pin")))) if layer in LAYERS["pin"] else None
        for t in texts.each():
            p = t.position()
            if shapes is None:
                out.setdefault((t.string, layer), []).append((p.x, p.y))
                continue
            under = [poly.bbox() for poly in shapes.each() if poly.inside(p) or poly.bbox().contains(p)]
            out.setdefault((t.string, layer), []).append(
                tuple((b.left, b.bottom, b.right, b.top) for b in under) or ("no pin shape", p.x, p.y))
    # a name labelled more than once (a double-height cell's two VGND rails): every place, in order
    return {k: v[0] if len(v) == 1 else tuple(sorted(v)) for k, v in out.items()}


def same_pins(a: dict, b: dict) -> list[str]:
    """Differences between two pin maps, exact to the database unit. (A plan point that falls
    between database units is rounded by each GDS writer its own way and shows up here: such a
    plan is off the manufacturing grid, which is the thing to fix.)"""
    why = [f"{k[0]} on {k[1]} only in the first" for k in a.keys() - b.keys()]
    why += [f"{k[0]} on {k[1]} only in the second" for k in b.keys() - a.keys()]
    why += [f"{k[0]} on {k[1]}: {a[k]} vs {b[k]}" for k in sorted(a.keys() & b.keys()) if a[k] != b[k]]
    return why


DEVICE = re.compile(r"^\s*[XxMm]\S*\s", re.M)


def same_netlist(gds_a: Path, gds_b: Path, cell: str, cdl: Path, work: Path) -> list[str]:
    """Differences between the Magic extractions of two layouts (netgen, one against the other).

    A cell without devices (filler, tap) gives netgen nothing to compare: then the ports of the
    two extractions must be the same and neither may hold a device.
    """
    ea = extract(gds_a, cell, cdl, work / "a")
    eb = extract(gds_b, cell, cdl, work / "b")
    ta, tb = ea.read_text(), eb.read_text()
    if not DEVICE.search(ta) and not DEVICE.search(tb):
        pa, pb = _ports(ta, cell), _ports(tb, cell)
        return [] if pa == pb else [f"ports {sorted(pa)} vs {sorted(pb)}"]
    ok, why = verdict(*run_lvs(ea, cell, eb, work / "cmp"))
    return why


def _ports(spice: str, cell: str) -> set[str]:
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", spice, re.M | re.I)
    return set(m.group(1).split()) if m else set()


def drc(gds: Path, cell: str, tap_gds: Path, work: Path):
    """Magic full DRC in the verify runner's contexts, with the same path's tap cell."""
    (res,) = check_cell(gds, cell, {"name": cell, "height": CELLS[cell]["height"]}, work,
                        checks=["magic_drc"], tap_gds=tap_gds, tap_cell=_tap_name(cell))
    return res


def _tap_name(cell: str) -> str:
    """The tap of the cell's row: lab 11's hv row has its own (template [hv] tap)."""
    from splab130.cells.library import load
    from splab130.rules import rules
    row = load(cell).row
    return TAP if row == "std" else TAP.removesuffix("tap") + rules().template[row]["tap"]


# ------------------------------------------------------------------ every cell, both paths
@pytest.mark.parametrize("cell", sorted(CELLS))
def test_same_size(cell):
    sizes = {p: size(gds_of(cell, p), CELLS[cell]["top"][p]) for p in PATHS}
    assert sizes["gdstk"] == sizes["pdkmaster"], sizes
    w, h = CELLS[cell]["width"], CELLS[cell]["height"]
    dbu = 1000
    assert sizes["gdstk"][0] == (0, 0, round(w * dbu), round(h * dbu))


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_same_pins(cell):
    a, b = (pins(gds_of(cell, p), CELLS[cell]["top"][p]) for p in PATHS)
    assert a, f"{cell}: no pins found"
    assert same_pins(a, b) == []


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_same_netlist(cell, tmp_path):
    cdl = ROOT / CELLS[cell]["cdl"]
    assert same_netlist(gds_of(cell, "gdstk"), gds_of(cell, "pdkmaster"), cell, cdl, tmp_path) == []


# Each path's DRC in every context is test_cells_library.py's (every check of every cell and path);
# here only the twin below, drawn through one path, shows the contexts catch what that path draws.


# ------------------------------------------------------------------ damaged twins
INV = "splab130__inv_1"


def inv_plan() -> CellPlan:
    from splab130.cells.library import load
    from splab130.cells.template_cells import plan
    return plan(load(INV))


def render_pdkmaster(plan: CellPlan, out: Path) -> Path:
    from splab130.cells.backends.pdkmaster_backend import render
    gds = out / f"{plan.name}.gds"
    render(plan, gds)
    return gds


@pytest.fixture(scope="module")
def twins(tmp_path_factory) -> dict[str, Path]:
    """inv_1 rendered by the PDKMaster path: intact, and damaged in four ways."""
    out = tmp_path_factory.mktemp("twins")
    site = rules().template["row"]["site_width"]
    made = {"intact": inv_plan()}

    p = inv_plan()                        # one site wider: boundary and marker grow
    p.width += site
    for layer in ("prBoundary", "areaid.standardc"):
        p.shapes[layer] = [Box(0, 0, p.width, p.height)]
    made["size"] = p

    p = inv_plan()                        # pin A moved onto the left half of its own li1 wire
    a = next(q for q in p.pins if q.name == "A")
    p.pins[p.pins.index(a)] = dataclasses.replace(a, box=Box(a.box.x0, a.box.y0, a.box.cx, a.box.y1))
    made["pins"] = p

    p = inv_plan()                        # the nfet's drain contact left out: Y no longer reaches it
    drain = next(m for m in p.mos if m.kind == "nfet")
    p.shapes["licon1"] = [c for c in p.shapes["licon1"]
                          if not (c.x0 > drain.gate_x and drain.y0 <= c.cy <= drain.y1)]
    made["netlist"] = p

    p = inv_plan()                        # an li1 sliver narrower than the kit's li width
    w = rules().li_width
    p.add("li1", Box(p.width / 2 - w / 4, p.height / 2 - w, p.width / 2 + w / 4, p.height / 2 + w))
    made["drc"] = p
    return {k: render_pdkmaster(v, out / k) for k, v in made.items()}


def test_twin_intact_agrees(twins, tmp_path):
    """The control: inv_1 rendered here agrees with the built gdstk GDS on every comparison."""
    ref = gds_of(INV, "gdstk")
    assert size(twins["intact"], INV) == size(ref, INV)
    assert same_pins(pins(twins["intact"], INV), pins(ref, INV)) == []
    assert same_netlist(ref, twins["intact"], INV, ROOT / CELLS[INV]["cdl"], tmp_path) == []


def test_twin_size_caught(twins):
    ref = gds_of(INV, "gdstk")
    assert size(twins["size"], INV) != size(ref, INV)


def test_twin_pins_caught(twins):
    why = same_pins(pins(gds_of(INV, "gdstk"), INV), pins(twins["pins"], INV))
    assert any(w.startswith("A on li1") for w in why), why


def test_twin_netlist_caught(twins, tmp_path):
    ref = gds_of(INV, "gdstk")
    assert size(twins["netlist"], INV) == size(ref, INV)          # only the netlist differs
    assert same_netlist(ref, twins["netlist"], INV, ROOT / CELLS[INV]["cdl"], tmp_path) != []


def test_twin_drc_caught(twins, tmp_path):
    res = drc(twins["drc"], INV, gds_of(TAP, "pdkmaster"), tmp_path)
    assert not res.passed and any("li.1" in d for d in res.details), res.details


def test_twin_deviceless_ports_caught(tmp_path):
    """A deviceless cell compares by ports: fill_1 against inv_1 (other ports) must not agree."""
    fill = "splab130__fill_1"
    ref = gds_of(fill, "gdstk")
    renamed = tmp_path / "fill.gds"
    ly = kdb.Layout()
    ly.read(str(ref))
    c = ly.cell(fill)
    li = ly.layer(*rules().gds("met1", "label"))
    texts = [s for s in c.shapes(li).each() if s.is_text() and s.text.string == "VPWR"]
    for s in texts:
        s.text = kdb.Text("VDD", s.text.trans)
    ly.write(str(renamed))
    assert same_netlist(ref, renamed, fill, ROOT / CELLS[fill]["cdl"], tmp_path) != []


# ------------------------------------------------------------------ bad plans
def test_unknown_layer_is_one_line_error(tmp_path):
    p = inv_plan()
    p.add("met9", Box(0, 0, 1, 1))
    with pytest.raises(InputError, match="met9"):
        render_pdkmaster(p, tmp_path)


def test_shorted_plan_is_caught():
    """The net finder refuses a plan whose li1 joins two named nets."""
    from splab130.cells.backends.plan_nets import assign_nets
    p = inv_plan()
    a = next(q for q in p.pins if q.name == "A").box
    y = next(q for q in p.pins if q.name == "Y").box
    p.add("li1", Box(min(a.x0, y.x0), a.y0, max(a.x1, y.x1), a.y1))
    with pytest.raises(InputError, match="joins nets"):
        assign_nets(p)
