"""Pins that reach the router's grid: li1 added to a signal pin so that vias land on its tracks.

OpenROAD's detailed router takes first the access points on the grid: x on an li1 track (li1 runs
vertically, at the middle of each site), y on a met1 track (met1 runs horizontally, 8 a row). A
family draws its pins where its devices put them, often between tracks, where the router must fall
back on off-grid points and pays for them in routing iterations. After the family has drawn the
cell, each signal pin here gains li1 (a widening of one of its shapes over a track, or a tab out to
a grid point) until it holds frame.toml [pins]'s number of points on the grid or no more fit.

A point counts if the router's via fits there as the platform defines it: the mcon on the pin's li1
(li1 encloses mcon by 0), its met1 pad (the mcon plus met1.5 one way and met1.4 the other, either
way round) a met1 space from the cell's met1, the mcon an mcon space from the cell's mcons. Added
li1 keeps an li1 space from every other shape of li1 (and is either joined to a shape of its own
pin by overlap or that space from it: no notch), the kit's li1 keep-off at the cell's sides, and an
li1 space from the rails' li1. The pin's nets do not change: li1 only grows on li1 of the pin.
"""
from __future__ import annotations

import math

from ..rules import rules
from .backends.plan_nets import EPS, inside, overlap, touch
from .frame import FRAME, snap
from .plan import Box, CellPlan


def grid() -> tuple[tuple[float, float], tuple[float, float]]:
    """(x offset, pitch) of the li1 tracks and (y offset, pitch) of the met1 tracks in a cell's frame:
    mid-site and mid-track, as the platform's make_tracks.tcl lays them from a site's origin."""
    row = rules().template["row"]
    return (row["site_width"] / 2, row["site_width"]), (row["track_pitch"] / 2, row["track_pitch"])


def _dist(a: Box, b: Box) -> float:
    dx = max(0.0, max(a.x0, b.x0) - min(a.x1, b.x1))
    dy = max(0.0, max(a.y0, b.y0) - min(a.y1, b.y1))
    return math.hypot(dx, dy)


def _component(li: list[Box], seed: Box) -> list[Box]:
    """The li1 shapes joined to seed by overlap (one net's li1 around a pin)."""
    out, todo = [seed], [seed]
    while todo:
        b = todo.pop()
        for c in li:
            if c not in out and touch(b, c):
                out.append(c)
                todo.append(c)
    return out


