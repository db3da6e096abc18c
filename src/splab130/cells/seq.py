"""Lab 12 cells: transmission-gate latch and flip-flops (two single height, two double height).

Every cell is built from two pieces of the lab 9 drawing (cells/tgfa.py), each on a strip of its own:
  block     a select inverter S -> sb and a pair of transmission gates on one shared node mx
            (nfets A0 -sb- mx -S- A1, pfets A0 -S- mx -sb- A1): S steers the pair in poly (its
            gate row through the middle band), sb by a contact left of the pair (tied into sb's
            bar) and one right of it. One gate of the pair is a latch's input gate, the other its
            feedback gate: they conduct on opposite phases, so the loop never fights the input.
  inverter  supply column | gate | output bar, its input contact over the supply column.
Nets between pieces run in met1 on the five rows of tgfa.rows (y_lo, yl, ym, yh, yt), each row
shared by nets whose spans do not meet; an mcon lands on a bar (any row) or an input contact (the
row it sits on).

  dlxtp_1   block GATE -> gn (A0 = Q feedback, A1 = D input, mx = n1) | n1 -> nb | nb -> Q
  dfxtp_1   block CLK -> ckb (A0 = D, A1 = m3, mx = m1: the master, transparent while CLK = 0)
            | m1 -> m2 | m2 -> m3
            | block ckb -> ckd (A0 = m2, A1 = s3, mx = s1: the slave, transparent while CLK = 1)
            | s1 -> Q | Q -> s3
  dfrtp_1   double height (one row would be 24 sites, too wide for the latch-up reach of the
            taps, LU.2 / LU.3): the master in the bottom row with its m1 -> m2 stage a NAND with
            RESET_B, the slave in the top row with its feedback stage Q -> s3 a NAND with RESET_B
  edfxtp_1  double height: the enable block DE -> deb (A0 = Q, A1 = D, mx = dm) and the master in
            the bottom row, the slave in the top row
The master is steered by CLK and ckb, the slave by ckb and ckd (one inverter later): at the rising
edge the master closes (CLK) before the slave opens (ckb, ckd), so D cannot race through both.
In the double-height cells the nets between the rows cross the middle rail in li1 columns
(frame.double_frame crossings): one at each side of the cell, and one above a block's right
contact or beside the outermost column.
"""
from __future__ import annotations

import dataclasses
from dataclasses import dataclass

from .frame import Draw, Geometry, double_frame, logic_frame, row_plan, snap, stack_rows
from .plan import Box, CellPlan, Pin, plan_by_name
from .tgfa import Cols, Rows, _select, columns, inverter, pass_pair, rows

# sites per cell: more than the kit neighbour where the cell needs it (stated as max_sites in its
# TOML with the reason)
SITES = {"dlxtp_1": 11, "dfxtp_1": 21, "dfrtp_1": 15, "edfxtp_1": 18}


@dataclass
class Block:
    c: Cols
    sli: Box        # S's input contact (li1, high contact row)
    sb_bar: Box
    bars: tuple     # A0, mx, A1 bars
    rli: Box        # li1 of sb's right contact (high row)
    right0: float   # where the next strip's keep-out may start
    s_pin: Box      # S's contact stretched down (clear of the VGND stub) for router access


def _wire(d: Draw, y: float, xs: list[float]) -> None:
    """A met1 row at y from the leftmost to the rightmost x, an mcon at each x (on li1 there)."""
    R = d.R
    s, ex, ey = R.mcon_size / 2, R.met1_over_mcon_1dir, R.met1_over_mcon
    for x in xs:
        d.add("mcon", x - s, y - s, x + s, y + s)
    d.add("met1", min(xs) - s - ex, y - s - ey, max(xs) + s + ex, y + s + ey)


