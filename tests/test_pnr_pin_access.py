"""Pin access, a cell check of the library: OpenROAD's own count of each pin's access points on the
grid, beside the kit cell of the same function, and each cell's met1 obstruction share
(pnr/pin_access.py, gates in unmet/targets.toml [pins]).

The committed report is what OpenROAD counts on the committed views, so a cell added or redrawn
is measured and any gate it misses is a row of reports/unmet.md. Twins: a probe cell whose one pin
has no access point on the grid, one short of the floor, and exactly at it, counted by OpenROAD."""
from __future__ import annotations

import json

import pytest

from splab130 import unmet
from splab130.cells.library import load
from splab130.pnr import pin_access as P

T = P.targets()
FLOOR = T["access_points_min_without_kit"]


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    return P.measure(tmp_path_factory.mktemp("pin_access"), jobs=4)


def test_committed_report_is_what_openroad_counts(measured):
    assert P.DATA.is_file(), "no reports/pin_access.json: run `python -m splab130 pin-access`"
    assert json.loads(P.DATA.read_text()) == json.loads(json.dumps(measured, sort_keys=True)), \
        "reports/pin_access.json is not what OpenROAD counts: run `python -m splab130 pin-access`"
    assert P.REPORT.read_text() == P.markdown(measured)


def test_every_library_cell_and_signal_pin_is_measured(measured):
    cells = P.library_cells()
    assert cells and set(measured["cells"]) == {c.name for c in cells}
    for c in cells:
        assert set(measured["cells"][c.name]["pins"]) == set(c.inputs + c.outputs), c.name


def test_kit_pins_name_the_pin_of_the_same_role(measured):
    # gdi_f1 (Y = A & !B) against and2b_1 (X = !A_N & B): our A is its B, our B its A_N
    f1 = measured["cells"]["splab130__gdi_f1"]
    assert {p: d["kit_pin"] for p, d in f1["pins"].items()} == {"A": "B", "B": "A_N", "Y": "X"}
    assert load("gdi_f1").kit_pins == {"A": "B", "B": "A_N", "Y": "X"}


# ------------------------------------------------------------------------------ the gates, on numbers
def _pin(ours: tuple[int, int], kit: tuple[int, int]) -> dict:
    geo = {"layer": "li1", "area_um2": 0.1, "tracks": [1, 1]}
    return {"kit_pin": "A",
            "ours": {**geo, "access": {o: {"all": 9, "on_grid": n} for o, n in zip(P.ORIENTS, ours)}},
            "kit": {**geo, "access": {o: {"all": 9, "on_grid": n} for o, n in zip(P.ORIENTS, kit)}}}


def _report(pins: dict, same: bool = True, share: tuple[float, float] = (0.0, 0.0)) -> dict:
    return {"tracks": {"x": [0.23, 0.46], "y": [0.17, 0.34]}, "column_step_um": 7.82,
            "cells": {"splab130__x": {"kit": "sky130_fd_sc_hd__x", "kit_same_function": same,
                                      "met1_share": {"ours": share[0], "kit": share[1]}, "pins": pins}}}


def test_access_at_the_kits_count_passes_and_one_short_fails_in_each_orientation_and_pin():
    at = {"A": _pin((3, 2), (3, 2)), "B": _pin((4, 4), (4, 4))}
    assert P.misses(_report(at), T) == []
    for pin in ("A", "B"):
        for i, o in enumerate(P.ORIENTS):
            short = json.loads(json.dumps(at))
            short[pin]["ours"]["access"][o]["on_grid"] -= 1
            ms = P.misses(_report(short), T)
            assert len(ms) == 1 and ms[0].figure.startswith("on-grid access points"), ms
            assert ms[0].measured.startswith(f"{pin} {o} ")             # the one pin, the one side
    # more than the kit is no miss; the total (off-grid kinds) is not what is judged
    more = {"A": _pin((5, 5), (3, 3))}
    more["A"]["ours"]["access"]["R0"]["all"] = 0
    assert P.misses(_report(more), T) == []


def test_a_cell_the_kit_has_no_cell_of_the_function_for_is_held_to_the_floor():
    assert P.misses(_report({"A": _pin((FLOOR, FLOOR), (99, 99))}, same=False), T) == []
    ms = P.misses(_report({"A": _pin((FLOOR, FLOOR - 1), (0, 0))}, same=False), T)
    assert [m.measured for m in ms] == [f"A MX {FLOOR - 1} < {FLOOR}"]


