"""Lab 3 cells: GDI (gate diffusion input) F1 and F2, restored by inverters.

The GDI cell proper is one nfet and one pfet on a shared gate G; the pfet's source is the P input,
the nfet's source the N input, their drains the GDI node n1:  n1 = G ? N : P.
  F2: G = A, P = VPWR, N = B  ->  n1 = !A | B   (n1's high level is passed by the nfet: reduced)
The restoring inverter (n1 -> n2) brings n1 back to full swing (its switching point is low, with
the hvt pfet, so it reads an nfet-passed 1); F2 is an OR, whose inverse no input inversion can
reach, so the output inverter (n2 -> Y) restores the polarity.
  F1 (Y = A & !B): F1's own node (G = B, P = A, N = VGND) passes its 0 through the hvt pfet, which
stops near 0.9 V, above that switching point, when A falls with B = 0. So gdi_f1 is Y = !(!A | B):
the F2 node (n1 = !A | B = !Y, only nfet-passed 1s reduced) and ONE inverter n1 -> Y, which is both
the restoring inverter and the input/output inversion the function needs.

Layout, one row of columns (c: licon column, g: gate), left to right:
  left strip  (GDI pair):             c0 (N below / P above) | gG | c1 (n1 bar)
  right strip (restore + output inv): c2 (n2 bar) | gR | c3 (VGND below / VPWR above) | gO | c4 (Y bar)
  (one inverter, gdi_f1: c2 (Y bar) | gR | c3 (VGND / VPWR), in as few sites as that needs)
The gate contact G sits left of gG (low when P is a pin, high otherwise, opposite the pin column
c0 carries); n1's contact sits in the gap between the strips, its poly jog runs under the c2 bar
to gR; n2's li1 runs across c3's free middle to the contact on gO, which has one li space to the
Y bar. n1 is labelled on li1 (its bar) so extraction keeps its name for the swing measurement.
The GDI mux (lab 5, G = S, P = A0, N = A1) cannot be restored by an inverter (its pfet-passed 0 and
nfet-passed 1 overlap at ss, so no switching point reads both): lab 5's mux is cells/gdimux.py, two
such GDI cells on true and inverted data into a restoring latch.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from .frame import Draw, Geometry, geometry, logic_frame, snap, snap_down, snap_up
from .plan import CellPlan, Pin

SITES = 6


@dataclass(frozen=True)
class GdiNets:
    gate: str        # G: the pin on the shared gate
    n_src: str       # N: the nfet's source (pin or VGND)
    p_src: str       # P: the pfet's source (pin or VPWR)
    inverters: int = 2   # 1: the restoring inverter drives the output (the function's complement is GDI-made)


FUNCTIONS = {
    # F1's own node (G = B, P = A, N = VGND) passes its 0 through the hvt pfet, which the restoring
    # inverter misreads after A falls; A & !B = !(!A | B) is F2's core (G = A, P = VPWR, N = B: only
    # nfet-passed 1s) and one restoring inverter, which also gives the inversion the function needs
    "gdi_f1": GdiNets(gate="A", n_src="B", p_src="VPWR", inverters=1),
    "gdi_f2": GdiNets(gate="A", n_src="B", p_src="VPWR"),
}


def _w(data, key: str) -> float:
    return float(data.devices[key]["w"])


def _new(data, sites: int = SITES) -> CellPlan:
    return CellPlan(name=data.name, width=snap(sites * _site()), height=data.height)


def _sites(data, nets: GdiNets) -> int:
    """Six sites for GDI pair + two inverters; the one-inverter form ends after c3's strip end."""
    if nets.inverters == 2:
        return SITES
    g = geometry(data.height)
    x, R = _columns(g), g.R
    return math.ceil((x.c3 + R.licon_size / 2 + R.licon_in_diff_1dir + g.diff_edge) / _site() - 1e-6)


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


def _columns(g: Geometry, x0: float | None = None) -> Cols:
    """x of every licon column and gate; only the two gaps are wider than the contacted pitch.
    x0: where the GDI strip starts (default the cell's diffusion keep-out; OR2 puts its input
    inverter left of it)."""
    R = g.R
    m, e = R.licon_size / 2, R.licon_in_diff_1dir
    c0 = snap((g.diff_edge if x0 is None else x0) + e + m)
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
    plan = _new(data, _sites(data, nets))
    out = data.outputs[0]            # Y (lab 3)
    g = logic_frame(plan)
    _gdi(Draw(plan, g), g, _columns(g), data, nets, out)
    return plan


