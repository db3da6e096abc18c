"""Cell edges are the kit's (issue 17): the figures cells/kit_rows.toml records are what the kit's GDS
shows, re-measured here where it lies; every standard-row cell either path builds shows them at both
sides (nwell, nsdm, psdm, hvtp as the kit's cells, the tap as the kit's tap, npc over the kit's band
where it reaches a side), with its nwell past the outline as far as the kit's. Each check meets a
damaged twin. Whether the cells are then DRC clean beside the kit's cells and alone is the DRC
contexts' business (verify/context.py, run for every cell by test_cells_library.py)."""
from __future__ import annotations

import dataclasses
import json

import gdstk
import pytest

from splab130.cells import kit_rows
from splab130.cells.backends import PATHS
from splab130.cells.backends.gdstk_backend import render
from splab130.cells.build import ROOT, ensure_built, plan_of
from splab130.cells.library import all_cells, load
from splab130.rules import rules

KIT = kit_rows.data()
ROW_H = rules().template["row"]["height"]
STD = [c for c in all_cells() if c.row == "std"]


def _merge(spans: list[list[float]]) -> list[list[float]]:
    out: list[list[float]] = []
    for a, b in sorted(spans):
        if out and a <= out[-1][1] + 1e-6:
            out[-1][1] = max(out[-1][1], b)
        else:
            out.append([a, b])
    return [[round(a, 3), round(b, 3)] for a, b in out]


def expected(section: str, layer: str, rows: int) -> list[list[float]]:
    """A side edge's intervals for a cell of `rows` rows: the kit's single-row profile, every
    second row mirrored (a double-height cell's rows share the middle VPWR rail)."""
    spans = []
    for r in range(rows):
        for a, b in KIT[section][layer]:
            spans.append([r * ROW_H + a, r * ROW_H + b] if r % 2 == 0 else [(r + 1) * ROW_H - b, (r + 1) * ROW_H - a])
    return _merge(spans)


def edge_mismatches(gds, cell: str) -> list[str]:
    """How a cell's side edges differ from the kit's conventions (empty: they agree). A side agrees
    when its implants and nwell are a kit logic cell's or the kit tap's (the tap cell; antinv_1 ends
    in a tap column)."""
    R = rules()
    c = next(x for x in gdstk.read_gds(str(gds)).cells if x.name == cell)
    p = kit_rows.profile(c, {n: R.gds(n) for n in kit_rows.LAYERS})
    rows = round(p["height"] / ROW_H)
    out = []
    for side in ("left", "right"):
        got = {layer: p[side][layer] for layer in ("nwell", "nsdm", "psdm", "hvtp")}
        kinds = {k: {layer: expected(k, layer, rows) for layer in got} for k in ("edge", "tap")}
        if got not in kinds.values():
            out += [f"{side} {layer} {got[layer]}, kit {kinds['edge'][layer]}"
                    for layer in got if got[layer] != kinds["edge"][layer]]
        band = KIT["edge"]["npc"][0]
        for a, b in p[side]["npc"]:
            if not any(a <= r * ROW_H + band[0] + 1e-6 and b >= r * ROW_H + band[1] - 1e-6
                       or a <= (r + 1) * ROW_H - band[1] + 1e-6 and b >= (r + 1) * ROW_H - band[0] - 1e-6
                       for r in range(rows)):
                out.append(f"{side} npc {[a, b]} at the side without the kit's band {band}")
    past = p.get("nwell_past", {})
    for side in ("left", "right") + (("top",) if rows == 1 else ()):
        if past.get(side) is None or past[side] < KIT["nwell_past"][side] - 1e-6:
            out.append(f"nwell past the {side} {past.get(side)}, kit {KIT['nwell_past'][side]}")
    return out


def test_recorded_kit_figures_are_the_kit_gds():
    assert kit_rows.compare(kit_rows.measure(), kit_rows.data()) == []


def test_kit_figures_twin_a_moved_tap_implant_is_seen(tmp_path):
    """Damaged twin: a kit GDS (a temporary copy, written here and never kept) whose tap cell's nsdm
    is moved up 0.1 um measures differently from the record."""
    lib = gdstk.read_gds(str(kit_rows.sc_hd("gds", "gds")))
    tap = next(c for c in lib.cells if c.name == kit_rows.TAP)
    l, d = rules().gds("nsdm")
    for p in tap.polygons:
        if (p.layer, p.datatype) == (l, d):
            p.translate(0, 0.1)
    moved = tmp_path / "kit_moved.gds"
    lib.write_gds(str(moved))
    diff = kit_rows.compare(kit_rows.measure(moved), kit_rows.data())
    assert any(line.startswith("[tap] nsdm") for line in diff), diff


@pytest.mark.parametrize("path", list(PATHS))
def test_every_cell_edge_is_the_kit_edge(path):
    cells = json.loads(ensure_built().read_text())["cells"]
    bad = {}
    for d in STD:
        e = cells[d.name]
        m = edge_mismatches(ROOT / e["gds"][path], e["top"][path])
        if m:
            bad[d.short] = m[:3]
    assert not bad, bad


def test_edge_twins_a_moved_split_and_a_cut_back_nwell_are_seen(tmp_path):
    """Damaged twins: inv_1 with its nsdm/psdm split moved up 0.1 um, and with its nwell cut back
    to its outline; the good plan rendered the same way agrees."""
    d = load("inv_1")
    good = tmp_path / "good.gds"
    render(plan_of(d), good)
    assert edge_mismatches(good, d.name) == []
    for twin in ("split", "nwell"):
        p = plan_of(d)
        if twin == "split":
            p.shapes["nsdm"] = [dataclasses.replace(b, y1=b.y1 + 0.1) for b in p.shapes["nsdm"]]
            p.shapes["psdm"] = [dataclasses.replace(b, y0=b.y0 + 0.1) for b in p.shapes["psdm"]]
        else:
            p.shapes["nwell"] = [dataclasses.replace(b, x0=0.0, x1=p.width) for b in p.shapes["nwell"]]
        out = tmp_path / f"{twin}.gds"
        render(p, out)
        m = edge_mismatches(out, d.name)
        assert m and all(("nwell" in line) == (twin == "nwell") for line in m), (twin, m)
