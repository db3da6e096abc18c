"""Lab 7 cell: transmission-gate 4:1 multiplexer, double height (two rows, VPWR shared in the middle).

Circuit (20 transistors): select inverters S0 -> s0b and S1 -> s1b; first level, two pairs of
transmission gates steered by S0: A0 / A1 -> m0 and A2 / A3 -> m1; second level, a pair steered by
S1: m0 / m1 -> mx; mx restored by two inverters (mx -> mb -> X), so X = S1 ? (S0 ? A3 : A2) :
(S0 ? A1 : A0), buffered and non-inverting.

Layout: each row is built from the lab 2 pass-gate core (select inverter | TG | TG, tg.py) drawn
at an x offset; 12 sites.
  bottom row: core S0 (A0, A1 -> m0)              | core S1 (m0, m1 -> mx)
  top row:    core S0 without inverter (A2, A3 -> m1) | output stage (mx -> mb -> X) | crossings
The rows are joined where the middle li1 rail is open (frame.double_frame crossings): the s0b bar
(first core's column s1) runs on into the top row, the S0 gate poly runs on up from the select
inverter into the top row's S0 poly row, and the second core's mx and m1 bars run up into the
top row, where mx reaches the output stage's contact and m1 the top core's m1 bar in met1.
m0 goes from the first core to the second in met1 on the bottom row's low contact row.
"""
from __future__ import annotations

from dataclasses import dataclass

from .frame import Draw, Geometry, double_frame, row_plan, snap, stack_rows
from .plan import Box, CellPlan, Pin, plan_by_name
from .tg import _bar, _jog_to, _met1_hop

SITES = 12


def _w(data, key: str) -> float:
    return float(data.devices[key]["w"])


@dataclass
class Core:
    """Columns of one pass-gate core (absolute x, um) and the contact rows."""
    x0: float
    s0: float
    gS: float
    s1: float
    t0: float
    t1: float
    t2: float
    xr: float
    yl: float
    yh: float
    right0: float
    rli: Box              # li1 of the right s-bar contact (high row)


