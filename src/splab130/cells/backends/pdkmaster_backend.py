"""The PDKMaster path: render a CellPlan through c4m-flexcell's cell classes and PDKMaster's layouter.

The cell is a c4m-flexcell StdCellT made by a StdCellFactory (with a RoutingGaugeLibrary) through
getcreate_cell, on a StdCellCanvas of the splab130 template. Transistors are PDKMaster MOSFET
primitives (nfet_01v8_sc, pfet_01v8_hvt) instantiated in the cell's circuit and placed by the
layouter; licon and mcon are placed with add_wire and explicit enclosures; wires and pins go
through add_wire too. Everything else comes from plan.shapes.

c4m's export differs from the kit in three ways, fixed on the exported KLayout database:
all diffusion is one mask (taps are moved to the kit's tap layer), there is no npc layer (npc
comes from the plan), and pin texts are written where the kit's label purpose is (read from the
Magic tech file, like every GDS number here).

Importing c4m.pdk.sky130 takes seconds: it happens once, on the first render of a process.
"""
from __future__ import annotations

import functools
import tomllib
from importlib import resources
from pathlib import Path

from ...errors import InputError
from ...rules import rules
from ..plan import Box, CellPlan, Mos
from .plan_nets import CONDUCTORS, CUTS, Node, assign_nets, channel, inside, overlap

DEVICES = {"nfet": "nfet_01v8_sc", "pfet": "pfet_01v8_hvt",
           # lab 11's hv row (cells/hv.py): the thick-oxide pair, drawn by c4m under its hvi
           "nfet_hv": "nfet_g5v0d10v5", "pfet_hv": "pfet_g5v0d10v5"}
# plan Diode kind -> c4m Diode primitive (ndiode: difftap under nsdm and areaid_diode, in the substrate)
DIODES = {"ndiode": "ndiode"}
LAYERS = tomllib.loads(resources.files(__package__).joinpath("pdkmaster_layers.toml").read_text())


# ---------------------------------------------------------------- c4m kit, loaded once
@functools.cache
def _c4m():
    """The c4m sky130 technology and flexcell modules (slow import, so done on first use)."""
    import warnings
    with warnings.catch_warnings():
        # c4m's own 5 V canvas, built on import, warns about its use of the gate oxide: not ours
        warnings.simplefilter("ignore", DeprecationWarning)
        from c4m.flexcell import cell as sc_cell, factory as sc_factory
        from c4m.pdk.sky130 import pdkmaster as sky
    from pdkmaster.design import library as lbry
    from pdkmaster.io.klayout import export2db
    from pdkmaster.technology import geometry as geo, property_ as prp
    return {"sky": sky, "cell": sc_cell, "factory": sc_factory, "lbry": lbry,
            "geo": geo, "prp": prp, "export2db": export2db}


@functools.cache
def _canvas(height: float):
    """A flexcell canvas of the splab130 template (one per row height)."""
    k, R = _c4m(), rules()
    row, prims = R.template["row"], k["sky"].tech.primitives
    return k["factory"].StdCellCanvas(
        tech=k["sky"].tech,
        nmos=prims[DEVICES["nfet"]], nmos_min_w=row["nfet_w_min"],
        pmos=prims[DEVICES["pfet"]], pmos_min_w=R.fet_width_min,
        cell_height=height, cell_horplacement_grid=row["site_width"],
        m1_vssrail_width=row["rail_width"], m1_vddrail_width=row["rail_width"],
        # the frame (rails, wells) is the plan's: StdCellT.set_width, which uses this, is not called
        well_edge_height=height / 2,
    )


def _factory(plan: CellPlan):
    """A fresh library and factory per render, so one process can render a plan name twice."""
    k = _c4m()
    canvas = _canvas(plan.height)
    lib = k["lbry"].RoutingGaugeLibrary(name="splab130", tech=k["sky"].tech, routinggauge=canvas.routinggauge)
    return k["factory"].StdCellFactory(lib=lib, cktfab=k["sky"].cktfab, layoutfab=k["sky"].layoutfab, canvas=canvas)


# ---------------------------------------------------------------- the cell
def _rect(b: Box):
    return _c4m()["geo"].Rect(left=b.x0, bottom=b.y0, right=b.x1, top=b.y1)