def _gdi(d: Draw, g: Geometry, x: Cols, data, nets: GdiNets, out: str, gate_from: float | None = None) -> None:
    """The GDI pair and its inverter(s) on columns x. gate_from: None, G is an input pin whose li1
    runs to the cell's left edge; else G is an internal net whose li1 runs left to that x (a bar)."""
    plan, R = d.plan, g.R
    m, e, ls, le = R.licon_size / 2, R.licon_in_diff_1dir, R.li_space, R.li_over_licon_1dir
    last = x.c4 if nets.inverters == 2 else x.c3
    if last + m + e > plan.width - g.diff_edge + 1e-6:
        raise ValueError(f"{plan.name}: columns do not fit {round(plan.width / _site())} sites")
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
    d.strip(x.c2 - m - e, last + m + e, on0, on1)
    d.strip(x.c2 - m - e, last + m + e, op0, op1)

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
    g_pin = d.li(g.li_edge if gate_from is None else gate_from, gli.y0, gli.x1, gli.y1)
    if gate_from is None:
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
    if nets.inverters == 1:
        _output_inverter(d, g, x, out, (on0, on1, op0, op1))
        return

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


def _output_inverter(d: Draw, g: Geometry, x: Cols, out: str, rows: tuple) -> None:
    """One inverter (gR: n1 -> out): the output bar on c2 (over n1's poly jog), supplies on c3."""
    on0, on1, op0, op1 = rows
    top = d.plan.height
    d.gate("NO", "nfet", x.gR, on0, on1, "VGND", "n1", out)
    d.gate("PO", "pfet", x.gR, op0, op1, "VPWR", "n1", out, cap_lo=on1)
    yn = d.sd_contact(x.c2, on0, on1, g.li_lo, None, li_wide=True)
    yp = d.sd_contact(x.c2, op0, op1, None, g.li_hi)
    d.pin(out, d.li_col(x.c2, yn.y0, yp.y1), "output")
    d.sd_contact(x.c3, on0, on1, None, None, li_to=(-g.li_rail_half, None), li_wide=True)
    d.sd_contact(x.c3, op0, op1, None, None, li_to=(None, top + g.li_rail_half), li_wide=True)


CELLS = {short: plan for short in FUNCTIONS}