def block(d: Draw, g: Geometry, r: Rows, x0: float, S: str, sb: str, A0: str, A1: str, mx: str,
          sb_hop: bool = True) -> Block:
    """Select inverter S -> sb and the pair (A0 -> mx while S = 0, A1 -> mx while S = 1) at x0.
    sb_hop: sb's right contact joins sb's bar in met1 on the high row (else the caller joins them)."""
    R = g.R
    c = columns(g, x0)
    sli, sb_bar, _, nstub = _select(d, g, r, c, S, sb)
    *bars, rli = pass_pair(d, g, r, c, S, sb, A0, A1, mx, rpad=True, cross=False)
    if sb_hop:
        _wire(d, r.yh, [c.s1, rli.cx])
    right0 = snap(c.xr + R.licon_size / 2 + R.polycont_to_pdiff)
    return Block(c, sli, sb_bar, tuple(bars), rli, right0, _pin_down(d, g, sli, nstub.y1))


@dataclass
class Nand:
    a_li: Box       # A's input contact (li1, over the supply column)
    b_li: Box       # B's input contact (li1, right of the strip)
    out_x: float    # the output's nfet column (an mcon lands on its stub or its jog row)
    right0: float


def nand(d: Draw, g: Geometry, r: Rows, x0: float, y_a: float, y_b: float, A: str, B: str, out: str) -> Nand:
    """out = !(A & B) at offset x0: columns c0 | gA | c1 | gB | c2. nfets VGND -A- (series node,
    no contact) -B- out; pfets VPWR -A- out -B- VPWR. out joins its pfet column c1 to its nfet
    column c2 in li1 on row y_b; A's contact sits over c0 (the supply stubs stop short of it), B's
    right of c2 (its poly jogs along y_b under the out row)."""
    R, top = g.R, d.plan.height
    m, e, ls, pw = R.licon_size / 2, R.licon_in_diff_1dir, R.li_space, R.poly_width
    c0 = snap(x0 + g.diff_edge + e + m)
    gA, c1 = c0 + g.cg, c0 + 2 * g.cg
    gB, c2 = c1 + g.cg, c1 + 2 * g.cg
    xr = snap(c2 + 2 * m + ls)
    d.strip(c0 - m - e, c2 + m + e, r.n0, r.n1)
    d.strip(c0 - m - e, c2 + m + e, r.p0, r.p1)
    apad, ali = d.poly_contact(max(snap(x0 + g.npc_edge), c0), y_a, li_wide=False, pad_wide=False)
    d.poly(apad.x0, apad.y0, gA + pw / 2, apad.y1)
    bpad, bli = d.poly_contact(xr, y_b, li_wide=False, pad_wide=False)
    d.poly(gB - pw / 2, y_b - pw / 2, bpad.x1, y_b + pw / 2)
    d.gate(f"N{out}A", "nfet", gA, r.n0, r.n1, f"{out}_n", A, "VGND")
    d.gate(f"P{out}A", "pfet", gA, r.p0, r.p1, out, A, "VPWR", cap_lo=r.n1)
    d.gate(f"N{out}B", "nfet", gB, r.n0, r.n1, out, B, f"{out}_n")
    d.gate(f"P{out}B", "pfet", gB, r.p0, r.p1, "VPWR", B, out, cap_lo=r.n1)
    d.sd_contact(c0, r.n0, r.n1, None, ali.y0 - ls, li_to=(-g.li_rail_half, None), li_wide=True)
    d.sd_contact(c0, r.p0, r.p1, ali.y1 + ls, None, li_to=(None, top + g.li_rail_half), li_wide=True)
    d.sd_contact(c2, r.p0, r.p1, None, None, li_to=(None, top + g.li_rail_half))
    pn = d.sd_contact(c2, r.n0, r.n1, g.li_lo, None)
    pp = d.sd_contact(c1, r.p0, r.p1, None, g.li_hi)
    h = R.li_width / 2
    d.li_col(c2, pn.y0, y_b + h)
    d.li_col(c1, y_b - h, pp.y1)
    d.li_row(y_b, c1 - h, c2 + h)
    return Nand(ali, bli, c2, snap(xr + m + R.polycont_to_pdiff))


