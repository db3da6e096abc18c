"""Lab 11 cells: the thick-oxide (hv) row. sky130_fd_pr__nfet_g5v0d10v5 / pfet_g5v0d10v5 under hvi.

The hv row is a template of its own (rules/template.toml [hv]): its own height and SITE, met1
rails and li1 pins as the 1.8 V row, but every diffusion is "mv" (Magic's name for diffusion
under hvi), so the 5 V rules hold: wider diffusion and spacing, 0.5 um gates, 0.33 um of nwell
around p diffusion and n taps, 0.76 um from any n-well diffusion to a p tap, and an hv nwell
2.0 um from any other nwell (nwell.8). The last one fixes the nwell line: rows mirrored across
VGND keep half of it each, so the nwell starts mv_nwell_space / 2 above the VGND edge.

Frame (hv_frame, hv_tap_frame): met1/li1 rails and boundary from cells/frame.py; nwell from the
nwell line to past the top edge; nsdm below and psdm above the line (tap: swapped between the
edge bands), each half an implant width past its edge; hvi over the whole cell and its nwell, so
abutted cells' hvi merge and hvi encloses every nwell (the KLayout deck's nwell.9); no hvtp.

Cells:
  hv_tap   one ptap (tied to VGND) low and one ntap (VPWR) high, each a one-cut strip
  hv_tg_1  A <-> Z switch: an nfet gated by EN and a pfet gated by ENB, with the inverter
           EN -> ENB; columns (c: licon columns, g: gates) left to right:
             inverter   c0 (VGND / VPWR) | gI (EN) | c1 (ENB bar)
             ENB contact between c1 and the switch, in the band between the strips
             switch     tA (A bar) | gT (nfet EN, pfet ENB) | tZ (Z bar)
           EN: a contact left of gI, and a poly jog from gI to gT's nfet just above the nfet
           strips; ENB: its contact a poly space above that jog, and a poly jog to gT's pfet.
Every position is derived from the kit rules (splab130.rules, drc_hv selectors) and the data's
device sizes; no rule value is written here.
"""
from __future__ import annotations

import functools
import math

from ..rules import rules
from .frame import FRAME, Draw, Geometry, _body_labels, _boundary, _rails, box, snap, snap_up
from .plan import Box, CellPlan, Mos, Pin, plan_by_name

KINDS = {"nfet": "nfet_hv", "pfet": "pfet_hv"}   # plan Mos kinds: the backends map them to g5v0d10v5


def row() -> dict:
    return rules().template["hv"]


class HvGeometry(Geometry):
    """Frame levels of the hv row: the 1.8 V Geometry with the hv rules where they differ."""

    @property
    def site(self) -> float:
        return row()["site_width"]

    @property
    def ndiff_lo(self) -> float:
        """Bottom of the nfet strips: Magic grows their diffusion into hvntm and bridges gaps
        below the hvntm spacing; half of it plus the growth off the VGND edge keeps a mirrored
        row's hvntm apart from this one's (a bridge across the rail ended in steps beside a tap)."""
        R = self.R
        return snap_up(max(self.poly_edge + R.poly_past_gate, R.hvntm_space / 2 + R.hvntm_over_diff))

    @property
    def pdiff_hi(self) -> float:
        return snap(self.height - self.poly_edge - self.R.poly_past_gate)

    @property
    def nwell_y0(self) -> float:
        """The row's nwell line: above a minimum-width nfet on ndiff_lo by the hv ndiff-to-nwell
        space, and at least half the hv nwell spacing (rows mirrored across VGND keep it)."""
        R = self.R
        return snap_up(max(R.mv_nwell_space / 2, self.ndiff_lo + R.fet_width_min + self.ndiff_to_nwell))

    @property
    def diff_edge(self) -> float:
        """Diffusion keep-out at the cell sides: half the largest hv diffusion spacing a
        neighbour may need (mv diff to mv diff, mv ndiff to the tap cell's ptap)."""
        R = self.R
        return snap_up(max(R.mv_diff_space, R.mv_ndiff_to_ptap, R.mv_diff_to_tap) / 2)

    @property
    def ndiff_to_nwell(self) -> float:
        """The hv ndiff-to-nwell space, or the yield table's where it is stricter (as the 1.8 V frame)."""
        return max(self.R.mv_ndiff_to_nwell, self.yld("npnwlu_ndiff"))

    @property
    def ndiff_hi(self) -> float:
        return snap(self.nwell_y0 - self.ndiff_to_nwell)

    @property
    def pdiff_lo(self) -> float:
        return snap(self.nwell_y0 + self.R.mv_pdiff_in_nwell)

    def cg_l(self, l: float) -> float:
        """Centre distance from a diffusion licon to a gate of length l beside it."""
        return snap(self.R.licon_size / 2 + self.R.mv_licon_to_gate + l / 2)

    def check(self) -> None:
        """The shared Draw helpers enclose licons by the 1.8 V values: they must be the hv ones."""
        R = self.R
        if (R.licon_in_diff, R.licon_in_diff_1dir) != (R.mv_licon_in_diff, R.mv_licon_in_diff_1dir):
            raise ValueError("hv licon-in-diffusion enclosures differ from the 1.8 V ones the helpers draw")


