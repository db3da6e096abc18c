"""Lab 8 cell: pass-transistor (transmission-gate) XOR3, double height, output restored.

Circuit (18 transistors): an inverter makes Bb from B; a first transmission-gate pair steered by
A passes B (A = 0) or Bb (A = 1) onto m0 = A ^ B; an inverter makes m1 = !m0; a second pair
steered by C passes m1 (C = 0) or m0 (C = 1) onto mx = !(A ^ B ^ C); the output inverter restores
mx onto X = A ^ B ^ C. Every pass device is a full transmission gate, so m0 and mx swing rail to
rail; each stage is re-driven by an inverter (Bb, m1, X), so no pass chain is longer than two.

Layout: each row is built from lab 7's pass-gate core (tg4.core: select inverter | TG | TG) with
inverters beside it; 11 sites.
  bottom row: B inverter (Bb) | core on A (B, Bb -> m0) | inverter m0 -> m1 | crossing of m1
  top row:    core on C (m1, m0 -> mx) | output inverter mx -> X
The rows are joined by two li1 crossings through the open middle rail: m0 (the first core's m0
bar runs on into the second core's m0 bar, which sits straight above it) and m1 (a column at the
right edge, met1 in each row on to its bars). B reaches the first core in met1 on the row between
the contact rows; Bb on a track over the nfets.

Sizes (issue 16): the B inverter, the m1 inverter and the output inverter each have sizes of
their own (cell TOML); the select inverters and pass gates keep 0.42, all the cores' contact rows
and two met1 tracks leave (an unequal split, 0.405 / 0.48, measured faster but broke the cores'
split-gate poly spacing). The B inverter is as wide as its strip and its input contact on the
middle track allow (0.63 / 0.825: the nfet strip is at the left side, where the kit's
n-implant level caps it, cells/kit_rows.toml): Bb drives the first pass pair, whose output m0 runs through the
second pair into the output inverter on the slowest arc (B falling with A = C = 1). The m1
inverter is only a little wider than the cores (0.48 / 0.60) since it loads m0 on that arc, and
the output inverter's pfet narrower than lab 7's (0.62, was 0.96) so X falls as soon as mx rises.
Through our R+C extraction and characterization (0.1 ns, 5 fF, worst arc) 539 / 979 -> 429 / 721
ps tt / ss, the kit xor3_1 through the same flow 453 / 733 ps. The area (11 sites, double height)
stays above the kit's 19 single-height sites.
"""
from __future__ import annotations

from .frame import Draw, Geometry, double_frame, row_plan, snap, stack_rows
from .plan import Box, CellPlan, plan_by_name
from .tg import _bar, _jog_to, _met1_hop
from .tg4 import _drop, core

SITES = 11


def _w(data, key: str) -> float:
    return float(data.devices[key]["w"])


def _bands(g: Geometry, data, n: str, p: str) -> tuple[float, float, float, float]:
    wn, wp = _w(data, n), _w(data, p)
    return g.ndiff_lo, g.ndiff_lo + wn, g.pdiff_hi - wp, g.pdiff_hi


def input_inverter(d: Draw, g: Geometry, data, x0: float, y_in: float, inp: str, out: str,
                   n: str = "nfet", p: str = "pfet") -> tuple[Box, float]:
    """An inverter at offset x0 with its input contact over the supply column at height y_in.

    Columns: supply (VGND / VPWR stubs, free in the middle band) | gate | output bar.
    Returns the input contact's li1 and the output bar's x.
    """
    R, top = g.R, d.plan.height
    m, e, ls, pw = R.licon_size / 2, R.licon_in_diff_1dir, R.li_space, R.poly_width
    n0, n1, p0, p1 = _bands(g, data, n, p)
    if y_in - m - R.polycont_to_diff < n1 - 1e-6 or y_in + m + R.polycont_to_pdiff > p0 + 1e-6:
        raise ValueError(f"{d.plan.name}: inverter {out}'s input contact does not fit between its rows")
    s0 = snap(x0 + g.diff_edge + e + m)
    gI, s1 = s0 + g.cg, s0 + 2 * g.cg
    d.strip(s0 - m - e, s1 + m + e, n0, n1)
    d.strip(s0 - m - e, s1 + m + e, p0, p1)
    pad, li = d.poly_contact(max(snap(x0 + g.npc_edge), s0), y_in, li_wide=False, pad_wide=False)
    d.poly(pad.x0, pad.y0, gI + pw / 2, pad.y1)
    d.gate(f"N{out}", "nfet", gI, n0, n1, out, inp, "VGND")
    d.gate(f"P{out}", "pfet", gI, p0, p1, out, inp, "VPWR", cap_lo=n1)
    d.sd_contact(s0, n0, n1, None, li.y0 - ls, li_to=(-g.li_rail_half, None))
    d.sd_contact(s0, p0, p1, li.y1 + ls, None, li_to=(None, top + g.li_rail_half), li_wide=True)
    _bar(d, g, s1, n0, n1, p0, p1)
    return li, s1


