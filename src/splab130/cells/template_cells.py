"""Lab 1 cells in the fixed template: tap, fillers, inverters, buffer and tie cell.

`plan(data)` turns a cell's data (cells/library/<short>.toml) into a CellPlan; the backends draw it.
Transistor sizes come from the data's [devices]; positions are built from the frame's levels
(cells/frame.py), so no rule value is written here.

Columns: a transistor strip is a row of licon columns and gates; `cg` is the centre distance from
a licon column to the gate beside it. Nfet strips sit on the bottom of the nfet band (ndiff_lo),
pfet strips on the top of the pfet band (pdiff_hi), inputs are poly contacts in the band between.
"""
from __future__ import annotations

import dataclasses
import math

from .frame import Draw, Geometry, box, fill_frame, logic_frame, snap, snap_up, tap_frame
from .plan import Box, CellPlan, Pin, plan_by_name


def _new(data, sites: int) -> tuple[CellPlan, Geometry]:
    from ..rules import rules
    w = snap(sites * rules().template["row"]["site_width"])
    return CellPlan(name=data.name, width=w, height=data.height), None


def _w(data, key: str) -> float:
    return float(data.devices[key]["w"])


def _bands(g: Geometry, name: str, wn: float, wp: float, low: bool = False) -> tuple[float, float, float, float]:
    """(n0, n1, p0, p1): nfet strips end at ndiff_top (low: start at ndiff_lo), pfet strips at pdiff_hi."""
    n0, n1 = (g.ndiff_lo, g.ndiff_lo + wn) if low else (g.ndiff_top - wn, g.ndiff_top)
    p0, p1 = g.pdiff_hi - wp, g.pdiff_hi
    if n0 < g.ndiff_lo - 1e-6 or p0 < g.pdiff_floor - 1e-6:
        raise ValueError(f"{name}: devices nfet {wn} / pfet {wp} do not fit the frame's bands")
    return snap(n0), snap(n1), snap(p0), snap(p1)


# ------------------------------------------------------------------------------ no devices
def tap(data) -> CellPlan:
    """One ptap column tied into the VGND rail, one ntap column into VPWR, as many licons each as
    fit (at most frame.toml's [tap] licons) between the frame's implant bands and the nwell line."""
    plan, _ = _new(data, 1)
    g = Geometry(plan.height)
    R = g.R
    d = Draw(plan, g)
    x = plan.width / 2
    s, sp, e = R.licon_size, g.licon_space, R.licon_in_tap_1dir
    m, enc = s / 2, R.nsdm_over_diff           # the kit states one implant enclosure of diff for both
    room_p = (snap(g.implant_over_edge + enc), snap(min(g.nwell_y0 - g.ptap_to_nwell, g.tap_psdm_top - enc)))
    room_n = (snap(g.tap_nsdm_bottom + enc), snap(plan.height - g.implant_over_edge - enc))
    ptap = d.strip(x - m, x + m, room_p[0], room_p[0] + _tap_length(room_p, R, g), "tap")
    ntap = d.strip(x - m, x + m, room_n[1] - _tap_length(room_n, R, g), room_n[1], "tap")
    tap_frame(plan, ntap, ptap)
    for t, rail in ((ptap, (-g.li_rail_half, None)), (ntap, (None, plan.height + g.li_rail_half))):
        n = round((t.h - 2 * e + sp) / (s + sp))
        ys = [t.y0 + e + k * (s + sp) for k in range(n)]
        for y in ys:
            d.add("licon1", x - m, y, x + m, y + s)
        lo = rail[0] if rail[0] is not None else ys[0] - R.li_over_licon_1dir
        hi = rail[1] if rail[1] is not None else ys[-1] + s + R.li_over_licon_1dir
        d.li_col(x, lo, hi)
    # the body pins sit on the ties themselves: VNB on the ptap, VPB on the nwell over the ntap
    q = R.li_width / 2
    plan.pins.append(Pin("VNB", "pwell", box(ptap.x0, ptap.cy - q, ptap.x1, ptap.cy + q), "inout", "ground"))
    plan.pins.append(Pin("VPB", "nwell", box(ntap.x0, ntap.cy - q, ntap.x1, ntap.cy + q), "inout", "power"))
    return plan


def _tap_length(room: tuple[float, float], R, g: Geometry) -> float:
    """Length of a tie strip holding as many licons as fit in room (lo, hi), at most [tap] licons."""
    from .frame import FRAME
    s, sp, e = R.licon_size, g.licon_space, R.licon_in_tap_1dir
    n = min(FRAME["tap"]["licons"], math.floor((room[1] - room[0] - 2 * e + sp) / (s + sp) + 1e-6))
    if n < 1:
        raise ValueError(f"no room for a tap licon between {room[0]} and {room[1]}")
    # and long enough for the tap minimum area, the strip being one cut wide
    return max(n * s + (n - 1) * sp + 2 * e, snap_up(R.tap_area / s))


def fill(data, sites: int) -> CellPlan:
    plan, _ = _new(data, sites)
    fill_frame(plan)
    return plan


# ------------------------------------------------------------------------------ inverters
def inv_1(data) -> CellPlan:
    """S | A | Y: source column left of the gate, output column right, A contact left in the middle."""
    plan, _ = _new(data, 3)
    g = logic_frame(plan)
    d = Draw(plan, g)
    n0, n1, p0, p1 = _bands(g, plan.name, _w(data, "nfet"), _w(data, "pfet"))
    xg = plan.width / 2
    c0, c1 = xg - g.cg, xg + g.cg
    _input_column(d, g, "A", xg, c0, c1, n0, n1, p0, p1, "Y")
    return plan


