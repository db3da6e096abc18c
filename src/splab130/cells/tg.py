"""Lab 2 cells: transmission-gate 2:1 multiplexers.

Circuit: an inverter makes sb from S; two transmission gates (complementary pass pairs) join A0
to node mx while S = 0 and A1 to mx while S = 1; mx is restored by an inverter:
  mux2i_1: mx -> Y (inverting);   mux2_1: mx -> mb -> X (restoring inverter, output inverter).

Layout, one row of columns (s/t/c: licon columns, g: gates), left to right:
  select inverter   s0 (VGND / VPWR) | gS | s1 (sb bar)
  pass gates        t0 (A0 bar) | g0 | t1 (mx bar) | g1 | t2 (A1 bar)
                    nfets: A0 -sb- mx -S- A1      pfets: A0 -S- mx -sb- A1
  contacts          right of t2: sb (high) and mx (low)
  output stage      mux2i_1: c0 (Y bar) | gM | c1 (VGND / VPWR)                          (8 sites)
                    mux2_1:  c0 (mb bar) | gM | c1 (VGND / VPWR) | gX | c2 (X bar)    (9 sites)
                    (mb crosses c1's free middle to the contact on gX, which keeps a li space to X)
The pass gates' poly is split between the rows, so each gate column carries S in one row and sb
in the other: S runs in poly as one piece (the select gate gS, a row through the middle band
under the bars, down into g1's nfet and up into g0's pfet), sb's two gate pieces each get a
contact (left: into the sb bar; right: beside t2) and the right one reaches the sb bar in met1.
mx leaves its bar in met1 to the contact right of t2, whose poly runs under the output stage's
first bar to gM. mx is labelled on li1 (its bar) so extraction keeps its name.
"""
from __future__ import annotations

from dataclasses import dataclass

from .frame import Draw, Geometry, logic_frame, snap
from .plan import Box, CellPlan, Pin, plan_by_name

SITES = {"mux2i_1": 8, "mux2_1": 9}


def _w(data, key: str) -> float:
    return float(data.devices[key]["w"])


@dataclass
class Core:
    """Where the pass-gate core left off: the x the output stage may start at and the mx contact."""
    right0: float        # leftmost x of the output stage's diffusion
    mx_pad: Box          # poly pad of the mx contact (low, right of t2)


def _core(d: Draw, g: Geometry, data) -> Core:
    """Select inverter and pass gates; returns where the output stage starts."""
    R, plan = g.R, d.plan
    m, e, ls = R.licon_size / 2, R.licon_in_diff_1dir, R.li_space
    pw, top = R.poly_width, plan.height
    wn, wp = _w(data, "nfet"), _w(data, "pfet")
    n0, n1, p0, p1 = g.ndiff_lo, g.ndiff_lo + wn, g.pdiff_hi - wp, g.pdiff_hi
    yl = snap(n1 + R.polycont_to_diff + m)                 # low contact row
    yh = snap(p0 - R.polycont_to_pdiff - m)                # high contact row
    pad_h = m + R.licon_in_poly_1dir                       # half height of a narrow pad
    # ---- columns
    s0 = snap(g.diff_edge + e + m)
    gS, s1 = s0 + g.cg, s0 + 2 * g.cg
    xsb = snap(gS + pw / 2 + R.poly_space + m + R.licon_in_poly)      # sb's left contact
    t0 = snap(max(s1 + 2 * (m + e) + R.diff_space, xsb + 2 * m + ls))
    g0, t1, g1, t2 = t0 + g.cg, t0 + 2 * g.cg, t0 + 3 * g.cg, t0 + 4 * g.cg
    xr = snap(t2 + 2 * m + ls)                                        # right contacts
    # ---- strips
    for a, b in ((s0, s1), (t0, t2)):
        d.strip(a - m - e, b + m + e, n0, n1)
        d.strip(a - m - e, b + m + e, p0, p1)
    # ---- S: pad left of gS (high row), gS, and a row through the middle band to g0 and g1
    spad, sli = d.poly_contact(max(g.npc_edge, s0), yh, li_wide=False, pad_wide=False)
    d.poly(spad.x0, spad.y0, gS + pw / 2, spad.y1)
    # g0's nfet piece (sb) ends in a jog to the left contact; S's row runs a poly space above it
    jog_l = (yl - pw / 2, yl + pw / 2)
    zy0 = snap(max(jog_l[1], yl + pad_h) + R.poly_space)
    zy1 = zy0 + pw
    d.poly(gS - pw / 2, zy0, g1 + pw / 2, zy1)
    d.gate("NS", "nfet", gS, n0, n1, "sb", "S", "VGND")
    d.gate("PS", "pfet", gS, p0, p1, "sb", "S", "VPWR", cap_lo=n1)
    # ---- sb: left contact into the sb bar (low row), right contact beside t2 (high row)
    lpad, lli = d.poly_contact(xsb, yl, li_wide=False, pad_wide=False)
    d.poly(lpad.x0, jog_l[0], g0 + pw / 2, jog_l[1])
    jog_r = (yh - pw / 2, yh + pw / 2)
    rpad, rli = d.poly_contact(xr, yh, li_wide=False, pad_wide=False)
    d.poly(g1 - pw / 2, jog_r[0], rpad.x1, jog_r[1])
    # ---- pass gates: g0 = sb (nfet) / S (pfet); g1 = S (nfet) / sb (pfet)
    d.gate("N0", "nfet", g0, n0, n1, "mx", "sb", "A0", cap_hi=jog_l[1])
    d.gate("P0", "pfet", g0, p0, p1, "mx", "S", "A0", cap_lo=zy0)
    d.gate("N1", "nfet", g1, n0, n1, "A1", "S", "mx", cap_hi=zy1)
    d.gate("P1", "pfet", g1, p0, p1, "A1", "sb", "mx", cap_lo=jog_r[0])
    # ---- li1: supplies, bars, pins
    d.sd_contact(s0, n0, n1, None, None, li_to=(-g.li_rail_half, None))
    d.sd_contact(s0, p0, p1, sli.y1 + ls, None, li_to=(None, top + g.li_rail_half), li_wide=True)
    d.pin("S", d.li(g.li_edge, sli.y0, sli.x1, sli.y1), "input")
    sb_bar = _bar(d, g, s1, n0, n1, p0, p1)
    d.li(sb_bar.x0, lli.y0, lli.x1, lli.y1)                           # left sb contact into the bar
    d.pin("A0", _bar(d, g, t0, n0, n1, p0, p1), "input")
    mx_bar = _bar(d, g, t1, n0, n1, p0, p1)
    plan.pins.append(Pin("mx", "li1", mx_bar, "internal", "internal"))
    d.pin("A1", _bar(d, g, t2, n0, n1, p0, p1), "input")
    # ---- mx contact (low row, right of t2)
    xpad, xli = d.poly_contact(xr, yl, li_wide=False, pad_wide=False)
    # ---- met1: sb (high row) from the right contact to the sb bar; mx (low row) from its bar
    _met1_hop(d, g, s1, rli.cx, yh)
    _met1_hop(d, g, t1, xli.cx, yl)
    return Core(right0=snap(xr + m + R.polycont_to_pdiff), mx_pad=xpad)