@functools.cache
def _cell_class():
    k = _c4m()

    class PlanCell(k["cell"].StdCellT):
        """A flexcell standard cell drawn from a CellPlan."""

        def __init__(self, *, name: str, fab, plan: CellPlan):
            super().__init__(name=name, fab=fab)
            self._width = plan.width           # StdCellT.width; set_width would draw c4m's own frame
            self.plan = plan
            self.prims = fab.tech.primitives
            nodes, nets = assign_nets(plan)
            self._new_nets(plan, nets)
            self._place_mos(plan, nodes)
            self._place_diodes(plan)
            self._draw_shapes(plan, nodes, nets)
            self._place_cuts(plan, nodes, nets)
            self._draw_pins(plan)
            self.layouter.layout.boundary = _rect(Box(0, 0, plan.width, plan.height))

        def _new_nets(self, plan: CellPlan, nets: list[str]) -> None:
            external = {p.name for p in plan.pins if p.use != "internal"}
            names = set(nets) | external | {n for m in plan.mos for n in (m.d, m.g, m.s, m.b)}
            names |= {n for d in plan.diodes for n in (d.anode, d.cathode)}
            for name in sorted(names - set(self.circuit.nets.keys())):
                self.circuit.new_net(name=name, external=name in external)

        def net(self, name: str):
            return self.circuit.nets[name]

        def _place_mos(self, plan: CellPlan, nodes: list[Node]) -> None:
            for m in plan.mos:
                if m.kind not in DEVICES:
                    raise InputError(f"{plan.name}: transistor {m.name} has kind '{m.kind}'; known: {', '.join(DEVICES)}")
                prim = self.prims[DEVICES[m.kind]]
                inst = self.circuit.instantiate(prim, name=m.name, w=round(m.w, 3), l=round(m.l, 3))
                for port, net in (("sourcedrain1", m.s), ("gate", m.g), ("sourcedrain2", m.d), ("bulk", m.b)):
                    self.net(net).childports += inst.ports[port]
                self.layouter.place(inst, x=m.gate_x, y=(m.y0 + m.y1) / 2, **_mos_params(prim, m, nodes))

        def _place_diodes(self, plan: CellPlan) -> None:
            """Each diode as the kit's Diode primitive, its diffusion the plan's box. The primitive
            also draws its implant and marker a little past the box: cut back to the plan's after
            export ([clip]), as for the MOSFETs' implants."""
            for d in plan.diodes:
                if d.kind not in DIODES:
                    raise InputError(f"{plan.name}: diode {d.name} has kind '{d.kind}'; known: {', '.join(DIODES)}")
                prim = self.prims[DIODES[d.kind]]
                inst = self.circuit.instantiate(prim, name=d.name, width=round(d.box.w, 3), height=round(d.box.h, 3))
                self.net(d.anode).childports += inst.ports["anode"]
                self.net(d.cathode).childports += inst.ports["cathode"]
                self.layouter.place(inst, x=d.box.cx, y=d.box.cy)

        def _draw_shapes(self, plan: CellPlan, nodes: list[Node], nets: list[str]) -> None:
            for node, net in zip(nodes, nets):
                self.layouter.add_wire(net=self.net(net), wire=self.prims[LAYERS["drawn"][node.layer]], shape=_rect(node.box))
            for layer, boxes in plan.shapes.items():
                if layer in CONDUCTORS or layer in CUTS or layer in LAYERS["added"]["layers"]:
                    continue
                if layer not in LAYERS["drawn"]:
                    raise InputError(f"{plan.name}: plan layer '{layer}' has no PDKMaster mapping (cells/backends/pdkmaster_layers.toml)")
                for b in boxes:
                    self.layouter.layout.add_shape(layer=self.prims[LAYERS["drawn"][layer]], net=None, shape=_rect(b))

        def _place_cuts(self, plan: CellPlan, nodes: list[Node], nets: list[str]) -> None:
            for layer, (below, above) in CUTS.items():
                for cut in plan.shapes.get(layer, []):
                    lo = _landing(plan, nodes, below, cut)
                    hi = _landing(plan, nodes, (above,), cut)
                    via = self.prims[LAYERS["cuts"][layer]]
                    # licon lands on diffusion or poly: name which; mcon has one bottom layer
                    bottom = {"bottom": self.prims[LAYERS["drawn"][nodes[lo].layer]]} if len(via.bottom) > 1 else {}
                    self.layouter.add_wire(
                        net=self.net(nets[hi]), wire=via, x=cut.cx, y=cut.cy, **bottom,
                        bottom_enclosure=_enclosure(cut, nodes[lo].box),
                        top_enclosure=_enclosure(cut, nodes[hi].box),
                    )

        def _draw_pins(self, plan: CellPlan) -> None:
            pin_of = {v: k for k, v in LAYERS["export"]["pin"].items()}
            for p in plan.pins:
                if p.layer not in pin_of or p.use == "internal":
                    continue               # added after export: pins on layers c4m has no pin mask for, node labels
                wire = self.prims[LAYERS["drawn"][p.layer]]
                self.layouter.add_wire(net=self.net(p.name), wire=wire, pin=self.prims[pin_of[p.layer]], shape=_rect(p.box))

    return PlanCell