def _input_column(d: Draw, g: Geometry, a: str, xg: float, c0: float, c1: float,
                  n0: float, n1: float, p0: float, p1: float, out: str, finger: str = "0",
                  a_x0: float | None = None, a_pin: bool = True) -> Box:
    """One inverter column: strips, gate, source columns into the rails, output column, A contact at c0.
    The A li1 runs from a_x0 (default the cell side's keep-out) to the contact and carries the pin
    unless a_pin is False; returns it."""
    R = g.R
    m, e = R.licon_size / 2, R.licon_in_diff_1dir       # strip ends give licon.5c sideways
    d.strip(c0 - m - e, c1 + m + e, n0, n1)
    d.strip(c0 - m - e, c1 + m + e, p0, p1)
    # the input contact sits between the strips, clear of both by polycont_to_diff
    pad, ali = d.poly_contact(c0, g.contact_y, li_wide=True)
    d.gate(f"N{finger}", "nfet", xg, n0, n1, out, a, "VGND")
    d.gate(f"P{finger}", "pfet", xg, p0, p1, out, a, "VPWR", cap_lo=n1)
    # source columns run into the rails; they stop a li space short of the A contact
    d.sd_contact(c0, n0, n1, None, ali.y0 - R.li_space, li_to=(-g.li_rail_half, None))
    d.sd_contact(c0, p0, p1, ali.y1 + R.li_space, None, li_to=(None, d.plan.height + g.li_rail_half))
    # output column: both drains on one li1 wire
    # the drain's cuts near the VGND rail: li1 beside them rather than below, for a second cut
    yn = d.sd_contact(c1, n0, n1, g.li_lo, None, li_wide=True)
    yp = d.sd_contact(c1, p0, p1, None, g.li_hi)
    y = d.li_col(c1, yn.y0, yp.y1)
    d.pin(out, y, "output")
    a_li = d.li(g.li_edge if a_x0 is None else a_x0, ali.y0, ali.x1, ali.y1)
    if a_pin:
        d.pin(a, a_li, "input")
    return a_li


def inv_2(data) -> CellPlan:
    """VGND | A | Y | A | VGND: two fingers sharing the output column.

    The A contact sits over the left source column in the band between the strips, far enough in
    for its npc; its li1 is one cut wide (clear of Y) and the source wires stop short of it.
    """
    plan, _ = _new(data, 3)
    g = logic_frame(plan)
    d, R = Draw(plan, g), g.R
    n0, n1, p0, p1 = _bands(g, plan.name, _w(data, "nfet"), _w(data, "pfet"))
    m, e, ls = R.licon_size / 2, R.licon_in_diff, R.li_space
    cy = plan.width / 2
    cols = [cy - 2 * g.cg, cy, cy + 2 * g.cg]
    gates = [cy - g.cg, cy + g.cg]
    d.strip(cols[0] - m - e, cols[-1] + m + e, n0, n1)
    d.strip(cols[0] - m - e, cols[-1] + m + e, p0, p1)
    # A sits over the left source column between the strips, far enough in for its npc; its li1
    # is one cut wide (clear of Y), and the left source wires enclose their cuts sideways so two
    # cuts still fit below and above it
    ya = g.contact_y
    xa = max(cols[0], g.npc_edge)
    pad, ali = d.poly_contact(xa, ya, li_wide=False)
    d.poly(pad.x0, ya - m, gates[-1] + R.poly_width / 2, ya + m)       # bar joining both gates
    for k, xg in enumerate(gates):
        # left finger: source on the left; right finger: drain (Y) on the left
        s, dr = ("VGND", "Y") if k == 0 else ("Y", "VGND")
        d.gate(f"N{k}", "nfet", xg, n0, n1, dr, "A", s)
        sp, dp = ("VPWR", "Y") if k == 0 else ("Y", "VPWR")
        d.gate(f"P{k}", "pfet", xg, p0, p1, dp, "A", sp, cap_lo=n1)
    # outer columns: the strip ends only licon_in_diff past them (no room in three sites)
    left = dict(outer=True, li_wide=True)
    d.sd_contact(cols[0], n0, n1, None, ali.y0 - ls, li_to=(-g.li_rail_half, None), **left)
    d.sd_contact(cols[0], p0, p1, ali.y1 + ls, None, li_to=(None, plan.height + g.li_rail_half), **left)
    d.sd_contact(cols[-1], n0, n1, None, None, li_to=(-g.li_rail_half, None), outer=True)
    d.sd_contact(cols[-1], p0, p1, None, None, li_to=(None, plan.height + g.li_rail_half), outer=True)
    yn = d.sd_contact(cols[1], n0, n1, g.li_lo, None)
    yp = d.sd_contact(cols[1], p0, p1, None, g.li_hi)
    d.pin("Y", d.li_col(cols[1], yn.y0, yp.y1), "output")
    d.pin("A", d.li(g.li_edge, ali.y0, ali.x1, ali.y1), "input")
    return plan


