"""Lab 6 cells: pass-transistor XOR2 and XNOR2, single height, output restored; 8 transistors.

Circuit (xor2_1; xnor2_1 swaps A and Ab on the four middle devices): an inverter makes Ab from A;
a transmission gate steered by A passes B onto m while A = 1 (nfet gate A, pfet gate Ab); an
inverter of B whose supplies are A and Ab (pfet source Ab, nfet source A) drives m = !B while
A = 0 (Ab = 1, A = 0: a true inverter). So m = A ? B : !B = !(A ^ B), and the output inverter
restores it onto X = A ^ B. Both levels of m are full: for A = 0 the B inverter drives m from
the rails Ab and A; for A = 1 the transmission gate passes B (both devices on) while the B
inverter, with its supplies swapped (pfet source 0, nfet source 1), only ever pulls m towards the
level the gate already passes. Eight transistors where the pt3 first level (an inverter for each
input and two transmission gates) takes ten: Bb is not needed, as the B inverter is made from
the A inverter's rails; the A inverter feeds the pass gates as well.
xnor2_1: the gate passes B while A = 0 and the B inverter runs off A / Ab swapped, so
m = A ^ B and the output inverter gives Y = !(A ^ B).

Layout, 7 sites (the kit's xor2_1 / xnor2_1 width), columns left to right (c: licon column,
g: gate); the left strip is the output and the A inverter sharing the supply column, the right
strip the four middle devices, drawn for xor2_1:
  left strip   c0 (X bar) | gm | c1 (VGND / VPWR) | gA | c2 (Ab bar)
  right strip  c3 (B bar) | g1 (nfet A / pfet Ab) | c4 (m bar) | gB | c5 (nfet A / pfet Ab)
Poly contacts in the band between the rows: m's on gm (high row), A's on gA (low row), from which
an A poly row runs right under c2 and c3 to g1's nfet; Ab's in the gap between the strips (its
li1 on the Ab bar, high row), its poly row on to g1's pfet; B's right of gB over c5's free middle.
gm and gA keep a li space between their contacts' li1 and the X and Ab bars (those gaps are wider
than the contacted pitch). met1, four rows: A from gA's contact to c5's nfet stub (low contact
row), B from its contact to the B bar, m from its bar to gm's contact (high contact row), Ab from
its bar to c5's pfet stub (over the pfets). The A pin is c5's nfet stub (router access under the
A row), B the c3 bar, X the c0 bar; m is labelled on its bar for the swing measurement.
xnor2_1 is the same drawing mirrored top to bottom with the device kinds swapped (nfet <-> pfet,
VGND <-> VPWR): the nfets' A row becomes the pfets', which is the swap of A and Ab the circuit
needs. The mirror is exact because both rows use one device width and the contact rows sit
symmetrically about the middle, at the stricter of the two poly-contact-to-diffusion rules.
"""
from __future__ import annotations

import dataclasses

from .frame import Draw, Geometry, logic_frame, snap
from .plan import Box, CellPlan, Pin, plan_by_name
from .tg import _met1_hop

SITES = 7
# short name -> (output pin, drawn mirrored)
CELLS_DATA = {"xor2_1": ("X", False), "xnor2_1": ("Y", True)}


def _w(data, key: str) -> float:
    return float(data.devices[key]["w"])


def _site() -> float:
    from ..rules import rules
    return rules().template["row"]["site_width"]