def test_met1_share_at_the_kits_passes_and_above_fails():
    pins = {"A": _pin((1, 1), (1, 1))}
    assert P.misses(_report(pins, share=(0.063, 0.063)), T) == []
    assert P.misses(_report(pins, share=(0.0629, 0.063)), T) == []
    ms = P.misses(_report(pins, share=(0.0631, 0.063)), T)
    assert [m.figure for m in ms] == ["met1 obstruction share / sky130_fd_sc_hd__x"]


def test_a_miss_is_a_row_of_the_unmet_list():
    short = _report({"A": _pin((0, 1), (1, 1))}, share=(0.2, 0.0))
    rows = unmet.pin_rows(short, T)
    assert [(r.what, r.figure.split()[0]) for r in rows] == [("splab130__x", "on-grid"), ("splab130__x", "met1")]
    assert unmet.pin_rows(_report({"A": _pin((1, 1), (1, 1))}), T) == []
    assert unmet.pin_rows(None, T)[0].measured.startswith("not run")


# ------------------------------------------------------------------------------ OpenROAD's own count
def _probe(pin: tuple[float, float, float, float]) -> str:
    """A cell of nothing but its rails and one input pin A on li1 (the rectangle given)."""
    return f"""VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO splab130__probe
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.840 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT {pin[0]:.3f} {pin[1]:.3f} {pin[2]:.3f} {pin[3]:.3f} ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.840 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 1.840 2.960 ;
    END
  END VPWR
END splab130__probe
END LIBRARY
"""


def _counted(tmp_path, pin) -> dict:
    """The probe measured as a cell with no kit cell of its function: the floor is its gate."""
    assert FLOOR == 2, "the probe's bars below are drawn for a floor of 2"
    lef = tmp_path / "probe.lef"
    lef.write_text(_probe(pin))
    m = P.read_lef(lef.read_text())["splab130__probe"]
    counts = {o: P.count([lef], [m], o, tmp_path / o, 600) for o in P.ORIENTS}
    data = load("inv_1")
    data.kit_pins, data.kit_same_function = {}, False
    e = P.entry(data, m, m, counts, counts, P.tracks())
    return {"tracks": P.tracks(), "column_step_um": 7.82, "cells": {"splab130__probe": e}}


# li1 tracks run at x = 0.23 + k 0.46, met1 tracks at y = 0.17 + k 0.34: a bar on the li1 track at
# x 0.69 from y 0.76 to 1.28 crosses two met1 tracks (0.85, 1.19), from 1.10 to 1.28 one
@pytest.mark.uses_openroad
@pytest.mark.parametrize("name, pin, on_grid", [
    ("no access point on the grid", (0.375, 0.935, 0.545, 1.105), 0),    # between tracks both ways
    ("one short of the floor", (0.605, 1.100, 0.775, 1.280), FLOOR - 1),
])
def test_openroad_count_below_the_floor_fails(tmp_path, name, pin, on_grid):
    report = _counted(tmp_path, pin)
    got = report["cells"]["splab130__probe"]["pins"]["A"]["ours"]["access"]
    assert [got[o]["on_grid"] for o in P.ORIENTS] == [on_grid, on_grid], (name, got)
    ms = P.misses(report, T)
    assert len(ms) == 1 and ms[0].measured == f"A R0 {on_grid} < {FLOOR}; A MX {on_grid} < {FLOOR}", (name, ms)


@pytest.mark.uses_openroad
def test_openroad_count_at_the_floor_passes(tmp_path):
    report = _counted(tmp_path, (0.605, 0.760, 0.775, 1.280))
    got = report["cells"]["splab130__probe"]["pins"]["A"]["ours"]["access"]
    assert [got[o]["on_grid"] for o in P.ORIENTS] == [FLOOR, FLOOR]
    assert P.misses(report, T) == []


def test_the_generators_grid_is_the_platforms():
    """cells/grid_reach.py grows pins onto the grid the router uses (make_tracks.tcl)."""
    from splab130.cells.grid_reach import grid
    g = P.tracks()
    assert grid() == (tuple(g["x"]), tuple(g["y"]))
