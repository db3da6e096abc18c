"""Lab 12 cells: transmission-gate latch and flip-flops, single height.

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
The master is steered by CLK and ckb, the slave by ckb and ckd (one inverter later): at the rising
edge the master closes (CLK) before the slave opens (ckb, ckd), so D cannot race through both.
"""
from __future__ import annotations

from dataclasses import dataclass

from .frame import Draw, Geometry, logic_frame, snap
from .plan import Box, CellPlan, plan_by_name
from .tgfa import Cols, Rows, _select, columns, inverter, pass_pair, rows

# sites per cell: more than the kit neighbour where the cell needs it (stated as max_sites in its
# TOML with the reason)
SITES = {"dlxtp_1": 11, "dfxtp_1": 21}


@dataclass
class Block:
    c: Cols
    sli: Box        # S's input contact (li1, high contact row)
    sb_bar: Box
    bars: tuple     # A0, mx, A1 bars
    rli: Box        # li1 of sb's right contact (high row)
    right0: float   # where the next strip's keep-out may start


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
    sli, sb_bar, _, _ = _select(d, g, r, c, S, sb)
    *bars, rli = pass_pair(d, g, r, c, S, sb, A0, A1, mx, rpad=True, cross=False)
    if sb_hop:
        _wire(d, r.yh, [c.s1, rli.cx])
    right0 = snap(c.xr + R.licon_size / 2 + R.polycont_to_pdiff)
    return Block(c, sli, sb_bar, tuple(bars), rli, right0)


def _after(g: Geometry, bar: Box) -> float:
    """The x0 of the next strip right of an inverter whose output bar is bar."""
    R = g.R
    return snap(bar.cx + R.licon_size / 2 + R.licon_in_diff_1dir + R.diff_space - g.diff_edge)


def _pin_down(d: Draw, g: Geometry, x0: float, sli: Box, nstub_top: float) -> Box:
    """An input contact's li1 stretched down (clear of the supply stub below) for router access."""
    return d.li(snap(x0 + g.li_edge), snap(nstub_top + g.R.li_space), sli.x1, sli.y1)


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
    li1, nb_bar = inverter(d, g, r, b.right0, r.ym, "n1", "nb")
    li2, out_bar = inverter(d, g, r, _after(g, nb_bar), r.yl, "nb", "Q")
    _fits(plan, g, _strip_end(g, out_bar))
    d.pin("GATE", b.sli, "input")
    d.pin("D", d_bar, "input")
    d.pin("Q", out_bar, "output")
    _wire(d, r.ym, [n1_bar.cx, li1.cx])                # n1 to the storage inverter
    _wire(d, r.yl, [nb_bar.cx, li2.cx])                # nb to the output inverter
    _wire(d, r.y_lo, [q_bar.cx, out_bar.cx])           # Q back to the feedback gate
    return plan


def dfxtp_1(data) -> CellPlan:
    plan, g, d, r = _new(data)
    m = _master_slave(plan, g, d, r, 0.0, "D")
    d.pin("CLK", m["clk_li"], "input")
    return plan


def _master_slave(plan: CellPlan, g: Geometry, d: Draw, r: Rows, x0: float, din: str) -> dict:
    """The flip-flop from x0: master block, its two inverters, slave block, output and feedback
    inverters. din: the master's input net (a pin, or the enable mux's node)."""
    R = g.R
    hm = R.mcon_size / 2
    b1 = block(d, g, r, x0, "CLK", "ckb", din, "m3", "m1", sb_hop=False)
    d_bar, m1_bar, m3_bar = b1.bars
    li1, m2_bar = inverter(d, g, r, b1.right0, r.yh, "m1", "m2")
    li2, m3o_bar = inverter(d, g, r, _after(g, m2_bar), r.yl, "m2", "m3")
    b2 = block(d, g, r, _after(g, m3o_bar), "ckb", "ckd", "m2", "s3", "s1")
    m2s_bar, s1_bar, s3_bar = b2.bars
    li3, q_bar = inverter(d, g, r, b2.right0, r.ym, "s1", "Q")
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
    if din in ("D",):
        d.pin("D", d_bar, "input")
    return {"clk_li": b1.sli, "din_bar": d_bar, "q_bar": q_bar}


CELLS = {"dlxtp_1": dlxtp_1, "dfxtp_1": dfxtp_1}


def plan(data) -> CellPlan:
    """The drawing plan of one seq-family cell (data: a library CellData)."""
    return plan_by_name(CELLS, "seq", data)