# ------------------------------------------------------------------------------ lab 4: GDI AND2
def and2_1(data) -> CellPlan:
    """X = A & B in six sites (max_sites of its data): input inverter bb = !B, GDI pair (G = A,
    P = VPWR, N = bb) gives n1 = A ? !B : 1 = !(A & B), restored by a pfet gated by B from VPWR to
    n1 (n1's 1 for A = 1, B = 0, which the GDI nfet alone passes a threshold short, comes full
    through it), output inverter n1 -> X.

    Columns (c: licon column, g: gate), left strip = output and input inverter sharing a rail column:
      c0 (X / X) | gO | c1 (VGND / VPWR) | gB | c2 (bb / bb)   gap   [cP (- / VPWR) | gP] c3 (n1 bar) | gA | c4 (bb / VPWR)
    The right strip's pfet row starts one contacted pitch left of its nfet row: the restoring pfet
    (gate gP) shares n1's column with the GDI pfet. B's poly runs from gB along the band, through
    c2's free middle and the gap, into gP; B's one contact (its pin) sits under the pfet row left
    of gP, a li space from n1's bar. n1's contact sits in c0's free middle, its poly into gO, its
    li1 row along the band (across c1's and c2's free middles, over B's poly) into n1's bar on c3.
    gA runs straight from the GDI nfet (full band height) into A's contact right of it. X's stubs
    and bb's (c2's two and c4's nfet stub) are joined in met1, which the n1 row crosses: X by an
    upright over c0 that ends at the foot of its pfet stub (the pin, with room above for the
    router's via), bb by an upright over c2 and a bar over the nfet row.
    Why the restoring pfet: without it n1's 1 for A = 1, B = 0 crept up through the GDI nfet for
    microseconds (1.1 V a few ns after B fell, 1.6 V at rest, 2.0 V pushed by A's rise at tt), so
    X's delay on B's rise depended on how long B had been low (0.17 / 0.22 / 0.25 ns at the
    largest slew and smallest load), and at ss the output inverter, its input near 0.9 V, drew a
    short-circuit current for microseconds after B fell. With it n1 is at the rail in every
    state: one delay, no static current, and B's fall no longer waits for n1 to creep through the
    output inverter's switching point (the datasheet's worst arc at ss, R+C extraction: 909 ->
    303 ps, the kit and2_1's 289 through the same flow). Its cost is the sixth site, which the
    seventh transistor's contacted pitch needs.
    """
    plan = CellPlan(name=data.name, width=snap(data.max_sites * _site()), height=data.height)
    g = logic_frame(plan)
    d, R = Draw(plan, g), g.R
    m, ee, ls = R.licon_size / 2, R.licon_in_diff, R.li_space
    pw, top = R.poly_width, plan.height
    # ---- columns: contacted pitch 2*cg, strip ends with licon_in_diff sideways (outer columns)
    c0 = snap(g.diff_edge + ee + m)
    gO, c1, gB, c2 = c0 + g.cg, c0 + 2 * g.cg, c0 + 3 * g.cg, c0 + 4 * g.cg
    cP = snap(c2 + 2 * (m + ee) + R.diff_space)
    gP, c3 = cP + g.cg, cP + 2 * g.cg
    gA, c4 = c3 + g.cg, c3 + 2 * g.cg
    if c4 + m + ee > plan.width - g.diff_edge + 1e-6:
        raise ValueError(f"{plan.name}: columns do not fit {data.max_sites} sites")
    # ---- strips: inverters (left, one width per row), GDI pair and restoring pfet (right)
    wi_n, wi_p, wg_n, wg_p = _w(data, "nfet_inv"), _w(data, "pfet_inv"), _w(data, "nfet"), _w(data, "pfet")
    ln0, ln1, lp0, lp1 = g.ndiff_lo, g.ndiff_lo + wi_n, g.pdiff_hi - wi_p, g.pdiff_hi
    rn0, rn1, rp0, rp1 = g.ndiff_lo, g.ndiff_lo + wg_n, g.pdiff_hi - wg_p, g.pdiff_hi
    for y0, y1 in ((ln0, ln1), (lp0, lp1)):
        d.strip(c0 - m - ee, c2 + m + ee, y0, y1)
    d.strip(c3 - m - ee, c4 + m + ee, rn0, rn1)
    d.strip(cP - m - ee, c4 + m + ee, rp0, rp1)
    # ---- n1: contact in c0's free middle (left band), poly into gO, li1 row along the band
    yn = snap(ln1 + R.polycont_to_diff + m)
    if yn + m + R.polycont_to_pdiff > lp0 + 1e-6:
        raise ValueError(f"{plan.name}: no room for n1's contact between the inverter rows")
    npad, nli = d.poly_contact(max(g.npc_edge, c0), yn, li_wide=True, pad_wide=False)
    d.poly(npad.x0, npad.y0, gO + pw / 2, npad.y1)
    d.gate("NO", "nfet", gO, ln0, ln1, "VGND", "n1", "X")
    d.gate("PO", "pfet", gO, lp0, lp1, "VPWR", "n1", "X", cap_lo=ln1)
    # ---- B: gB, a poly row along the band (poly_to_diff clear of both left rows) through c2's
    # middle and the gap into gP; the contact under the right pfet row (licon.9), left of gP so
    # its li1 keeps a li space from n1's bar on c3
    d.gate("NI", "nfet", gB, ln0, ln1, "bb", "B", "VGND")
    d.gate("PI", "pfet", gB, lp0, lp1, "bb", "B", "VPWR", cap_lo=ln1)
    row_lo, row_hi = snap(yn - pw / 2), snap(yn + pw / 2)
    if row_lo < max(ln1, rn1) + R.poly_to_diff - 1e-6 or row_hi > lp0 - R.poly_to_diff + 1e-6:
        raise ValueError(f"{plan.name}: B's poly row does not fit the band")
    d.poly(gB - pw / 2, row_lo, gP + pw / 2, row_hi)
    ybp = snap_down(rp0 - R.polycont_to_pdiff - m)
    xbp = snap_down(c3 - R.li_width / 2 - ls - m)
    bpad, bli = d.poly_contact(xbp, ybp, li_wide=False, pad_wide=False)
    if bpad.y0 < row_hi + R.poly_space - 1e-6:
        raise ValueError(f"{plan.name}: B's contact pad is within a poly space of B's row")
    d.gate("PB", "pfet", gP, rp0, rp1, "n1", "B", "VPWR", cap_lo=row_lo)     # through the pad
    if bpad.x1 < gP - pw / 2 + 1e-6:
        raise ValueError(f"{plan.name}: B's contact pad does not reach gP")
    d.pin("B", bli, "input")
    # ---- A: contact right of gA, high in the right band (licon.9 under the GDI pfet); gA runs
    # straight from the GDI nfet up into its pad and on into the GDI pfet
    ya = snap(rp0 - R.polycont_to_pdiff - m)
    apad, ali = d.poly_contact(snap(plan.width - g.npc_edge), ya, li_wide=False, pad_wide=False)
    d.gate("PG", "pfet", gA, rp0, rp1, "VPWR", "A", "n1", cap_lo=apad.y0)
    d.gate("NG", "nfet", gA, rn0, rn1, "bb", "A", "n1", cap_hi=apad.y0)
    d.poly(gA - pw / 2, apad.y0, apad.x1, apad.y1)
    d.pin("A", ali, "input")
    # ---- li1 columns, every stub a li space clear of n1's row
    # c0: X stubs (joined in met1 below); the pfet stub is the pin
    xn = d.sd_contact(c0, ln0, ln1, g.li_lo, nli.y0 - ls, outer=True, li_wide=True)
    xp = d.sd_contact(c0, lp0, lp1, nli.y1 + ls, g.li_hi, outer=True, li_to=(nli.y1 + ls, None))
    d.pin("X", xp, "output")
    # c1: supply stubs into the rails
    d.sd_contact(c1, ln0, ln1, None, nli.y0 - ls, li_to=(-g.li_rail_half, None))
    d.sd_contact(c1, lp0, lp1, nli.y1 + ls, None, li_to=(None, top + g.li_rail_half))
    # c2: bb stubs (joined in met1 below)
    bbn = d.sd_contact(c2, ln0, ln1, g.li_lo, nli.y0 - ls, outer=True, li_wide=True)
    bbp = d.sd_contact(c2, lp0, lp1, nli.y1 + ls, g.li_hi, outer=True, li_to=(nli.y1 + ls, None))
    # cP: the restoring pfet's VPWR stub into the rail, a li space above B's contact
    d.sd_contact(cP, rp0, rp1, bli.y1 + ls, None, li_to=(None, top + g.li_rail_half), outer=True)
    # c3: n1 bar, which n1's row from c0 reaches
    nn = d.sd_contact(c3, rn0, rn1, g.li_lo, None, outer=True)
    np_ = d.sd_contact(c3, rp0, rp1, None, g.li_hi)
    n1_bar = d.li_col(c3, nn.y0, np_.y1)
    d.li(nli.x0, nli.y0, n1_bar.x1, nli.y1)
    plan.pins.append(Pin("n1", "li1", n1_bar, "internal", "internal"))
    # c4: bb stub (nfet) a li space under A's pin, VPWR stub (pfet) into the rail
    bbr = d.sd_contact(c4, rn0, rn1, g.li_lo, None, outer=True)
    d.sd_contact(c4, rp0, rp1, ali.y1 + ls, None, li_to=(None, top + g.li_rail_half), outer=True, li_wide=True)
    # ---- met1: X's upright over c0, bb's upright over c2 and bar over the nfet row to c4
    _x_met1(d, c0, xn, xp)
    _bb_met1(d, g, c2, c4, bbn, bbp, bbr)
    return plan