def _draw(d: Draw, g: Geometry, data, out: str) -> None:
    """The xor2_1 drawing (no frame) on d.plan."""
    R, plan = g.R, d.plan
    H, W = plan.height, plan.width
    m, ee, ls, lw, pw = R.licon_size / 2, R.licon_in_diff, R.li_space, R.li_width, R.poly_width
    wn, wp = _w(data, "nfet"), _w(data, "pfet")
    if abs(wn - wp) > 1e-6:
        raise ValueError(f"{plan.name}: the mirrored xnor needs one device width in both rows")
    n0, n1, p0, p1 = g.ndiff_lo, g.ndiff_lo + wn, g.pdiff_hi - wp, g.pdiff_hi
    if abs((n0 + p1) - H) > 1e-6:
        raise ValueError(f"{plan.name}: the device rows are not symmetric about the middle")
    # contact rows symmetric about the middle: the stricter of licon.14 (ndiff) and licon.9 (pdiff)
    yl = snap(max(n1 + R.polycont_to_diff + m, H - (p0 - R.polycont_to_pdiff - m)))
    yh = snap(H - yl)
    # met1 rows: A on yl, m on yh (both on their contacts), B between, Ab over the pfets
    half = R.mcon_size / 2 + R.met1_over_mcon
    pitch = 2 * half + g.met1_space
    yB = snap(yl + pitch)
    yAb = snap(H - g.rail_half - g.met1_space - half)
    if yB + pitch > yh + 1e-6 or yh + pitch > yAb + 1e-6:
        raise ValueError(f"{plan.name}: the four met1 rows do not fit between the rails")
    # ---- columns
    pad_hx = m + R.licon_in_poly                       # half width of a narrow poly pad
    c0 = snap(g.diff_edge + ee + m)
    gm = snap(c0 + lw / 2 + ls + m)                    # m's contact li1 a li space from the X bar
    c1 = gm + g.cg
    gA = c1 + g.cg
    c2 = snap(gA + m + ls + lw / 2)                    # A's contact li1 a li space from the Ab bar
    xAb = snap(gA + pw / 2 + R.poly_space + pad_hx)     # Ab's pad a poly space right of gA
    c3 = snap(max(c2 + 2 * (m + ee) + R.diff_space,     # diffusion space between the strips
                  xAb + m + ls + lw / 2))               # Ab's contact li1 a li space from the B bar
    g1, c4, gB, c5 = c3 + g.cg, c3 + 2 * g.cg, c3 + 3 * g.cg, c3 + 4 * g.cg
    if c5 + m + ee > W - g.diff_edge + 1e-6:
        raise ValueError(f"{plan.name}: columns do not fit {SITES} sites")
    # ---- strips
    for a, b in ((c0, c2), (c3, c5)):
        d.strip(a - m - ee, b + m + ee, n0, n1)
        d.strip(a - m - ee, b + m + ee, p0, p1)
    # ---- gates and poly
    mpad, mli = d.poly_contact(gm, yh, li_wide=False, pad_wide=False)
    d.gate("NO", "nfet", gm, n0, n1, "VGND", "m", out)
    d.gate("PO", "pfet", gm, p0, p1, "VPWR", "m", out, cap_lo=n1)
    apad, ali = d.poly_contact(gA, yl, li_wide=False, pad_wide=False)
    d.gate("NA", "nfet", gA, n0, n1, "Ab", "A", "VGND")
    d.gate("PA", "pfet", gA, p0, p1, "Ab", "A", "VPWR", cap_lo=n1)
    d.poly(gA - pw / 2, yl - pw / 2, g1 + pw / 2, yl + pw / 2)          # A row to g1's nfet
    abpad, abli = d.poly_contact(xAb, yh, li_wide=False, pad_wide=False)
    d.poly(abpad.x0, yh - pw / 2, g1 + pw / 2, yh + pw / 2)               # Ab row to g1's pfet
    d.gate("N1", "nfet", g1, n0, n1, "m", "A", "B", cap_hi=yl + pw / 2)
    d.gate("P1", "pfet", g1, p0, p1, "m", "Ab", "B", cap_lo=yh - pw / 2)
    # B's pad over c5's free middle, wide so it overlaps gB; its li1 wide (low), so it keeps a
    # li space from the A stub under it with the B met1 row a met1 space over the A row
    Bpad, Bli = d.poly_contact(c5, yB, li_wide=True, pad_wide=True)
    if Bpad.x0 > gB + pw / 2 - 1e-6:
        raise ValueError(f"{plan.name}: B's pad does not reach gB")
    d.gate("N2", "nfet", gB, n0, n1, "A", "B", "m")
    d.gate("P2", "pfet", gB, p0, p1, "Ab", "B", "m", cap_lo=n1)
    # ---- li1
    xn = d.sd_contact(c0, n0, n1, g.li_lo, None, outer=True)
    xp = d.sd_contact(c0, p0, p1, None, g.li_hi, outer=True)
    d.pin(out, d.li_col(c0, xn.y0, xp.y1), "output")
    # supply stubs a li space clear of the two contacts beside c1
    d.sd_contact(c1, n0, n1, None, ali.y0 - ls, li_to=(-g.li_rail_half, None))
    d.sd_contact(c1, p0, p1, mli.y1 + ls, None, li_to=(None, H + g.li_rail_half))
    an = d.sd_contact(c2, n0, n1, g.li_lo, None, outer=True)
    ap = d.sd_contact(c2, p0, p1, None, g.li_hi, outer=True)
    ab_bar = d.li_col(c2, an.y0, ap.y1)
    d.li(ab_bar.x0, abli.y0, abli.x1, abli.y1)                           # Ab's pad li1 on its bar
    bn = d.sd_contact(c3, n0, n1, g.li_lo, None, outer=True)
    bp = d.sd_contact(c3, p0, p1, None, g.li_hi, outer=True)
    d.pin("B", d.li_col(c3, bn.y0, bp.y1), "input")
    mn = d.sd_contact(c4, n0, n1, g.li_lo, None)
    mp = d.sd_contact(c4, p0, p1, None, g.li_hi)
    m_bar = d.li_col(c4, mn.y0, mp.y1)
    plan.pins.append(Pin("m", "li1", m_bar, "internal", "internal"))
    s = R.mcon_size / 2
    a_top = snap(yl + s)                                                 # the A mcon's top
    if a_top + ls > Bli.y0 + 1e-6:
        raise ValueError(f"{plan.name}: c5's A stub runs into B's contact")
    sa = d.sd_contact(c5, n0, n1, g.li_lo, None, outer=True)
    d.pin("A", d.li_col(c5, sa.y0, max(sa.y1, a_top)), "input")
    sb = d.sd_contact(c5, p0, p1, Bli.y1 + ls, g.li_hi, outer=True)
    d.li_col(c5, min(sb.y0, snap(yAb - s)), sb.y1)
    # ---- met1
    _met1_hop(d, g, gA, c5, yl)          # A: contact on gA to c5's nfet stub
    _met1_hop(d, g, c3, c5, yB)          # B: bar to its contact
    _met1_hop(d, g, gm, c4, yh)          # m: bar to gm's contact
    _met1_hop(d, g, c2, c5, yAb)         # Ab: bar to c5's pfet stub