def pad_inverter(d: Draw, g: Geometry, data, right0: float, pad: Box, inp: str, out: str,
                 n: str, p: str, pin: bool = False) -> tuple[float, float]:
    """An inverter right of a core whose contact pad (right of its last bar) drives it.

    Columns: output bar c0 | gate (poly jog from the pad under c0) | supply c1.
    Returns (c0, c1).
    """
    R, top = g.R, d.plan.height
    m, e = R.licon_size / 2, R.licon_in_diff_1dir
    n0, n1, p0, p1 = _bands(g, data, n, p)
    c0 = snap(right0 + e + m)
    gM, c1 = c0 + g.cg, c0 + 2 * g.cg
    if c1 + m + e > d.plan.width - g.diff_edge + 1e-6:
        raise ValueError(f"{d.plan.name}: inverter {out} does not fit the row")
    d.strip(c0 - m - e, c1 + m + e, n0, n1)
    d.strip(c0 - m - e, c1 + m + e, p0, p1)
    _jog_to(d, g, pad, gM, n1, p0)
    d.gate(f"N{out}", "nfet", gM, n0, n1, "VGND", inp, out)
    d.gate(f"P{out}", "pfet", gM, p0, p1, "VPWR", inp, out, cap_lo=n1)
    bn = d.sd_contact(c0, n0, n1, g.li_lo, None, li_wide=True)
    bp = d.sd_contact(c0, p0, p1, None, g.li_hi)
    bar = d.li_col(c0, bn.y0, bp.y1)
    if pin:
        d.pin(out, bar, "output")
    d.sd_contact(c1, n0, n1, None, None, li_to=(-g.li_rail_half, None))
    d.sd_contact(c1, p0, p1, None, None, li_to=(None, top + g.li_rail_half))
    return c0, c1


def tracks(g: Geometry, yl: float, yh: float) -> tuple[float, float]:
    """The two met1 rows besides the contact rows: one midway between them (a met1 space from
    both) and one over the nfets (a met1 space above the VGND rail)."""
    R = g.R
    half = R.mcon_size / 2 + R.met1_over_mcon
    ym = snap((yl + yh) / 2)
    if yh - yl < 2 * (2 * half + g.met1_space) - 1e-6:
        raise ValueError("no met1 row between the contact rows")
    y_lo = snap(g.rail_half + g.met1_space + half)
    if y_lo + half + g.met1_space > yl - half + 1e-6:
        raise ValueError("no met1 row over the nfets")
    return ym, y_lo


def xor3_1(data) -> CellPlan:
    from ..rules import rules
    T = rules().template
    plan = CellPlan(name=data.name, width=snap(SITES * T["row"]["site_width"]), height=data.height)
    bottom, top = row_plan(plan, "bottom"), row_plan(plan, "top")
    g = Geometry(bottom.height)
    R = g.R
    db, dt = Draw(bottom, g), Draw(top, g)
    m, ls, lw = R.licon_size / 2, R.li_space, R.li_width
    # ---- bottom row: B inverter, core on A (B, Bb -> m0), inverter m0 -> m1
    n0, n1, p0, p1 = _bands(g, data, "nfet", "pfet")
    yl = snap(n1 + R.polycont_to_diff + m)
    yh = snap(p0 - R.polycont_to_pdiff - m)
    ym, y_lo = tracks(g, yl, yh)
    bli, xbb = input_inverter(db, g, data, 0.0, ym, "B", "Bb", "nfet_inv", "pfet_inv")
    # the core keeps a diffusion space from the inverter's strip and a li space from its Bb bar
    x0 = snap(max(xbb + m + R.licon_in_diff_1dir + R.diff_space - g.diff_edge,
                  xbb + lw / 2 + ls - g.li_edge))
    c1, pad1 = core(db, g, data, x0, {"S": "A", "sb": "Ab", "A0": "B", "A1": "Bb", "mx": "m0",
                                      "pins": ("B",)}, mx_contact=True)
    _met1_hop(db, g, bli.cx, c1.t0, ym)                           # B to the core's B bar
    _met1_hop(db, g, xbb, c1.t2, y_lo)                            # Bb to the core's Bb bar
    _met1_hop(db, g, c1.t1, c1.xr, c1.yl)                         # m0 to the inverter's pad
    xm1, xs = pad_inverter(db, g, data, c1.right0, pad1, "m0", "m1", "nfet_m1", "pfet_m1")
    # m1's crossing: right of the inverter's supply column (li space), and far enough right that
    # the middle li1 rail leaves no sliver beside the cell's edge
    gap = lw / 2 + ls
    xc = snap(xs + lw + ls)
    if plan.width - (xc + gap) < lw - 1e-6:
        xc = snap(max(xc, plan.width - gap))
    if xc > plan.width - g.li_edge - lw / 2 + 1e-6:
        raise ValueError(f"{plan.name}: no room for the m1 crossing")
    _met1_hop(db, g, xm1, xc, c1.yl)
    _drop(db, g, xc, c1.yl)
    db.li_col(c1.t1, g.li_hi - lw, bottom.height)                 # m0 crosses up
    # ---- top row: core on C (m1, m0 -> mx) with its m0 bar above the bottom one, output inverter
    x2 = snap(c1.t1 - (c1.t2 - c1.x0))
    c2, pad2 = core(dt, g, data, x2, {"S": "C", "sb": "Cb", "A0": "m1", "A1": "m0", "mx": "mx",
                                      "label_mx": True}, mx_contact=True)
    if abs(c2.t2 - c1.t1) > 1e-6:
        raise ValueError(f"{plan.name}: the m0 bars do not line up")
    dt.li_col(c2.t2, g.li_hi - lw, top.height)
    _met1_hop(dt, g, c2.t1, c2.xr, c2.yl)                         # mx to the output inverter's pad
    xo, xs2 = pad_inverter(dt, g, data, c2.right0, pad2, "mx", data.outputs[0], "nfet_out", "pfet_out", pin=True)
    if xs2 + lw / 2 + ls > xc - lw / 2 + 1e-6:
        raise ValueError(f"{plan.name}: the output inverter runs into the m1 crossing")
    _drop(dt, g, xc, ym)
    _met1_hop(dt, g, c2.t0, xc, ym)                               # m1 to the core's m1 bar
    double_frame(plan, crossings=[c1.t1, xc])
    stack_rows(plan, bottom, top)
    return plan


CELLS = {"xor3_1": xor3_1}


def plan(data) -> CellPlan:
    return plan_by_name(CELLS, "pt3", data)