@functools.cache
def geometry(height: float) -> HvGeometry:
    g = HvGeometry(height)
    g.check()
    return g


def _new(data, sites: int) -> CellPlan:
    if abs(data.height - row()["height"]) > 1e-6:
        raise ValueError(f"{data.name}: an hv cell has the hv row height {row()['height']}")
    return CellPlan(name=data.name, width=snap(sites * row()["site_width"]), height=data.height)


def _hvi(plan: CellPlan) -> None:
    """hvi over the cell and over every nwell it draws (nwell.9: an hv nwell inside hvi)."""
    nw = plan.shapes.get("nwell", [])
    x0 = min([0.0] + [b.x0 for b in nw])
    x1 = max([plan.width] + [b.x1 for b in nw])
    y1 = max([plan.height] + [b.y1 for b in nw])
    plan.add("hvi", box(x0, 0.0, x1, y1))


def hv_frame(plan: CellPlan, vnb_at: tuple[float, float] | None = None) -> HvGeometry:
    """Frame of an hv logic cell: nfets below the nwell line, pfets above, hvi over all."""
    g = geometry(plan.height)
    _rails(plan, g, li=True)
    _boundary(plan)
    w, h, y, e = plan.width, plan.height, g.nwell_y0, g.implant_over_edge
    plan.add("nwell", box(0, y, w, h + FRAME["frame"]["nwell_over_top"]))
    plan.add("nsdm", box(0, -e, w, y))
    plan.add("psdm", box(0, y, w, h + e))
    _hvi(plan)
    _body_labels(plan, g, vnb_at or (w / 2, (g.ndiff_lo + g.ndiff_hi) / 2))
    return g


