"""Net names for the plan's conducting shapes, found by connectivity.

PDKMaster wants a net on every wire and via it draws, while a CellPlan only names the nets of
its transistors (Mos.d/g/s/b) and pins. This module joins touching shapes of one layer, cuts to
the shapes above and below them, and poly to the gates it crosses; each group takes the name of
the transistor terminal or pin it reaches. A diffusion strip is cut into pieces at the channels
of the transistors on it, as the device extractor does.
"""
from __future__ import annotations

from dataclasses import dataclass

from ...errors import InputError
from ..plan import Box, CellPlan, Mos

CONDUCTORS = ("diff", "tap", "poly", "li1", "met1")
CUTS = {"licon1": (("diff", "tap", "poly"), "li1"), "mcon": (("li1",), "met1")}
# Layers that touch each other conduct without a cut (a butted diff/tap junction is one node).
JOINED = {("diff", "tap")}
EPS = 1e-6


@dataclass(frozen=True)
class Node:
    layer: str
    box: Box


def touch(a: Box, b: Box) -> bool:
    """Boxes overlap or abut (Magic merges abutting tiles of one layer)."""
    return a.x0 <= b.x1 + EPS and b.x0 <= a.x1 + EPS and a.y0 <= b.y1 + EPS and b.y0 <= a.y1 + EPS


def overlap(a: Box, b: Box) -> bool:
    return a.x0 < b.x1 - EPS and b.x0 < a.x1 - EPS and a.y0 < b.y1 - EPS and b.y0 < a.y1 - EPS


def inside(inner: Box, outer: Box) -> bool:
    return (outer.x0 <= inner.x0 + EPS and inner.x1 <= outer.x1 + EPS
            and outer.y0 <= inner.y0 + EPS and inner.y1 <= outer.y1 + EPS)


def channel(m: Mos) -> Box:
    return Box(m.gate_x - m.l / 2, m.y0, m.gate_x + m.l / 2, m.y1)


def split_diff(box: Box, mos: list[Mos]) -> list[Box]:
    """The source/drain pieces of one diffusion box, between the channels that cross it."""
    cuts = sorted((c.x0, c.x1) for c in map(channel, mos) if overlap(c, box))
    pieces, x = [], box.x0
    for c0, c1 in cuts:
        if c0 > x + EPS:
            pieces.append(Box(x, box.y0, c0, box.y1))
        x = max(x, c1)
    if box.x1 > x + EPS:
        pieces.append(Box(x, box.y0, box.x1, box.y1))
    return pieces


def plan_nodes(plan: CellPlan) -> list[Node]:
    nodes = []
    for layer in CONDUCTORS:
        for b in plan.shapes.get(layer, []):
            pieces = split_diff(b, plan.mos) if layer == "diff" else [b]
            nodes.extend(Node(layer, p) for p in pieces)
    return nodes


class _Union:
    def __init__(self, n: int):
        self.up = list(range(n))

    def find(self, i: int) -> int:
        while self.up[i] != i:
            self.up[i] = self.up[self.up[i]]
            i = self.up[i]
        return i

    def join(self, i: int, j: int) -> None:
        self.up[self.find(i)] = self.find(j)


def _join_touching(nodes: list[Node], u: _Union) -> None:
    for i, a in enumerate(nodes):
        for j in range(i + 1, len(nodes)):
            b = nodes[j]
            same = a.layer == b.layer or (a.layer, b.layer) in JOINED or (b.layer, a.layer) in JOINED
            if same and touch(a.box, b.box):
                u.join(i, j)


def cut_landings(plan: CellPlan, nodes: list[Node], layer: str, cut: Box) -> tuple[list[int], list[int]]:
    """Indices of the nodes below and above one cut."""
    below, above = CUTS[layer]
    lo = [i for i, n in enumerate(nodes) if n.layer in below and overlap(n.box, cut)]
    hi = [i for i, n in enumerate(nodes) if n.layer == above and overlap(n.box, cut)]
    return lo, hi


def _join_cuts(plan: CellPlan, nodes: list[Node], u: _Union) -> None:
    for layer in CUTS:
        for cut in plan.shapes.get(layer, []):
            lo, hi = cut_landings(plan, nodes, layer, cut)
            for i in lo + hi:
                u.join(i, (lo + hi)[0])


def _seeds(plan: CellPlan, nodes: list[Node]):
    """(node index, net name) pairs: transistor and diode terminals and pins."""
    for m in plan.mos:
        ch = channel(m)
        for i, n in enumerate(nodes):
            if n.layer == "diff" and n.box.y0 < ch.y1 - EPS and ch.y0 < n.box.y1 - EPS:
                if abs(n.box.x1 - ch.x0) < EPS:
                    yield i, m.s
                elif abs(n.box.x0 - ch.x1) < EPS:
                    yield i, m.d
            elif n.layer == "poly" and overlap(n.box, ch):
                yield i, m.g
    for dio in plan.diodes:
        # a diode's diffusion is its cathode (ndiode: n+ in the substrate) node
        for i, n in enumerate(nodes):
            if n.layer == "diff" and inside(n.box, dio.box):
                yield i, dio.cathode
    for p in plan.pins:
        for i, n in enumerate(nodes):
            if n.layer == p.layer and overlap(n.box, p.box):
                yield i, p.name


def assign_nets(plan: CellPlan) -> tuple[list[Node], list[str]]:
    """Every conducting node of the plan and the net name of each.

    Unnamed groups get `_n<k>`; a group reached by two names is a short in the plan.
    """
    nodes = plan_nodes(plan)
    u = _Union(len(nodes))
    _join_touching(nodes, u)
    _join_cuts(plan, nodes, u)
    names: dict[int, str] = {}
    for i, name in _seeds(plan, nodes):
        root = u.find(i)
        if names.setdefault(root, name) != name:
            raise InputError(f"{plan.name}: the plan joins nets {names[root]} and {name} ({nodes[i].layer} at {nodes[i].box})")
    anon: dict[int, str] = {}
    out = []
    for i in range(len(nodes)):
        root = u.find(i)
        out.append(names.get(root) or anon.setdefault(root, f"_n{len(anon)}"))
    return nodes, out