def out_rows(g: Geometry, r: Rows, data) -> Rows:
    """The output inverter's rows: nfet_out / pfet_out, its input contact on ym (the widths are
    chosen so the contact keeps polycont_to_diff and polycont_to_pdiff there)."""
    R, m = g.R, g.R.licon_size / 2
    n1 = snap(r.n0 + float(data.devices["nfet_out"]["w"]))
    p0 = snap(r.p1 - float(data.devices["pfet_out"]["w"]))
    if n1 > r.ym - m - R.polycont_to_diff + 1e-6 or p0 < r.ym + m + R.polycont_to_pdiff - 1e-6 \
            or n1 > g.ndiff_hi + 1e-6 or p0 < g.pdiff_lo - 1e-6:
        raise ValueError(f"{data.name}: output devices too wide for an input contact on ym")
    return dataclasses.replace(r, n1=n1, p0=p0)


def _after(g: Geometry, bar: Box) -> float:
    """The x0 of the next strip right of an inverter whose output bar is bar."""
    R = g.R
    return snap(bar.cx + R.licon_size / 2 + R.licon_in_diff_1dir + R.diff_space - g.diff_edge)


def _pin_down(d: Draw, g: Geometry, sli: Box, nstub_top: float) -> Box:
    """An input contact's li1 stretched down (clear of the supply stub below) for router access."""
    return d.li(sli.x0, snap(nstub_top + g.R.li_space), sli.x1, sli.y1)


def _new(data) -> tuple[CellPlan, Geometry, Draw, Rows]:
    from ..rules import rules
    w = snap(SITES[data.short] * rules().template["row"]["site_width"])
    plan = CellPlan(name=data.name, width=w, height=data.height)
    g = logic_frame(plan)
    return plan, g, Draw(plan, g), rows(g, data)


def _fits(plan: CellPlan, g: Geometry, right: float) -> None:
    if right > plan.width - g.diff_edge + 1e-6:
        raise ValueError(f"{plan.name}: the strips end at {right:.3f}, beyond {plan.width:.3f} less the keep-out")


def _strip_end(g: Geometry, bar: Box) -> float:
    R = g.R
    return snap(bar.cx + R.licon_size / 2 + R.licon_in_diff_1dir)


def dlxtp_1(data) -> CellPlan:
    plan, g, d, r = _new(data)
    b = block(d, g, r, 0.0, "GATE", "gn", "Q", "D", "n1")
    q_bar, n1_bar, d_bar = b.bars
    li1, nb_bar = inverter(d, g, r, b.right0, r.yl, "n1", "nb")
    li2, out_bar = inverter(d, g, out_rows(g, r, data), _after(g, nb_bar), r.ym, "nb", "Q")
    _fits(plan, g, _strip_end(g, out_bar))
    d.pin("GATE", b.s_pin, "input")
    d.pin("D", d_bar, "input")
    d.pin("Q", out_bar, "output")
    _wire(d, r.yl, [n1_bar.cx, li1.cx])                # n1 to the storage inverter
    _wire(d, r.ym, [nb_bar.cx, li2.cx])                # nb to the output inverter
    _wire(d, r.y_lo, [q_bar.cx, out_bar.cx])           # Q back to the feedback gate
    return plan


def dfxtp_1(data) -> CellPlan:
    plan, g, d, r = _new(data)
    m = _master_slave(plan, g, d, r, data, 0.0, "D")
    d.pin("D", m["din_bar"], "input")
    return plan


def _double(data) -> tuple[CellPlan, CellPlan, CellPlan, Geometry, Draw, Draw, Rows]:
    from ..rules import rules
    T = rules().template
    plan = CellPlan(name=data.name, width=snap(SITES[data.short] * T["row"]["site_width"]), height=data.height)
    bottom, top = row_plan(plan, "bottom"), row_plan(plan, "top")
    g = Geometry(bottom.height)
    return plan, bottom, top, g, Draw(bottom, g), Draw(top, g), rows(g, data)


def _left(g: Geometry) -> tuple[float, float]:
    """The crossing column at the cell's left side and the x0 of the first block right of it
    (its supply stubs, wide li1, a li1 space from the column)."""
    R = g.R
    m = R.licon_size / 2
    x1 = snap(R.li_width / 2 + R.li_space)     # the middle rail keeps a li1 space, none left of it
    x0 = snap(x1 + R.li_width / 2 + R.li_space + m + R.li_over_licon_1dir - (g.diff_edge + R.licon_in_diff_1dir + m))
    return x1, x0


