"""Lab 9 cell: transmission-gate full adder, double height, outputs restored by inverters.

Circuit (22 transistors): an inverter makes Ab; a six-transistor XOR makes m = A ^ B (a
transmission gate passes B while A = 0; while A = 1 a B-gated pair, pfet to A and nfet to Ab,
drives !B); an inverter makes mb = !m, one makes cinb = !CIN. Two pairs of transmission gates
steered by m pass CIN (m = 1) or cinb (m = 0) onto sx = !SUM, and cinb (m = 1) or Ab (m = 0) onto
cx = !COUT (COUT = m ? CIN : A, since A = B while m = 0); inverters restore SUM and COUT. Every
pass device is a full transmission gate, or the XOR pair that drives from A and Ab, so sx and cx
swing rail to rail.

Beside the CPL adder (cells/cpl.py, splab130__fa_cpl_1, lab 9's graded cell): a CPL adder needs
17 nfets (16 pass devices on complementary rails plus inverters) each with its own poly contact and
28 transistors, and takes 29 sites with its own tap column; this form fits 12 (1.5 x the kit's
single-height fa_1) and keeps every internal node full swing.

Layout, 12 sites, on the columns of lab 7's pass-gate core (tg4.core):
  bottom row: XOR core on A (select inverter A -> Ab | gate Ab/A: B -> m | gate B: m -> Ab/A)
              | core on m (select inverter m -> mb | transmission gates Ab, cinb -> cx)
  top row:    inverters cx -> COUT, sx -> SUM, CIN -> cinb
              | transmission gates cinb, CIN -> sx, straight above the bottom row's pair
The two pairs of transmission gates are steered alike: their pfet gate pieces (m, mb) run on
through the middle rail into the top row, so the top pair needs only the left contact of its
mb piece (on mb's bar, which crosses up too). The XOR's last column is split (nfet Ab below, pfet A
above, B's gate contact between them). Rows are joined by li1 crossings: mb (the core's select
bar), cinb (a column right of the bottom pair, jogged onto its cinb bar) and cx (a column at the
cell's right edge).
"""
from __future__ import annotations

from dataclasses import dataclass

from .frame import Draw, Geometry, double_frame, row_plan, snap, stack_rows
from .plan import Box, CellPlan, Pin, plan_by_name
from .tg import _bar, _met1_hop

SITES = 12


def _bands(g: Geometry, data) -> tuple[float, float, float, float]:
    wn, wp = float(data.devices["nfet"]["w"]), float(data.devices["pfet"]["w"])
    return g.ndiff_lo, g.ndiff_lo + wn, g.pdiff_hi - wp, g.pdiff_hi


@dataclass
class Rows:
    """The y levels every column of a row shares (um, in the row's own coordinates)."""
    n0: float
    n1: float
    p0: float
    p1: float
    yl: float          # low contact row (polycont_to_diff above the nfets)
    yh: float          # high contact row (licon.9 below the pfets)
    zy0: float         # the select poly row through the band
    y_lo: float        # met1 over the nfets (a met1 space above the VGND rail)
    ym: float          # met1 midway between the contact rows
    yt: float          # met1 over the pfets (a met1 space below the VPWR rail)


def rows(g: Geometry, data) -> Rows:
    R = g.R
    m, pw = R.licon_size / 2, R.poly_width
    n0, n1, p0, p1 = _bands(g, data)
    yl = snap(n1 + R.polycont_to_diff + m)
    yh = snap(p0 - R.polycont_to_pdiff - m)
    zy0 = snap(max(yl + pw / 2, yl + m + R.licon_in_poly_1dir) + R.poly_space)
    half = m + R.met1_over_mcon
    y_lo = snap(g.rail_half + g.met1_space + half)
    yt = snap(g.height - y_lo)
    ym = snap((yl + yh) / 2)
    for a, b in ((y_lo, yl), (yl, ym), (ym, yh), (yh, yt)):
        if b - a < 2 * half + g.met1_space - 1e-6:
            raise ValueError(f"met1 rows at {a} and {b} are closer than a met1 space")
    return Rows(n0, n1, p0, p1, yl, yh, zy0, y_lo, ym, yt)


