"""Antenna cells (lab 10): a junction diode on an input pin, for the router to hang on a long net.

diode_2: one sky130_fd_pr__diode_pw2nd_05v5 (n+ diffusion in the p-substrate, under nsdm and the
diode marker areaid.diode) in the nfet band of the logic frame, two sites wide. Its cathode is the
li1 pin DIODE; the anode is the substrate (VNB). In normal operation the diode is reverse biased
(the net sits between VGND and VPWR) and only leaks; during plasma etch it drains the charge a long
wire collects before the gate it feeds gets oxide damage.

The diffusion's size is the data's [devices] diode (w across, l up); it is centred across the cell
between the frame's side keep-out and spans the nfet band from ndiff_lo, moved down (no gate end
cap below it) so its top stays under the kit's nsdm level at the sides (ndiff_side_hi). The li1 pin covers the
cuts and runs up to the VPWR rail's keep-out, so a router has the height of the cell to land on.
"""
from __future__ import annotations

from .frame import Draw, geometry, logic_frame, snap
from .plan import Box, CellPlan, Diode, plan_by_name
from .frame import box


def diode_2(data) -> CellPlan:
    from ..rules import rules
    plan = CellPlan(name=data.name, width=snap(2 * rules().template["row"]["site_width"]), height=data.height)
    d = data.devices["diode"]
    w, h = float(d["w"]), float(d["l"])
    g0 = geometry(plan.height)
    x0, y0 = snap((plan.width - w) / 2), snap(min(g0.ndiff_lo, g0.ndiff_side_hi - h))
    x1, y1 = snap(x0 + w), snap(y0 + h)
    if x0 < g0.diff_edge - 1e-6 or y0 < g0.diff_edge - 1e-6 or y1 > g0.ndiff_hi + 1e-6:
        raise ValueError(f"{plan.name}: a {w} x {h} um diode does not fit the frame's nfet band")
    # the VNB label goes on the substrate between the diode and the nwell, not on the diode
    g = logic_frame(plan, vnb_at=(plan.width / 2, snap((y1 + g0.nwell_y0) / 2)))
    dr, R = Draw(plan, g), g.R
    diff = dr.strip(x0, x1, y0, y1)
    dr.add("areaid.diode", diff.x0, diff.y0, diff.x1, diff.y1)
    plan.diodes.append(Diode("D0", "ndiode", diff, "DIODE", "VNB"))
    # a grid of cuts: licon_in_diff sideways, licon_in_diff_1dir above and below (licon.5c)
    e, e1, s = R.licon_in_diff, R.licon_in_diff_1dir, R.licon_size
    xs = dr.licon_ys(x0 + e, x1 - e)
    ys = dr.licon_ys(y0 + e1, y1 - e1)
    if ys[0] < g.li_lo - 1e-6:
        raise ValueError(f"{plan.name}: the diode's cuts reach the VGND li1 rail's keep-out")
    for x in xs:
        for y in ys:
            dr.add("licon1", x, y, x + s, y + s)
    # li1 encloses the cuts left and right (li_over_licon_1dir), flush below, and runs up to li_hi
    eo = R.li_over_licon_1dir
    li = dr.li(xs[0] - eo, ys[0], xs[-1] + s + eo, g.li_hi)
    if li.x0 < g.li_edge - 1e-6:
        raise ValueError(f"{plan.name}: the DIODE li1 reaches the cell side's keep-out")
    dr.pin("DIODE", li, "input")
    return plan


# ------------------------------------------------------------------------------ lab 10's exercise
# antinv_1: an inverter whose input A is reached by a long route (the lab's layout, drawn here).
#
#   x: | diode | met1 serpentine (li1 run below it in the starter) | A pad, stub | inverter |
#
# A (li1 pad, bottom right) -> mcons -> met1 serpentine of `met1_tracks` tracks running left and
# back -> mcons on the stub -> li1 stub -> the inverter's poly contact. The fixed layout (the
# library cell, the lab's reference) has an antenna diode of diode_2's kind on the met1 route (its
# own li1 and mcon: it is not on the gate's li1, where it would only hide a long li1 run) and no
# li1 run. The starter (`parts(data)["li_run"]` added, the diode left out) carries a comb of li1
# tracks on the stub: its li1 ratio and its met1 ratio both fail.
def _route(data):
    r = data.route
    return int(r["met1_tracks"]), float(r["met1_length"]), int(r["li1_tracks"]), float(r["li1_length"])


