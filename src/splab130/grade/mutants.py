"""Seed mutants: small damages to a built reference GDS, each of which the grader must catch.

Every mutator reads src (a GDS with top cell `cell`), changes one thing and writes dst. Which
criteria each mutant must lose is data in the lab's criteria.toml ([[mutants]]), not here.
One mutator (patched) does not edit src: a wiring fault that moves contacts between nets (a latch
pair steered on the wrong clock phase, an input tied off instead of reaching a stage), or a net's
met1 drawn wider (lab 12's ckb_trunk: the same circuit, more capacitance on one clock net), is a
patch kept with the lab's mutant data (labs/labN/mutants/*.patch): applied to a copy of the
package, whose generator then draws the cell (gdstk path) in a Python of its own. The generators
themselves hold no fault.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from ..errors import InputError
from ..rules import rules

PIN_PURPOSES = ("drawing", "pin", "label")


def _open(src: Path, cell: str) -> tuple[kdb.Layout, kdb.Cell]:
    ly = kdb.Layout()
    ly.read(str(src))
    top = ly.cell(cell)
    if top is None:
        raise InputError(f"{src}: no cell {cell}")
    top.flatten(True)
    return ly, top


def _layer(ly: kdb.Layout, name: str, purpose: str = "drawing") -> int:
    l, d = rules().gds(name, purpose)
    return ly.layer(l, d)


def _text_layers(ly: kdb.Layout, name: str) -> list[int]:
    out = []
    for purpose in PIN_PURPOSES:
        try:
            out.append(_layer(ly, name, purpose))
        except KeyError:
            continue
    return out


def _texts(top: kdb.Cell, layers: list[int], string: str | None = None):
    for li in layers:
        for sh in top.shapes(li).each(kdb.Shapes.STexts):
            if string is None or sh.text_string == string:
                yield sh


def swap_labels(src: Path, cell: str, dst: Path, a: str, b: str) -> Path:
    """Swap the names of two pin labels (every li1 text named a becomes b and back)."""
    ly, top = _open(src, cell)
    shapes = list(_texts(top, _text_layers(ly, "li1")))
    hits = [sh for sh in shapes if sh.text_string in (a, b)]
    if {sh.text_string for sh in hits} != {a, b}:
        raise InputError(f"{src}: needs li1 labels {a} and {b} to swap")
    for sh in hits:
        t = sh.text
        t.string = b if t.string == a else a
        sh.text = t
    ly.write(str(dst))
    return dst


def move_pin_off(src: Path, cell: str, dst: Path, pin: str, clearance: float = 0.2) -> Path:
    """Move the label(s) of one pin to a free spot inside the cell, at least `clearance` um from any li1."""
    ly, top = _open(src, cell)
    li = kdb.Region(top.begin_shapes_rec(_layer(ly, "li1"))).merged()
    keep_out = li.sized(int(round(clearance / ly.dbu)))
    spot = _free_spot(ly, top, keep_out)
    labels = list(_texts(top, _text_layers(ly, "li1"), pin))
    if not labels:
        raise InputError(f"{src}: no li1 label {pin}")
    for sh in labels:
        t = sh.text
        t.trans = kdb.Trans(spot)
        sh.text = t
    ly.write(str(dst))
    return dst


def _free_spot(ly: kdb.Layout, top: kdb.Cell, keep_out: kdb.Region) -> kdb.Vector:
    """The first grid point inside the cell's boundary that keep_out does not cover."""
    box = top.bbox()
    for marker in ("prBoundary", "areaid.standardc"):   # the cell's outline, without the nwell overhang
        bound = kdb.Region(top.begin_shapes_rec(_layer(ly, marker)))
        if not bound.is_empty():
            box = bound.bbox()
            break
    step = int(round(rules().template["grid"]["manufacturing"] / ly.dbu)) * 10
    rail = int(round(rules().template["row"]["rail_width"] / ly.dbu))
    for y in range(box.bottom + rail, box.top - rail, step):
        for x in range(box.left + step, box.right - step, step):
            if not keep_out.interacting(kdb.Region(kdb.Box(x - 1, y - 1, x + 1, y + 1))).count():
                return kdb.Vector(x, y)
    raise InputError(f"{top.name}: no spot free of li1 to move a label to")


def single_licon(src: Path, cell: str, dst: Path) -> Path:
    """Of a doubled diffusion contact (exactly two licons joining one li1 shape to one diffusion), remove one."""
    ly, top = _open(src, cell)
    lc = _layer(ly, "licon1")
    groups = _licon_groups(ly, top, lc)
    pair = next((g for g in groups if len(g) == 2), None)
    if pair is None:
        raise InputError(f"{src}: no doubled diffusion contact to reduce")
    top.shapes(lc).erase(pair[0])
    ly.write(str(dst))
    return dst


