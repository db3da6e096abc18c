"""Lab 5 cell: a GDI 2:1 multiplexer whose weak levels are restored by a dual-rail latch.

Why a plain GDI mux cannot be restored by an inverter: its GDI cell proper (G = S, P = A0, N = A1)
passes A0 through the pfet while S = 0 and A1 through the nfet while S = 1, so its 0 for S = 0 is
a pfet-passed 0 (it stops about a threshold, with body effect, above VGND: 0.8-0.9 V) and its 1 for
S = 1 an nfet-passed 1 (as far below VPWR); at ss the two overlap, and no switching point reads both.

The restoring arrangement (dual-rail GDI into a sense latch):
  n1  = GDI(G = S, P = A0,  N = A1)     = S ? A1 : A0
  n1b = GDI(G = S, P = a0b, N = a1b)    = S ? !A1 : !A0      (a0b, a1b from two input inverters)
Both GDI pairs pass through the same device kind for a given S, so one of n1 / n1b always carries a
full level: for S = 1 a strong 0 (nfet-passed 0) opposite a weak 1, for S = 0 a strong 1 (pfet-passed
1) opposite a weak 0. A cross-coupled inverter pair on n1 / n1b turns each full level into the
restoration of the other node: the latch nfet gated by the strong 1 pulls the weak 0 to VGND, the
latch pfet gated by the strong 0 pulls the weak 1 to VPWR. The pass devices must be able to flip the
latch: the latch is long (L = 0.5 um) and the GDI pfets wide (0.80 um); the output inverter n1b -> X
gives the buffered, non-inverting X. 14 transistors (the kit's mux2_1 has 12).

Layout, one row, four strips (c: licon column, g: gate), left to right:
  input inverter A1 (mirrored):  s3 (a1b bar) | gI1 | s2 (VGND / VPWR; A1's contact in the middle)
  core:  c4 (A1 below / A0 above; S's contact) | gS1 | c3 (n1 bar) | gL2 (n1b) | c2 (VGND / VPWR)
         | gL1 (n1) | c1 (n1b bar) | gS2 | c0 (a1b below / a0b above; S's contact)
  input inverter A0 (mirrored):  s1 (a0b bar) | gI0 | s0 (VGND / VPWR; A0's contact)
  output inverter:               o0 (VGND / VPWR; n1b's contact) | gO | o1 (X bar)
The latch gates are 0.5 um wide, so their contacts sit on the gates themselves in the band between
the rows (n1b's on gL2 high, n1's on gL1 low); li1 rows join them to the far bars (the high one
from gL2 across c2's free middle and over gL1 to c1, the low one from c3 over gL2 to gL1), so the
cross-coupling needs no met1. met1 rows (y from rows()): a1b low over the nfets from s3 to c0; A1
and n1b on the low contact row (s2 -> c4, c1 -> o0); S on the high contact row (c4 -> c0); A0 in
the pfet row from c4 to s0. a0b joins c0's pfet stub to the s1 bar in li1 across the gap.
Pins: A1 on s2's middle (a column above its met1), A0 on s0's middle (a column below its met1),
S on li1 run right from c0's contact into the gap before the A0 inverter, X on o1's bar.
"""
from __future__ import annotations

from dataclasses import dataclass

from .frame import Draw, Geometry, logic_frame, snap, snap_up
from .plan import Box, CellPlan, Pin, plan_by_name
from .tg import _met1_hop


def _w(data, key: str) -> float:
    return float(data.devices[key]["w"])


def _l(data, key: str) -> float:
    return float(data.devices[key]["l"])


@dataclass(frozen=True)
class Band:
    """A strip pair's rows (nfet n0..n1, pfet p0..p1) and its contact rows."""
    n0: float
    n1: float
    p0: float
    p1: float

    def yl(self, R) -> float:
        return snap(self.n1 + R.polycont_to_diff + R.licon_size / 2)

    def yh(self, R) -> float:
        return snap(self.p0 - R.polycont_to_pdiff - R.licon_size / 2)


def _band(g: Geometry, wn: float, wp: float) -> Band:
    return Band(g.ndiff_lo, g.ndiff_lo + wn, g.pdiff_hi - wp, g.pdiff_hi)


def _cg(R, l: float) -> float:
    """Centre distance from a diffusion licon column to a gate of length l beside it."""
    return snap(R.licon_size / 2 + R.licon_to_gate_sc + l / 2)