def core(d: Draw, g: Geometry, data, x0: float, nets: dict, inverter: bool = True,
         mx_contact: bool = False, cross: bool = False) -> tuple[Core, Box | None]:
    """The lab 2 core at offset x0: select inverter (if inverter) and two transmission gates.

    nets: S, sb (select and its inverse), A0, A1 (the pass gates' outer bars; pins if named in
    nets['pins']), mx (the middle bar). Without the inverter the S poly row starts at gS and sb's
    bar is a bare li1 column at s1: the caller brings both in from the other row.
    cross: S's gate poly and sb's bar run on to the row's top edge, into the other row.
    Returns the columns and, if mx_contact, the poly pad of a contact right of t2 on the low row.
    """
    R, plan = g.R, d.plan
    m, e, ls = R.licon_size / 2, R.licon_in_diff_1dir, R.li_space
    pw, top = R.poly_width, plan.height
    wn, wp = _w(data, "nfet"), _w(data, "pfet")
    n0, n1, p0, p1 = g.ndiff_lo, g.ndiff_lo + wn, g.pdiff_hi - wp, g.pdiff_hi
    yl = snap(n1 + R.polycont_to_diff + m)
    yh = snap(p0 - R.polycont_to_pdiff - m)
    pad_h = m + R.licon_in_poly_1dir
    s0 = snap(x0 + g.diff_edge + e + m)
    gS, s1 = s0 + g.cg, s0 + 2 * g.cg
    xsb = snap(gS + pw / 2 + R.poly_space + m + R.licon_in_poly)
    t0 = snap(max(s1 + 2 * (m + e) + R.diff_space, xsb + 2 * m + ls))
    g0, t1, g1, t2 = t0 + g.cg, t0 + 2 * g.cg, t0 + 3 * g.cg, t0 + 4 * g.cg
    xr = snap(t2 + 2 * m + ls)
    strips = ((s0, s1), (t0, t2)) if inverter else ((t0, t2),)
    for a, b in strips:
        d.strip(a - m - e, b + m + e, n0, n1)
        d.strip(a - m - e, b + m + e, p0, p1)
    jog_l = (yl - pw / 2, yl + pw / 2)
    zy0 = snap(max(jog_l[1], yl + pad_h) + R.poly_space)
    zy1 = zy0 + pw
    d.poly(gS - pw / 2, zy0, g1 + pw / 2, zy1)
    S, sb = nets["S"], nets["sb"]
    pins = nets.get("pins", ())
    if inverter:
        spad, sli = d.poly_contact(max(snap(x0 + g.npc_edge), s0), yh, li_wide=False, pad_wide=False)
        d.poly(spad.x0, spad.y0, gS + pw / 2, spad.y1)
        d.gate(f"NS{S}", "nfet", gS, n0, n1, sb, S, "VGND")
        # crossing: the select poly runs on through the middle rail into the other row
        d.gate(f"PS{S}", "pfet", gS, p0, p1, sb, S, "VPWR", cap_lo=n1, cap_hi=top if cross else None)
    else:
        d.poly(gS - pw / 2, zy0, gS + pw / 2, top)
    lpad, lli = d.poly_contact(xsb, yl, li_wide=False, pad_wide=False)
    d.poly(lpad.x0, jog_l[0], g0 + pw / 2, jog_l[1])
    jog_r = (yh - pw / 2, yh + pw / 2)
    rpad, rli = d.poly_contact(xr, yh, li_wide=False, pad_wide=False)
    d.poly(g1 - pw / 2, jog_r[0], rpad.x1, jog_r[1])
    a0, a1, mx = nets["A0"], nets["A1"], nets["mx"]
    d.gate(f"N0{mx}", "nfet", g0, n0, n1, mx, sb, a0, cap_hi=jog_l[1])
    d.gate(f"P0{mx}", "pfet", g0, p0, p1, mx, S, a0, cap_lo=zy0)
    d.gate(f"N1{mx}", "nfet", g1, n0, n1, a1, S, mx, cap_hi=zy1)
    d.gate(f"P1{mx}", "pfet", g1, p0, p1, a1, sb, mx, cap_lo=jog_r[0])
    if inverter:
        d.sd_contact(s0, n0, n1, None, None, li_to=(-g.li_rail_half, None))
        d.sd_contact(s0, p0, p1, sli.y1 + ls, None, li_to=(None, top + g.li_rail_half), li_wide=True)
        d.pin(S, d.li(snap(x0 + g.li_edge), sli.y0, sli.x1, sli.y1), "input")
        sb_bar = _bar(d, g, s1, n0, n1, p0, p1)
        if cross:
            sb_bar = d.li_col(s1, sb_bar.y0, top)
    else:
        sb_bar = d.li_col(s1, lli.y0, top)
    d.li(sb_bar.x0, lli.y0, lli.x1, lli.y1)
    for x, net in ((t0, a0), (t2, a1)):
        bar = _bar(d, g, x, n0, n1, p0, p1)
        if net in pins:
            d.pin(net, bar, "input")
    mx_bar = _bar(d, g, t1, n0, n1, p0, p1)
    if nets.get("label_mx"):
        plan.pins.append(Pin(mx, "li1", mx_bar, "internal", "internal"))
    _met1_hop(d, g, s1, rli.cx, yh)
    xpad = d.poly_contact(xr, yl, li_wide=False, pad_wide=False)[0] if mx_contact else None
    c = Core(x0, s0, gS, s1, t0, t1, t2, xr, yl, yh, snap(xr + m + R.polycont_to_pdiff), rli)
    return c, xpad