def _mcon(d: Draw, x: float, y: float) -> None:
    s = d.R.mcon_size / 2
    d.add("mcon", x - s, y - s, x + s, y + s)


def inverter(d: Draw, g: Geometry, r: Rows, x0: float, y_in: float, inp: str, out: str) -> tuple[Box, Box]:
    """An inverter at offset x0: supply column (its stubs leave the band free) | gate | output bar,
    input contact over the supply column at height y_in. Returns (input contact li1, output bar)."""
    R, top = g.R, d.plan.height
    m, e, ls, pw = R.licon_size / 2, R.licon_in_diff_1dir, R.li_space, R.poly_width
    s0 = snap(x0 + g.diff_edge + e + m)
    gI, s1 = s0 + g.cg, s0 + 2 * g.cg
    d.strip(s0 - m - e, s1 + m + e, r.n0, r.n1)
    d.strip(s0 - m - e, s1 + m + e, r.p0, r.p1)
    pad, li = d.poly_contact(max(snap(x0 + g.npc_edge), s0), y_in, li_wide=False, pad_wide=False)
    d.poly(pad.x0, pad.y0, gI + pw / 2, pad.y1)
    d.gate(f"N{out}", "nfet", gI, r.n0, r.n1, out, inp, "VGND")
    d.gate(f"P{out}", "pfet", gI, r.p0, r.p1, out, inp, "VPWR", cap_lo=r.n1)
    d.sd_contact(s0, r.n0, r.n1, None, li.y0 - ls, li_to=(-g.li_rail_half, None), li_wide=True)
    d.sd_contact(s0, r.p0, r.p1, li.y1 + ls, None, li_to=(None, top + g.li_rail_half), li_wide=True)
    return li, _bar(d, g, s1, r.n0, r.n1, r.p0, r.p1)


@dataclass
class Cols:
    s0: float
    gS: float
    s1: float
    xsb: float
    t0: float
    g0: float
    t1: float
    g1: float
    t2: float
    xr: float
    end: float         # right end of the pass-gate strips


def columns(g: Geometry, x0: float) -> Cols:
    """Lab 7's core columns at offset x0 (tg4.core): select inverter s0 | gS | s1, left contact xsb,
    pass gates t0 | g0 | t1 | g1 | t2, right contacts xr (the same positions as tg4.core's)."""
    R = g.R
    m, e, ls, pw = R.licon_size / 2, R.licon_in_diff_1dir, R.li_space, R.poly_width
    s0 = snap(x0 + g.diff_edge + e + m)
    gS, s1 = s0 + g.cg, s0 + 2 * g.cg
    xsb = snap(gS + pw / 2 + R.poly_space + m + R.licon_in_poly)
    t0 = snap(max(s1 + 2 * (m + e) + R.diff_space, xsb + 2 * m + ls))
    t2 = t0 + 4 * g.cg
    return Cols(s0, gS, s1, xsb, t0, t0 + g.cg, t0 + 2 * g.cg, t0 + 3 * g.cg, t2, snap(t2 + 2 * m + ls),
                snap(t2 + m + e))