def _mcon(d: Draw, x: float, y: float) -> Box:
    s = d.R.mcon_size / 2
    return d.add("mcon", x - s, y - s, x + s, y + s)


def mux2_1(data) -> CellPlan:
    from ..rules import rules
    site = rules().template["row"]["site_width"]
    plan = CellPlan(name=data.name, width=snap(data.max_sites * site), height=data.height)
    g = logic_frame(plan)
    d, R = Draw(plan, g), g.R
    m, e, ls, lw, pw = R.licon_size / 2, R.licon_in_diff_1dir, R.li_space, R.li_width, R.poly_width
    hm = R.mcon_size / 2
    top = plan.height
    step = snap(2 * (m + e) + R.diff_space)             # column to column across a strip gap
    inv = _band(g, _w(data, "nfet_in"), _w(data, "pfet_in"))
    core = _band(g, _w(data, "nfet"), _w(data, "pfet"))
    out = _band(g, _w(data, "nfet_out"), _w(data, "pfet_out"))
    yl, yh = core.yl(R), core.yh(R)
    if inv.yl(R) > yl + 1e-6 or out.yl(R) > yl + 1e-6:
        raise ValueError(f"{plan.name}: the inverters' nfets must not be wider than the core's")
    # met1 rows: over the nfets (a met1 space above VGND), the two contact rows, over the pfets
    half = hm + R.met1_over_mcon
    y_lo = snap(g.rail_half + g.met1_space + half)
    # (and high enough for its mcon on c4's A0 stub, which starts a li space above S's contact)
    y_pf = snap_up(max(yh + 2 * half + g.met1_space, yh + m + R.li_over_licon_1dir + ls + hm))
    if y_pf + half + g.met1_space > top - g.rail_half + 1e-6 or yl - y_lo < 2 * half + g.met1_space - 1e-6:
        raise ValueError(f"{plan.name}: no room for the met1 rows")
    if yh - yl < 2 * half + g.met1_space - 1e-6:
        raise ValueError(f"{plan.name}: the contact rows are closer than a met1 pitch")
    # li1 halves of a contact's li: narrow (one cut wide, enclosed above and below)
    ch = m + R.li_over_licon_1dir
    L = _l(data, "nfet_latch")
    cg, cgL = g.cg, _cg(R, L)

    # ---------------------------------------------------------------- columns
    s3 = snap(g.diff_edge + e + m)
    gI1, s2 = s3 + cg, s3 + 2 * cg
    c4 = snap(s2 + step)
    gS1, c3 = c4 + cg, c4 + 2 * cg
    gL2, c2 = c3 + cgL, c3 + 2 * cgL
    gL1, c1 = c2 + cgL, c2 + 2 * cgL
    gS2, c0 = c1 + cg, c1 + 2 * cg
    # the S pin runs right from c0's contact: room for a router's via a met1 space clear of S's row
    s_pin_x1 = snap_up(c0 + m + R.met1_over_mcon_1dir + R.met1_space + 2 * R.met1_over_mcon + R.mcon_size)
    s1 = snap(max(c0 + step, s_pin_x1 + ls + lw / 2))
    gI0, s0 = s1 + cg, s1 + 2 * cg
    o0 = snap(s0 + step)
    gO, o1 = o0 + cg, o0 + 2 * cg
    if o1 + m + e > plan.width - g.diff_edge + 1e-6:
        raise ValueError(f"{plan.name}: columns do not fit {data.max_sites} sites")

    def strip(x0: float, x1: float, b: Band) -> None:
        d.strip(x0 - m - e, x1 + m + e, b.n0, b.n1)
        d.strip(x0 - m - e, x1 + m + e, b.p0, b.p1)

    strip(s3, s2, inv)
    strip(c4, c0, core)
    strip(s1, s0, inv)
    strip(o0, o1, out)

    def bar(x: float, b: Band) -> Box:
        bn = d.sd_contact(x, b.n0, b.n1, g.li_lo, None, outer=True)
        bp = d.sd_contact(x, b.p0, b.p1, None, g.li_hi, outer=True)
        return d.li_col(x, bn.y0, bp.y1)

    def pad(x: float, y: float):
        return d.poly_contact(x, y, li_wide=False, pad_wide=False)

    # ---------------------------------------------------------------- input inverter A1 (mirrored)
    a1pad, a1li = pad(s2, inv.yl(R))
    d.poly(gI1 - pw / 2, a1pad.y0, a1pad.x0, a1pad.y1)
    d.gate("NI1", "nfet", gI1, inv.n0, inv.n1, "VGND", "A1", "a1b")
    d.gate("PI1", "pfet", gI1, inv.p0, inv.p1, "VPWR", "A1", "a1b", cap_lo=inv.n1)
    a1b_bar = bar(s3, inv)
    # A1's pin: a column up from its contact, a router's via above the A1 met1 row
    a1_top = snap_up(yl + half + R.met1_space + 2 * R.met1_over_mcon + R.mcon_size)
    a1_pin = d.li_col(s2, a1li.y0, a1_top)
    d.sd_contact(s2, inv.n0, inv.n1, None, a1li.y0 - ls, li_to=(-g.li_rail_half, None), outer=True, li_wide=True)
    d.sd_contact(s2, inv.p0, inv.p1, a1_top + ls, None, li_to=(None, top + g.li_rail_half), outer=True, li_wide=True)
    d.pin("A1", a1_pin, "input")

    # ---------------------------------------------------------------- core
    # S: contacts over c4's and c0's free middles (high row), touching gS1 / gS2
    sp4, sl4 = pad(c4, yh)
    d.poly(sp4.x1, sp4.y0, gS1 + pw / 2, sp4.y1)
    sp0, sl0 = pad(c0, yh)
    d.poly(gS2 - pw / 2, sp0.y0, sp0.x0, sp0.y1)
    d.gate("NG", "nfet", gS1, core.n0, core.n1, "n1", "S", "A1")
    d.gate("PG", "pfet", gS1, core.p0, core.p1, "n1", "S", "A0", cap_lo=core.n1)
    d.gate("NH", "nfet", gS2, core.n0, core.n1, "a1b", "S", "n1b")
    d.gate("PH", "pfet", gS2, core.p0, core.p1, "a0b", "S", "n1b", cap_lo=core.n1)
    # latch: gL2 (gate n1b) drives n1 on c3, gL1 (gate n1) drives n1b on c1; their contacts sit on
    # the wide gates in the band (n1b's high, n1's low)
    d.gate("NL", "nfet", gL2, core.n0, core.n1, "VGND", "n1b", "n1", l=L)
    d.gate("PL", "pfet", gL2, core.p0, core.p1, "VPWR", "n1b", "n1", l=L, cap_lo=core.n1)
    d.gate("NK", "nfet", gL1, core.n0, core.n1, "n1b", "n1", "VGND", l=L)
    d.gate("PK", "pfet", gL1, core.p0, core.p1, "n1b", "n1", "VPWR", l=L, cap_lo=core.n1)
    _, nbli = pad(gL2, yh)
    _, nli = pad(gL1, yl)
    n1_bar = bar(c3, core)
    n1b_bar = bar(c1, core)
    d.li(n1_bar.x0, yl - lw / 2, nli.x1, yl + lw / 2)           # n1: c3's bar over gL2 to gL1's contact
    d.li(nbli.x0, yh - lw / 2, n1b_bar.x1, yh + lw / 2)         # n1b: gL2's contact over gL1 to c1's bar
    plan.pins.append(Pin("n1", "li1", n1_bar, "internal", "internal"))
    plan.pins.append(Pin("n1b", "li1", n1b_bar, "internal", "internal"))
    # c2: supply stubs a li space clear of the two rows
    d.sd_contact(c2, core.n0, core.n1, None, yl - lw / 2 - ls, li_to=(-g.li_rail_half, None), li_wide=True)
    d.sd_contact(c2, core.p0, core.p1, yh + lw / 2 + ls, None, li_to=(None, top + g.li_rail_half), li_wide=True)
    # c4: A1 (nfet stub, up to the A1 met1 row) and A0 (pfet stub)
    a1_stub = d.sd_contact(c4, core.n0, core.n1, None, None, outer=True, li_wide=True)
    d.li_col(c4, a1_stub.y0, yl + hm)
    a0_stub = d.sd_contact(c4, core.p0, core.p1, sl4.y1 + ls, None, outer=True, li_wide=True)
    d.li_col(c4, min(a0_stub.y0, y_pf - hm), a0_stub.y1)              # down over A0's mcon
    if y_pf - hm < sl4.y1 + ls - 1e-6:
        raise ValueError(f"{plan.name}: A0's mcon on c4 runs into S's contact")
    if yl + hm > sl4.y0 - ls + 1e-6:
        raise ValueError(f"{plan.name}: A1's stub runs into S's contact on c4")
    # c0: a1b (nfet stub) and a0b (pfet stub)
    a1b_stub = d.sd_contact(c0, core.n0, core.n1, None, sl0.y0 - ls, outer=True, li_wide=True)
    d.li_col(c0, a1b_stub.y0, max(a1b_stub.y1, y_lo + hm))          # up over a1b's mcon
    a0b_stub = d.sd_contact(c0, core.p0, core.p1, sl0.y1 + ls, None, outer=True, li_wide=True)
    # S's pin: li1 right from c0's contact into the gap
    s_pin = d.li(sl0.x0, yh - lw / 2, s_pin_x1, yh + lw / 2)
    d.pin("S", s_pin, "input")

    # ---------------------------------------------------------------- input inverter A0 (mirrored)
    a0y = inv.yh(R)
    a0pad, a0li = pad(s0, a0y)
    d.poly(gI0 - pw / 2, a0pad.y0, a0pad.x0, a0pad.y1)
    d.gate("NI0", "nfet", gI0, inv.n0, inv.n1, "VGND", "A0", "a0b")
    d.gate("PI0", "pfet", gI0, inv.p0, inv.p1, "VPWR", "A0", "a0b", cap_lo=inv.n1)
    a0b_bar = bar(s1, inv)
    # a0b: c0's pfet stub into s1's bar across the gap (li1 over the stub's cuts)
    d.li(a0b_stub.x0, a0b_stub.y1 - lw, a0b_bar.x1, a0b_stub.y1)
    # A0's pin: a column down from its contact, a router's via above the n1b met1 row (yl);
    # A0's met1 row in the pfet band, its li1 up to there
    a0_lo = snap(yl + half + R.met1_space + R.met1_over_mcon)
    a0_pin = d.li_col(s0, a0_lo, max(a0li.y1, y_pf + hm))
    d.sd_contact(s0, inv.n0, inv.n1, None, a0_lo - ls, li_to=(-g.li_rail_half, None), outer=True, li_wide=True)
    d.sd_contact(s0, inv.p0, inv.p1, a0_pin.y1 + ls, None, li_to=(None, top + g.li_rail_half), outer=True, li_wide=True)
    d.pin("A0", a0_pin, "input")

    # ---------------------------------------------------------------- output inverter
    opad, oli = pad(o0, yl)
    d.poly(opad.x1, opad.y0, gO + pw / 2, opad.y1)
    d.gate("NO", "nfet", gO, out.n0, out.n1, "X", "n1b", "VGND")
    d.gate("PO", "pfet", gO, out.p0, out.p1, "X", "n1b", "VPWR", cap_lo=out.n1)
    d.sd_contact(o0, out.n0, out.n1, None, oli.y0 - ls, li_to=(-g.li_rail_half, None), outer=True, li_wide=True)
    d.sd_contact(o0, out.p0, out.p1, oli.y1 + ls, None, li_to=(None, top + g.li_rail_half), outer=True, li_wide=True)
    d.pin("X", bar(o1, out), "output")

    # ---------------------------------------------------------------- npc: pads closer than a space
    _npc_bridge(d, (s2, inv.yl(R)), (c4, yh))

    # ---------------------------------------------------------------- met1
    _met1_hop(d, g, s3, c0, y_lo)                                  # a1b
    _met1_hop(d, g, s2, c4, yl)                                    # A1
    _met1_hop(d, g, c1, o0, yl)                                    # n1b to the output inverter
    _met1_hop(d, g, c4, c0, yh)                                    # S
    _met1_hop(d, g, c4, s0, y_pf)                                  # A0
    return plan


def _npc_bridge(d: Draw, a: tuple[float, float], b: tuple[float, float]) -> None:
    """One npc shape over two poly contacts whose npc would stand closer than an npc space."""
    R = d.R
    grow = R.licon_size / 2 + R.npc_over_licon
    npc = 2 * grow
    gap = ((max(0.0, abs(b[0] - a[0]) - npc)) ** 2 + (max(0.0, abs(b[1] - a[1]) - npc)) ** 2) ** 0.5
    if gap < R.npc_space - 1e-6:
        d.add("npc", min(a[0], b[0]) - grow, min(a[1], b[1]) - grow, max(a[0], b[0]) + grow, max(a[1], b[1]) + grow)


CELLS = {"gdi_mux2_1": mux2_1}


def plan(data) -> CellPlan:
    return plan_by_name(CELLS, "gdimux", data)
