"""Lab 3 cells: GDI (gate diffusion input) F1 and F2, each restored by an inverter and buffered.

The GDI cell proper is one nfet and one pfet on a shared gate G; the pfet's source is the P input,
the nfet's source the N input, their drains the GDI node n1:  n1 = G ? N : P.
  F1: G = B, P = A, N = VGND  ->  n1 = A & !B   (n1's low level is passed by the pfet: reduced)
  F2: G = A, P = VPWR, N = B  ->  n1 = !A | B   (n1's high level is passed by the nfet: reduced)
The restoring inverter (n1 -> n2) brings n1 back to full swing; F1 is an AND and F2 an OR, whose
inverses no input inversion can reach, so the output inverter (n2 -> Y) restores the polarity.

Layout, six sites, one row of columns (c: licon column, g: gate), left to right:
  left strip  (GDI pair):             c0 (N below / P above) | gG | c1 (n1 bar)
  right strip (restore + output inv): c2 (n2 bar) | gR | c3 (VGND below / VPWR above) | gO | c4 (Y bar)
The gate contact G sits left of gG (low for F1, high for F2, opposite the pin column c0 carries);
n1's contact sits in the gap between the strips, its poly jog runs under the n2 bar to gR; n2's
li1 runs across c3's free middle to the contact on gO, which has one li space to the Y bar.
n1 is labelled on li1 (its bar) so extraction keeps its name for the swing measurement.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from .frame import Draw, Geometry, logic_frame, snap, snap_down, snap_up
from .plan import CellPlan, Pin

SITES = 6


@dataclass(frozen=True)
class GdiNets:
    gate: str        # G: the pin on the shared gate
    n_src: str       # N: the nfet's source (pin or VGND)
    p_src: str       # P: the pfet's source (pin or VPWR)


FUNCTIONS = {
    "gdi_f1": GdiNets(gate="B", n_src="VGND", p_src="A"),
    "gdi_f2": GdiNets(gate="A", n_src="B", p_src="VPWR"),
    # lab 5: the GDI multiplexer, n1 = S ? A1 : A0 (both levels reduced), restored by the same two inverters
    "gdi_mux2_1": GdiNets(gate="S", n_src="A1", p_src="A0"),
}


def _w(data, key: str) -> float:
    return float(data.devices[key]["w"])


def _new(data) -> CellPlan:
    from ..rules import rules
    return CellPlan(name=data.name, width=snap(SITES * rules().template["row"]["site_width"]), height=data.height)


@dataclass(frozen=True)
class Cols:
    c0: float
    gG: float
    c1: float
    c2: float
    gR: float
    c3: float
    gO: float
    c4: float


def _columns(g: Geometry) -> Cols:
    """x of every licon column and gate; only the two gaps are wider than the contacted pitch."""
    R = g.R
    m, e = R.licon_size / 2, R.licon_in_diff_1dir
    c0 = snap(g.diff_edge + e + m)
    gG, c1 = c0 + g.cg, c0 + 2 * g.cg
    # n1's contact in the gap: a poly space right of gG's poly, polycont_to_diff left of the right strip
    xn1 = snap(gG + R.poly_width / 2 + R.poly_space + m + R.licon_in_poly)
    right0 = snap(xn1 + m + R.polycont_to_pdiff)              # left end of the right strip
    c2 = snap(right0 + e + m)
    # c2 and c3 both carry li1 wide around their cuts (two cuts in the output rows): one li space apart
    wide = R.licon_size + 2 * R.li_over_licon_1dir
    c3 = snap(c2 + max(2 * g.cg, wide + R.li_space))
    gR, gO = snap((c2 + c3) / 2), c3 + g.cg
    # Y's bar one li space right of the contact on gO (one cut wide li1)
    c4 = snap(gO + m + R.li_space + R.li_width / 2)
    return Cols(c0, gG, c1, c2, gR, c3, gO, c4)


def plan(data) -> CellPlan:
    if data.short in OWN_PLANS:          # lab 4 cells with a layout of their own (below)
        return OWN_PLANS[data.short](data)
    try:
        nets = FUNCTIONS[data.short]
    except KeyError:
        raise ValueError(f"gdi family has no cell {data.short}") from None
    plan = _new(data)
    out = data.outputs[0]            # Y (lab 3) or X (lab 5: the kit's mux2 names it X)
    g = logic_frame(plan)
    d, R = Draw(plan, g), g.R
    m, e, ls, le = R.licon_size / 2, R.licon_in_diff_1dir, R.li_space, R.li_over_licon_1dir
    x = _columns(g)
    if x.c4 + m + e > plan.width - g.diff_edge + 1e-6:
        raise ValueError(f"{plan.name}: columns do not fit {SITES} sites")
    top = plan.height
    # ---- strips: GDI pair (left), restoring + output inverter (right, one width per row)
    wg_n, wg_p = _w(data, "nfet"), _w(data, "pfet")
    wo_n, wo_p = _w(data, "nfet_out"), _w(data, "pfet_out")
    gn0, gn1, gp0, gp1 = g.ndiff_lo, g.ndiff_lo + wg_n, g.pdiff_hi - wg_p, g.pdiff_hi
    on0, on1, op0, op1 = g.ndiff_lo, g.ndiff_lo + wo_n, g.pdiff_hi - wo_p, g.pdiff_hi
    if on1 > g.ndiff_hi + 1e-6 or op0 < g.pdiff_lo - 1e-6:
        raise ValueError(f"{plan.name}: output devices do not fit the frame's bands")
    d.strip(x.c0 - m - e, x.c1 + m + e, gn0, gn1)
    d.strip(x.c0 - m - e, x.c1 + m + e, gp0, gp1)
    d.strip(x.c2 - m - e, x.c4 + m + e, on0, on1)
    d.strip(x.c2 - m - e, x.c4 + m + e, op0, op1)

    # ---- G: contact left of gG, low when the pin column c0 carries P (above), high otherwise
    g_low = nets.p_src != "VPWR"
    yg = snap(gn1 + R.polycont_to_diff + m) if g_low else snap(gp0 - R.polycont_to_pdiff - m)
    n_li = None
    if g_low and nets.n_src != "VGND":
        # both sources are pins (the mux): G's li keeps a li space above N's contact wire
        n_li = d.sd_contact(x.c0, gn0, gn1, g.li_lo, None)
        yg = max(yg, snap_up(n_li.y1 + ls + m + le))
    xg = max(g.npc_edge, x.c0)
    gpad, gli = d.poly_contact(xg, yg, li_wide=False, pad_wide=False)
    d.poly(gpad.x0, gpad.y0, x.gG + R.poly_width / 2, gpad.y1)
    d.gate("NG", "nfet", x.gG, gn0, gn1, "n1", nets.gate, nets.n_src)
    d.gate("PG", "pfet", x.gG, gp0, gp1, "n1", nets.gate, nets.p_src, cap_lo=gn1)
    g_pin = d.li(g.li_edge, gli.y0, gli.x1, gli.y1)
    d.pin(nets.gate, g_pin, "input")

    # ---- c0: N (below) and P (above); a rail source runs into its rail, a pin source is a stub
    if nets.n_src == "VGND":
        d.sd_contact(x.c0, gn0, gn1, None, g_pin.y0 - ls, li_to=(-g.li_rail_half, None), li_wide=True)
    else:
        s = n_li or d.sd_contact(x.c0, gn0, gn1, g.li_lo, None)
        d.pin(nets.n_src, d.li_col(x.c0, s.y0, max(s.y1, g_pin.y0 - ls)), "input")
    if nets.p_src == "VPWR":
        d.sd_contact(x.c0, gp0, gp1, g_pin.y1 + ls, None, li_to=(None, top + g.li_rail_half), li_wide=True)
    else:
        s = d.sd_contact(x.c0, gp0, gp1, None, g.li_hi)
        d.pin(nets.p_src, d.li_col(x.c0, g_pin.y1 + ls, s.y1), "input")

    # ---- n1: bar on c1; contact in the gap, poly jog under the n2 bar to gR
    bn = d.sd_contact(x.c1, gn0, gn1, g.li_lo, None)
    bp = d.sd_contact(x.c1, gp0, gp1, None, g.li_hi)
    n1_bar = d.li_col(x.c1, bn.y0, bp.y1)
    xn1 = snap(x.gG + R.poly_width / 2 + R.poly_space + m + R.licon_in_poly)
    # the jog's poly keeps poly_to_diff off the right strip's rows
    jog_lo, jog_hi = on1 + R.poly_to_diff, op0 - R.poly_to_diff
    yn1 = snap(jog_hi - R.poly_width / 2) if g_low else snap(jog_lo + R.poly_width / 2)
    # the contact sits over the left strip's end: polycont_to_diff above its nfet row, licon.9 below its pfet row
    yn1 = min(max(yn1, snap(gn1 + R.polycont_to_diff + m)), snap(gp0 - R.polycont_to_pdiff - m))
    # keep n1's npc an npc space (corner to corner) from G's
    npc = 2 * (m + R.npc_over_licon)
    gx = max(0.0, xn1 - xg - npc)
    if math.hypot(gx, max(0.0, abs(yn1 - yg) - npc)) < R.npc_space - 1e-6:
        dy = npc + math.sqrt(max(0.0, R.npc_space ** 2 - gx ** 2))
        yn1 = snap_up(yg + dy) if g_low else snap_down(yg - dy)
    npad, nli = d.poly_contact(xn1, yn1, li_wide=False, pad_wide=False)
    jy = min(max(yn1, jog_lo + R.poly_width / 2), jog_hi - R.poly_width / 2)
    d.poly(npad.x0, jy - R.poly_width / 2, x.gR, jy + R.poly_width / 2)
    d.poly(npad.x0, min(npad.y0, jy - R.poly_width / 2), npad.x1, max(npad.y1, jy + R.poly_width / 2))
    d.li(n1_bar.x0, nli.y0, nli.x1, nli.y1)                             # pad li into the bar
    plan.pins.append(Pin("n1", "li1", n1_bar, "internal", "internal"))

    # ---- restoring inverter (gR: n1 -> n2) and output inverter (gO: n2 -> Y)
    d.gate("NR", "nfet", x.gR, on0, on1, "VGND", "n1", "n2")
    d.gate("PR", "pfet", x.gR, op0, op1, "VPWR", "n1", "n2", cap_lo=on1)
    # n2's contact on gO, in the band between the wide rows (further from the pfet row: licon.9)
    yo = snap(op0 - R.polycont_to_pdiff - m)
    if yo < on1 + R.polycont_to_diff + m - 1e-6:
        raise ValueError(f"{plan.name}: no room for the n2 contact between the output rows")
    opad, oli = d.poly_contact(x.gO, yo, li_wide=False, pad_wide=False)
    d.gate("NO", "nfet", x.gO, on0, on1, out, "n2", "VGND", cap_hi=opad.y0)
    d.gate("PO", "pfet", x.gO, op0, op1, out, "n2", "VPWR", cap_lo=opad.y1)
    # two cuts where the rows allow: the bars enclose their cuts sideways near the rails
    b2n = d.sd_contact(x.c2, on0, on1, g.li_lo, None, li_wide=True)
    b2p = d.sd_contact(x.c2, op0, op1, None, g.li_hi)
    n2_bar = d.li_col(x.c2, b2n.y0, b2p.y1)
    d.li(n2_bar.x0, yo - R.li_width / 2, oli.x1, yo + R.li_width / 2)  # across c3's free middle
    # supply stubs end flush with their cuts, a li space clear of n2's contact
    d.sd_contact(x.c3, on0, on1, None, oli.y0 - ls, li_to=(-g.li_rail_half, None), li_wide=True)
    d.sd_contact(x.c3, op0, op1, oli.y1 + ls, None, li_to=(None, top + g.li_rail_half), li_wide=True)
    yn = d.sd_contact(x.c4, on0, on1, g.li_lo, None, li_wide=True)
    yp = d.sd_contact(x.c4, op0, op1, None, g.li_hi)
    d.pin(out, d.li_col(x.c4, yn.y0, yp.y1), "output")
    return plan


CELLS = {short: plan for short in FUNCTIONS}


# ------------------------------------------------------------------------------ lab 4: GDI AND2
AND2_SITES = 5


def and2_1(data) -> CellPlan:
    """X = A & B in five sites: input inverter bb = !B, GDI pair (G = A, P = VPWR, N = bb) gives
    n1 = A ? !B : 1 = !(A & B) (its 1 passed by the nfet: reduced), output inverter n1 -> X.

    Columns (c: licon column, g: gate), left strip = input and output inverter sharing a rail column:
      c0 (bb / bb) | gB | c1 (VGND / VPWR) | gO | c2 (X bar)   gap   c3 (n1 bar) | gA | c4 (bb / VPWR)
    The B contact sits in c0's free middle (pin B runs right across c1's free middle); n1's
    contact sits on its bar and its poly runs left through the gap, under the X bar, to gO; A's
    contact sits right of gA, whose poly steps round n1's pad. bb: c0's two stubs and c4's nfet
    stub are joined in met1 (an upright over c0, a bar over the nfet row), since li1 has no way
    past B's contact or the X and n1 bars.
    """
    plan = CellPlan(name=data.name, width=snap(AND2_SITES * _site()), height=data.height)
    g = logic_frame(plan)
    d, R = Draw(plan, g), g.R
    m, e, ee, ls = R.licon_size / 2, R.licon_in_diff_1dir, R.licon_in_diff, R.li_space
    pw, top = R.poly_width, plan.height
    # ---- columns: contacted pitch 2*cg, strip ends with licon_in_diff sideways (outer columns)
    c0 = snap(g.diff_edge + ee + m)
    gB, c1, gO, c2 = c0 + g.cg, c0 + 2 * g.cg, c0 + 3 * g.cg, c0 + 4 * g.cg
    c3 = snap(c2 + 2 * (m + ee) + R.diff_space)
    gA, c4 = c3 + g.cg, c3 + 2 * g.cg
    if c4 + m + ee > plan.width - g.diff_edge + 1e-6:
        raise ValueError(f"{plan.name}: columns do not fit {AND2_SITES} sites")
    # ---- strips: inverters (left, one width per row), GDI pair (right)
    wi_n, wi_p, wg_n, wg_p = _w(data, "nfet_inv"), _w(data, "pfet_inv"), _w(data, "nfet"), _w(data, "pfet")
    ln0, ln1, lp0, lp1 = g.ndiff_lo, g.ndiff_lo + wi_n, g.pdiff_hi - wi_p, g.pdiff_hi
    rn0, rn1, rp0, rp1 = g.ndiff_lo, g.ndiff_lo + wg_n, g.pdiff_hi - wg_p, g.pdiff_hi
    for y0, y1 in ((ln0, ln1), (lp0, lp1)):
        d.strip(c0 - m - ee, c2 + m + ee, y0, y1)
    for y0, y1 in ((rn0, rn1), (rp0, rp1)):
        d.strip(c3 - m - ee, c4 + m + ee, y0, y1)
    # ---- B: contact in c0's free middle (left strip band), li1 pin across c1's middle
    yb = snap(ln1 + R.polycont_to_diff + m)
    if yb + m + R.polycont_to_pdiff > lp0 + 1e-6:
        raise ValueError(f"{plan.name}: no room for B's contact between the inverter rows")
    xb = max(g.npc_edge, c0)
    bpad, bli = d.poly_contact(xb, yb, li_wide=True, pad_wide=False)
    d.poly(bpad.x0, bpad.y0, gB + pw / 2, bpad.y1)
    b_pin = d.li(g.li_edge, bli.y0, c1 + m + R.li_over_licon_1dir, bli.y1)
    d.pin("B", b_pin, "input")
    d.gate("NI", "nfet", gB, ln0, ln1, "VGND", "B", "bb")
    d.gate("PI", "pfet", gB, lp0, lp1, "VPWR", "B", "bb", cap_lo=ln1)
    # ---- A: contact right of gA, high in the right band (licon.9 under the GDI pfet); the pfet
    # part of gA runs down into its pad, the nfet part steps right round n1's pad below it
    ya = snap(rp0 - R.polycont_to_pdiff - m)
    xa = snap(plan.width - g.npc_edge)
    apad, ali = d.poly_contact(xa, ya, li_wide=False, pad_wide=False)
    d.gate("PG", "pfet", gA, rp0, rp1, "VPWR", "A", "n1", cap_lo=apad.y0)
    d.poly(gA - pw / 2, apad.y0, apad.x1, apad.y1)
    # ---- n1: pad on its bar, a poly space under A's pad; poly row left to gO through the gap
    n_pad_h = m + R.licon_in_poly                               # pad_wide: licon_in_poly above/below
    yn = snap(apad.y0 - R.poly_space - n_pad_h)
    npad, nli = d.poly_contact(c3, yn, li_wide=False, pad_wide=True)
    row_hi = min(npad.y1, lp0 - R.poly_to_diff)
    row_lo = row_hi - pw
    if row_lo < npad.y0 - 1e-6 or row_lo < ln1 + R.poly_to_diff - 1e-6:
        raise ValueError(f"{plan.name}: n1's poly row does not fit the left band and n1's pad")
    d.poly(gO - pw / 2, row_lo, npad.x0, row_hi)
    d.gate("NO", "nfet", gO, ln0, ln1, "X", "n1", "VGND", cap_hi=row_hi)
    d.gate("PO", "pfet", gO, lp0, lp1, "X", "n1", "VPWR", cap_lo=row_lo)
    # gA's nfet part: up to a jog a poly space under n1's pad, right to an upright a poly space
    # clear of n1's pad, up into A's pad
    jy1 = snap(npad.y0 - R.poly_space)
    if jy1 - pw < rn1 + R.poly_to_diff - 1e-6:
        raise ValueError(f"{plan.name}: no room for gA's jog over the GDI nfet")
    ux0 = snap(npad.x1 + R.poly_space)
    if ux0 + pw > plan.width - g.poly_edge + 1e-6:
        raise ValueError(f"{plan.name}: gA's upright does not fit right of n1's pad")
    d.gate("NG", "nfet", gA, rn0, rn1, "bb", "A", "n1", cap_hi=jy1)
    d.poly(gA - pw / 2, jy1 - pw, ux0 + pw, jy1)
    d.poly(ux0, jy1 - pw, ux0 + pw, apad.y1)
    # npc of the two pads as one shape (they are closer than an npc space)
    grow = R.npc_over_licon
    d.add("npc", npad.cx - m - grow, npad.cy - m - grow, apad.cx + m + grow, apad.cy + m + grow)
    d.pin("A", ali, "input")
    # ---- li1 columns
    # c0: bb stubs a li space clear of B's pin
    bbn = d.sd_contact(c0, ln0, ln1, g.li_lo, b_pin.y0 - ls, outer=True, li_wide=True)
    bbp = d.sd_contact(c0, lp0, lp1, b_pin.y1 + ls, g.li_hi, outer=True, li_to=(b_pin.y1 + ls, None))
    # c1: supply stubs into the rails, a li space clear of B's pin
    d.sd_contact(c1, ln0, ln1, None, b_pin.y0 - ls, li_to=(-g.li_rail_half, None))
    d.sd_contact(c1, lp0, lp1, b_pin.y1 + ls, None, li_to=(None, top + g.li_rail_half))
    # c2: X bar (wide round its nfet cuts, so two fit above li_lo)
    xn = d.sd_contact(c2, ln0, ln1, g.li_lo, None, outer=True, li_wide=True)
    xp = d.sd_contact(c2, lp0, lp1, None, g.li_hi, outer=True)
    d.pin("X", d.li_col(c2, xn.y0, xp.y1), "output")
    # c3: n1 bar (its pad's li lies on it)
    nn = d.sd_contact(c3, rn0, rn1, g.li_lo, None, outer=True)
    np_ = d.sd_contact(c3, rp0, rp1, None, g.li_hi, outer=True)
    n1_bar = d.li_col(c3, nn.y0, np_.y1)
    plan.pins.append(Pin("n1", "li1", n1_bar, "internal", "internal"))
    # c4: bb stub (nfet) a li space under A's pin, VPWR stub (pfet) into the rail
    bbr = d.sd_contact(c4, rn0, rn1, g.li_lo, None, outer=True)
    d.sd_contact(c4, rp0, rp1, ali.y1 + ls, None, li_to=(None, top + g.li_rail_half), outer=True, li_wide=True)
    # ---- bb in met1: bar over the nfet row from c0 to c4, upright over c0 up to its pfet stub
    _bb_met1(d, g, c0, c4, bbn, bbp, bbr)
    return plan


def _site() -> float:
    from ..rules import rules
    return rules().template["row"]["site_width"]


def _bb_met1(d: Draw, g: Geometry, x0: float, x1: float, bbn, bbp, bbr) -> None:
    """bb in met1: mcons on the three stubs, a bar a met1 space above the VGND rail, an upright."""
    R = d.R
    s, h, ey, ex = R.mcon_size, R.mcon_size / 2, R.met1_over_mcon, R.met1_over_mcon_1dir
    yb = snap_up(g.rail_half + g.met1_space + ey)                     # mcon bottom of the bar
    for b in (bbn, bbr):
        if yb < b.y0 - 1e-6 or yb + s > b.y1 + 1e-6:
            raise ValueError(f"{d.plan.name}: bb's nfet stub cannot hold the met1 bar's mcon")
    # two mcons on the pfet stub (yield: two cuts on a hop where they fit), the upright ending
    # met1_over_mcon_1dir past the upper one and a met1 space under the VPWR rail
    yt = snap_down(min(bbp.y1, d.plan.height - g.rail_half - g.met1_space - ex) - s)
    yt2 = snap_down(yt - s - g.mcon_space)
    if yt2 < bbp.y0 - 1e-6:
        raise ValueError(f"{d.plan.name}: bb's pfet stub cannot hold two mcons")
    for x, y in ((x0, yb), (x1, yb), (x0, yt), (x0, yt2)):
        d.add("mcon", x - h, y, x + h, y + s)
    d.add("met1", x0 - h - ex, yb - ey, x1 + h + ex, yb + s + ey)
    d.add("met1", x0 - h - ey, yb - ey, x0 + h + ey, yt + s + ex)


OWN_PLANS = {"gdi_and2_1": and2_1}
CELLS.update(OWN_PLANS)