def _mos_params(prim, m: Mos, nodes: list[Node]) -> dict:
    """Layout parameters that keep the primitive's own shapes inside the plan's.

    The MOSFET layouter draws active sd_width past the gate and implants around active and gate;
    the plan already draws the full strip and the implants, so the primitive's are kept minimal.
    """
    prp = _c4m()["prp"]
    ch = channel(m)
    beside = [n.box for n in nodes if n.layer == "diff" and n.box.y0 < ch.y1 - 1e-6 and ch.y0 < n.box.y1 - 1e-6]
    rooms = [ch.x0 - b.x0 for b in beside if abs(b.x1 - ch.x0) < 1e-6]
    rooms += [b.x1 - ch.x1 for b in beside if abs(b.x0 - ch.x1) < 1e-6]
    if not rooms:
        raise InputError(f"{m.name}: no diffusion on both sides of the gate at x={m.gate_x}")
    zero = prp.Enclosure(0.0)
    return {"sd_width": round(min(rooms), 3), "activeimplant_enclosure": zero,
            "gateimplant_enclosures": tuple(zero for _ in prim.implant)}


def _landing(plan: CellPlan, nodes: list[Node], layers, cut: Box) -> int:
    """The node a cut lands on: one that holds it whole, else one that overlaps it."""
    cands = [i for i, n in enumerate(nodes) if n.layer in layers and overlap(n.box, cut)]
    whole = [i for i in cands if inside(cut, nodes[i].box)]
    if not cands:
        raise InputError(f"{plan.name}: cut at ({cut.cx:.3f}, {cut.cy:.3f}) has no {'/'.join(layers)} under or over it")
    return max(whole or cands, key=lambda i: _margin(cut, nodes[i].box))


def _margin(cut: Box, b: Box) -> float:
    return min(cut.x0 - b.x0, b.x1 - cut.x1, cut.y0 - b.y0, b.y1 - cut.y1)


def _enclosure(cut: Box, b: Box):
    """The enclosure the plan gives the cut in this box, as PDKMaster's (horizontal, vertical).

    Passed explicitly: c4m's own default for licon in diffusion is the tap value (0.12 one way),
    which would widen a 0.36 um nfet's strip; the plan's enclosure is what the gdstk path draws.
    """
    ex = max(0.0, min(cut.x0 - b.x0, b.x1 - cut.x1))
    ey = max(0.0, min(cut.y0 - b.y0, b.y1 - cut.y1))
    return _c4m()["prp"].Enclosure((round(ex, 3), round(ey, 3)))


# ---------------------------------------------------------------- export and kit layers
def _gds_maps() -> tuple[dict, dict]:
    """c4m mask name -> kit (layer, datatype) for shapes and for pin texts."""
    R = rules()
    shapes = {mask: R.gds(kit) for mask, kit in LAYERS["export"]["drawing"].items()}
    shapes.update({mask: R.gds(kit, "pin") for mask, kit in LAYERS["export"]["pin"].items()})
    texts = {mask: R.gds(kit, "label") for mask, kit in LAYERS["export"]["pin"].items()}
    return shapes, texts


