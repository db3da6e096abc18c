"""LEF antenna figures of a cell's signal pins, computed from its drawing plan (never typed).

ANTENNAGATEAREA (inputs): the gate area W*L of every transistor whose gate the pin's net drives;
a router sums it over a net to judge the charge a long wire may dump onto gate oxide.
ANTENNADIFFAREA (outputs, and any pin whose net reaches diffusion: a pass-transistor input, the
antenna diode's DIODE): the area of the diffusion on the pin's net (drains, sources, the diode),
the junctions through which that charge drains away.
ANTENNAPARTIALMETALSIDEAREA ... LAYER li1 (inputs): the side wall (perimeter x the antenna table's li1
thickness) of the cell's own li1 on the pin's net, measured on the GDS (verify/antenna.py), so that a
router adds the li1 inside the cell to the li1 it draws.

The plan is what both generator paths draw; the net of each diffusion piece is found by the same
connectivity the PDKMaster path uses (backends/plan_nets.py), the diffusion cut at the channels.
"""
from __future__ import annotations

import re

import gdstk

from ..cells.backends.plan_nets import assign_nets
from ..cells.build import plan_of

DECIMALS = 6            # as the kit's LEF states them (um2)


def pin_areas(cell) -> dict[str, dict[str, float]]:
    """Signal pin -> {"gate": um2, "diff": um2} from the cell's plan."""
    plan = plan_of(cell)
    nodes, nets = assign_nets(plan)
    out = {}
    for pin in list(cell.inputs) + list(cell.outputs):
        gate = sum(m.w * m.l for m in plan.mos if m.g == pin)
        boxes = [n.box for n, net in zip(nodes, nets) if n.layer == "diff" and net == pin]
        rects = [gdstk.rectangle((b.x0, b.y0), (b.x1, b.y1)) for b in boxes]
        # the union, so overlapping strip pieces are counted once
        diff = sum(p.area() for p in gdstk.boolean(rects, [], "or", precision=1e-4)) if rects else 0.0
        out[pin] = {"gate": round(gate, DECIMALS), "diff": round(diff, DECIMALS)}
    return out


def side_areas(cell, gds, top: str | None = None) -> dict[str, float]:
    """Input pin -> li1 partial side area (um2) of the cell's own li1 on its net, from the GDS."""
    from ..verify.antenna import pin_side_areas
    return {p: round(v, DECIMALS) for p, v in pin_side_areas(gds, top or cell.name, list(cell.inputs)).items()}


def lef_lines(cell, pin: str, areas: dict[str, dict[str, float]], indent: str = "    ",
              sides: dict[str, float] | None = None) -> list[str]:
    """The antenna lines of one pin: gate area on every input, diffusion area where there is any
    (and on every output), and the li1 partial side area of every input."""
    if pin not in areas:
        return []
    a, lines = areas[pin], []
    if pin in cell.inputs:
        lines.append(f"{indent}ANTENNAGATEAREA {a['gate']:.{DECIMALS}f} ;")
        if sides and pin in sides:
            lines.append(f"{indent}ANTENNAPARTIALMETALSIDEAREA {sides[pin]:.{DECIMALS}f} LAYER li1 ;")
    if pin in cell.outputs or a["diff"] > 0:
        lines.append(f"{indent}ANTENNADIFFAREA {a['diff']:.{DECIMALS}f} ;")
    return lines


def read(text: str, macro: str) -> dict[str, dict[str, float]]:
    """pin -> {"gate"/"diff": value} as one MACRO of a LEF states them."""
    m = re.search(rf"^MACRO {re.escape(macro)}\n(.*?)^END {re.escape(macro)}$", text, re.M | re.S)
    if not m:
        return {}
    out: dict[str, dict[str, float]] = {}
    for pin, body in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1$", m.group(1), re.M | re.S):
        for kind, v in re.findall(r"ANTENNA(GATE|DIFF)AREA ([-+0-9.eE]+) ;", body):
            out.setdefault(pin, {})[kind.lower()] = float(v)
    return out


def read_sides(text: str, macro: str) -> dict[str, float]:
    """pin -> ANTENNAPARTIALMETALSIDEAREA on li1 as one MACRO of a LEF states it."""
    m = re.search(rf"^MACRO {re.escape(macro)}\n(.*?)^END {re.escape(macro)}$", text, re.M | re.S)
    if not m:
        return {}
    out = {}
    for pin, body in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1$", m.group(1), re.M | re.S):
        for v in re.findall(r"ANTENNAPARTIALMETALSIDEAREA ([-+0-9.eE]+) LAYER li1 ;", body):
            out[pin] = float(v)
    return out


def li_ratio_problems(cell, gds, top: str | None = None) -> list[str]:
    """Inputs whose own li1 (partial side area over the gate area the pin drives) exceeds the li1
    limit of the antenna table (raised by the diffusion on the pin's net, as the tech file says)."""
    from ..rules.antenna_table import antenna_table
    from ..verify.antenna import limit_of
    li = antenna_table().layer("li1")
    areas, sides = pin_areas(cell), side_areas(cell, gds, top)
    out = []
    for pin in cell.inputs:
        gate, side = areas.get(pin, {}).get("gate", 0.0), sides.get(pin)
        if side is None:
            out.append(f"{cell.name} {pin}: no li1 under its label")
        elif gate > 0 and side / gate > limit_of(li, areas[pin]["diff"]):
            out.append(f"{cell.name} {pin}: li1 ratio {side / gate:.1f} > {limit_of(li, areas[pin]['diff']):g} "
                       f"(side {side:.4f} um2, gate {gate:.4f} um2)")
    return out


def check_sides(text: str, cell, gds, top: str | None = None) -> list[str]:
    """Where a LEF's li1 partial side areas of one cell differ from those measured on its GDS."""
    want, got = side_areas(cell, gds, top), read_sides(text, cell.name)
    tol = 0.5 * 10 ** -DECIMALS + 1e-12
    problems = []
    for pin, v in want.items():
        if pin not in got:
            problems.append(f"{cell.name} {pin}: no ANTENNAPARTIALMETALSIDEAREA on li1")
        elif abs(got[pin] - v) > tol:
            problems.append(f"{cell.name} {pin}: ANTENNAPARTIALMETALSIDEAREA {got[pin]} in the LEF, {v} measured")
    return problems


def check(text: str, cell) -> list[str]:
    """Where a LEF's antenna figures of one cell differ from those recomputed from its plan (or
    are missing): a list of problems, empty when every figure matches to the stated decimals."""
    want, got = pin_areas(cell), read(text, cell.name)
    tol = 0.5 * 10 ** -DECIMALS + 1e-12
    problems = []
    for pin in want:
        for kind, label in (("gate", "ANTENNAGATEAREA"), ("diff", "ANTENNADIFFAREA")):
            expected = any(l.split()[0] == label for l in lef_lines(cell, pin, want))
            have = got.get(pin, {}).get(kind)
            if expected and have is None:
                problems.append(f"{cell.name} {pin}: no {label}")
            elif expected and abs(have - want[pin][kind]) > tol:
                problems.append(f"{cell.name} {pin}: {label} {have} in the LEF, {want[pin][kind]} recomputed")
            elif not expected and have is not None:
                problems.append(f"{cell.name} {pin}: {label} {have} where the pin has none")
    return problems