def _bar(d: Draw, g: Geometry, x: float, n0: float, n1: float, p0: float, p1: float) -> Box:
    """One li1 wire joining an nfet and a pfet licon column at x."""
    bn = d.sd_contact(x, n0, n1, g.li_lo, None)
    bp = d.sd_contact(x, p0, p1, None, g.li_hi)
    return d.li_col(x, bn.y0, bp.y1)


def _met1_hop(d: Draw, g: Geometry, xa: float, xb: float, y: float) -> None:
    """A horizontal met1 wire at y from an mcon at xa to one at xb (both on li1 already there)."""
    R = d.R
    s, ex, ey = R.mcon_size / 2, R.met1_over_mcon_1dir, R.met1_over_mcon
    for x in (xa, xb):
        d.add("mcon", x - s, y - s, x + s, y + s)
    d.add("met1", min(xa, xb) - s - ex, y - s - ey, max(xa, xb) + s + ex, y + s + ey)


def _jog_to(d: Draw, g: Geometry, pad: Box, x_gate: float, on1: float, op0: float) -> None:
    """Poly from a contact pad right to a gate at x_gate, in the band between the output rows."""
    R = d.R
    lo = on1 + R.poly_to_diff
    hi = op0 - R.poly_to_diff
    y0 = max(lo, pad.y0)
    y1 = min(hi, y0 + R.poly_width)
    if y1 - y0 < R.poly_width - 1e-6 or y0 > pad.y1 - 1e-6:
        raise ValueError(f"{d.plan.name}: the mx contact cannot reach gM between the output rows")
    d.poly(pad.x0, y0, x_gate + R.poly_width / 2, y1)


def _new(data) -> CellPlan:
    from ..rules import rules
    w = snap(SITES[data.short] * rules().template["row"]["site_width"])
    return CellPlan(name=data.name, width=w, height=data.height)