# ------------------------------------------------------------------------------ buffer
def buf_2(data) -> CellPlan:
    """n1 | A | VGND/VPWR | B1 | X | B2 | VGND/VPWR on one strip per device type, four sites.

    The input stage shares its source column with the output stage. A's contact sits over the n1
    column between the strips; the output gates' contact sits right of B2. n1's two drains and
    that contact are joined in met1 (a C round A and X: li1 has no way past them), which leaves
    A's li1 free for a router's mcon.
    """
    plan, _ = _new(data, 4)
    g = logic_frame(plan)
    d, R = Draw(plan, g), g.R
    m, e, ls = R.licon_size / 2, R.licon_in_diff, R.li_space
    wn, wp = _w(data, "nfet"), _w(data, "pfet")
    if abs(wn - _w(data, "nfet_out")) > 1e-6 or abs(wp - _w(data, "pfet_out")) > 1e-6:
        raise ValueError(f"{plan.name}: input and output devices share one strip per type and need one width")
    n0, n1, p0, p1 = _bands(g, plan.name, wn, wp)
    c0 = snap(max(g.diff_edge + R.licon_in_diff_1dir + m, g.npc_edge))
    gA, c1 = c0 + g.cg, c0 + 2 * g.cg
    gB1, c2, gB2, c3 = c1 + g.cg, c1 + 2 * g.cg, c1 + 3 * g.cg, c1 + 4 * g.cg
    if c3 + m + e > plan.width - g.diff_edge + 1e-6:
        raise ValueError(f"{plan.name}: strips do not fit four sites")
    # left end wide for licon.5c sideways; the right end has only licon_in_diff (outer column)
    for y0, y1 in ((n0, n1), (p0, p1)):
        d.strip(c0 - m - R.licon_in_diff_1dir, c3 + m + e, y0, y1)
    ya = g.contact_y
    apad, ali = d.poly_contact(c0, ya, li_wide=True)
    # B: contact right of gate B2, a li space clear of X's column, inside the npc margin
    xb = snap(max(c2 + m + ls + m, gB2))
    if xb > plan.width - g.npc_edge + 1e-6:
        raise ValueError(f"{plan.name}: no room for the n1 contact right of B2")
    bpad, bli = d.poly_contact(xb, ya, li_wide=False, pad_wide=True)
    d.poly(gB1, ya - m, bpad.x0 + R.poly_width, ya + m)              # bar joining B1, B2 and the pad
    d.gate("N0", "nfet", gA, n0, n1, "VGND", "A", "n1")
    d.gate("P0", "pfet", gA, p0, p1, "VPWR", "A", "n1", cap_lo=n1)
    d.gate("N1", "nfet", gB1, n0, n1, "X", "n1", "VGND")
    d.gate("N2", "nfet", gB2, n0, n1, "VGND", "n1", "X")
    d.gate("P1", "pfet", gB1, p0, p1, "X", "n1", "VPWR", cap_lo=n1)
    d.gate("P2", "pfet", gB2, p0, p1, "VPWR", "n1", "X", cap_lo=n1)
    nn = d.sd_contact(c0, n0, n1, g.li_lo, ali.y0 - ls, li_wide=True)   # two cuts under A
    np_ = d.sd_contact(c0, p0, p1, ali.y1 + ls, g.li_hi)
    d.sd_contact(c1, n0, n1, None, None, li_to=(-g.li_rail_half, None))
    d.sd_contact(c1, p0, p1, None, None, li_to=(None, plan.height + g.li_rail_half))
    # the outer sources pass under B's li1: wide li1 so two cuts fit below it
    right = dict(outer=True, li_wide=True)
    d.sd_contact(c3, n0, n1, None, bli.y0 - ls, li_to=(-g.li_rail_half, None), **right)
    d.sd_contact(c3, p0, p1, bli.y1 + ls, None, li_to=(None, plan.height + g.li_rail_half), **right)
    xn = d.sd_contact(c2, n0, n1, g.li_lo, None)
    xp = d.sd_contact(c2, p0, p1, None, g.li_hi)
    d.pin("X", d.li_col(c2, xn.y0, xp.y1), "output")
    d.pin("A", d.li(g.li_edge, ali.y0, ali.x1, ali.y1), "input")
    _n1_met1(d, g, nn, np_, bli, ali)
    return plan


def _n1_met1(d: Draw, g: Geometry, n_li: Box, p_li: Box, b_li: Box, a_li: Box) -> None:
    """n1 in met1: an mcon on each drain wire and on the B contact, joined by a C of met1.

    The bars run over the strips, a met1 space clear of the rails; the upright runs down the
    right side through the B contact, so the band between the strips (A's li1) stays open. The
    pfet bar also stays a met1 space above the pad of a router's mcon centred on pin A (the router
    could not reach A when the bar sat 5 nm lower).
    """
    R = d.R
    s, ey = R.mcon_size, R.met1_over_mcon
    h = s / 2
    lo = g.rail_half + g.met1_space + ey            # lowest mcon bottom above the VGND rail
    hi = d.plan.height - g.rail_half - g.met1_space - ey - s
    yn = max(lo, n_li.y1 - s)                         # near the top of n1's nfet wire
    access = snap(a_li.cy + h + ey + g.met1_space + ey)  # above a router pad on A
    yp = min(hi, max(p_li.y0, access))                # near the bottom of n1's pfet wire
    x, xb = n_li.cx, b_li.cx
    for y in (yn, yp):
        d.add("mcon", x - h, y, x + h, y + s)
    d.add("mcon", xb - h, b_li.cy - h, xb + h, b_li.cy + h)
    left, right = x - h - R.met1_over_mcon_1dir, xb + h + ey
    d.add("met1", left, yn - ey, right, yn + s + ey)                 # nfet bar
    d.add("met1", left, yp - ey, right, yp + s + ey)                 # pfet bar
    d.add("met1", xb - h - ey, yn - ey, right, yp + s + ey)          # upright through B


