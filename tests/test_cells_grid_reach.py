"""Pins grown onto the router's grid (cells/grid_reach.py), on plans drawn here: a pin between the
tracks gains li1 until vias fit on the grid, only as far as the li1 rules let it, and a pin that
already holds its points gains nothing. Whether every library cell stays DRC and LVS clean with its
grown pins is test_cells_library.py's; OpenROAD's count of the result is test_pnr_pin_access.py's."""
from __future__ import annotations

from splab130.cells import grid_reach as G
from splab130.cells.backends.plan_nets import overlap
from splab130.cells.frame import FRAME
from splab130.cells.plan import Box, CellPlan, Pin
from splab130.rules import rules

R = rules()
WANT = FRAME["pins"]["input_grid_points"]


def _plan(pin: Box, others: list[Box] = ()) -> CellPlan:
    """Rails (met1 and their li1) and one input pin A; others: li1 of other nets."""
    p = CellPlan("splab130__probe", 1.84, 2.72)
    r, m = R.template["row"]["rail_width"] / 2, R.li_width / 2
    p.add("met1", Box(0, -r, 1.84, r), Box(0, 2.72 - r, 1.84, 2.72 + r))
    p.add("li1", Box(0, -m, 1.84, m), Box(0, 2.72 - m, 1.84, 2.72 + m), pin, *others)
    p.pins.append(Pin("A", "li1", pin, "input"))
    return p


def _points(p: CellPlan) -> set:
    return G.Reach(p).count(G._component(p.shapes["li1"], p.pins[0].box))


def test_a_pin_between_the_tracks_gains_li1_until_vias_fit_on_the_grid():
    pin = Box(0.375, 0.935, 0.545, 1.105)          # between li1 tracks and between met1 tracks
    p = _plan(pin)
    assert _points(p) == set()
    G.reach_grid(p, ["A"], [])
    got = _points(p)
    assert len(got) == WANT, got
    added = [b for b in p.shapes["li1"] if b not in _plan(pin).shapes["li1"]]
    assert added and all(overlap(b, pin) or any(overlap(b, a) for a in added if a != b) for b in added)
    for b in added:                                 # clear of the rails' li1 and inside the sides
        assert b.y0 >= R.li_width / 2 + R.li_space - 1e-6 and b.y1 <= 2.72 - R.li_width / 2 - R.li_space + 1e-6
        assert b.x0 >= R.li_space / 2 - 1e-6 and b.x1 <= 1.84 - R.li_space / 2 + 1e-6


def test_a_pin_that_holds_its_points_gains_nothing():
    pin = Box(0.145, 0.425, 0.315, 2.295)           # a column on the li1 track at 0.23: six points
    p = _plan(pin)
    before = list(p.shapes["li1"])
    assert len(_points(p)) >= WANT
    G.reach_grid(p, ["A"], [])
    assert p.shapes["li1"] == before


def test_li1_of_another_net_one_space_away_stops_the_growth_toward_it():
    pin = Box(0.375, 0.935, 0.545, 1.105)
    space = R.li_space
    # other nets hem the pin in on every side, exactly one li1 space away
    walls = [Box(0.375 - space - 0.17, 0.425, 0.375 - space, 2.295), Box(0.545 + space, 0.425, 0.545 + space + 0.17, 2.295),
             Box(0.375, 1.105 + space, 0.545, 1.105 + space + 0.17), Box(0.375, 0.935 - space - 0.17, 0.545, 0.935 - space)]
    p = _plan(pin, walls)
    G.reach_grid(p, ["A"], [])
    assert p.shapes["li1"] == _plan(pin, walls).shapes["li1"]
    assert _points(p) == set()