def mux2i_1(data) -> CellPlan:
    plan = _new(data)
    g = logic_frame(plan)
    d, R = Draw(plan, g), g.R
    m, e = R.licon_size / 2, R.licon_in_diff_1dir
    core = _core(d, g, data)
    wn, wp = _w(data, "nfet_out"), _w(data, "pfet_out")
    on0, on1, op0, op1 = g.ndiff_lo, g.ndiff_lo + wn, g.pdiff_hi - wp, g.pdiff_hi
    c0 = snap(core.right0 + e + m)
    gM, c1 = c0 + g.cg, c0 + 2 * g.cg
    if c1 + m + e > plan.width - g.diff_edge + 1e-6:
        raise ValueError(f"{plan.name}: output stage does not fit {SITES[data.short]} sites")
    d.strip(c0 - m - e, c1 + m + e, on0, on1)
    d.strip(c0 - m - e, c1 + m + e, op0, op1)
    _jog_to(d, g, core.mx_pad, gM, on1, op0)
    d.gate("NO", "nfet", gM, on0, on1, "VGND", "mx", "Y")
    d.gate("PO", "pfet", gM, op0, op1, "VPWR", "mx", "Y", cap_lo=on1)
    yn = d.sd_contact(c0, on0, on1, g.li_lo, None, li_wide=True)
    yp = d.sd_contact(c0, op0, op1, None, g.li_hi)
    d.pin("Y", d.li_col(c0, yn.y0, yp.y1), "output")
    d.sd_contact(c1, on0, on1, None, None, li_to=(-g.li_rail_half, None))
    d.sd_contact(c1, op0, op1, None, None, li_to=(None, plan.height + g.li_rail_half))
    return plan


def mux2_1(data) -> CellPlan:
    plan = _new(data)
    g = logic_frame(plan)
    d, R = Draw(plan, g), g.R
    m, e, ls = R.licon_size / 2, R.licon_in_diff_1dir, R.li_space
    core = _core(d, g, data)
    wn, wp = _w(data, "nfet_out"), _w(data, "pfet_out")
    on0, on1, op0, op1 = g.ndiff_lo, g.ndiff_lo + wn, g.pdiff_hi - wp, g.pdiff_hi
    c0 = snap(core.right0 + e + m)
    # nine sites: the mb bar is minimum-width li1 (nfet_out at the band's full height leaves two
    # cuts room above li_lo), so c1's stubs may be wide at the contacted pitch; the X column ends
    # the strip with licon_in_diff sideways (licon.5c: the rows give the larger enclosure; on the
    # nfet the cuts step in to take it sideways instead, below)
    gM, c1 = c0 + g.cg, c0 + 2 * g.cg
    gX = c1 + g.cg
    c2 = snap(gX + m + ls + R.li_width / 2)                 # X bar one li space right of gX's contact
    ee = R.licon_in_diff
    if c2 + m + ee > plan.width - g.diff_edge + 1e-6:
        raise ValueError(f"{plan.name}: output stage does not fit {SITES[data.short]} sites")
    d.strip(c0 - m - e, c2 + m + ee, on0, on1)
    d.strip(c0 - m - e, c2 + m + ee, op0, op1)
    _jog_to(d, g, core.mx_pad, gM, on1, op0)
    d.gate("NR", "nfet", gM, on0, on1, "VGND", "mx", "mb")
    d.gate("PR", "pfet", gM, op0, op1, "VPWR", "mx", "mb", cap_lo=on1)
    yo = snap(op0 - R.polycont_to_pdiff - m)
    if yo < on1 + R.polycont_to_diff + m - 1e-6:
        raise ValueError(f"{plan.name}: no room for the mb contact between the output rows")
    opad, oli = d.poly_contact(gX, yo, li_wide=False, pad_wide=False)
    d.gate("NO", "nfet", gX, on0, on1, "X", "mb", "VGND", cap_hi=opad.y0)
    d.gate("PO", "pfet", gX, op0, op1, "X", "mb", "VPWR", cap_lo=opad.y1)
    bn = d.sd_contact(c0, on0, on1, g.li_lo, None)
    bp = d.sd_contact(c0, op0, op1, None, g.li_hi)
    mb_bar = d.li_col(c0, bn.y0, bp.y1)
    d.li(mb_bar.x0, yo - R.li_width / 2, oli.x1, yo + R.li_width / 2)  # across c1's free middle
    d.sd_contact(c1, on0, on1, None, oli.y0 - ls, li_to=(-g.li_rail_half, None), li_wide=True)
    d.sd_contact(c1, op0, op1, oli.y1 + ls, None, li_to=(None, plan.height + g.li_rail_half), li_wide=True)
    # X's nfet cuts sit licon_in_diff_1dir in from the strip's end (licon.5c met sideways), so its
    # top and bottom need only licon_in_diff and the nfet holds two cuts (yield: two where they
    # fit); li1 encloses them left and right and so may reach li_lo
    xn = d.sd_contact(snap(c2 + ee - e), on0, on1, g.li_lo, None, li_wide=True)
    xp = d.sd_contact(c2, op0, op1, None, g.li_hi, outer=True)
    d.pin("X", d.li_col(c2, xn.y0, xp.y1), "output")
    return plan


CELLS = {"mux2i_1": mux2i_1, "mux2_1": mux2_1}


def plan(data) -> CellPlan:
    """The drawing plan of one tg-family cell (data: a library CellData)."""
    return plan_by_name(CELLS, "tg", data)