# ------------------------------------------------------------------------------ tie
def conb_1(data) -> CellPlan:
    """nfet strip LO | N | VGND | Dn | nlo, pfet strip nhi | Dp | VPWR | P | HI, three sites.

    Two diode-connected devices make the gate levels: Dn (nfet, gate on drain) holds nlo at
    VGND, Dp (pfet) holds nhi at VPWR. P (gate nlo) drives HI, N (gate nhi) drives LO. No gate
    hangs on a rail and there is one stable state. The left gate is Dp's and N's (nhi), the right
    one Dn's and P's (nlo); each diode's drain runs into its gate's contact between the strips.
    """
    plan, _ = _new(data, 3)
    g = logic_frame(plan)
    d, R = Draw(plan, g), g.R
    m, e, ls = R.licon_size / 2, R.licon_in_diff, R.li_space
    wn, wp = _w(data, "nfet"), _w(data, "pfet")
    if abs(wn - _w(data, "nfet_diode")) > 1e-6 or abs(wp - _w(data, "pfet_diode")) > 1e-6:
        raise ValueError(f"{plan.name}: each diode shares its strip with an output device and needs its width")
    n0, n1, p0, p1 = _bands(g, plan.name, wn, wp)
    cx = plan.width / 2
    c0, c1, c2 = cx - 2 * g.cg, cx, cx + 2 * g.cg
    gl, gr = cx - g.cg, cx + g.cg
    for y0, y1 in ((n0, n1), (p0, p1)):
        d.strip(c0 - m - e, c2 + m + e, y0, y1)
    y = g.contact_y
    _, hli = d.poly_contact(max(c0, g.npc_edge), y, li_wide=True)                      # nhi
    _, lli = d.poly_contact(min(c2, plan.width - g.npc_edge), y, li_wide=False, pad_wide=False)  # nlo
    d.gate("N0", "nfet", gl, n0, n1, "VGND", "nhi", "LO")
    d.gate("D0", "nfet", gr, n0, n1, "nlo", "nlo", "VGND")
    d.gate("D1", "pfet", gl, p0, p1, "VPWR", "nhi", "nhi", cap_lo=n1)
    d.gate("P0", "pfet", gr, p0, p1, "HI", "nlo", "VPWR", cap_lo=n1)
    # outer columns (strip ends only licon_in_diff past them); wide li1 where a contact is above
    lo = d.sd_contact(c0, n0, n1, g.li_lo, hli.y0 - ls, outer=True, li_wide=True)
    nlo = d.sd_contact(c2, n0, n1, g.li_lo, None, outer=True, li_wide=True)
    d.li_col(c2, nlo.y0, lli.y1)
    d.li(min(lli.x0, nlo.x0), lli.y0, max(lli.x1, nlo.x1), lli.y1)
    nhi = d.sd_contact(c0, p0, p1, None, g.li_hi, outer=True)
    d.li_col(c0, hli.y0, nhi.y1)
    hi = d.sd_contact(c2, p0, p1, lli.y1 + ls, g.li_hi, outer=True)
    d.sd_contact(c1, n0, n1, None, None, li_to=(-g.li_rail_half, None))
    d.sd_contact(c1, p0, p1, None, None, li_to=(None, plan.height + g.li_rail_half))
    d.pin("LO", lo, "output")
    d.pin("HI", hi, "output")
    return plan


# ------------------------------------------------------------------------------ lab 13: drive strengths
# The drive set reuses lab 1's frame and helpers: devices stay at most the frame's band widths
# (nfet 0.65, pfet 1.00), so drive comes from fingers. Columns sit on a 2*cg pitch: a licon column
# between every pair of gates, except the series nodes of the static gates (no contact there).
def _centred_cols(plan: CellPlan, g: Geometry, n: int) -> list[float]:
    """n licon columns on the 2*cg pitch, centred in the cell."""
    cx = plan.width / 2
    return [snap(cx + (k - (n - 1) / 2) * 2 * g.cg) for k in range(n)]


def _strips(d: Draw, g: Geometry, cols: list[float], n0: float, n1: float, p0: float, p1: float) -> None:
    """One strip per device type from the first to the last column (outer columns: licon_in_diff past them)."""
    m, e = g.R.licon_size / 2, g.R.licon_in_diff
    if cols[0] - m - e < g.diff_edge - 1e-6 or cols[-1] + m + e > d.plan.width - g.diff_edge + 1e-6:
        raise ValueError(f"{d.plan.name}: strips do not fit {round(d.plan.width / g.site)} sites")
    for y0, y1 in ((n0, n1), (p0, p1)):
        d.strip(cols[0] - m - e, cols[-1] + m + e, y0, y1)


def _rail_column(d: Draw, g: Geometry, x: float, n0: float, n1: float, p0: float, p1: float,
                 gap: Box | None, outer: bool) -> None:
    """A source column into both rails; it stops a li space short of `gap` (li1 in the band above it)."""
    ls, kw = g.R.li_space, dict(outer=outer, li_wide=outer)
    d.sd_contact(x, n0, n1, None, gap.y0 - ls if gap else None, li_to=(-g.li_rail_half, None), **kw)
    d.sd_contact(x, p0, p1, gap.y1 + ls if gap else None, None, li_to=(None, d.plan.height + g.li_rail_half), **kw)


def _out_column(d: Draw, g: Geometry, x: float, n0: float, n1: float, p0: float, p1: float,
                outer: bool = False) -> Box:
    """A drain column of both strips joined in li1 across the band (an inverter output)."""
    yn = d.sd_contact(x, n0, n1, g.li_lo, None, outer=outer)
    yp = d.sd_contact(x, p0, p1, None, g.li_hi, outer=outer)
    return d.li_col(x, yn.y0, yp.y1)


def _band_row(d: Draw, g: Geometry, x0: float, x1: float) -> Box:
    """A minimum-width li1 row in the band at contact_y from column x0 to column x1 (joins outputs)."""
    h = g.R.li_width / 2
    return d.li(x0 - h, g.contact_y - h, x1 + h, g.contact_y + h)


def _fingers(data, key: str) -> int:
    return int(data.devices[key].get("fingers", 1))