def _select(d: Draw, g: Geometry, r: Rows, c: Cols, S: str, sb: str) -> tuple[Box, Box, Box, Box]:
    """Select inverter S -> sb with S's contact left of gS on the high row, and the left contact
    (low row) of the g0 nfet piece, tied into sb's bar. Returns (S contact li1, sb bar, left pad,
    the s0 nfet stub's li1)."""
    R, top = g.R, d.plan.height
    m, e, ls, pw = R.licon_size / 2, R.licon_in_diff_1dir, R.li_space, R.poly_width
    x0 = snap(c.s0 - g.diff_edge - e - m)
    d.strip(c.s0 - m - e, c.s1 + m + e, r.n0, r.n1)
    d.strip(c.s0 - m - e, c.s1 + m + e, r.p0, r.p1)
    spad, sli = d.poly_contact(max(snap(x0 + g.npc_edge), c.s0), r.yh, li_wide=False, pad_wide=False)
    d.poly(spad.x0, spad.y0, c.gS + pw / 2, spad.y1)
    d.gate(f"N{sb}", "nfet", c.gS, r.n0, r.n1, sb, S, "VGND")
    d.gate(f"P{sb}", "pfet", c.gS, r.p0, r.p1, sb, S, "VPWR", cap_lo=r.n1)
    nstub = d.sd_contact(c.s0, r.n0, r.n1, None, None, li_to=(-g.li_rail_half, None))
    d.sd_contact(c.s0, r.p0, r.p1, sli.y1 + ls, None, li_to=(None, top + g.li_rail_half), li_wide=True)
    bar = _bar(d, g, c.s1, r.n0, r.n1, r.p0, r.p1)
    lpad, lli = d.poly_contact(c.xsb, r.yl, li_wide=False, pad_wide=False)
    d.li(bar.x0, lli.y0, lli.x1, lli.y1)
    d.poly(c.gS - pw / 2, r.zy0, c.g0 + pw / 2, r.zy0 + pw)          # S row into the pass gates
    return sli, bar, lpad, nstub


def xor6(d: Draw, g: Geometry, r: Rows, c: Cols) -> None:
    """m = A ^ B: select inverter A -> Ab; g0 a transmission gate (nfet Ab, pfet A) passing B;
    g1 the B-gated pair from m to t2, whose nfet side is Ab and pfet side A (t2 split in stubs,
    B's gate contact between them). Pins A (the select contact) and B (t0's bar)."""
    R = g.R
    m, ls, pw = R.licon_size / 2, R.li_space, R.poly_width
    sli, _, lpad, nstub = _select(d, g, r, c, "A", "Ab")
    e = R.licon_in_diff_1dir
    d.strip(c.t0 - m - e, c.t2 + m + e, r.n0, r.n1)
    d.strip(c.t0 - m - e, c.t2 + m + e, r.p0, r.p1)
    jog = (r.yl - pw / 2, r.yl + pw / 2)
    d.poly(lpad.x0, jog[0], c.g0 + pw / 2, jog[1])
    d.gate("NX0", "nfet", c.g0, r.n0, r.n1, "m", "Ab", "B", cap_hi=jog[1])
    d.gate("PX0", "pfet", c.g0, r.p0, r.p1, "m", "A", "B", cap_lo=r.zy0)
    d.gate("NX1", "nfet", c.g1, r.n0, r.n1, "Ab", "B", "m", cap_hi=r.p0)
    d.gate("PX1", "pfet", c.g1, r.p0, r.p1, "A", "B", "m")
    # B's contact sits on t2 between the stubs, its pad against g1
    _, bli = d.poly_contact(c.t2, r.yl, li_wide=False, pad_wide=False)
    d.poly(c.g1 - pw / 2, jog[0], c.t2, jog[1])
    hm = R.mcon_size / 2
    nb = d.sd_contact(c.t2, r.n0, r.n1, None, snap(bli.y0 - ls), li_wide=True)
    d.li_col(c.t2, nb.y0, snap(r.y_lo + hm))                           # Ab stub up to its met1
    pb = d.sd_contact(c.t2, r.p0, r.p1, None, None)
    d.li_col(c.t2, snap(r.yh - hm), pb.y1)                             # A stub down to its met1
    d.pin("B", _bar(d, g, c.t0, r.n0, r.n1, r.p0, r.p1), "input")
    _bar(d, g, c.t1, r.n0, r.n1, r.p0, r.p1)                           # m
    # A's pin: the select contact, stretched down (clear of the s0 nfet stub) for router access
    x0 = snap(c.s0 - g.diff_edge - R.licon_in_diff_1dir - m)
    a_pin = d.li(snap(x0 + g.li_edge), snap(nstub.y1 + ls), sli.x1, sli.y1)
    d.pin("A", a_pin, "input")
    _met1_hop(d, g, c.t0, c.t2, r.yl)                                  # B to its gate contact
    _met1_hop(d, g, sli.cx, c.t2, r.yh)                                # A to the pfet stub