def output_stage(d: Draw, g: Geometry, data, right0: float, mx_pad: Box, mx: str, out: str) -> float:
    """mx -> mb -> out, the lab 2 mux2_1 output stage from right0; returns the right end of its strips."""
    R, plan = g.R, d.plan
    m, e, ls = R.licon_size / 2, R.licon_in_diff_1dir, R.li_space
    wn, wp = _w(data, "nfet_out"), _w(data, "pfet_out")
    on0, on1, op0, op1 = g.ndiff_lo, g.ndiff_lo + wn, g.pdiff_hi - wp, g.pdiff_hi
    c0 = snap(right0 + e + m)
    gM, c1 = c0 + g.cg, c0 + 2 * g.cg
    gX = c1 + g.cg
    c2 = snap(gX + m + ls + R.li_width / 2)
    ee = R.licon_in_diff
    d.strip(c0 - m - e, c2 + m + ee, on0, on1)
    d.strip(c0 - m - e, c2 + m + ee, op0, op1)
    _jog_to(d, g, mx_pad, gM, on1, op0)
    d.gate("NR", "nfet", gM, on0, on1, "VGND", mx, "mb")
    d.gate("PR", "pfet", gM, op0, op1, "VPWR", mx, "mb", cap_lo=on1)
    yo = snap(op0 - R.polycont_to_pdiff - m)
    if yo < on1 + R.polycont_to_diff + m - 1e-6:
        raise ValueError(f"{plan.name}: no room for the mb contact between the output rows")
    opad, oli = d.poly_contact(gX, yo, li_wide=False, pad_wide=False)
    d.gate("NO", "nfet", gX, on0, on1, out, "mb", "VGND", cap_hi=opad.y0)
    d.gate("PO", "pfet", gX, op0, op1, out, "mb", "VPWR", cap_lo=opad.y1)
    bn = d.sd_contact(c0, on0, on1, g.li_lo, None)
    bp = d.sd_contact(c0, op0, op1, None, g.li_hi)
    mb_bar = d.li_col(c0, bn.y0, bp.y1)
    d.li(mb_bar.x0, yo - R.li_width / 2, oli.x1, yo + R.li_width / 2)
    d.sd_contact(c1, on0, on1, None, oli.y0 - ls, li_to=(-g.li_rail_half, None), li_wide=True)
    d.sd_contact(c1, op0, op1, oli.y1 + ls, None, li_to=(None, plan.height + g.li_rail_half), li_wide=True)
    xn = d.sd_contact(c2, on0, on1, g.li_lo, None, outer=True)
    xp = d.sd_contact(c2, op0, op1, None, g.li_hi, outer=True)
    d.pin(out, d.li_col(c2, xn.y0, xp.y1), "output")
    return snap(c2 + m + ee)


def _drop(d: Draw, g: Geometry, x: float, y: float) -> None:
    """A li1 column from the row's top edge (a crossing) down to an mcon centred at (x, y)."""
    d.li_col(x, snap(y - d.R.mcon_size / 2), d.plan.height)


def mux4_1(data) -> CellPlan:
    from ..rules import rules
    T = rules().template
    plan = CellPlan(name=data.name, width=snap(SITES * T["row"]["site_width"]), height=data.height)
    bottom, top = row_plan(plan, "bottom"), row_plan(plan, "top")
    g = Geometry(bottom.height)
    db, dt = Draw(bottom, g), Draw(top, g)
    # bottom row: first-level core on S0 (A0, A1 -> m0), second-level core on S1 (m0, m1 -> mx)
    c1, _ = core(db, g, data, 0.0, {"S": "S0", "sb": "s0b", "A0": "A0", "A1": "A1", "mx": "m0",
                                     "pins": ("A0", "A1")}, cross=True)
    c2, _ = core(db, g, data, c1.right0, {"S": "S1", "sb": "s1b", "A0": "m0", "A1": "m1", "mx": "mx",
                                          "label_mx": True})
    if c2.right0 > plan.width + 1e-6:
        raise ValueError(f"{plan.name}: the two cores do not fit {SITES} sites")
    _met1_hop(db, g, c1.t1, c2.t0, c1.yl)                       # m0 to the second core
    for x in (c2.t1, c2.t2):                                      # mx and m1 bars cross up
        db.li_col(x, g.li_hi - g.R.li_width, bottom.height)
    # top row: first-level core on S0 without its inverter (A2, A3 -> m1), then the output stage
    c3, xpad = core(dt, g, data, 0.0, {"S": "S0", "sb": "s0b", "A0": "A2", "A1": "A3", "mx": "m1",
                                        "pins": ("A2", "A3")}, inverter=False, mx_contact=True)
    end = output_stage(dt, g, data, c3.right0, xpad, "mx", data.outputs[0])
    if end + g.R.li_space > c2.t1 - g.R.li_width / 2 + 1e-6:
        raise ValueError(f"{plan.name}: the output stage runs into the crossing columns")
    # mx (low row) from its crossing to the output stage's contact; m1 (a row between) to the top core
    ym = snap(c3.yl + g.R.mcon_size + 2 * g.R.met1_over_mcon + g.met1_space)
    _drop(dt, g, c2.t1, c3.yl)
    _met1_hop(dt, g, c3.xr, c2.t1, c3.yl)
    _drop(dt, g, c2.t2, ym)
    _met1_hop(dt, g, c3.t1, c2.t2, ym)
    double_frame(plan, crossings=[c1.s1, c2.t1, c2.t2])
    stack_rows(plan, bottom, top)
    return plan


CELLS = {"mux4_1": mux4_1}


def plan(data) -> CellPlan:
    return plan_by_name(CELLS, "tg4", data)