def inv_n(data) -> CellPlan:
    """Y | A | VGND/VPWR | ... : `fingers` fingers per device on one strip each, alternate columns
    rails and outputs; A's contact over the left rail column (as inv_2), one poly bar joining the
    gates, the output columns joined by a li1 row in the band (the rail columns stop short of it)."""
    nf = _fingers(data, "nfet")
    if nf != _fingers(data, "pfet") or nf % 2:
        raise ValueError(f"{data.name}: inv_n draws an even number of fingers, the same for both devices")
    plan, _ = _new(data, data.max_sites or _sites(data))
    g = logic_frame(plan)
    d, R = Draw(plan, g), g.R
    n0, n1, p0, p1 = _bands(g, plan.name, _w(data, "nfet"), _w(data, "pfet"))
    m, ls = R.licon_size / 2, R.li_space
    cols = _centred_cols(plan, g, nf + 1)
    _strips(d, g, cols, n0, n1, p0, p1)
    gates = [c + g.cg for c in cols[:-1]]
    xa = max(cols[0], g.npc_edge)
    pad, ali = d.poly_contact(xa, g.contact_y, li_wide=False)
    d.poly(pad.x0, g.contact_y - m, gates[-1] + R.poly_width / 2, g.contact_y + m)
    for k, xg in enumerate(gates):
        s, dr = ("VGND", "Y") if k % 2 == 0 else ("Y", "VGND")
        d.gate(f"N{k}", "nfet", xg, n0, n1, dr, "A", s)
        d.gate(f"P{k}", "pfet", xg, p0, p1, dr.replace("VGND", "VPWR"), "A", s.replace("VGND", "VPWR"), cap_lo=n1)
    row = _band_row(d, g, cols[1], cols[-2])
    for k, x in enumerate(cols):
        if k % 2:
            y = _out_column(d, g, x, n0, n1, p0, p1)
        else:
            _rail_column(d, g, x, n0, n1, p0, p1, ali if k == 0 else row, outer=k in (0, len(cols) - 1))
    d.pin("Y", y, "output")
    d.pin("A", d.li(g.li_edge, ali.y0, ali.x1, ali.y1), "input")
    return plan


def _sites(data) -> int:
    """The kit neighbour's width in sites (the width a lab-13 cell is held to)."""
    from .report import kit_sizes
    from ..rules import rules
    return round(kit_sizes()[data.nearest_kit][0] / rules().template["row"]["site_width"])


def buffer(data) -> CellPlan:
    """Input inverter A -> n1 (one or two fingers), output inverter n1 -> X (fingers_out), on one
    strip per device type; the output stage starts on the input stage's last rail column.

    One input finger: n1 | A | rail | B | X | B | rail ... (buf_2's arrangement, A's contact over
    the n1 column, n1's two drains joined in met1). Two: rail | A | n1 | A | rail | B | X ..., n1
    crossing the band in li1 beside A's contact. The output gates' contact sits right of the last
    output column; n1 reaches it by buf_2's met1 C. The output columns are joined by a li1 row in
    the band, which the rail columns under it stop short of.
    """
    plan, _ = _new(data, data.max_sites or _sites(data))
    g = logic_frame(plan)
    d, R = Draw(plan, g), g.R
    m, ls = R.licon_size / 2, R.li_space
    wn, wp = _w(data, "nfet"), _w(data, "pfet")
    if abs(wn - _w(data, "nfet_out")) > 1e-6 or abs(wp - _w(data, "pfet_out")) > 1e-6:
        raise ValueError(f"{plan.name}: input and output devices share one strip per type and need one width")
    # input fingers: fi pfets; nfi nfets, one fewer where the pfet/nfet ratio of the input stage
    # is raised (clkbuf_4: the first pfet finger's gate then stops in the band, over no nfet)
    fi, nfi, fo = _fingers(data, "pfet"), _fingers(data, "nfet"), _fingers(data, "pfet_out")
    if (nfi, fi) not in ((1, 1), (2, 2), (1, 2)):
        raise ValueError(f"{plan.name}: buffer draws 1 or 2 input pfet fingers with as many nfets or one")
    # output fingers: fo pfets; as many nfets or one fewer (the last finger a pfet alone, its gate
    # starting at the bar in the band), which lowers the output stage's pull-down / pull-up ratio
    lone_out = _fingers(data, "nfet_out") == fo - 1
    if _fingers(data, "nfet_out") not in (fo, fo - 1) or (lone_out and fo % 2):
        raise ValueError(f"{plan.name}: buffer draws as many output nfets as pfets or one fewer (even count)")
    lone_p = nfi < fi
    n0, n1, p0, p1 = _bands(g, plan.name, wn, wp)
    c0 = snap(max(g.diff_edge + R.licon_in_diff_1dir + m, g.npc_edge))
    cols = [snap(c0 + 2 * k * g.cg) for k in range(fi + fo + 1)]
    out_x = [cols[fi + k] for k in range(1, fo + 1, 2)]
    # the output gates' contact: a li space right of the last output column's li1
    xb = snap(max(out_x[-1] + m + ls + m, cols[-1] - g.cg if fo % 2 == 0 else 0.0))
    if xb > plan.width - g.npc_edge + 1e-6:
        raise ValueError(f"{plan.name}: no room for the n1 contact right of the last output column")
    # an output column at the end (one output finger) takes licon_in_diff_1dir sideways, so its
    # drain keeps two cuts under li_lo's bound
    x_last = fo % 2 == 1
    right = cols[-1] + m + (R.licon_in_diff_1dir if x_last else R.licon_in_diff)
    if right > plan.width - g.diff_edge + 1e-6:
        raise ValueError(f"{plan.name}: strips do not fit {round(plan.width / g.site)} sites")
    left = R.licon_in_diff_1dir if fi == 1 else R.licon_in_diff
    right_n = cols[-2] + m + R.licon_in_diff_1dir if lone_out else right
    d.strip(cols[1] - m - R.licon_in_diff_1dir if lone_p else cols[0] - m - left, right_n, n0, n1)
    d.strip(cols[0] - m - left, right, p0, p1)
    ya = g.contact_y
    gin = [cols[k] + g.cg for k in range(fi)]
    gout = [cols[fi + k] + g.cg for k in range(fo)]
    apad, ali = d.poly_contact(c0, ya, li_wide=(fi == 1))
    if fi == 2:
        d.poly(apad.x0, ya - m, gin[-1] + R.poly_width / 2, ya + m)   # bar joining both A gates
    bpad, bli = d.poly_contact(xb, ya, li_wide=False, pad_wide=True)
    d.poly(gout[0] - R.poly_width / 2, ya - m, max(bpad.x0 + R.poly_width, gout[-1] + R.poly_width / 2), ya + m)
    for k, xg in enumerate(gin):
        # fi == 1: n1 | A | rail; fi == 2: rail | A | n1 | A | rail
        s, dr = ("n1", "VGND") if fi == 1 else (("VGND", "n1") if k == 0 else ("n1", "VGND"))
        if lone_p and k == 0:       # a pfet finger alone: its gate starts at the bar in the band
            d.gate(f"P{k}", "pfet", xg, p0, p1, "n1", "A", "VPWR", cap_lo=ya - m)
            continue
        d.gate(f"N{k}", "nfet", xg, n0, n1, dr, "A", s)
        d.gate(f"P{k}", "pfet", xg, p0, p1, dr.replace("VGND", "VPWR"), "A", s.replace("VGND", "VPWR"), cap_lo=n1)
    for k, xg in enumerate(gout):
        s, dr = ("VGND", "X") if k % 2 == 0 else ("X", "VGND")
        if lone_out and k == fo - 1:
            d.gate(f"P{fi + k}", "pfet", xg, p0, p1, "VPWR", "n1", "X", cap_lo=ya - m)
            continue
        d.gate(f"N{fi + k}", "nfet", xg, n0, n1, dr, "n1", s)
        d.gate(f"P{fi + k}", "pfet", xg, p0, p1, dr.replace("VGND", "VPWR"), "n1", s.replace("VGND", "VPWR"), cap_lo=n1)
    row = _band_row(d, g, out_x[0], out_x[-1]) if len(out_x) > 1 else None
    if fi == 1:
        nn = d.sd_contact(c0, n0, n1, g.li_lo, ali.y0 - ls, li_wide=True)   # two cuts under A
        np_ = d.sd_contact(c0, p0, p1, ali.y1 + ls, g.li_hi)
    else:
        if lone_p:
            d.sd_contact(cols[0], p0, p1, ali.y1 + ls, None, li_to=(None, plan.height + g.li_rail_half),
                         outer=True, li_wide=True)
        else:
            _rail_column(d, g, cols[0], n0, n1, p0, p1, ali, outer=True)
        nn = d.sd_contact(cols[1], n0, n1, g.li_lo, None)
        np_ = d.sd_contact(cols[1], p0, p1, None, g.li_hi)
        d.li_col(cols[1], nn.y0, np_.y1)
        # n1 crosses the band in li1: its nfet-side cut for the met1 C sits as low as the VGND rail
        # lets it, so the bar stays clear of a router pad on X's li1 row in the band
        nn = dataclasses.replace(nn, y1=snap(g.rail_half + g.met1_space + R.met1_over_mcon + R.mcon_size))
    for k in range(fi, len(cols)):
        x = cols[k]
        if x in out_x:
            y = _out_column(d, g, x, n0, n1, p0, p1)
        elif k == len(cols) - 1 and lone_out:
            d.sd_contact(x, p0, p1, bli.y1 + ls, None, li_to=(None, plan.height + g.li_rail_half),
                         outer=True, li_wide=True)
        elif k == len(cols) - 1:
            _rail_column(d, g, x, n0, n1, p0, p1, bli, outer=True)
        else:
            under = row if row and out_x[0] < x < out_x[-1] else None
            _rail_column(d, g, x, n0, n1, p0, p1, under, outer=False)
    d.pin("X", row if row else y, "output")
    d.pin("A", d.li(g.li_edge, ali.y0, ali.x1, ali.y1), "input")
    _n1_met1(d, g, nn, np_, bli, ali)
    return plan