def _mirror(plan: CellPlan) -> CellPlan:
    """The plan mirrored top to bottom with nfet <-> pfet and VGND <-> VPWR."""
    H = plan.height

    def f(b: Box) -> Box:
        return Box(b.x0, round(H - b.y1, 6), b.x1, round(H - b.y0, 6))

    swap = {"VGND": "VPWR", "VPWR": "VGND"}
    kinds = {"nfet": ("pfet", "VPB"), "pfet": ("nfet", "VNB")}
    out = CellPlan(name=plan.name, width=plan.width, height=H)
    for layer, boxes in plan.shapes.items():
        out.add(layer, *(f(b) for b in boxes))
    for mo in plan.mos:
        b = f(Box(mo.gate_x, mo.y0, mo.gate_x, mo.y1))
        kind, body = kinds[mo.kind]
        name = ("P" if kind == "pfet" else "N") + mo.name[1:]
        out.mos.append(dataclasses.replace(mo, name=name, kind=kind, y0=b.y0, y1=b.y1,
                                           d=swap.get(mo.d, mo.d), s=swap.get(mo.s, mo.s), b=body))
    out.pins = [dataclasses.replace(p, box=f(p.box)) for p in plan.pins]
    return out


def _cell(data) -> CellPlan:
    out, mirrored = CELLS_DATA[data.short]
    if data.outputs != [out]:
        raise ValueError(f"{data.name}: the output is {out}")
    width = snap(SITES * _site())
    bare = CellPlan(name=data.name, width=width, height=data.height)
    g = Geometry(data.height)
    _draw(Draw(bare, g), g, data, out)
    plan = _mirror(bare) if mirrored else bare
    logic_frame(plan)
    return plan


CELLS = {short: _cell for short in CELLS_DATA}


def plan(data) -> CellPlan:
    return plan_by_name(CELLS, "pt2", data)