def _dbox(b: Box):
    import klayout.db as kdb
    return kdb.DBox(b.x0, b.y0, b.x1, b.y1)


def _move_taps(ly, top, plan: CellPlan) -> None:
    """c4m writes taps on the diffusion layer: move the plan's tap area onto the kit's tap layer."""
    import klayout.db as kdb
    R = rules()
    diff_l, tap_l = ly.layer(*R.gds("diff")), ly.layer(*R.gds("tap"))
    taps = kdb.Region()
    for b in plan.shapes.get("tap", []):
        taps.insert(_dbox(b).to_itype(ly.dbu))
    diff = kdb.Region(top.shapes(diff_l))
    top.shapes(diff_l).clear()
    top.shapes(diff_l).insert(diff - taps)
    top.shapes(tap_l).insert((diff & taps).merged())


def _clip_to_plan(ly, top, plan: CellPlan) -> None:
    """Cut the frame layers back to the plan's shapes (see [clip] in pdkmaster_layers.toml)."""
    import klayout.db as kdb
    for layer in LAYERS["clip"]["layers"]:
        li = ly.layer(*rules().gds(layer))
        keep = kdb.Region([_dbox(b).to_itype(ly.dbu) for b in plan.shapes.get(layer, [])])
        drawn = kdb.Region(top.shapes(li))
        top.shapes(li).clear()
        top.shapes(li).insert(drawn & keep)


def _add_missing(ly, top, plan: CellPlan) -> None:
    """Layers c4m's tech lacks (npc), and pins on layers it has no pin mask for (e.g. VPB on nwell)."""
    import klayout.db as kdb
    R = rules()
    for layer in LAYERS["added"]["layers"]:
        li = ly.layer(*R.gds(layer))
        for b in plan.shapes.get(layer, []):
            top.shapes(li).insert(_dbox(b))
    for p in plan.pins:
        if p.layer in LAYERS["export"]["pin"].values() and p.use != "internal":
            continue
        # as the gdstk path: a shape on the pin purpose where the kit has one, a text on the label purpose
        pin, text = _kit_layer(p.layer, "pin"), _kit_layer(p.layer, "label")
        if text is None:
            raise InputError(f"{plan.name}: pin {p.name} on {p.layer}, which has no label layer")
        if pin is not None and p.use != "internal":     # internal: a node name only, not a port
            top.shapes(ly.layer(*pin)).insert(_dbox(p.box))
        top.shapes(ly.layer(*text)).insert(kdb.DText(p.name, *p.label_at))


def _kit_layer(name: str, purpose: str):
    try:
        return rules().gds(name, purpose)
    except KeyError:
        return None


def _merge(ly, top) -> None:
    """One merged polygon set per layer: PDKMaster writes each primitive's pieces separately."""
    import klayout.db as kdb
    for li in ly.layer_indexes():
        shapes = top.shapes(li)
        texts = [s.text for s in shapes.each() if s.is_text()]
        merged = kdb.Region(shapes).merged()
        shapes.clear()
        shapes.insert(merged)
        for t in texts:
            shapes.insert(t)


def _export(cell, plan: CellPlan, gds_path: Path) -> None:
    k = _c4m()
    shapes, texts = _gds_maps()
    ly = k["export2db"](cell, gds_layers=shapes, textgds_layers=texts, add_pin_label=True, merge=False)
    top = ly.cell(plan.name)
    _move_taps(ly, top, plan)
    _clip_to_plan(ly, top, plan)
    _add_missing(ly, top, plan)
    _merge(ly, top)
    gds_path.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(gds_path))


def render(plan: CellPlan, gds_path: Path) -> None:
    """Draw the plan through PDKMaster/c4m-flexcell and write it to gds_path (top cell = plan.name)."""
    fab = _factory(plan)
    try:
        cell = fab.getcreate_cell(name=plan.name, cell_class=_cell_class(), plan=plan)
    except (ValueError, NotImplementedError) as e:
        # PDKMaster checks sizes against the kit (e.g. a pfet narrower than its minimum w)
        raise InputError(f"{plan.name}: PDKMaster refused the plan: {str(e).splitlines()[0]}") from None
    _export(cell, plan, Path(gds_path))