def _static2(data, series: str) -> CellPlan:
    """nand2_1 (series = "nfet") and nor2_1 (series = "pfet") in three sites, like inv_2's columns.

    Series strip: rail | A | s1 | B | Y (s1 has no contact); parallel strip: rail | A | Y | B | rail.
    A's contact sits over the left columns, B's over the right ones (both rail columns there stop
    short of them, as inv_2's). Y leaves the parallel strip's middle column across the band between
    the two contacts and turns along the series strip's far edge (over s1, which has no contact)
    to the series strip's Y column.
    """
    plan, _ = _new(data, data.max_sites or _sites(data))
    g = logic_frame(plan)
    d, R = Draw(plan, g), g.R
    n0, n1, p0, p1 = _bands(g, plan.name, _w(data, "nfet"), _w(data, "pfet"))
    ls = R.li_space
    cols = _centred_cols(plan, g, 3)
    _strips(d, g, cols, n0, n1, p0, p1)
    gates = [c + g.cg for c in cols[:-1]]
    ya = g.contact_y
    _, ali = d.poly_contact(max(cols[0], g.npc_edge), ya, li_wide=False)
    _, bli = d.poly_contact(min(cols[-1], plan.width - g.npc_edge), ya, li_wide=False)
    rail = {"nfet": "VGND", "pfet": "VPWR"}
    par = "pfet" if series == "nfet" else "nfet"
    # series strip: rail -A- s1 -B- Y
    for k, (xg, inp) in enumerate(zip(gates, ("A", "B"))):
        s_, d_ = (rail[series], "s1") if k == 0 else ("s1", "Y")
        d.gate(f"{series[0].upper()}{k}", series, xg, *((n0, n1) if series == "nfet" else (p0, p1)), d_, inp, s_,
               **({} if series == "nfet" else {"cap_lo": n1}))
    # parallel strip: rail -A- Y -B- rail
    for k, (xg, inp) in enumerate(zip(gates, ("A", "B"))):
        s_, d_ = (rail[par], "Y") if k == 0 else ("Y", rail[par])
        d.gate(f"{par[0].upper()}{k}", par, xg, *((n0, n1) if par == "nfet" else (p0, p1)), d_, inp, s_,
               **({} if par == "nfet" else {"cap_lo": n1}))
    lw = dict(outer=True, li_wide=True)
    gnd, vdd = (-g.li_rail_half, None), (None, plan.height + g.li_rail_half)
    # left columns: rails on both strips, stopping short of A
    d.sd_contact(cols[0], n0, n1, None, ali.y0 - ls, li_to=gnd, **lw)
    d.sd_contact(cols[0], p0, p1, ali.y1 + ls, None, li_to=vdd, **lw)
    h = R.li_width / 2
    if series == "nfet":
        d.sd_contact(cols[-1], p0, p1, bli.y1 + ls, None, li_to=vdd, **lw)
        yp = d.sd_contact(cols[1], p0, p1, None, g.li_hi)
        yn = d.sd_contact(cols[-1], n0, n1, g.li_lo, bli.y0 - ls, **lw)
        y = d.li_col(cols[1], g.li_lo, yp.y1)
        d.li(cols[1] - h, g.li_lo, yn.x1, g.li_lo + R.li_width)
    else:
        d.sd_contact(cols[-1], n0, n1, None, bli.y0 - ls, li_to=gnd, **lw)
        yn = d.sd_contact(cols[1], n0, n1, g.li_lo, None)
        yp = d.sd_contact(cols[-1], p0, p1, bli.y1 + ls, g.li_hi, **lw)
        y = d.li_col(cols[1], yn.y0, g.li_hi)
        d.li(cols[1] - h, g.li_hi - R.li_width, yp.x1, g.li_hi)
    d.pin("Y", y, "output")
    d.pin("A", d.li(g.li_edge, ali.y0, ali.x1, ali.y1), "input")
    d.pin("B", d.li(bli.x0, bli.y0, plan.width - g.li_edge, bli.y1), "input")
    return plan