def _licon_groups(ly: kdb.Layout, top: kdb.Cell, lc: int) -> list[list]:
    """licon shapes grouped by the (li1 polygon, diff polygon) pair they join, in a stable order."""
    li = list(kdb.Region(top.begin_shapes_rec(_layer(ly, "li1"))).merged().each())
    diff = list(kdb.Region(top.begin_shapes_rec(_layer(ly, "diff"))).merged().each())
    groups: dict[tuple[int, int], list] = {}
    for sh in top.shapes(lc).each():
        c = sh.bbox().center()
        il = next((i for i, p in enumerate(li) if p.inside(c)), None)
        idf = next((i for i, p in enumerate(diff) if p.inside(c)), None)
        if il is not None and idf is not None:
            groups.setdefault((il, idf), []).append(sh)
    return [sorted(g, key=lambda s: (s.bbox().left, s.bbox().bottom)) for _, g in sorted(groups.items())]


def open_node(src: Path, cell: str, dst: Path, net: str) -> Path:
    """Remove every contact (licon) of the net labelled `net`: the node's li1 no longer reaches diffusion or poly."""
    ly, top = _open(src, cell)
    contacts = _net_shapes(ly, top, net, "licon1")
    if contacts.is_empty():
        raise InputError(f"{src}: net {net} has no licon")
    lc = _layer(ly, "licon1")
    doomed = [sh for sh in top.shapes(lc).each() if contacts.interacting(kdb.Region(sh.bbox())).count()]
    for sh in doomed:
        top.shapes(lc).erase(sh)
    ly.write(str(dst))
    return dst


def _connectivity(ly: kdb.Layout, top: kdb.Cell, label_layers: tuple[str, ...] = ("li1",)):
    """The cell's nets (diff/tap/poly-licon-li1-mcon-met1, source and drain split by the gates),
    named by the texts on label_layers. Returns (l2n, layers by name, the top circuit)."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, top, []))
    reg = {n: l2n.make_layer(_layer(ly, n), n) for n in ("diff", "tap", "poly", "licon1", "li1", "mcon", "met1")}
    sd = reg["diff"] - reg["poly"]          # the gate splits the diffusion into source and drain
    l2n.register(sd, "sd")
    reg["sd"] = sd
    for a, b in (("licon1", "poly"), ("licon1", "li1"), ("li1", "mcon"), ("mcon", "met1"), ("licon1", "tap")):
        l2n.connect(reg[a], reg[b])
    l2n.connect(reg["licon1"], sd)
    for name in label_layers:
        for i, li in enumerate(_text_layers(ly, name)):
            l2n.connect(reg[name], l2n.make_text_layer(li, f"{name}_text{i}"))
    for n in ("diff", "tap", "poly", "licon1", "li1", "mcon", "met1"):
        l2n.connect(reg[n])
    l2n.connect(sd)
    l2n.extract_netlist()
    return l2n, reg, l2n.netlist().circuit_by_name(top.name)


def _net_shapes(ly: kdb.Layout, top: kdb.Cell, net: str, layer: str) -> kdb.Region:
    """Shapes on `layer` of the net that carries the li1 label `net`."""
    l2n, reg, circuit = _connectivity(ly, top)
    found = circuit.net_by_name(net) if circuit else None
    if found is None:
        raise InputError(f"{top.name}: no net labelled {net}")
    return l2n.shapes_of_net(found, reg[layer], True)


RAILS = ("VGND", "VPWR")


def unpower(src: Path, cell: str, dst: Path, gates: list[str], drains: list[str]) -> Path:
    """Remove the supply contacts of the transistors gated by one of the nets `gates` whose other
    terminal is one of the nets `drains`: every licon on a source/drain region that touches such a
    gate and belongs to a rail (VGND or VPWR, named by the li1 or met1 texts). Those transistors
    stay drawn but switch nothing (a restoring latch or a cross-coupled pull-up taken out of the
    circuit without touching the rest)."""
    ly, top = _open(src, cell)
    l2n, reg, circuit = _connectivity(ly, top, ("li1", "met1"))

    def net_region(name: str, layer: str) -> kdb.Region:
        found = circuit.net_by_name(name) if circuit else None
        if found is None:
            raise InputError(f"{top.name}: no net labelled {name}")
        return l2n.shapes_of_net(found, reg[layer], True)
    diff = kdb.Region(top.begin_shapes_rec(_layer(ly, "diff")))
    gate = kdb.Region()
    for name in gates:
        gate += net_region(name, "poly") & diff
    drain = kdb.Region()
    for name in drains:
        drain += net_region(name, "sd")
    gate = gate.interacting(drain.sized(1))          # the gates beside a drain of those nets
    if gate.is_empty():
        raise InputError(f"{top.name}: nets {', '.join(gates)} gate no transistor on {', '.join(drains)}")
    rail_sd = kdb.Region()
    for name in RAILS:
        rail_sd += net_region(name, "sd")
    powered = rail_sd.interacting(gate.sized(1))     # source/drain pieces beside those gates
    lc = _layer(ly, "licon1")
    doomed = [sh for sh in top.shapes(lc).each() if powered.interacting(kdb.Region(sh.bbox())).count()]
    if not doomed:
        raise InputError(f"{top.name}: no supply contact beside the gates of {', '.join(gates)}")
    for sh in doomed:
        top.shapes(lc).erase(sh)
    ly.write(str(dst))
    return dst


def space_cut(src: Path, cell: str, dst: Path, layer: str = "li1", short_by: float = 0.03) -> Path:
    """Add one legal-size shape on `layer` a spacing rule minus `short_by` from the cell's own shapes."""
    R = rules()
    key = {"li1": ("li_space", "li_width", "li_area"), "met1": ("met1_space", "met1_width", "met1_area")}[layer]
    space, width, area = (R[k] for k in key)
    ly, top = _open(src, cell)
    um = lambda v: int(round(v / ly.dbu))  # noqa: E731
    shapes = kdb.Region(top.begin_shapes_rec(_layer(ly, layer))).merged()
    bad, w = um(space - short_by), um(width)
    h = um(max(2 * width, area / width + 0.01))
    too_near, near = shapes.sized(bad - 1), shapes.sized(bad + um(0.01))
    inner = _free_spot_box(ly, top)
    step = um(rules().template["grid"]["manufacturing"])
    for y in range(inner.bottom, inner.top - h, step * 4):
        for x in range(inner.left, inner.right - w, step * 4):
            cand = kdb.Region(kdb.Box(x, y, x + w, y + h))
            if (cand & too_near).is_empty() and not (cand & near).is_empty() \
                    and not (shapes + cand).space_check(um(space)).is_empty():
                top.shapes(_layer(ly, layer)).insert(kdb.Box(x, y, x + w, y + h))
                ly.write(str(dst))
                return dst
    raise InputError(f"{cell}: no place to put a {layer} shape too close to another")


