"""Lab 9: complementary pass-transistor logic (CPL) full adder splab130__fa_cpl_1, double height.

29 sites (13.34 x 5.44 um) on both generator paths; LVS against the hand-written
cells/library/fa_cpl_1.cdl, the all-pairs truth bench at tt and ss (R+C) with SUMb and COUTb at
full swing. What it had to meet:
(1) LU.2 / LU.3 between two other cells (tap | cell | cell | cell | tap): the cell carries its own
    tap column (antenna.py's `_embed_tap`, in both rows) between the XOR and the carry stages, its
    li1 short of the rails; it stands off the site grid, a diff_edge from the XOR chain (snapped to
    a site it cost up to 0.36 um);
(2) li.6: a middle li1 rail piece between two crossings too short for li1's minimum area holds no
    cut and joins nothing, and is left out (frame.py `_middle_rail`);
(3) at ss (1,1,1) -> (0,1,1) and (1,1,0) -> (0,1,1) read COUT / SUM between the levels at the end of
    the bench's 2 ns: a change of A settles last (Ab drives half the XOR; the carry pair follows
    cp = A the wrong way until m arrives and must then be flipped back against its pull-up). A's
    inverter has three fingers and the nfets are 0.45 um (the widest that keeps the five met1
    tracks the bottom row needs); the bench's period and levels are unchanged;
(4) the routed block: OpenROAD's tapcell (the platform's -distance 14, taps staggered between rows)
    leaves about 13.5 um between the taps a double-height cell spans; at 33 sites (15.18 um) detailed
    placement failed (DPL-0036). 29 sites (13.34 um) is the limit: the sum chain goes on in the
    carry chains' diffusion from their common Cb column (its pull-ups above it, not beside), SUM's
    inverter takes the top row's spare left end, and the tap column is off the site grid;
(5) npc.2 against a left-right mirrored copy: the first column (an inverter's input pad) keeps
    frame's npc_edge from the side.

Circuit (28 transistors, labs/lab9/README.md): inverters make Ab, Bb and Cb; nMOS pass networks on
the complementary inputs make every node and its complement:
  m   = A ? Bb : B     mb    = A ? B : Bb          (A ^ B; gates A, Ab)
  sp  = m ? Cb : CIN   SUMb  = m ? CIN : Cb        (SUM and its complement; gates m, mb)
  cp  = m ? CIN : A    COUTb = m ? Cb : Ab         (COUT and its complement: for m = 0, A = B)
The 1s of those nodes are nfet-passed, a threshold short; a cross-coupled pMOS pair on every pair
(m / mb, sp / SUMb, cp / COUTb) pulls the node that should be 1 to VPWR, gated by the full 0 of its
complement. Output inverters: SUM = !SUMb, COUT = !COUTb.

Layout: each CPL stage stands across the two rows. Its pass chain (nfets only) lies in one row's
nfet band; its pull-up pair (pfets only) in the other row's pfet band, straight across the middle
rail from the chain's output columns; the two outputs are li1 columns from the chain's contacts
through the open middle rail to the pair's drains:
  x:       inverters              XOR stage         tap   carry stage                sum stage
  top:     CIN->Cb, COUTb, SUMb   pull-ups m / mb   tap   pull-ups cp / COUTb        pull-ups sp / SUMb
  bottom:  B->Bb, A->Ab           XOR chain         tap   carry chains (CIN.., ..Cb) sum chain (from Cb)
XOR chain  Bb -A- m -Ab- B -A- mb -Ab- Bb; carry chains CIN -m- cp -mb- A and Ab -mb- COUTb -m- Cb
(their end columns CIN and Cb rise through the middle rail too: the carry stage gets them from the
top row's inverter); sum chain Cb -m- sp -mb- CIN -m- SUMb -mb- Cb in the same diffusion as the
second carry chain (one Cb column); sp and SUMb rise to their pull-ups and SUMb on to SUM's
inverter in the top row.
A's inverter has three fingers (two more supply / output columns to its right).
The chains and pairs are drawn at a wide pitch (a gate a li1 pitch from the columns beside it): a
column runs in li1 to its met1 track, a gate has its own contact at a track's height, and each net
with terminals in a row runs on one met1 track of that row (assigned by `Builder.route`). A pair's
gate contacts sit below its pfets, each joined by a li1 row to the far column (the complement's).
"""
from __future__ import annotations

from dataclasses import dataclass, field