def pass_pair(d: Draw, g: Geometry, r: Rows, c: Cols, S: str, sb: str, A0: str, A1: str, mx: str,
              rpad: bool, cross: bool = True) -> tuple[Box, Box, Box]:
    """Two transmission gates steered by S (X = S ? A1 : A0): nfets A0 -sb- mx -S- A1, pfets
    A0 -S- mx -sb- A1. If cross, the pfet pieces run on to the row's top edge (into the other
    row's pair, double height); else they end with the minimum end cap (a single-height cell).
    The S row joins g0's pfet and g1's nfet; g0's nfet piece jogs left to xsb (its contact is the
    caller's); g1's pfet piece gets its contact right of t2 if rpad. Returns the three bars."""
    R = g.R
    top = d.plan.height if cross else None
    m, e, pw = R.licon_size / 2, R.licon_in_diff_1dir, R.poly_width
    d.strip(c.t0 - m - e, c.t2 + m + e, r.n0, r.n1)
    d.strip(c.t0 - m - e, c.t2 + m + e, r.p0, r.p1)
    jog_l = (r.yl - pw / 2, r.yl + pw / 2)
    zy1 = r.zy0 + pw
    d.poly(c.xsb - m - R.licon_in_poly, jog_l[0], c.g0 + pw / 2, jog_l[1])
    d.poly(c.g0 - pw / 2, r.zy0, c.g1 + pw / 2, zy1)
    d.gate(f"N0{mx}", "nfet", c.g0, r.n0, r.n1, mx, sb, A0, cap_hi=jog_l[1])
    d.gate(f"P0{mx}", "pfet", c.g0, r.p0, r.p1, mx, S, A0, cap_lo=r.zy0, cap_hi=top)
    d.gate(f"N1{mx}", "nfet", c.g1, r.n0, r.n1, A1, S, mx, cap_hi=zy1)
    rli = None
    if rpad:
        jog_r = (r.yh - pw / 2, r.yh + pw / 2)
        pad, rli = d.poly_contact(c.xr, r.yh, li_wide=False, pad_wide=False)
        d.poly(c.g1 - pw / 2, jog_r[0], pad.x1, jog_r[1])
        d.gate(f"P1{mx}", "pfet", c.g1, r.p0, r.p1, A1, sb, mx, cap_lo=jog_r[0], cap_hi=top)
    else:
        d.gate(f"P1{mx}", "pfet", c.g1, r.p0, r.p1, A1, sb, mx, cap_hi=top)
    bars = tuple(_bar(d, g, x, r.n0, r.n1, r.p0, r.p1) for x in (c.t0, c.t1, c.t2))
    d.plan.pins.append(Pin(mx, "li1", bars[1], "internal", "internal"))
    return bars + (rli,)