class Reach:
    def __init__(self, plan: CellPlan):
        R = rules()
        self.plan, self.R = plan, R
        self.h = R.mcon_size / 2
        (self.xo, self.xp), (self.yo, self.yp) = grid()
        # li1 keep-offs: the kit's half space at the sides, a space from the rails' li1
        self.x_lo, self.x_hi = snap(R.li_space / 2), snap(plan.width - R.li_space / 2)
        # (the middle rail of a double-height cell is li1 of another net: kept clear as any other)
        rail = R.li_width / 2
        self.y_lo, self.y_hi = rail + R.li_space, plan.height - rail - R.li_space

    def points(self) -> list[tuple[float, float]]:
        xs = [self.xo + k * self.xp for k in range(int(self.plan.width / self.xp) + 1)]
        ys = [self.yo + k * self.yp for k in range(int(self.plan.height / self.yp) + 1)]
        return [(x, y) for x in xs for y in ys if x < self.plan.width and y < self.plan.height]

    def via_fits(self, x: float, y: float, own: list[Box]) -> bool:
        """The router's via at (x, y): its mcon on the pin's li1, its met1 pad and mcon clear."""
        R, h = self.R, self.h
        cut = Box(x - h, y - h, x + h, y + h)
        if not any(inside(cut, b) for b in own):
            return False
        if any(_dist(cut, m) < R.mcon_space - EPS for m in self.plan.shapes.get("mcon", [])):
            return False
        met1 = self.plan.shapes.get("met1", [])
        for ex, ey in ((R.met1_over_mcon_1dir, R.met1_over_mcon), (R.met1_over_mcon, R.met1_over_mcon_1dir)):
            pad = Box(x - h - ex, y - h - ey, x + h + ex, y + h + ey)
            if all(_dist(pad, m) >= R.met1_space - EPS for m in met1):
                return True
        return False

    def li_fits(self, patch: Box, own: list[Box]) -> bool:
        R = self.R
        if patch.x0 < self.x_lo - EPS or patch.x1 > self.x_hi + EPS:
            return False
        if patch.y0 < self.y_lo - EPS or patch.y1 > self.y_hi + EPS:
            return False
        if not any(overlap(patch, b) for b in own):
            return False
        for b in self.plan.shapes.get("li1", []):
            if b in own:
                if not overlap(patch, b) and _dist(patch, b) < R.li_space - EPS:
                    return False           # a notch in the pin's own li1
            elif _dist(patch, b) < R.li_space - EPS:
                return False
        return True

    def candidates(self, own: list[Box], pin: Box) -> list[Box]:
        """li1 that could bring grid points onto the pin: one of its shapes (pin) widened over the
        nearest tracks (both ways), and tabs or blocks from it to single grid points."""
        R, h = self.R, self.h
        out = []
        near_x = [self.xo + k * self.xp for k in range(math.floor((pin.x0 - self.xp - self.xo) / self.xp),
                                                       math.ceil((pin.x1 + self.xp - self.xo) / self.xp) + 1)]
        near_y = [self.yo + k * self.yp for k in range(math.floor((pin.y0 - self.yp - self.yo) / self.yp),
                                                       math.ceil((pin.y1 + self.yp - self.yo) / self.yp) + 1)]
        for gx in near_x:                                   # widened sideways over an li1 track
            out.append(Box(min(pin.x0, gx - h), pin.y0, max(pin.x1, gx + h), pin.y1))
        for gy in near_y:                                   # widened up or down over a met1 track
            out.append(Box(pin.x0, min(pin.y0, gy - h), pin.x1, max(pin.y1, gy + h)))
        for gx in near_x:                                   # a tab to one grid point, or a block
            for gy in near_y:                               # reaching it across a corner
                out.append(Box(min(pin.x0, gx - h), gy - h, max(pin.x1, gx + h), gy + h))
                out.append(Box(gx - h, min(pin.y0, gy - h), gx + h, max(pin.y1, gy + h)))
                out.append(Box(min(pin.x0, gx - h), min(pin.y0, gy - h), max(pin.x1, gx + h), max(pin.y1, gy + h)))
        return [Box(*(snap(v) for v in (b.x0, b.y0, b.x1, b.y1))) for b in out
                if b.w >= R.li_width - EPS and b.h >= R.li_width - EPS]

    def count(self, own: list[Box]) -> set[tuple[float, float]]:
        return {p for p in self.points() if self.via_fits(*p, own)}


def reach_grid(plan: CellPlan, inputs: list[str], outputs: list[str]) -> None:
    """Grow each signal pin's li1 towards the grid, one patch at a time, the pin with the fewest
    points first, until each has frame.toml's number or nothing more fits."""
    wants = {**{p: FRAME["pins"]["input_grid_points"] for p in inputs},
             **{p: FRAME["pins"]["output_grid_points"] for p in outputs}}
    r = Reach(plan)
    pins = [p for p in plan.pins if p.name in wants and p.layer == "li1"]
    done: set[str] = set()
    while True:
        li = plan.shapes.get("li1", [])
        state = []
        for p in pins:
            if p.name in done:
                continue
            own = _component(li, p.box)
            have = r.count(own)
            if len(have) >= wants[p.name]:
                done.add(p.name)
                continue
            state.append((len(have), p, own, have, wants[p.name]))
        if not state:
            return
        state.sort(key=lambda s: (s[0], s[1].name))
        n, p, own, have, want = state[0]
        best = None
        for c in (c for b in own for c in r.candidates(own, b)):
            if not r.li_fits(c, own):
                continue
            gain = len(r.count(own + [c]) - have)
            if gain <= 0:
                continue
            added = c.w * c.h
            key = (-min(gain, want - n), added, c.x0, c.y0)
            if best is None or key < best[0]:
                best = (key, c)
        if best is None:
            done.add(p.name)
            continue
        plan.add("li1", best[1])