from .frame import Draw, Geometry, double_frame, row_plan, snap, snap_up, stack_rows
from .plan import Box, CellPlan, Pin, plan_by_name
from .antenna import _embed_tap
from .tg import _bar

RAILS = ("VGND", "VPWR")
ROWS = ("bottom", "top")


@dataclass
class Term:
    net: str
    x: float
    kind: str        # pad: an inverter's input contact (band tracks); np: a bar; n: an nfet column
    #                  (rises to its track); col: a column that reaches every track (a through
    #                  column); gn: a chain gate's own contact (tracks above the nfets)


@dataclass
class Row:
    x: float = 0.0                                  # the last column placed
    terms: list[Term] = field(default_factory=list)
    steps: list = field(default_factory=list)       # (Draw, {(net, x): y}) -> None
    depth: dict = field(default_factory=dict)       # through column x -> lowest y its li1 must reach


class Builder:
    def __init__(self, plan: CellPlan, data):
        self.plan, self.data = plan, data
        self.rows = {t: row_plan(plan, t) for t in ROWS}
        g = self.g = Geometry(self.rows["bottom"].height)
        R = self.R = g.R
        self.m, self.e = R.licon_size / 2, R.licon_in_diff_1dir
        w = lambda k: float(data.devices[k]["w"])   # noqa: E731
        self.n0, self.n1 = g.ndiff_lo, g.ndiff_lo + w("nfet")
        self.p0, self.p1 = g.pdiff_hi - w("pfet"), g.pdiff_hi
        self.wide = snap_up(R.li_width + R.li_space)        # column to gate: li1 clear both ways
        self.step = snap(2 * (self.m + self.e) + R.diff_space)
        half = R.mcon_size / 2 + R.met1_over_mcon
        lo = snap(g.rail_half + g.met1_space + half)
        self.yl = snap(self.n1 + R.polycont_to_diff + self.m)
        self.yh = snap(self.p0 - R.polycont_to_pdiff - self.m)
        pitch = 2 * half + g.met1_space
        mid = [snap((self.yl + self.yh) / 2)] if self.yh - self.yl >= 2 * pitch - 1e-6 else []
        self.tracks = [lo, self.yl, *mid, self.yh, snap(g.height - lo)]
        for a, b in zip(self.tracks, self.tracks[1:]):
            if b - a < 2 * half + g.met1_space - 1e-6:
                raise ValueError(f"{plan.name}: met1 tracks {a} and {b} closer than a met1 pitch")
        # a pair's gate contacts: the high one under the pfets, the low one a contact's li1, a li1
        # space and a row's half lower
        self.h1 = self.yh
        self.h2 = snap(self.h1 - (self.m + R.li_over_licon_1dir) - R.li_space - R.li_width / 2)
        self.r = {t: Row() for t in ROWS}
        for rw in self.r.values():
            # so that gap() lands the first column; it holds an inverter's input pad, whose npc keeps
            # half an npc space from the side (a left-right mirrored copy abuts there)
            rw.x = snap(max(g.diff_edge + self.e + self.m, g.npc_edge) - self.step)
        self.count = 0
        self.taps: list[float] = []
        self.crossings: list[float] = []
        self.choice: dict = {}

    def other(self, row: str) -> str:
        return "top" if row == "bottom" else "bottom"

    def allowed(self, kind: str) -> list[float]:
        T = self.tracks
        if kind == "gn":
            return [t for t in T if t >= self.yl - 1e-6]
        if kind == "pad":
            return [t for t in T if self.yl - 1e-6 <= t <= self.yh + 1e-6]
        return list(T)

    def gap(self, row: str, to: float | None = None) -> None:
        x = snap(self.r[row].x + self.step)
        self.r[row].x = x if to is None else max(x, snap(to))

    # ---------------------------------------------------------------- inverter (labs 7-9 style)
    def inverter(self, row: str, inp: str, out: str, pin_in: bool = False, pin_out: bool = False,
                 label_out: bool = False, fingers: int = 1) -> None:
        """fingers > 1: columns alternate supply / output to the right (every output column a bar,
        joined on the output's met1 track), one poly joins the gates between the bands."""
        self.gap(row)
        rw = self.r[row]
        cg = self.g.cg
        cols = [snap(rw.x + 2 * k * cg) for k in range(fingers + 1)]
        gates = [snap(c + cg) for c in cols[:-1]]
        s0, s1 = cols[0], cols[1]
        rw.x = cols[-1]
        rw.terms += [Term(inp, s0, "pad")] + [Term(out, c, "np") for c in cols[1::2]]

        def draw(d: Draw, tr: dict) -> None:
            R, g, m, e = self.R, self.g, self.m, self.e
            top, ls, pw = d.plan.height, R.li_space, R.poly_width
            d.strip(s0 - m - e, cols[-1] + m + e, self.n0, self.n1)
            d.strip(s0 - m - e, cols[-1] + m + e, self.p0, self.p1)
            y = tr[(inp, s0)]
            pad, li = d.poly_contact(s0, y, li_wide=False, pad_wide=False)
            d.poly(pad.x1, pad.y0, gates[-1] + pw / 2, pad.y1)
            for k, x in enumerate(gates):         # drain on the right (the output on odd columns)
                self.count += 1
                dn, sn, dp, sp = (out, "VGND", out, "VPWR") if k % 2 == 0 else ("VGND", out, "VPWR", out)
                d.gate(f"N{self.count}", "nfet", x, self.n0, self.n1, dn, inp, sn)
                d.gate(f"P{self.count}", "pfet", x, self.p0, self.p1, dp, inp, sp, cap_lo=self.n1)
            # the input's li1 spans the band over the supply column (a router's via where no met1 runs)
            pin = d.li_col(s0, min(li.y0, snap(self.yl - self.m - R.li_over_licon_1dir)),
                           max(li.y1, snap(self.yh + self.m + R.li_over_licon_1dir)))
            d.sd_contact(s0, self.n0, self.n1, None, pin.y0 - ls, li_to=(-g.li_rail_half, None), outer=True, li_wide=True)
            d.sd_contact(s0, self.p0, self.p1, pin.y1 + ls, None, li_to=(None, top + g.li_rail_half), outer=True, li_wide=True)
            for k, c in enumerate(cols[1:], 1):
                end = c == cols[-1]
                if k % 2 == 0:          # a further supply column
                    d.sd_contact(c, self.n0, self.n1, None, None, li_to=(-g.li_rail_half, None), outer=end, li_wide=True)
                    d.sd_contact(c, self.p0, self.p1, None, None, li_to=(None, top + g.li_rail_half), outer=end,
                                 li_wide=True)
                    continue
                bar = _bar(d, g, c, self.n0, self.n1, self.p0, self.p1)
                if c != s1:
                    continue
                if pin_in:
                    d.pin(inp, pin, "input")
                if pin_out:
                    d.pin(out, bar, "output")
                elif label_out:
                    d.plan.pins.append(Pin(out, "li1", bar, "internal", "internal"))
        rw.steps.append(draw)

    # ---------------------------------------------------------------- tap column
    def tap_column(self, site: float) -> float:
        """A one-site gap across both rows for the cell's own tap column (latch-up reach: the cell
        is wider than a tap's reach once it stands between two others); returns its left edge."""
        g, c = self.g, self.m + self.e
        # off the site grid: the tap's diffusion keeps its distance from the logic's by the same
        # diff_edge as at a cell edge; snapping it to a site cost up to 0.36 um the cell has not got
        xt = snap(max(r.x for r in self.r.values()) + c + g.diff_edge)
        for rw in self.r.values():
            rw.x = snap(xt + site + g.diff_edge + c - self.step)
        self.taps.append(xt)
        return xt

    # ---------------------------------------------------------------- pass chain
    def chain(self, row: str, cols: list[str], gates: list[str], through: tuple[str, ...] = (),
              labels: tuple[str, ...] = (), at: float | None = None) -> list[float]:
        """nfets only, at the wide pitch, in `row`. Columns named in `through` rise through the
        middle rail into the other row. Returns the columns' x."""
        self.gap(row, at)
        rw = self.r[row]
        xs = [snap(rw.x + 2 * self.wide * i) for i in range(len(cols))]
        gx = [snap(x + self.wide) for x in xs[:-1]]
        rw.x = xs[-1]
        for x, net in zip(xs, cols):
            if net in through:
                rw.terms.append(Term(net, x, "col"))
                self.r[self.other(row)].terms.append(Term(net, x, "col"))
                self.crossings.append(x)
            else:
                rw.terms.append(Term(net, x, "n"))
        for x, net in zip(gx, gates):
            rw.terms.append(Term(net, x, "gn"))

        def draw(d: Draw, tr: dict) -> None:
            R, g, m, e = self.R, self.g, self.m, self.e
            d.strip(xs[0] - m - e, xs[-1] + m + e, self.n0, self.n1)
            for i, (x, net) in enumerate(zip(xs, cols)):
                s = d.sd_contact(x, self.n0, self.n1, g.li_lo, None, outer=i in (0, len(xs) - 1), li_wide=True)
                y = tr.get((net, x))
                top = d.plan.height if net in through else max(s.y1, (y or 0) + R.mcon_size / 2)
                col = d.li_col(x, s.y0, top)
                if net in labels:
                    d.plan.pins.append(Pin(net, "li1", col, "internal", "internal"))
            for i, (x, net) in enumerate(zip(gx, gates)):
                pad, _ = d.poly_contact(x, tr[(net, x)], li_wide=False, pad_wide=False)
                self.count += 1
                d.gate(f"N{self.count}", "nfet", x, self.n0, self.n1, cols[i + 1], net, cols[i], cap_hi=pad.y0)
        rw.steps.append(draw)
        return xs

    # ---------------------------------------------------------------- pull-up pair
    def pair(self, row: str, pfets: list[tuple[float, float, str, float]]) -> None:
        """pfets only, in `row`'s pfet band, under through columns already placed: each pfet is
        (drain x, VPWR column x, gate net, x of the column its gate's li1 row runs to). The first
        gate's contact is high (h1), the second's low (h2); each li1 row runs from the contact to
        the far column, which reaches down to it."""
        rw = self.r[row]
        for k, (xd, xv, gnet, xto) in enumerate(pfets):
            rw.depth[xto] = min(rw.depth.get(xto, 9.0), (self.h1, self.h2)[k] - self.R.li_width / 2)
            rw.depth[xd] = min(rw.depth.get(xd, 9.0), self.p0)

        def draw(d: Draw, tr: dict) -> None:
            R, g, m, e = self.R, self.g, self.m, self.e
            top = d.plan.height
            done = set()
            for k, (xd, xv, gnet, xto) in enumerate(pfets):
                x0, x1 = sorted((xd, xv))
                d.strip(x0 - m - e, x1 + m + e, self.p0, self.p1)
                gx = snap((xd + xv) / 2)
                d.sd_contact(xd, self.p0, self.p1, None, g.li_hi, outer=True, li_wide=True)
                if xv not in done:
                    done.add(xv)
                    d.sd_contact(xv, self.p0, self.p1, None, None, outer=True, li_wide=True,
                                 li_to=(None, top + g.li_rail_half))
                y = (self.h1, self.h2)[k]
                pad, li = d.poly_contact(gx, y, li_wide=False, pad_wide=False)
                self.count += 1
                dr, sr = (xd, xv) if xd > xv else (xv, xd)
                nets = {xd: self._net_at(row, xd), xv: "VPWR"}
                d.gate(f"P{self.count}", "pfet", gx, self.p0, self.p1, nets[dr], gnet, nets[sr], cap_lo=pad.y1)
                d.li(min(li.x0, xto - R.li_width / 2), y - R.li_width / 2, max(li.x1, xto + R.li_width / 2),
                     y + R.li_width / 2)
        rw.steps.append(draw)

    def _net_at(self, row: str, x: float) -> str:
        for t in self.r[row].terms:
            if abs(t.x - x) < 1e-6 and t.kind == "col":
                return t.net
        raise ValueError(f"{self.plan.name}: no through column at x={x} in the {row} row")

    # ---------------------------------------------------------------- routing
    def route(self, row: str) -> dict:
        rw = self.r[row]
        nets: dict[str, list[Term]] = {}
        for t in rw.terms:
            nets.setdefault(t.net, []).append(t)
        ext = self.R.mcon_size / 2 + self.R.met1_over_mcon_1dir
        space = self.g.met1_space
        spans, allowed = {}, {}
        for n, ts in nets.items():
            a = set(self.tracks)
            for t in ts:
                a &= set(self.allowed(t.kind))
            if not a:
                raise ValueError(f"{self.plan.name}: no met1 track suits every terminal of {n} ({row} row)")
            allowed[n] = sorted(a)
            xs = [t.x for t in ts]
            spans[n] = (min(xs) - ext, max(xs) + ext)
        multi = sorted((n for n in nets if len(nets[n]) > 1), key=lambda n: (len(allowed[n]), spans[n][0]))
        choice: dict[str, float] = {}

        def clash(n: str, y: float) -> bool:
            a0, a1 = spans[n]
            for o, yo in choice.items():
                if abs(yo - y) < 1e-6:
                    b0, b1 = spans[o]
                    if a0 < b1 + space - 1e-6 and b0 < a1 + space - 1e-6:
                        return True
            return False

        def search(i: int) -> bool:
            if i == len(multi):
                return True
            n = multi[i]
            for y in allowed[n]:
                if not clash(n, y):
                    choice[n] = y
                    if search(i + 1):
                        return True
                    del choice[n]
            return False
        if not search(0):
            raise ValueError(f"{self.plan.name}: the {row} row's nets do not fit its {len(self.tracks)} met1 tracks")
        for n in nets:
            if n not in choice:
                choice[n] = allowed[n][-1] if any(t.kind == "gn" for t in nets[n]) else allowed[n][len(allowed[n]) // 2]
        self.choice[row] = choice
        return {(t.net, t.x): choice[t.net] for t in rw.terms}

    def draw(self) -> None:
        R = self.R
        for row, rw in self.r.items():
            tr = self.route(row)
            d = Draw(self.rows[row], self.g)
            for step in rw.steps:
                step(d, tr)
            # through columns coming down from the middle in this row (not its own chains')
            own = {x for t in rw.terms if t.kind == "col" for x in [t.x]}
            for x in sorted(own):
                if any(abs(x - c) < 1e-6 for c in self._chain_cols(row)):
                    continue
                net = self._net_at(row, x)
                ys = [tr[(net, x)]] if len([t for t in rw.terms if t.net == net]) > 1 else []
                low = min([rw.depth.get(x, 9.0)] + [y - R.mcon_size / 2 for y in ys] + [self.g.li_hi])
                d.li_col(x, low, d.plan.height)
            self._met1(d, rw, self.choice[row])

    def _chain_cols(self, row: str) -> list[float]:
        return [t.x for t in self.r[row].terms if t.kind in ("n",)] + self._own_through.get(row, [])

    def _met1(self, d: Draw, rw: Row, choice: dict) -> None:
        R = self.R
        s, ex, ey = R.mcon_size / 2, R.met1_over_mcon_1dir, R.met1_over_mcon
        nets: dict[str, list[float]] = {}
        for t in rw.terms:
            nets.setdefault(t.net, []).append(t.x)
        for n, xs in nets.items():
            if len(xs) < 2:
                continue
            y = choice[n]
            cuts = sorted(xs)
            for x in xs:
                x2 = self._second_mcon(d, x, y, cuts)
                if x2 is not None:
                    cuts = sorted(cuts + [x2])
            for x in cuts:
                d.add("mcon", x - s, y - s, x + s, y + s)
            d.add("met1", min(xs) - s - ex, y - s - ey, max(xs) + s + ex, y + s + ey)

    def _second_mcon(self, d: Draw, x: float, y: float, cuts: list[float]) -> float | None:
        """Where a terminal's li1 runs along its met1 track (a gate contact's li1 row to a column at
        the track's height), a second mcon beside the terminal's (yield: two cuts on a hop where they
        fit): the centre of one a cut plus the mcon space from it, toward the track's other
        terminals, on that li1 (li1's own enclosure of mcon), inside the track's met1 and a space
        from every other cut; None where it does not fit."""
        R = self.R
        s, e, sp = R.mcon_size / 2, R.li_over_mcon, self.g.mcon_space
        pitch = snap(2 * s + sp)
        lo, hi = min(cuts), max(cuts)          # the met1 runs past both ends: inside it a cut is enclosed
        runs: list[list[float]] = []            # li1 along the track, merged
        for x0, x1 in sorted((b.x0, b.x1) for b in d.plan.shapes.get("li1", [])
                             if b.y0 <= y - s - e + 1e-6 and b.y1 >= y + s + e - 1e-6):
            if runs and x0 <= runs[-1][1] + 1e-6:
                runs[-1][1] = max(runs[-1][1], x1)
            else:
                runs.append([x0, x1])
        run = next((r for r in runs if r[0] <= x - s - e + 1e-6 and r[1] >= x + s + e - 1e-6), None)
        if run is None:
            return None
        others = list(d.plan.shapes.get("mcon", []))
        toward = 1 if abs(x - lo) < 1e-6 else -1
        for side in (toward, -toward):
            x2 = snap(x + side * pitch)
            c = Box(x2 - s, y - s, x2 + s, y + s)
            if (run[0] + s + e - 1e-6 <= x2 <= run[1] - s - e + 1e-6 and lo - 1e-6 <= x2 <= hi + 1e-6
                    and all(abs(x2 - o) >= pitch - 1e-6 for o in cuts if abs(o - x) > 1e-6)
                    and all(_gap(c, o) >= sp - 1e-6 for o in others)):
                return x2
        return None


def _gap(a: Box, b: Box) -> float:
    dx, dy = max(0.0, b.x0 - a.x1, a.x0 - b.x1), max(0.0, b.y0 - a.y1, a.y0 - b.y1)
    return (dx * dx + dy * dy) ** 0.5


def fa_cpl_1(data) -> CellPlan:
    from ..rules import rules
    site = rules().template["row"]["site_width"]
    plan = CellPlan(name=data.name, width=snap(data.max_sites * site), height=data.height)
    b = Builder(plan, data)
    b._own_through = {"bottom": [], "top": []}
    # ---- inverters: B, A below; CIN, COUTb and SUMb above (the top row's left end is free: the
    # sum stage's pull-ups stand above its chain, not beside it)
    b.inverter("bottom", "B", "Bb", pin_in=True)
    b.inverter("bottom", "A", "Ab", pin_in=True, label_out=True, fingers=3)
    b.inverter("top", "CIN", "Cb", pin_in=True)
    b.inverter("top", "COUTb", "COUT", pin_out=True)
    b.inverter("top", "SUMb", "SUM", pin_out=True)
    # ---- XOR stage: chain below, pull-ups on m / mb above (the pair's pfets clear the top row's
    # inverters by a diffusion space: the chain need not wait for them)
    xs = b.chain("bottom", ["Bb", "m", "B", "mb", "Bb"], ["A", "Ab", "A", "Ab"], through=("m", "mb"),
                 labels=("m", "mb"))
    if xs[1] - b.m - b.e < b.r["top"].x + b.m + b.e + b.R.diff_space - 1e-6:
        raise ValueError(f"{plan.name}: the XOR pull-ups meet the top row's inverters")
    b._own_through["bottom"] += [xs[1], xs[3]]
    b.pair("top", [(xs[1], xs[2], "mb", xs[3]), (xs[3], xs[2], "m", xs[1])])
    b.r["top"].x = xs[3]
    # ---- the cell's own tap column between the XOR and carry stages
    b.tap_column(site)
    # ---- carry stage: chains below (end columns CIN and Cb through the middle), pull-ups above
    a = b.chain("bottom", ["CIN", "cp", "A"], ["m", "mb"], through=("CIN", "cp"), labels=("cp",))
    c = b.chain("bottom", ["Ab", "COUTb", "Cb"], ["mb", "m"], through=("COUTb", "Cb"), labels=("COUTb",))
    b._own_through["bottom"] += [a[0], a[1], c[1], c[2]]
    b.pair("top", [(a[1], a[2], "COUTb", c[1]), (c[1], c[0], "cp", a[1])])
    b.r["top"].x = c[1]
    # ---- sum stage: its chain goes on in the same diffusion from the carry chain's Cb column (one
    # column shared), pull-ups on sp / SUMb above
    b.r["bottom"].x = c[2] - b.step
    s = b.chain("bottom", ["Cb", "sp", "CIN", "SUMb", "Cb"], ["m", "mb", "m", "mb"], through=("sp", "SUMb"),
                labels=("sp", "SUMb"), at=c[2])
    b._own_through["bottom"] += [s[1], s[3]]
    b.pair("top", [(s[1], s[2], "SUMb", s[3]), (s[3], s[2], "sp", s[1])])
    b.r["top"].x = s[3]
    end = max(r.x for r in b.r.values()) + b.m + b.e + b.g.diff_edge
    if end > plan.width + 1e-6:
        raise ValueError(f"{plan.name}: columns do not fit {data.max_sites} sites (need {end:.2f} um)")
    b.draw()
    double_frame(plan, crossings=sorted(b.crossings))
    stack_rows(plan, b.rows["bottom"], b.rows["top"])
    for xt in b.taps:
        _embed_tap(plan, xt, site, double=True)
    return plan


CELLS = {"fa_cpl_1": fa_cpl_1}


def plan(data) -> CellPlan:
    return plan_by_name(CELLS, "cpl", data)