def _cross(d: Draw, x: float, y: float) -> None:
    """A crossing: li1 at x from an mcon row at y up to the row's top edge (the middle rail)."""
    d.li_col(x, snap(y - d.R.mcon_size / 2), d.plan.height)


def _right_col(plan: CellPlan, g: Geometry, after: float) -> float:
    """The crossing column at the cell's right side (the middle rail ends a li1 space before
    it, none right of it), which must clear the li1 column at after."""
    R = g.R
    x = snap(plan.width - R.li_width / 2 - R.li_space)
    if x < _next_col(g, after) - 1e-6:
        raise ValueError(f"{plan.name}: no room for the right crossing column")
    return x


def _next_col(g: Geometry, x: float) -> float:
    """The next li1 column right of one at x."""
    return snap(x + g.R.li_width + g.R.li_space)


def dfrtp_1(data) -> CellPlan:
    """Double height: the master (block CLK -> ckb, NAND m1, RESET_B -> m2, inverter m2 -> m3) in
    the bottom row, the slave (block ckb -> ckd, inverter s1 -> Q, NAND Q, RESET_B -> s3) in the
    top row; ckb, m2 and RESET_B cross the middle rail in li1 columns."""
    plan, bottom, top, g, db, dt, r = _double(data)
    R = g.R
    hm = R.mcon_size / 2
    xc, x0 = _left(g)
    # ---- bottom row: master
    b1 = block(db, g, r, x0, "CLK", "ckb", "D", "m3", "m1", sb_hop=False)
    d_bar, m1_bar, m3_bar = b1.bars
    # the master's NAND has wide pfets (both its contacts on ym): RESET_B = 0 in the second phase
    # reaches Q through m2, TG3 and s1, so its pull-up sets the reset-to-Q delay
    n1 = nand(db, g, dataclasses.replace(r, p0=snap(r.p1 - float(data.devices["pfet_nand"]["w"]))),
              b1.right0, r.ym, r.ym, "m1", "RESET_B", "m2")
    li2, m3o_bar = inverter(db, g, r, n1.right0, r.yl, "m2", "m3")
    xm = _right_col(plan, g, _next_col(g, m3o_bar.cx))    # m2 crossing
    xr_ = snap(xm - R.li_width - R.li_space)    # RESET_B crossing, beside it (no rail piece between)
    db.li_col(b1.rli.cx, b1.rli.y0, snap(r.yt + hm))
    _wire(db, r.yt, [xc, b1.c.s1, b1.rli.cx])                # ckb to its crossing
    _cross(db, xc, r.yt)
    _wire(db, r.ym, [m1_bar.cx, n1.a_li.cx])                  # m1
    _wire(db, r.y_lo, [m3_bar.cx, m3o_bar.cx])                # m3
    _wire(db, r.yl, [n1.out_x, li2.cx, xm])                   # m2 to the inverter and its crossing
    _cross(db, xm, r.yl)
    rb = db.li_col(n1.b_li.cx, n1.b_li.y0, snap(r.yt + hm))  # RESET_B up to the top met1 row
    _wire(db, r.yt, [n1.b_li.cx, xr_])
    _cross(db, xr_, r.yt)
    db.pin("CLK", b1.s_pin, "input")
    db.pin("D", d_bar, "input")
    db.pin("RESET_B", rb, "input")
    # ---- top row: slave
    b2, (m2_bar, s1_bar, s3_bar) = slave(dt, g, r, x0)
    li3, q_bar = inverter(dt, g, out_rows(g, r, data), b2.right0, r.ym, "s1", "Q")
    n2 = nand(dt, g, r, _after(g, q_bar), r.yl, r.yl, "Q", "RESET_B", "s3")
    if n2.b_li.x1 + R.li_space > xr_ - R.li_width / 2 + 1e-6:
        raise ValueError(f"{plan.name}: the slave's NAND runs into the RESET_B crossing")
    dt.li_col(b2.sli.cx, snap(r.ym - hm), b2.sli.y1)
    _wire(dt, r.ym, [xc, b2.sli.cx])                          # ckb from its crossing
    _cross(dt, xc, r.ym)
    _wire(dt, r.ym, [s1_bar.cx, li3.cx])                      # s1
    _wire(dt, r.yl, [q_bar.cx, n2.a_li.cx])                   # Q
    _wire(dt, r.y_lo, [s3_bar.cx, n2.out_x])                  # s3
    dt.li_col(n2.b_li.cx, n2.b_li.y0, snap(r.yh + hm))
    _wire(dt, r.yh, [n2.b_li.cx, xr_])                        # RESET_B from its crossing
    _cross(dt, xr_, r.yh)
    _wire(dt, r.yt, [m2_bar.cx, xm])                          # m2 from its crossing
    _cross(dt, xm, r.yt)
    dt.pin("Q", q_bar, "output")
    double_frame(plan, crossings=[xc, xr_, xm])
    stack_rows(plan, bottom, top)
    return plan