def _antinv_layout(data):
    """Everything of antinv_1 as (plan, parts): parts names the shapes a variant adds or drops."""
    from ..rules import rules
    from ..rules.yield_table import yield_table
    from .template_cells import _bands, _input_column, _w
    R = rules()
    site = R.template["row"]["site_width"]
    plan = CellPlan(name=data.name, width=snap(data.max_sites * site), height=data.height)
    g0 = geometry(plan.height)
    n_m1, len_m1, n_li, len_li = _route(data)
    w1 = yield_table().enforced("defc_met1_width")
    s1 = yield_table().enforced("defc_met1_space")
    mc, e_m1, e_m1b = R.mcon_size, R.met1_over_mcon, R.met1_over_mcon_1dir
    pad_w, pad_h = snap(mc + 2 * e_m1b), snap(mc + 2 * e_m1)       # met1 landing: 1dir along x
    xt = snap(3 * site)                                              # the tap column (latch-up)
    xa = snap(5 * site)                                              # serpentine's left end
    xb = snap(xa + len_m1)
    pad_x0 = snap(xb + s1)                                           # right pads: past the serpentine
    # A's li1 runs on past its met1 pad: room for a router's mcon and met1 pad a met1 space away
    a_reach = snap(R.met1_space + e_m1b + mc + e_m1)
    xg = snap(pad_x0 + pad_w + a_reach + R.li_space + 3 * site / 2)  # the inverter's gate
    if xg + 3 * site / 2 > plan.width - site + 1e-6:
        raise ValueError(f"{plan.name}: {data.max_sites} sites do not hold a {len_m1} um serpentine and the inverter")
    g = logic_frame(plan, vnb_at=(snap((xa + xb) / 2), snap(g0.ndiff_lo + 0.2)))
    # ties at both ends: a placer mirrors the cell, and the inverter's end then meets a mirrored
    # copy's inverter end, a cell width from the other tap column
    _embed_tap(plan, xt, site)
    _embed_tap(plan, snap(plan.width - site), site)
    d = Draw(plan, g)
    parts: dict[str, list[tuple[str, Box]]] = {"diode": [], "li_run": []}
    # the inverter at the right end; its A li1 ends at the contact (no pin there)
    n0, n1, p0, p1 = _bands(g, plan.name, _w(data, "nfet"), _w(data, "pfet"))
    c0, c1 = xg - g.cg, xg + g.cg
    a_li = _input_column(d, g, "A", xg, c0, c1, n0, n1, p0, p1, "Y", a_x0=c0 - g.cg, a_pin=False)
    # met1 serpentine: tracks bottom-up, joined alternately at the left and right ends
    y_lo = snap(g.rail_half + s1)
    ys = [snap(y_lo + i * (w1 + s1)) for i in range(n_m1)]
    if ys[-1] + w1 > plan.height - g.rail_half - s1 + 1e-6:
        raise ValueError(f"{plan.name}: {n_m1} met1 tracks do not fit between the rails")
    for y in ys:
        d.add("met1", xa, y, xb, y + w1)
    for i in range(n_m1 - 1):
        x = xa if i % 2 == 0 else xb - w1
        d.add("met1", x, ys[i], x + w1, ys[i + 1] + w1)
    # the right pads of the first and last tracks, each with one mcon down to li1
    def landing(y_track: float, x0: float, up: bool) -> Box:
        y0 = y_track if up else snap(y_track + w1 - pad_h)
        d.add("met1", xb, y_track, x0 + pad_w, y_track + w1)
        pad = d.add("met1", x0, y0, x0 + pad_w, y0 + pad_h)
        d.add("mcon", x0 + e_m1b, y0 + e_m1, x0 + e_m1b + mc, y0 + e_m1 + mc)
        return pad
    a_pad = landing(ys[0], pad_x0, up=True)
    a_li_pad = d.li(a_pad.x0, a_pad.y0, a_pad.x1 + a_reach, a_pad.y1)
    d.pin("A", a_li_pad, "input")
    top_pad = landing(ys[-1], pad_x0, up=False)
    # the stub: li1 from under the top pad down to the contact's height, then right to the contact
    d.li(top_pad.x0, a_li.y0, top_pad.x1, top_pad.y1)
    d.li(top_pad.x0, a_li.y0, a_li.x1, a_li.y1)
    # the diode of diode_2's kind at the left, below its own met1 pad on the first track
    dv = data.devices["diode"]
    dw, dh = float(dv["w"]), float(dv["l"])
    dx0, dy0 = snap(g.diff_edge + site / 2), g0.ndiff_lo
    diff = box(dx0, dy0, snap(dx0 + dw), snap(dy0 + dh))
    parts["diode"].append(("diff", diff))
    parts["diode"].append(("areaid.diode", diff))
    e, e1, s = R.licon_in_diff, R.licon_in_diff_1dir, R.licon_size
    xs = d.licon_ys(diff.x0 + e, diff.x1 - e)
    yl = d.licon_ys(diff.y0 + e1, diff.y1 - e1)
    for x in xs:
        for y in yl:
            parts["diode"].append(("licon1", box(x, y, x + s, y + s)))
    eo = R.li_over_licon_1dir
    dli = box(xs[0] - eo, yl[0], xs[-1] + s + eo, yl[-1] + s)
    parts["diode"].append(("li1", dli))
    # its met1: a pad over the diode's li1, joined to the first track's left end
    mp = box(dli.x0, ys[0], dli.x0 + pad_w, ys[0] + pad_h)
    parts["diode"] += [("met1", mp), ("met1", box(mp.x0, ys[0], xa, ys[0] + w1)), ("li1", mp),
                       ("mcon", box(mp.x0 + e_m1b, mp.y0 + e_m1, mp.x0 + e_m1b + mc, mp.y0 + e_m1 + mc))]
    plan.diodes.append(Diode("D0", "ndiode", diff, "A", "VNB"))
    # the starter's li1 run: a comb of tracks at the li1 pitch, one on the contact's height, all
    # joined by a spine at the left; the contact's track runs on into the stub
    pitch = snap(R.li_width + R.li_space)
    yc = a_li.y0
    k0 = -int((yc - g.li_lo) // pitch)
    tracks = [snap(yc + k * pitch) for k in range(k0, k0 + n_li)]
    if tracks[-1] + R.li_width > g.li_hi + 1e-6:
        raise ValueError(f"{plan.name}: {n_li} li1 tracks do not fit between the li1 rails")
    lx1 = snap(xa + len_li)
    if lx1 + R.li_space > top_pad.x0 + 1e-6:
        raise ValueError(f"{plan.name}: a {len_li} um li1 run reaches the stub")
    for y in tracks:
        parts["li_run"].append(("li1", box(xa, y, lx1, y + R.li_width)))
    parts["li_run"].append(("li1", box(xa, tracks[0], xa + R.li_width, tracks[-1] + R.li_width)))
    parts["li_run"].append(("li1", box(lx1, yc, top_pad.x0, yc + R.li_width)))
    return plan, parts


def _embed_tap(plan: CellPlan, x: float, site: float, double: bool = False) -> None:
    """The library's tap cell drawn into the plan at x (one site): a cell wider than a latch-up
    reach carries its own ties. The logic implants stop at the tap's sides, as beside a tap cell.
    Its li1 stops at the rails' keep-out: the ties hold the substrate (VNB) and the nwell (VPB)
    without joining them to VGND and VPWR inside the cell (the tap cells of the row do that), so
    the cell keeps the four supply pins of every logic cell.
    double: a double-height plan, the tap drawn in both rows (the top one mirrored, as the rows are)."""
    from .frame import geometry
    from .library import load
    from .template_cells import tap
    t = tap(load("tap"))
    g = geometry(t.height)
    # the rail li1 is the cell's own: what lies wholly in the rails' keep-out goes
    t.shapes["li1"] = [box(b.x0, max(b.y0, g.li_lo), b.x1, min(b.y1, g.li_hi)) for b in t.shapes["li1"]
                       if min(b.y1, g.li_hi) > max(b.y0, g.li_lo)]
    for layer in ("nsdm", "psdm", "hvtp"):
        plan.shapes[layer] = [q for b in plan.shapes.get(layer, [])
                              for q in ((box(b.x0, b.y0, min(b.x1, x), b.y1),) if b.x0 < x else ())
                              + ((box(max(b.x0, x + t.width), b.y0, b.x1, b.y1),) if b.x1 > x + t.width else ())]
    for layer, boxes in t.shapes.items():
        if layer in ("prBoundary", "areaid.standardc", "met1", "mcon"):
            continue
        plan.add(layer, *[box(b.x0 + x, b.y0, b.x1 + x, b.y1) for b in boxes])
        if double:
            plan.add(layer, *[box(b.x0 + x, plan.height - b.y1, b.x1 + x, plan.height - b.y0) for b in boxes])


def antinv_1(data) -> CellPlan:
    """The fixed layout: the route with the diode, no li1 run."""
    plan, parts = _antinv_layout(data)
    for layer, b in parts["diode"]:
        plan.add(layer, b)
    return plan


def antinv_1_starter(data) -> CellPlan:
    """The handed-out layout: the li1 run on the gate's stub, no diode (both ratios fail)."""
    plan, parts = _antinv_layout(data)
    plan.diodes.clear()
    for layer, b in parts["li_run"]:
        plan.add(layer, b)
    return plan


def antinv_1_jumped(data) -> CellPlan:
    """Half the fix: the li1 run gone (the met1 comes down at the gate), no diode yet."""
    plan, _ = _antinv_layout(data)
    plan.diodes.clear()
    return plan


def parts(data) -> dict[str, list[tuple[str, Box]]]:
    """The shapes the variants of a lab cell differ by (the mutants add or drop them)."""
    return _antinv_layout(data)[1]


CELLS = {"diode_2": diode_2, "antinv_1": antinv_1}
STARTERS = {"antinv_1": antinv_1_starter}


def plan(data) -> CellPlan:
    """The drawing plan of one antenna-family cell (data: a library CellData)."""
    return plan_by_name(CELLS, "antenna", data)