def fa_1(data) -> CellPlan:
    from ..rules import rules
    T = rules().template
    plan = CellPlan(name=data.name, width=snap(SITES * T["row"]["site_width"]), height=data.height)
    bottom, top = row_plan(plan, "bottom"), row_plan(plan, "top")
    g = Geometry(bottom.height)
    R = g.R
    r = rows(g, data)
    db, dt = Draw(bottom, g), Draw(top, g)
    m, ls, lw, hm = R.licon_size / 2, R.li_space, R.li_width, R.mcon_size / 2
    H = bottom.height
    # ---- bottom row: XOR core on A, then the core on m (its pair makes cx = !COUT)
    cx6 = columns(g, 0.0)
    xor6(db, g, r, cx6)
    x0 = snap(cx6.end + R.diff_space - g.diff_edge)
    cm = columns(g, x0)
    sli, mb_bar, _, _ = _select(db, g, r, cm, "m", "mb")
    db.li_col(cm.s1, mb_bar.y0, H)                                    # mb crosses up
    db.li_col(sli.cx, snap(r.ym - hm), sli.y1)                       # m's contact down to its met1
    *_, rli = pass_pair(db, g, r, cm, "m", "mb", "Ab", "cinb", "cx", rpad=True)
    _met1_hop(db, g, cm.s1, rli.cx, r.yh)                             # mb to g1's pfet piece
    _met1_hop(db, g, cx6.s1, cm.t0, r.y_lo)                           # Ab: XOR's bar to cx's pair
    _mcon(db, cx6.t2, r.y_lo)                                         # ... and the XOR's nfet stub
    _met1_hop(db, g, cx6.t1, sli.cx, r.ym)                            # m to the select contact
    # crossings: cinb right of the pair (above g1's contact), cx at the right edge
    xc1 = cm.xr
    xc2 = snap(plan.width - lw / 2 - ls)
    if xc2 - xc1 < lw + ls - 1e-6 or xc2 > plan.width - g.li_edge - lw / 2 + 1e-6:
        raise ValueError(f"{plan.name}: no room for the crossings")
    db.li_col(xc1, snap(rli.y1 + ls), H)
    db.li(cm.t2 - lw / 2, g.li_hi - lw, xc1 + lw / 2, g.li_hi)        # cinb bar onto its crossing
    db.li_col(xc2, snap(r.yt - hm), H)
    _met1_hop(db, g, cm.t1, xc2, r.yt)                                # cx to its crossing
    # ---- top row: inverters cx -> COUT, sx -> SUM, CIN -> cinb, then the pair making sx = !SUM
    li_o, bar_o = inverter(dt, g, r, 0.0, r.ym, "cx", "COUT")
    x1 = snap(bar_o.cx + m + R.licon_in_diff_1dir + R.diff_space - g.diff_edge)
    li_s, bar_s = inverter(dt, g, r, x1, r.yh, "sx", "SUM")
    x2 = snap(bar_s.cx + m + R.licon_in_diff_1dir + R.diff_space - g.diff_edge)
    li_c, bar_c = inverter(dt, g, r, x2, r.yl, "CIN", "cinb")
    if bar_c.x1 + ls > cm.s1 - lw / 2 + 1e-6:
        raise ValueError(f"{plan.name}: the top row's inverters run into mb's crossing")
    dt.pin("COUT", bar_o, "output")
    dt.pin("SUM", bar_s, "output")
    _, lli = dt.poly_contact(cm.xsb, r.yl, li_wide=False, pad_wide=False)
    mb_top = dt.li_col(cm.s1, lli.y0, H)
    dt.li(mb_top.x0, lli.y0, lli.x1, lli.y1)
    _, _, t2, _ = pass_pair(dt, g, r, cm, "m", "mb", "cinb", "CIN", "sx", rpad=False)
    dt.pin("CIN", t2, "input")
    dt.li_col(xc1, snap(r.yt - hm), H)
    dt.li_col(xc2, snap(r.ym - hm), H)
    _met1_hop(dt, g, li_o.cx, xc2, r.ym)                              # cx from its crossing
    _met1_hop(dt, g, li_s.cx, cm.t1, r.yh)                            # sx to its inverter
    _met1_hop(dt, g, li_c.cx, cm.t2, r.yl)                            # CIN to its inverter
    _met1_hop(dt, g, bar_c.cx, xc1, r.yt)                             # cinb to the pair and down
    _mcon(dt, cm.t0, r.yt)
    double_frame(plan, crossings=[cm.s1, xc1, xc2])
    stack_rows(plan, bottom, top)
    return plan


CELLS = {"fa_1": fa_1}


def plan(data) -> CellPlan:
    return plan_by_name(CELLS, "tgfa", data)