def edfxtp_1(data) -> CellPlan:
    """Double height: the enable mux (block DE -> deb: Q -> dm while DE = 0, D -> dm while DE = 1),
    the master (block CLK -> ckb, inverters m1 -> m2 -> m3) in the bottom row; the slave (block
    ckb -> ckd, inverters s1 -> Q -> s3) in the top row. ckb crosses the middle rail at the left
    side, Q above the master block's right contact, m2 right of the master's last inverter."""
    plan, bottom, top, g, db, dt, r = _double(data)
    R = g.R
    hm = R.mcon_size / 2
    xc, x0 = _left(g)
    # ---- bottom row: enable mux and master
    b0 = block(db, g, r, x0, "DE", "deb", "Q", "D", "dm")
    q_in, dm_bar, d_bar = b0.bars
    b1 = block(db, g, r, b0.right0, "CLK", "ckb", "dm", "m3", "m1", sb_hop=False)
    dm_in, m1_bar, m3_bar = b1.bars
    li1, m2_bar = inverter(db, g, r, b1.right0, r.yh, "m1", "m2")
    li2, m3o_bar = inverter(db, g, r, _after(g, m2_bar), r.yl, "m2", "m3")
    xq = b1.rli.cx                              # Q crossing, above the master's right contact
    xm = _right_col(plan, g, m3o_bar.cx)        # m2 crossing
    db.li_col(b1.rli.cx, snap(r.ym - hm), b1.rli.y1)
    _wire(db, r.ym, [xc, b1.c.s1, b1.rli.cx])                # ckb to its crossing
    _cross(db, xc, r.ym)
    _wire(db, r.yl, [dm_bar.cx, dm_in.cx])                    # dm
    _wire(db, r.yh, [m1_bar.cx, li1.cx])                      # m1
    _wire(db, r.y_lo, [m3_bar.cx, m3o_bar.cx])                # m3
    _wire(db, r.yl, [m2_bar.cx, li2.cx, xm])                  # m2 to the inverter and its crossing
    _cross(db, xm, r.yl)
    _wire(db, r.yt, [q_in.cx, xq])                            # Q from its crossing to the mux
    _cross(db, xq, r.yt)
    db.pin("DE", b0.s_pin, "input")
    db.pin("D", d_bar, "input")
    db.pin("CLK", b1.s_pin, "input")
    # ---- top row: slave
    b2, (m2s_bar, s1_bar, s3_bar) = slave(dt, g, r, x0)
    li3, q_bar = inverter(dt, g, out_rows(g, r, data), b2.right0, r.ym, "s1", "Q")
    li4, s3o_bar = inverter(dt, g, r, _after(g, q_bar), r.yl, "Q", "s3")
    if s3o_bar.x1 + R.li_space > xq - R.li_width / 2 + 1e-6:
        raise ValueError(f"{plan.name}: the slave's inverters run into the Q crossing")
    dt.li_col(b2.sli.cx, snap(r.ym - hm), b2.sli.y1)
    _wire(dt, r.ym, [xc, b2.sli.cx])                          # ckb from its crossing
    _cross(dt, xc, r.ym)
    _wire(dt, r.ym, [s1_bar.cx, li3.cx])                      # s1
    _wire(dt, r.yl, [q_bar.cx, li4.cx, xq])                   # Q to the feedback inverter and down
    _cross(dt, xq, r.yl)
    _wire(dt, r.y_lo, [s3_bar.cx, s3o_bar.cx])                # s3
    _wire(dt, r.yt, [m2s_bar.cx, xm])                         # m2 from its crossing
    _cross(dt, xm, r.yt)
    dt.pin("Q", q_bar, "output")
    double_frame(plan, crossings=[xc, xq, xm])
    stack_rows(plan, bottom, top)
    return plan