def _free_spot_box(ly: kdb.Layout, top: kdb.Cell) -> kdb.Box:
    """The cell's outline less the rails: where a damage may add a shape."""
    box = top.bbox()
    bound = kdb.Region(top.begin_shapes_rec(_layer(ly, "prBoundary")))
    if not bound.is_empty():
        box = bound.bbox()
    rail = int(round(rules().template["row"]["rail_width"] / ly.dbu))
    return kdb.Box(box.left, box.bottom + rail, box.right, box.top - rail)


def remove_diode(src: Path, cell: str, dst: Path) -> Path:
    """Remove every antenna diode: the diffusion under areaid.diode, its licons and the marker
    (the li1 and met1 that reached it stay, now ending on nothing)."""
    ly, top = _open(src, cell)
    marker = kdb.Region(top.begin_shapes_rec(_layer(ly, "areaid.diode"))).merged()
    if marker.is_empty():
        raise InputError(f"{src}: no areaid.diode to remove")
    for name in ("diff", "licon1"):
        li = _layer(ly, name)
        keep = kdb.Region(top.shapes(li)).merged()
        gone = keep.interacting(marker) if name == "diff" else keep & marker
        top.shapes(li).clear()
        top.shapes(li).insert(keep - gone if name == "licon1" else keep.not_interacting(marker))
    top.shapes(_layer(ly, "areaid.diode")).clear()
    ly.write(str(dst))
    return dst


def contact_series_node(src: Path, cell: str, dst: Path) -> Path:
    """Drop a licon on a series node: the first piece of diffusion between two gates that has no
    contact but lies under li1 gets one there (centred in that overlap), so the two series devices
    no longer share a private node (a nand2's nfets: the one at the output is shorted out and the
    other pulls down alone, as if the pair were drawn in parallel)."""
    R = rules()
    ly, top = _open(src, cell)
    um = lambda v: int(round(v / ly.dbu))  # noqa: E731
    reg = {n: kdb.Region(top.begin_shapes_rec(_layer(ly, n))).merged() for n in ("diff", "poly", "licon1", "li1")}
    half, inset = um(R.licon_size / 2), um(R.licon_in_diff)
    for piece in (reg["diff"] - reg["poly"]).each():
        node = kdb.Region(piece)
        if not node.interacting(reg["licon1"]).is_empty():
            continue
        room = (node.sized(-inset) & reg["li1"]).merged()      # where a cut stays inside both
        if room.is_empty():
            continue
        box, step = room.bbox(), um(rules().template["grid"]["manufacturing"])
        spots = [kdb.Point(x, y) for x in range(box.left + half, box.right - half + 1, step)
                 for y in range(box.bottom + half, box.top - half + 1, step)]
        # the spot nearest the middle of the overlap where a whole cut fits
        for c in sorted(spots, key=lambda p: p.distance(box.center())):
            cut = kdb.Box(c.x - half, c.y - half, c.x + half, c.y + half)
            if (kdb.Region(cut) - room).is_empty():
                top.shapes(_layer(ly, "licon1")).insert(cut)
                ly.write(str(dst))
                return dst
    raise InputError(f"{src}: no series node under li1 to put a contact on")