def _x_met1(d: Draw, x: float, lower, upper) -> None:
    """X's two stubs joined by an upright: an mcon at the top of the nfet stub and one at the foot
    of the pfet stub (the pin), which keeps the rest of the pin free for the router's via."""
    R = d.R
    h, ey, ex = R.mcon_size / 2, R.met1_over_mcon, R.met1_over_mcon_1dir
    lo, hi = snap_down(lower.y1 - R.mcon_size), upper.y0
    for y in (lo, hi):
        d.add("mcon", x - h, y, x + h, y + R.mcon_size)
    d.add("met1", x - h - ey, lo - ex, x + h + ey, hi + R.mcon_size + ex)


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


# ------------------------------------------------------------------------------ lab 4: GDI OR2
OR2_NETS = GdiNets(gate="ab", n_src="B", p_src="VPWR")


def or2_1(data) -> CellPlan:
    """X = A | B: input inverter ab = !A, then gdi_f2's GDI pair (G = ab, P = VPWR, N = B:
    n1 = ab ? B : 1 = A | B, only its nfet-passed 1 reduced) and its two inverters n1 -> n2 -> X.

    Columns: the input inverter's strip, then gdi_f2's columns (see _columns) one diffusion space
    to its right:
      c0i (VGND below / VPWR above) | gI | c1i (ab bar)   gap   gdi_f2: c0 (B / VPWR) | gG | c1 ...
    A's contact sits in c0i's free middle (its li1 pin runs to the left edge); ab's li1 runs right
    from its bar to G's contact, which gdi_f2 puts in c0's free middle, high.
    Width: the GDI nfet (B and n1 on its two sides, neither shared) needs a strip of its own and
    the three inverter nfets two more (only two of them can share a VGND column), so the nfet row
    holds three strips: 3.24 um from the cell's left edge to its right at the least, more than
    seven sites (3.22 um), let alone the kit or2_1's five; the cell is max_sites (8) of its data wide.
    Sizes (for speed at ss): the restoring and output inverters share one strip per row, so one width
    each; 0.65 / 0.70 um (were 0.65 / 1.00; 0.69 measured below, but the strip ends 0.17 um from the
    right side, where the kit's n-implant level caps it at 0.65) put the restoring inverter's switching point lower, so
    it reads n1's nfet-passed 1 sooner (the slow arc, B rising with A = 0): 757 -> 709 ps at ss
    through our R+C extraction and characterization (0.1 ns, 5 fF), with less energy; a narrower
    pfet still (0.50) gains nothing more at ss and loses at tt (the output's rise).
    """
    sites = data.max_sites          # the width its data states
    plan = CellPlan(name=data.name, width=snap(sites * _site()), height=data.height)
    g = logic_frame(plan)
    d, R = Draw(plan, g), g.R
    m, ee, ls, pw, top = R.licon_size / 2, R.licon_in_diff, R.li_space, R.poly_width, plan.height
    # ---- input inverter strip (strip-end columns: licon_in_diff sideways, outer above/below)
    c0, c1 = snap(g.diff_edge + ee + m), snap(g.diff_edge + ee + m + 2 * g.cg)
    gI = c0 + g.cg
    wn, wp = _w(data, "nfet_in"), _w(data, "pfet_in")
    n0, n1, p0, p1 = g.ndiff_lo, g.ndiff_lo + wn, g.pdiff_hi - wp, g.pdiff_hi
    d.strip(c0 - m - ee, c1 + m + ee, n0, n1)
    d.strip(c0 - m - ee, c1 + m + ee, p0, p1)
    # A: contact in c0's free middle (polycont_to_diff above the nfet, licon.9 under the pfet)
    ya = snap(n1 + R.polycont_to_diff + m)
    if ya > p0 - R.polycont_to_pdiff - m + 1e-6:
        raise ValueError(f"{plan.name}: no room for A's contact between the input inverter's rows")
    apad, ali = d.poly_contact(max(g.npc_edge, c0), ya, li_wide=False, pad_wide=False)
    d.poly(apad.x0, apad.y0, gI + pw / 2, apad.y1)
    d.gate("NI", "nfet", gI, n0, n1, "ab", "A", "VGND", cap_hi=apad.y0)
    d.gate("PI", "pfet", gI, p0, p1, "ab", "A", "VPWR", cap_lo=apad.y1)
    a_pin = d.li(g.li_edge, ali.y0, ali.x1, ali.y1)
    d.pin("A", a_pin, "input")
    # supply stubs into the rails, a li space clear of A's pin
    d.sd_contact(c0, n0, n1, None, a_pin.y0 - ls, li_to=(-g.li_rail_half, None), outer=True, li_wide=True)
    d.sd_contact(c0, p0, p1, a_pin.y1 + ls, None, li_to=(None, top + g.li_rail_half), outer=True, li_wide=True)
    abn = d.sd_contact(c1, n0, n1, g.li_lo, None, outer=True)
    abp = d.sd_contact(c1, p0, p1, None, g.li_hi, outer=True)
    ab_bar = d.li_col(c1, abn.y0, abp.y1)
    # ---- gdi_f2's pair and inverters, a diffusion space right of the input inverter's strip
    x = _columns(g, c1 + m + ee + R.diff_space)
    _gdi(d, g, x, data, OR2_NETS, data.outputs[0], gate_from=ab_bar.x0)
    return plan


OWN_PLANS = {"gdi_and2_1": and2_1, "gdi_or2_1": or2_1}
CELLS.update(OWN_PLANS)