def _master_slave(plan: CellPlan, g: Geometry, d: Draw, r: Rows, data, x0: float, din: str) -> dict:
    """The single-row flip-flop from x0: master block, its two inverters, slave block, output
    and feedback inverters. din: the master's input net (a pin, or the enable mux's node)."""
    R = g.R
    hm = R.mcon_size / 2
    b1 = block(d, g, r, x0, "CLK", "ckb", din, "m3", "m1", sb_hop=False)
    d_bar, m1_bar, m3_bar = b1.bars
    li1, m2_bar = inverter(d, g, r, b1.right0, r.yh, "m1", "m2")
    li2, m3o_bar = inverter(d, g, r, _after(g, m2_bar), r.yl, "m2", "m3")
    b2, (m2s_bar, s1_bar, s3_bar) = slave(d, g, r, _after(g, m3o_bar))
    li3, q_bar = inverter(d, g, out_rows(g, r, data), b2.right0, r.ym, "s1", "Q")
    li4, s3o_bar = inverter(d, g, r, _after(g, q_bar), r.yl, "Q", "s3")
    _fits(plan, g, _strip_end(g, s3o_bar))
    # ckb: the master's sb bar, its right contact (li1 down to ym) and the slave's select input
    # (li1 down to ym): one met1 row at ym
    d.li_col(b1.rli.cx, snap(r.ym - hm), b1.rli.y1)
    d.li_col(b2.sli.cx, snap(r.ym - hm), b2.sli.y1)
    _wire(d, r.ym, [b1.c.s1, b1.rli.cx, b2.sli.cx])
    _wire(d, r.yh, [m1_bar.cx, li1.cx])                # m1 to the master inverter
    _wire(d, r.y_lo, [m3_bar.cx, m3o_bar.cx])          # m3 back to the master's feedback gate
    _wire(d, r.yl, [m2_bar.cx, li2.cx, m2s_bar.cx])    # m2 to the feedback inverter and the slave
    _wire(d, r.ym, [s1_bar.cx, li3.cx])                # s1 to the output inverter
    _wire(d, r.yl, [q_bar.cx, li4.cx])                 # Q to the slave's feedback inverter
    _wire(d, r.y_lo, [s3_bar.cx, s3o_bar.cx])          # s3 back to the slave's feedback gate
    d.pin("Q", q_bar, "output")
    d.pin("CLK", b1.s_pin, "input")
    return {"din_bar": d_bar, "q_bar": q_bar}


def slave(d: Draw, g: Geometry, r: Rows, x0: float) -> tuple[Block, tuple[Box, Box, Box]]:
    """The slave's block at x0 (ckb -> ckd; m2 -> s1 while CLK = 1, s3 -> s1 while CLK = 0) and
    the bars m2, s1, s3 (s3 labelled on li1)."""
    b = block(d, g, r, x0, "ckb", "ckd", "m2", "s3", "s1")
    m2_bar, s1_bar, s3_bar = b.bars
    d.plan.pins.append(Pin("s3", "li1", s3_bar, "internal", "internal"))
    return b, (m2_bar, s1_bar, s3_bar)


CELLS = {"dlxtp_1": dlxtp_1, "dfxtp_1": dfxtp_1, "dfrtp_1": dfrtp_1, "edfxtp_1": edfxtp_1}


def plan(data) -> CellPlan:
    """The drawing plan of one seq-family cell (data: a library CellData)."""
    return plan_by_name(CELLS, "seq", data)