def open_column(src: Path, cell: str, dst: Path, net: str, index: int = 0) -> Path:
    """Remove the diffusion contacts of one column of the net labelled `net` on the nfet strip
    (below the nwell): column `index` counted from the left. A multi-finger output keeps its other
    columns, so the cell still switches, but the two fingers beside that column have no drain."""
    ly, top = _open(src, cell)
    contacts = _net_shapes(ly, top, net, "licon1")
    nwell = kdb.Region(top.begin_shapes_rec(_layer(ly, "nwell")))
    lc = _layer(ly, "licon1")
    cuts = [sh for sh in top.shapes(lc).each()
            if contacts.interacting(kdb.Region(sh.bbox())).count()
            and kdb.Region(sh.bbox()).interacting(kdb.Region(top.begin_shapes_rec(_layer(ly, "diff")))).count()
            and not kdb.Region(sh.bbox()).interacting(nwell).count()]
    xs = sorted({sh.bbox().center().x for sh in cuts})
    if index >= len(xs):
        raise InputError(f"{src}: net {net} has {len(xs)} nfet contact columns, no column {index}")
    for sh in [sh for sh in cuts if sh.bbox().center().x == xs[index]]:
        top.shapes(lc).erase(sh)
    ly.write(str(dst))
    return dst


def add_part(src: Path, cell: str, dst: Path, part: str) -> Path:
    """Add one named part of the cell's family drawing (cells/antenna.py parts(), e.g. lab 10's
    starter li1 run) to the GDS: a fix undone the way a student might undo it."""
    from ..cells import antenna
    from ..cells.library import load
    shapes = antenna.parts(load(cell)).get(part)
    if not shapes:
        raise InputError(f"{cell}: no part {part} to add")
    ly, top = _open(src, cell)
    dbu = ly.dbu
    for layer, b in shapes:
        top.shapes(_layer(ly, layer)).insert(kdb.Box(round(b.x0 / dbu), round(b.y0 / dbu),
                                                     round(b.x1 / dbu), round(b.y1 / dbu)))
    ly.write(str(dst))
    return dst



def patched(src: Path, cell: str, dst: Path, patch: str) -> Path:
    """The cell drawn by a copy of the package with `patch` applied (a unified diff against
    src/splab130, its path relative to the repository); src is only checked to hold the cell."""
    import tempfile

    from .. import patched as copies
    from ..verify.tools import timeout_for
    from .labdata import repo_root
    _open(src, cell)
    draw = ("import sys; from pathlib import Path; from splab130.cells.library import load; "
            "from splab130.cells.build import plan_of; from splab130.cells.backends.gdstk_backend import render; "
            "render(plan_of(load(sys.argv[1])), Path(sys.argv[2]))")
    with tempfile.TemporaryDirectory() as tmp:
        r = copies.run(repo_root() / patch, Path(tmp), draw, cell, str(Path(dst).resolve()),
                       timeout=timeout_for("magic_drc", None))
    if r.returncode:
        raise InputError(f"{patch}: the patched generator does not draw {cell}: "
                         f"{(r.stderr or r.stdout).strip().splitlines()[-1:]}")
    return dst


MUTATORS = {"space_cut": space_cut, "swap_labels": swap_labels, "move_pin_off": move_pin_off,
            "single_licon": single_licon, "open_node": open_node, "remove_diode": remove_diode,
            "add_part": add_part, "contact_series_node": contact_series_node, "open_column": open_column,
            "unpower": unpower, "patched": patched}


def make(mutator: str, src: Path, cell: str, dst: Path, **args) -> Path:
    try:
        fn = MUTATORS[mutator]
    except KeyError:
        raise InputError(f"unknown mutator {mutator}; known: {', '.join(MUTATORS)}") from None
    dst.parent.mkdir(parents=True, exist_ok=True)
    return fn(Path(src), cell, Path(dst), **args)