# ------------------------------------------------------------------------------ tap
def hv_tap(data) -> CellPlan:
    """A ptap low (in the substrate, a mv_ptap_to_nwell below the nwell line) and an ntap high
    (mv_ntap_in_nwell inside the well), at least mv_nwdiff_to_ptap apart, each one cut with the
    tap enclosure up and down, inside the implant bands of the tap frame."""
    sites = int(data.devices.get("tap", {}).get("sites", 2)) if data.devices else 2
    plan = _new(data, sites)
    g = geometry(plan.height)
    R, d = g.R, Draw(plan, g)
    x = plan.width / 2
    s, e, m = R.licon_size, R.mv_licon_in_tap_1dir, R.licon_size / 2
    enc, ie = R.nsdm_over_diff, g.implant_over_edge
    length = max(s + 2 * e, snap_up(R.tap_area / s))      # one cut wide, the tap area
    split = snap(g.nwell_y0 + R.implant_space)          # the tap's psdm / nsdm split, as tap_frame's
    p0 = snap(ie + enc)
    p1 = snap(p0 + length)
    n0 = snap(max(g.nwell_y0 + R.mv_ntap_in_nwell, split + enc, p1 + R.mv_nwdiff_to_ptap))
    n1 = snap(n0 + length)
    if p1 > g.nwell_y0 - R.mv_ptap_to_nwell + 1e-6 or n1 > plan.height - ie - enc + 1e-6:
        raise ValueError(f"{plan.name}: the ties do not fit the hv row")
    if x - m < g.diff_edge - 1e-6:
        raise ValueError(f"{plan.name}: {sites} sites leave no diffusion keep-out at the sides")
    # the ptap spans the cell between the side keep-outs: Magic cuts its generated hvntm back
    # around mv ptaps, and a cut reaching the cell sides meets a neighbour's hvntm edge to edge
    ptap = d.strip(g.diff_edge, plan.width - g.diff_edge, p0, p1, "tap")
    ntap = d.strip(x - m, x + m, n0, n1, "tap")
    _rails(plan, g, li=True)
    _boundary(plan)
    w, h = plan.width, plan.height
    plan.add("nsdm", box(0, -ie, w, ie), box(0, split, w, h - ie))
    plan.add("psdm", box(0, ie, w, split), box(0, h - ie, w, h + ie))
    k = R.mv_ntap_in_nwell
    plan.add("nwell", box(min(0.0, ntap.x0 - k), g.nwell_y0, max(w, ntap.x1 + k), h + FRAME["frame"]["nwell_over_top"]))
    _hvi(plan)
    for t, rail in ((ptap, (-g.li_rail_half, None)), (ntap, (None, h + g.li_rail_half))):
        y = snap(t.cy - m)
        d.add("licon1", x - m, y, x + m, y + s)
        lo = rail[0] if rail[0] is not None else y - R.li_over_licon_1dir
        hi = rail[1] if rail[1] is not None else y + s + R.li_over_licon_1dir
        d.li_col(x, lo, hi)
    q = R.li_width / 2
    plan.pins.append(Pin("VNB", "pwell", box(ptap.x0, ptap.cy - q, ptap.x1, ptap.cy + q), "inout", "ground"))
    plan.pins.append(Pin("VPB", "nwell", box(ntap.x0, ntap.cy - q, ntap.x1, ntap.cy + q), "inout", "power"))
    return plan


# ------------------------------------------------------------------------------ switch
def _dev(data, key: str) -> tuple[float, float]:
    dev = data.devices[key]
    return float(dev["w"]), float(dev["l"])


def _gate(plan: CellPlan, kind: str, name: str, x: float, y0: float, y1: float, l: float,
          d: str, g: str, s: str, lo: float, hi: float) -> None:
    """One hv finger with its poly from lo to hi (caps and jogs are the caller's levels)."""
    body = "VNB" if kind == "nfet" else "VPB"
    plan.mos.append(Mos(name, KINDS[kind], snap(x), snap(y0), snap(y1), l, d, g, s, body))
    plan.add("poly", box(x - l / 2, lo, x + l / 2, y0), box(x - l / 2, y1, x + l / 2, hi))