def _aoi21(data, series: str) -> CellPlan:
    """a21oi_1 (series = "nfet") and o21ai_1 (series = "pfet") in four sites.

    Series strip: rail | A1 | s1 | A2 | Y | B1 | rail (s1 has no contact); the other strip:
    n2 | A1 | rail | A2 | n2 | B1 | Y. One row of poly contacts in the band: A1 over the left
    columns, A2 on its gate, B1 over the right columns; their npc is one piece (three contacts on
    the 2*cg gate pitch leave less than an npc space between their own npc).
    The band is full, so A2's li1 turns onto a leg over s1 (where a router reaches it), and n2 and Y
    are joined in met1: n2 by a bar over the other strip (as buf_2's n1), Y by an L from its drain on
    the series strip to its drain on the other one, kept a met1 space from the router pads of A2
    (on the leg) and B1.

    Two drain columns sit side by side on the nfet strip of o21ai (n2, Y) and the right one is under
    B1's contact: the left one takes wide li1 (two cuts under A2), the right one narrow li1 with
    the strip running licon_in_diff_1dir past it, and the contact row sits as high as the pfet strip
    lets it (o21ai's pfets are 0.98 um for that), which leaves two cuts under B1's wide li1. There,
    the L passes below B1's contact, so B1's li1 rises over the right pfet column (whose cuts start
    above it) to give the router room above the L.
    """
    plan, _ = _new(data, data.max_sites or _sites(data))
    g = logic_frame(plan)
    d, R = Draw(plan, g), g.R
    n0, n1, p0, p1 = _bands(g, plan.name, _w(data, "nfet"), _w(data, "pfet"))
    ls, lw, s, m = R.li_space, R.li_width, R.mcon_size, R.licon_size / 2
    ey, ex = R.met1_over_mcon, R.met1_over_mcon_1dir
    cols = _centred_cols(plan, g, 4)
    x0, x1 = cols[0] - m - R.licon_in_diff, cols[-1] + m + R.licon_in_diff_1dir
    if x0 < g.diff_edge - 1e-6 or x1 > plan.width - g.diff_edge + 1e-6:
        raise ValueError(f"{plan.name}: strips do not fit {round(plan.width / g.site)} sites")
    for y0, y1 in ((n0, n1), (p0, p1)):
        d.strip(x0, x1, y0, y1)
    gates = [c + g.cg for c in cols[:-1]]
    ya = snap(p0 - R.polycont_to_pdiff - m)          # the contact row as high as the pfets allow
    if ya < g.contact_y - 1e-6:
        raise ValueError(f"{plan.name}: pfet {p1 - p0} too wide for the contact row")
    _, a1 = d.poly_contact(max(cols[0], g.npc_edge), ya, li_wide=False)
    # A2's and B1's li1 one cut high (wide): the drains under them keep two cuts
    _, a2 = d.poly_contact(gates[1], ya, li_wide=True, pad_wide=False)
    _, b1 = d.poly_contact(min(cols[-1], plan.width - g.npc_edge), ya, li_wide=True)
    n = R.npc_over_licon
    d.add("npc", a1.x0 - n, ya - m - n, b1.x1 - R.li_over_licon_1dir + n, ya + m + n)
    par = "pfet" if series == "nfet" else "nfet"
    rail = {"nfet": "VGND", "pfet": "VPWR"}
    band = {"nfet": (n0, n1), "pfet": (p0, p1)}
    cap = {"nfet": {}, "pfet": {"cap_lo": n1}}
    for k, (xg, inp) in enumerate(zip(gates, ("A1", "A2", "B1"))):
        ss, sd = [(rail[series], "s1"), ("s1", "Y"), ("Y", rail[series])][k]
        d.gate(f"{series[0].upper()}{k}", series, xg, *band[series], sd, inp, ss, **cap[series])
        ps, pd = [("n2", rail[par]), (rail[par], "n2"), ("n2", "Y")][k]
        d.gate(f"{par[0].upper()}{k}", par, xg, *band[par], pd, inp, ps, **cap[par])
    # li1 of the columns stops a li space short of the contacts' li1: under / over A1, A2, B1
    lo1, hi1 = a1.y0 - ls, a1.y1 + ls
    lo2, hi2 = a2.y0 - ls, a2.y1 + ls
    lo3, hi3 = b1.y0 - ls, b1.y1 + ls
    gnd, vdd = (-g.li_rail_half, None), (None, plan.height + g.li_rail_half)
    wide = dict(li_wide=True)
    # A2: the contact's li1 runs left onto a leg over s1 (column 1 of the series strip)
    leg_x0, leg_x1 = cols[1] - lw / 2, cols[1] + lw / 2
    d.li(leg_x0, a2.y0, a2.x1, a2.y1)
    if series == "nfet":
        leg = d.li(leg_x0, g.li_lo, leg_x1, a2.y1)
    else:
        leg = d.li(leg_x0, a2.y0, leg_x1, g.li_hi)
    h = s / 2
    if series == "nfet":
        # nfet: VGND | A1 | s1 | A2 | Y | B1 | VGND
        d.sd_contact(cols[0], n0, n1, None, lo1, li_to=gnd, outer=True, li_wide=True)
        d.sd_contact(cols[3], n0, n1, None, lo3, li_to=gnd)
        yn = d.sd_contact(cols[2], n0, n1, g.li_lo, lo2, **wide)
        # pfet: n2 | A1 | VPWR | A2 | n2 | B1 | Y
        d.sd_contact(cols[1], p0, p1, hi2, None, li_to=vdd)
        n2a = d.sd_contact(cols[0], p0, p1, hi1, g.li_hi, outer=True, li_wide=True)
        n2b = d.sd_contact(cols[2], p0, p1, hi2, g.li_hi)
        yp = d.sd_contact(cols[3], p0, p1, hi3, g.li_hi, **wide)
        yb = snap(plan.height - g.rail_half - g.met1_space - ey - s)     # n2's bar, under VPWR
        # Y: up column 2 from the nfet drain, then right at the pfet drain's foot (a met1 space
        # above a router pad on B1)
        yl = yn.y1 - s
        yu = max(yp.y0, snap(b1.cy + h + ey + g.met1_space + ey))
        d.add("mcon", cols[2] - h, yl, cols[2] + h, yl + s)
        d.add("mcon", cols[3] - h, yu, cols[3] + h, yu + s)
        d.add("met1", cols[2] - h - ey, yl - ex, cols[2] + h + ey, yu + s + ey)
        d.add("met1", cols[2] - h - ey, yu - ey, cols[3] + h + ex, yu + s + ey)
        b1_pin = d.li(b1.x0, b1.y0, plan.width - g.li_edge, b1.y1)
        n2_ends = (ex, ex)
    else:
        # nfet: n2 | A1 | VGND | A2 | n2 | B1 | Y
        d.sd_contact(cols[1], n0, n1, None, lo2, li_to=gnd)
        n2a = d.sd_contact(cols[0], n0, n1, g.li_lo, lo1, outer=True, li_wide=True)
        n2b = d.sd_contact(cols[2], n0, n1, g.li_lo, lo2, **wide)
        yn = d.sd_contact(cols[3], n0, n1, g.li_lo, lo3)
        # n2's bar over the nfets, a met1 space above VGND; its right cut is enclosed by the larger
        # value up and down (met1.5) so the bar ends short of Y's pad on column 3
        yb = snap(g.rail_half + g.met1_space + ex)
        # Y: down column 2 from the pfet drain to a met1 space above n2's bar, then right and
        # down onto the nfet drain's top (clear of the bar sideways)
        y_lo = snap(yb + s + ex + g.met1_space + ey)
        yl = yn.y1 - s
        b1_pin = d.li(b1.cx - lw / 2, b1.y0, b1.cx + lw / 2, snap(y_lo + s + ey + g.met1_space + s + 2 * ey))
        # pfet: VPWR | A1 | s1 | A2 | Y | B1 | VPWR
        d.sd_contact(cols[0], p0, p1, hi1, None, li_to=vdd, outer=True, li_wide=True)
        d.sd_contact(cols[3], p0, p1, b1_pin.y1 + ls, None, li_to=vdd, **wide)
        yp = d.sd_contact(cols[2], p0, p1, hi2, g.li_hi)
        yu = yp.y0
        d.add("mcon", cols[2] - h, yu, cols[2] + h, yu + s)
        d.add("mcon", cols[3] - h, yl, cols[3] + h, yl + s)
        d.add("met1", cols[2] - h - ey, y_lo - ey, cols[2] + h + ey, yu + s + ex)
        d.add("met1", cols[2] - h - ey, y_lo - ey, cols[3] + h + ex, y_lo + s + ey)
        d.add("met1", cols[3] - h - ex, yl - ey, cols[3] + h + ex, y_lo + s + ey)
        n2_ends = (ex, ey)
        d.add("met1", cols[2] - h - ey, yb - ex, cols[2] + h + ey, yb + s + ex)
    # n2: a bar over the other strip joining its two drains
    for b in (n2a, n2b):
        d.add("mcon", b.cx - h, yb, b.cx + h, yb + s)
    d.add("met1", n2a.cx - h - n2_ends[0], yb - ey, n2b.cx + h + n2_ends[1], yb + s + ey)
    d.pin("Y", yp, "output")
    d.pin("A1", d.li(g.li_edge, a1.y0, a1.x1, a1.y1), "input")
    d.pin("A2", leg, "input")
    d.pin("B1", b1_pin, "input")
    return plan


CELLS = {
    "tap": tap,
    "fill_1": lambda data: fill(data, 1),
    "fill_2": lambda data: fill(data, 2),
    "inv_1": inv_1,
    "inv_2": inv_2,
    "buf_2": buf_2,
    "conb_1": conb_1,
    # lab 13: drive strengths
    "fill_4": lambda data: fill(data, 4),
    "fill_8": lambda data: fill(data, 8),
    "inv_4": inv_n,
    "buf_1": buffer,
    "buf_4": buffer,
    "buf_8": buffer,
    "clkbuf_4": buffer,
    "nand2_1": lambda data: _static2(data, "nfet"),
    "nor2_1": lambda data: _static2(data, "pfet"),
    "a21oi_1": lambda data: _aoi21(data, "nfet"),
    "o21ai_1": lambda data: _aoi21(data, "pfet"),
}


def plan(data) -> CellPlan:
    """The drawing plan of one template-family cell (data: a library CellData)."""
    return plan_by_name(CELLS, "template", data)
