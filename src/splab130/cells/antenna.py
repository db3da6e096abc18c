"""Antenna cells (lab 10): a junction diode on an input pin, for the router to hang on a long net.

diode_2: one sky130_fd_pr__diode_pw2nd_05v5 (n+ diffusion in the p-substrate, under nsdm and the
diode marker areaid.diode) in the nfet band of the logic frame, two sites wide. Its cathode is the
li1 pin DIODE; the anode is the substrate (VNB). In normal operation the diode is reverse biased
(the net sits between VGND and VPWR) and only leaks; during plasma etch it drains the charge a long
wire collects before the gate it feeds gets oxide damage.

The diffusion's size is the data's [devices] diode (w across, l up); it is centred across the cell
between the frame's side keep-out and spans the nfet band from ndiff_lo. The li1 pin covers the
cuts and runs up to the VPWR rail's keep-out, so a router has the height of the cell to land on.
"""
from __future__ import annotations

from .frame import Draw, geometry, logic_frame, snap
from .plan import CellPlan, Diode, plan_by_name


def diode_2(data) -> CellPlan:
    from ..rules import rules
    plan = CellPlan(name=data.name, width=snap(2 * rules().template["row"]["site_width"]), height=data.height)
    d = data.devices["diode"]
    w, h = float(d["w"]), float(d["l"])
    g0 = geometry(plan.height)
    x0, y0 = snap((plan.width - w) / 2), g0.ndiff_lo
    x1, y1 = snap(x0 + w), snap(y0 + h)
    if x0 < g0.diff_edge - 1e-6 or y1 > g0.ndiff_hi + 1e-6:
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


CELLS = {"diode_2": diode_2}


def plan(data) -> CellPlan:
    """The drawing plan of one antenna-family cell (data: a library CellData)."""
    return plan_by_name(CELLS, "antenna", data)