def hv_tg_1(data) -> CellPlan:
    wn, ln = _dev(data, "nfet")
    wp, lp = _dev(data, "pfet")
    R0 = rules()
    if min(ln, lp) < R0.mv_gate_length - 1e-6 or min(wn, wp) < R0.mv_diff_width - 1e-6:
        raise ValueError(f"{data.name}: devices below the hv minimum (l {R0.mv_gate_length}, w {R0.mv_diff_width})")
    if abs(ln - lp) > 1e-6:
        raise ValueError(f"{data.name}: one gate length per column (nfet l {ln} != pfet l {lp})")
    L = ln
    g = geometry(data.height)
    R = g.R
    m, e1, ls, pw = R.licon_size / 2, R.mv_licon_in_diff_1dir, R.li_space, R.poly_width
    cg = g.cg_l(L)
    if cg - L / 2 + m + e1 < R.mv_diff_past_gate - 1e-6:
        raise ValueError(f"{data.name}: diffusion past the gate below poly.7")
    # ---- levels (y)
    n0 = g.ndiff_lo
    n1 = snap(n0 + wn)
    if n1 > g.ndiff_hi + 1e-6:
        raise ValueError(f"{data.name}: nfet w {wn} does not fit below the hv nwell line")
    jn = (snap(n1 + R.poly_to_diff), snap(n1 + R.poly_to_diff + pw))        # EN jog
    ye = snap(n1 + R.polycont_to_diff + m)                                     # EN contact
    yb = snap(jn[1] + R.poly_space + R.licon_in_poly_1dir + m)                 # ENB contact (narrow pad)
    p1 = g.pdiff_hi
    p0 = snap(p1 - wp)
    if p0 < max(g.pdiff_lo, yb + m + R.polycont_to_pdiff) - 1e-6:
        raise ValueError(f"{data.name}: pfet w {wp} does not fit the hv row above the contacts")
    jp = (snap(yb - pw / 2), snap(yb + pw / 2))                                # ENB jog
    # ---- columns (x)
    c0 = snap(g.diff_edge + e1 + m)
    gI, c1 = c0 + cg, c0 + 2 * cg
    xb = snap(gI + L / 2 + R.poly_space + R.licon_in_poly + m)                 # ENB contact
    tA = snap(max(c1 + 2 * (m + e1) + R.mv_diff_space, xb + m + ls + R.li_width / 2))
    gT, tZ = tA + cg, tA + 2 * cg
    right = tZ + m + e1 + g.diff_edge
    sites = math.ceil(right / row()["site_width"] - 1e-6)
    plan = _new(data, sites)
    hv_frame(plan)
    d = Draw(plan, g)
    top = plan.height
    # ---- strips
    for a, b in ((c0 - m - e1, c1 + m + e1), (tA - m - e1, tZ + m + e1)):
        d.strip(a, b, n0, n1)
        d.strip(a, b, p0, p1)
    cap = R.poly_past_gate
    # ---- inverter EN -> ENB: gI runs through the middle band
    _gate(plan, "nfet", "NI", gI, n0, n1, L, "ENB", "EN", "VGND", n0 - cap, p0)
    _gate(plan, "pfet", "PI", gI, p0, p1, L, "ENB", "EN", "VPWR", n1, p1 + cap)
    plan.add("poly", box(gI - L / 2, n1, gI + L / 2, p0))
    epad, eli = d.poly_contact(c0, ye, li_wide=True)
    d.poly(epad.x0, epad.y0, gI, epad.y1)
    # ---- switch: nfet gated by EN (jog from gI), pfet by ENB (jog from the ENB contact)
    _gate(plan, "nfet", "NT", gT, n0, n1, L, "Z", "EN", "A", n0 - cap, jn[1])
    _gate(plan, "pfet", "PT", gT, p0, p1, L, "Z", "ENB", "A", jp[0], p1 + cap)
    d.poly(gI, jn[0], gT + L / 2, jn[1])
    bpad, bli = d.poly_contact(xb, yb, li_wide=False, pad_wide=False)
    d.poly(bpad.x0, jp[0], gT + L / 2, jp[1])
    # ---- li1: supplies (stop a li space short of the EN contact), bars, pins
    d.sd_contact(c0, n0, n1, None, eli.y0 - ls, li_to=(-g.li_rail_half, None), outer=True)
    d.sd_contact(c0, p0, p1, eli.y1 + ls, None, li_to=(None, top + g.li_rail_half), outer=True)
    d.pin("EN", d.li(g.li_edge, eli.y0, eli.x1, eli.y1), "input")
    enb = _bar(d, g, c1, n0, n1, p0, p1)
    d.li(enb.x0, bli.y0, bli.x1, bli.y1)
    plan.pins.append(Pin("ENB", "li1", enb, "internal", "internal"))
    d.pin("A", _bar(d, g, tA, n0, n1, p0, p1), "input")
    d.pin("Z", _bar(d, g, tZ, n0, n1, p0, p1), "output")
    return plan


def _bar(d: Draw, g: Geometry, x: float, n0: float, n1: float, p0: float, p1: float) -> Box:
    bn = d.sd_contact(x, n0, n1, g.li_lo, None, outer=True)
    bp = d.sd_contact(x, p0, p1, None, g.li_hi, outer=True)
    return d.li_col(x, bn.y0, bp.y1)


CELLS = {"hv_tap": hv_tap, "hv_tg_1": hv_tg_1}


def plan(data) -> CellPlan:
    """The drawing plan of one hv-family cell (data: a library CellData)."""
    return plan_by_name(CELLS, "hv", data)
