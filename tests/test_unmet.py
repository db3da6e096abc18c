"""reports/unmet.md is the list the measured figures give, and each kind of row appears when its
figure misses (a twin per kind); a release refuses while the list has a row."""
from __future__ import annotations

import json

import pytest

from splab130 import unmet
from splab130.errors import InputError


def test_committed_list_is_current():
    assert unmet.main(["--check"]) == 0


DS = """| cell | nearest kit cell | area um2 | delay tt ps | energy tt fJ |
|---|---|---|---|---|
| splab130__x | kit_x | {area} / *5.00* | {delay} / *90* | 10 / *10* |

| cell | nearest kit cell | flow delay tt ps | ratio delay tt | flow energy tt fJ | ratio energy tt |
|---|---|---|---|---|---|
| splab130__x | kit_x | {delay} / *{kit}* | - | 10 / *10* | 1.00x |

Plots of delay against load: none.
"""


def test_cell_rows_follow_the_figures():
    """Delay against the kit through our flow (100 ps), not its Liberty (90 ps); area against the kit cell."""
    t = unmet.targets()["cells"]
    assert unmet.cell_rows(DS.format(area="5.00", delay="100", kit="100"), t, expect={}) == []
    rs = unmet.cell_rows(DS.format(area="6.26", delay="131", kit="100"), t, expect={})
    assert [r.figure.split(" /")[0] for r in rs] == ["area", "delay tt"]
    assert rs[1].measured.startswith("1.31x") and "through our flow" in rs[1].figure
    rs = unmet.cell_rows(DS.format(area="5.00", delay="100", kit="-"), t, expect={})
    assert [(r.figure.split(" /")[0], r.measured) for r in rs] == [("delay tt", "kit cell not measured")]


SEQ = """| cell | nearest kit cell | area um2 |
|---|---|---|
| splab130__ff | kit_ff | 20.00 / *20.00* |

| cell | nearest kit cell | flow clock-to-Q tt ps | ratio clock-to-Q tt | flow data window tt ps | ratio data window tt | flow clock energy tt fJ | ratio clock energy tt |
|---|---|---|---|---|---|---|---|
| splab130__ff | kit_ff | 300 / *300* | 1.00x | {window} / *200* | - | {ours} / *30.0* | - |

Plots of delay against load: none.
"""


def test_flop_rows_follow_the_figures():
    """A flop's clock edge energy and data window (setup + hold) against the kit flop through our
    flow: equal is met, one printed unit more is a row (targets.toml's energy and delay ratios)."""
    t = unmet.targets()["cells"]
    assert unmet.cell_rows(SEQ.format(ours="30.0", window="200"), t, expect={}) == []
    rs = unmet.cell_rows(SEQ.format(ours="30.1", window="200"), t, expect={})
    assert [(r.what, r.figure.split(" /")[0]) for r in rs] == [("splab130__ff", "clock energy tt")]
    assert rs[0].measured.startswith("1.00x (30.1 / 30)") and "through our flow" in rs[0].figure
    rs = unmet.cell_rows(SEQ.format(ours="30.0", window="201"), t, expect={})
    assert [(r.figure.split(" /")[0], r.measured) for r in rs] == [("data window tt", "1.00x (201 / 200)")]


def test_a_figure_the_cell_should_have_and_lacks_is_a_row():
    """A figure the cell's kind has (expected_figures) given as '-', a corner the flow table lacks
    and a cell with no row at all are rows, never skipped; a cell with no such figure (fill, tap) is none."""
    t = unmet.targets()["cells"]
    expect = {"splab130__x": ["area", "delay tt", "energy tt"], "splab130__gone": ["area"]}
    rs = unmet.cell_rows(DS.format(area="5.00", delay="-", kit="100"), t, expect=expect)
    assert [(r.what, r.figure.split(" /")[0], r.measured) for r in rs] == [
        ("splab130__gone", "its row in reports/datasheet.md", "not measured: no row in reports/datasheet.md"),
        ("splab130__x", "delay tt", "not measured: delay tt")]
    rs = unmet.cell_rows(DS.format(area="5.00", delay="100", kit="100"), t,
                         expect={"splab130__x": ["area", "delay tt", "delay ss"]})
    assert [(r.figure, r.measured) for r in rs] == [("delay ss / kit_x through our flow", "not measured: delay ss")]
    assert unmet.cell_rows(DS.format(area="5.00", delay="-", kit="-"), t, expect={"splab130__x": ["area"]}) == []


def test_expected_figures_follow_the_cell_kind():
    e = unmet.expected_figures(corners=["tt"])
    assert e["splab130__inv_1"] == ["area", "delay tt", "energy tt"]
    assert e["splab130__dfxtp_1"] == ["area", "clock-to-Q tt", "data window tt", "clock energy tt"]
    assert e["splab130__fill_1"] == e["splab130__conb_1"] == e["splab130__tap"] == ["area"]
    # another row's cells and a lab's exercise layout are not in the datasheet
    assert "splab130__hv_tg_1" not in e and "splab130__antinv_1" not in e


def test_a_kit_figure_no_ratio_can_take_is_a_row():
    """A kit figure of 0 (or a figure that is no number) cannot be a ratio's base: a row, not a pass."""
    t = unmet.targets()["cells"]
    rs = unmet.cell_rows(DS.format(area="5.00", delay="100", kit="0"), t, expect={})
    assert [(r.figure.split(" /")[0], r.measured) for r in rs] == [("delay tt", "not measured: kit figure 0")]
    rs = unmet.cell_rows(DS.format(area="5.00", delay="100", kit="fast"), t, expect={})
    assert [r.measured for r in rs] == [
        "not measured: reports/datasheet.md: flow delay tt ps '100 / *fast*' is not a figure"]
    rs = unmet.cell_rows(DS.format(area="5.00", delay="nan", kit="100"), t, expect={})
    assert [r.measured for r in rs] == [
        "not measured: reports/datasheet.md: flow delay tt ps 'nan / *100*' is not a figure"]


def test_disputed_liberty_entries_are_rows():
    """Each entry disputes.toml lists is a row naming the cell, the corner and the entry."""
    e = dict(cell="splab130__x", corner="ss", entry="Y<-A rise_power (5 ns, 0.34)", reason="window too short")
    rs = unmet.dispute_rows([e])
    assert [(r.what, r.figure, r.measured) for r in rs] == [
        ("splab130__x", "Liberty ss Y<-A rise_power (5 ns, 0.34)", "disputed: window too short")]
    assert unmet.dispute_rows([]) == []


def test_lab_rows_name_missing_labs_and_cells():
    rs = unmet.lab_rows({"2": "splab130__mux2_1", "3": "splab130__no_such", "99": "splab130__inv_1"})
    assert [(r.what, r.measured.split(" (")[0]) for r in rs] == [("lab 3", "offered without it"), ("lab 99", "not offered")]


def test_ci_rows():
    t = unmet.targets()["ci"]
    run = {"cores": 2, "wall_s": 2000.0, "failed": 0, "commit": "abc"}
    assert unmet.ci_rows(run, t) == []
    # twins: over the budget, a failing run, a run on more cores, no measurement at all
    assert unmet.ci_rows({**run, "wall_s": 50 * 60}, t)[0].measured.startswith("50.0 min")
    assert unmet.ci_rows({**run, "failed": 1}, t)[0].measured.startswith("33.3 min, 1 failed")
    assert unmet.ci_rows({**run, "cores": 8}, t)[0].measured == "measured on 8 cores"


def test_block_rows():
    t = unmet.targets()["block"]
    clean = {c: {"max slew": 0, "max capacitance": 0, "max fanout": 0} for c in ("tt", "ss", "ff")}
    timed = {"hold_ns": {"tt": 0.05, "ss": 0.0, "ff": 0.02}, "rc": {"tt": "nom", "ss": "max", "ff": "min"},
             "limit_violations": clean}
    good = {"ours": {"library": "splab130", "design": "gcd", "figures": {"design_area": 120},
                     "fmax_mhz": {"tt": 90, "ss": 50, "ff": 150}, **timed},
            "kit": {"library": "sky130_fd_sc_hd", "design": "gcd", "figures": {"design_area": 100},
                    "fmax_mhz": {"tt": 100, "ss": 60, "ff": 160}, **timed}}
    assert unmet.block_rows(good, t) == []      # hold exactly at its target is met
    slow = json.loads(json.dumps(good))
    slow["ours"]["fmax_mhz"]["ss"] = 40
    slow["ours"]["figures"]["design_area"] = 140
    assert [r.figure for r in unmet.block_rows(slow, t)] == ["design area / kit", "fmax ss / kit"]
    # twins: a negative hold slack at any corner is a row (every corner is judged), the kit's named
    # after the kit; so is one violation of a limit, with its RC corner
    racy = json.loads(json.dumps(good))
    racy["kit"]["hold_ns"]["ss"] = -0.001
    racy["ours"]["limit_violations"]["ff"]["max fanout"] = 1
    assert [(r.what, r.figure, r.measured) for r in unmet.block_rows(racy, t)] == [
        ("block gcd splab130", "max fanout violations ff/min", "1"),
        ("block gcd sky130_fd_sc_hd", "hold slack ss/max", "-0.001 ns")]
    # a block.json from before the sign-off corners says so instead of passing quietly
    old = json.loads(json.dumps(good))
    del old["ours"]["limit_violations"]
    assert [r.measured for r in unmet.block_rows(old, t)] == [
        "not measured: reports/block.json: ours limit_violations missing"]


def _block() -> dict:
    """reports/block.json with every sign-off corner on both libraries, every target met."""
    clean = {c: {"max slew": 0, "max capacitance": 0, "max fanout": 0} for c in ("tt", "ss", "ff")}
    timed = {"hold_ns": {"tt": 0.05, "ss": 0.0, "ff": 0.02}, "rc": {"tt": "nom", "ss": "max", "ff": "min"},
             "limit_violations": clean}
    return {"ours": {"library": "splab130", "design": "gcd", "figures": {"design_area": 120},
                     "fmax_mhz": {"tt": 90, "ss": 50, "ff": 150}, **json.loads(json.dumps(timed))},
            "kit": {"library": "sky130_fd_sc_hd", "design": "gcd", "figures": {"design_area": 100},
                    "fmax_mhz": {"tt": 100, "ss": 60, "ff": 160}, **json.loads(json.dumps(timed))}}


def test_every_signoff_corner_is_judged_on_both_libraries():
    """pnr/signoff.toml's corners (tt/nom, ss/max, ff/min) for fmax, hold and the limits on both
    libraries: a corner the report lacks, or one timed with another RC corner, is a row."""
    t = unmet.targets()["block"]
    assert unmet.signoff_corners() == [("tt", "nom"), ("ss", "max"), ("ff", "min")]
    assert unmet.block_rows(_block(), t) == []
    gone = _block()
    del gone["ours"]["fmax_mhz"]["ss"]
    gone["ours"]["rc"]["tt"] = "max"
    del gone["kit"]["limit_violations"]["tt"]
    del gone["kit"]["hold_ns"]["ff"]
    assert [(r.what, r.figure, r.measured) for r in unmet.block_rows(gone, t)] == [
        ("block gcd", "fmax ss / kit", "not measured: reports/block.json: ours fmax_mhz ss missing"),
        ("block gcd splab130", "sign-off corner tt", "timed with RC max"),
        ("block gcd sky130_fd_sc_hd", "design-rule limits tt/nom",
         "not measured: reports/block.json: kit limit_violations tt missing"),
        ("block gcd sky130_fd_sc_hd", "hold slack ff/min", "not measured: reports/block.json: kit hold_ns ff missing")]
    # a corner signoff.toml adds is judged the same way before any report holds it
    rs = unmet.block_rows(_block(), t, corners=unmet.signoff_corners() + [("sf", "max")])
    assert sorted({(r.what, r.figure) for r in rs}) == sorted(
        [("block gcd", "fmax sf / kit")] + [(f"block gcd {lib}", f) for lib in ("splab130", "sky130_fd_sc_hd")
                                            for f in ("sign-off corner sf", "hold slack sf/max", "design-rule limits sf/max")])
    assert all(r.measured.startswith("not measured: reports/block.json: ") for r in rs)


def test_a_kit_block_figure_of_zero_is_a_row():
    t = unmet.targets()["block"]
    zero = _block()
    zero["kit"]["figures"]["design_area"] = 0
    zero["kit"]["fmax_mhz"]["ff"] = 0.0
    assert [(r.figure, r.measured) for r in unmet.block_rows(zero, t)] == [
        ("design area / kit", "not measured: kit figure 0"), ("fmax ff / kit", "not measured: kit figure 0")]


def test_each_block_signoff_failure_is_a_row():
    t = unmet.targets()["block"]
    failed = _block()
    failed["ours"]["signoff_failed"] = ["lvs 2 nets differ", "magic_drc 3 errors"]
    assert [(r.what, r.figure, r.measured) for r in unmet.block_rows(failed, t)] == [
        ("block gcd splab130", "sign-off", "lvs 2 nets differ (FAIL)"),
        ("block gcd splab130", "sign-off", "magic_drc 3 errors (FAIL)")]


def _routed(ours_s: float, ours_um: float, designs=("gcd", "dsp_core")) -> dict:
    """reports/routing.json with both libraries routed: the kit at 100 s and 1000 um."""
    route = lambda s, um: {"route": {"iterations": 3, "violations": [9, 1, 0], "cpu_s": s, "wall_s": 1.0,  # noqa: E731
                                     "wire_um": um}, "signoff_failed": []}
    return {d: {"ours": route(ours_s, ours_um), "kit": route(100.0, 1000.0)} for d in designs}


def test_routing_rows():
    t = unmet.targets()["block"]
    limit = t["route_time_ratio_max"]
    assert t["wire_length_ratio_max"] == limit, "the twins below hold both figures to one limit"
    assert unmet.routing_rows(_routed(100 * limit, 1000 * limit), t) == []      # at the limit: met
    # just past it, in one design and one figure at a time
    for design in t["routed_designs"]:
        for figure, key in (("detailed routing CPU time", "cpu_s"), ("routed wire length", "wire_um")):
            data = _routed(100.0, 1000.0)
            data[design]["ours"]["route"][key] *= limit + 0.01
            rows = unmet.routing_rows(data, t)
            assert [(r.what, r.figure) for r in rows] == [(f"block {design}", f"{figure} / kit")], rows
    # ours and the kit the other way round: our routing faster is no row
    fast = _routed(100.0, 1000.0)
    fast["gcd"]["kit"]["route"]["cpu_s"] = 1000.0
    assert unmet.routing_rows(fast, t) == []
    # a design routed on one library only, or not at all, is a row of its own
    half = _routed(100.0, 1000.0, designs=t["routed_designs"][:1])
    del half[t["routed_designs"][0]]["kit"]
    assert {r.what for r in unmet.routing_rows(half, t)} == {f"block {d}" for d in t["routed_designs"]}
    assert all(r.measured == "not routed" for r in unmet.routing_rows({}, t))


def test_a_routing_figure_that_cannot_be_read_is_a_row():
    """A routing figure the router's log did not give (null), one that is no number, and a kit
    figure of 0: each a row, where they were skipped."""
    t = unmet.targets()["block"]
    data = _routed(100.0, 1000.0)
    data["gcd"]["ours"]["route"]["cpu_s"] = None
    data["gcd"]["kit"]["route"]["wire_um"] = "long"
    data["dsp_core"]["kit"]["route"]["cpu_s"] = 0
    assert [(r.what, r.figure, r.measured) for r in unmet.routing_rows(data, t)] == [
        ("block dsp_core", "detailed routing CPU time / kit", "not measured: kit figure 0"),
        ("block gcd", "detailed routing CPU time / kit",
         "not measured: reports/routing.json: gcd ours route cpu_s = null is not a number"),
        ("block gcd", "routed wire length / kit",
         'not measured: reports/routing.json: gcd kit route wire_um = "long" is not a number')]


def test_each_routed_signoff_failure_is_a_row():
    """Each sign-off check a routed design failed is a row (not only printed in block.md); a routed
    design with no sign-off verdict is a row too."""
    t = unmet.targets()["block"]
    data = _routed(100.0, 1000.0)
    data["gcd"]["ours"]["library"] = "splab130"
    data["gcd"]["ours"]["signoff_failed"] = ["lvs 2 nets differ", "antenna 1 violation"]
    del data["dsp_core"]["kit"]["signoff_failed"]
    assert [(r.what, r.figure, r.measured) for r in unmet.routing_rows(data, t)] == [
        ("block dsp_core kit", "sign-off", "not measured: reports/routing.json: dsp_core kit signoff_failed missing"),
        ("block gcd splab130", "sign-off", "lvs 2 nets differ (FAIL)"),
        ("block gcd splab130", "sign-off", "antenna 1 violation (FAIL)")]


def test_release_refuses_while_rows_remain(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(unmet, "REPORT", tmp_path / "unmet.md")
    monkeypatch.setattr(unmet, "rows", lambda: [unmet.Row("lab 5", "offered", "yes", "no")])
    assert unmet.main(["--release"]) == 1
    assert "| lab 5 |" in capsys.readouterr().out
    monkeypatch.setattr(unmet, "rows", lambda: [])
    assert unmet.main(["--release"]) == 0
    assert "every target is met" in (tmp_path / "unmet.md").read_text()


def _root(tmp_path, cells_in_libs: list[set[str]], data: list[str]):
    """A repository copy with the given cell data files and committed Liberty files."""
    lib_dir = tmp_path / "src" / "splab130" / "cells" / "library"
    lib_dir.mkdir(parents=True)
    for short in data:
        (lib_dir / f"{short}.toml").write_text(f'name = "splab130__{short}"\n')
    (tmp_path / "views" / "lib").mkdir(parents=True)
    for k, cells in enumerate(cells_in_libs):
        (tmp_path / "views" / "lib" / f"lib{k}.lib").write_text(
            "library (x) {\n" + "".join(f'  cell ("{c}") {{\n  }}\n' for c in sorted(cells)) + "}\n")
    return tmp_path


def test_planned_cells_not_built_are_rows(tmp_path):
    """A planned cell with no data is a row; with its data but missing from one committed Liberty
    it is a row; with its data and in every Liberty it is not (its figures are then the targets')."""
    plan = {"cells": [{"goal": "g", "names": ["x_1", "y_1", "z_1"]}]}
    both = {"splab130__x_1", "splab130__y_1"}
    root = _root(tmp_path, [both, {"splab130__x_1"}], data=["x_1", "y_1"])
    rs = unmet.planned_rows(plan, root)
    assert [(r.what, r.measured) for r in rs] == [("splab130__y_1", "not in every committed Liberty"),
                                                  ("splab130__z_1", "not built")]
    assert all(r.target == "built" and r.figure == "cell: g" for r in rs)


def test_planned_corners_and_items(tmp_path):
    """A planned corner is built when characterize.toml has it and its Liberty is committed; an item
    when its path exists. The shipped tt corner and an existing file are not rows."""
    from splab130.characterize.engine import CONFIG
    tt = CONFIG["corners"]["tt"]["lib_name"]
    root = _root(tmp_path, [], data=[])
    (root / "views" / "lib" / f"{tt}.lib").write_text("library (x) {\n}\n")
    (root / "reports").mkdir()
    (root / "reports" / "made.md").write_text("x")
    plan = {"corners": [{"goal": "g", "names": [tt.split("__", 1)[1], "ss_n40C_1v60"]}],
            "items": [{"goal": "g", "name": "made", "path": "reports/made.md"},
                      {"goal": "g", "name": "missing", "path": "reports/missing.md"}]}
    assert [r.what for r in unmet.planned_rows(plan, root)] == ["corner ss_n40C_1v60", "missing"]
    (root / "views" / "lib" / f"{tt}.lib").unlink()
    assert [r.what for r in unmet.planned_rows(plan, root)] == [f"corner {tt.split('__', 1)[1]}",
                                                                 "corner ss_n40C_1v60", "missing"]


def test_each_open_gap_is_a_row_and_one_without_its_reason_is_refused(tmp_path):
    """A weakness found in a check and not mended ([[gaps]]) is an "open" row; an entry that does not
    say why it is open is refused with the file named."""
    root = _root(tmp_path, [], data=[])
    plan = {"gaps": [{"what": "check x", "check": "misses y", "reason": "z not built"}]}
    assert [(r.what, r.figure, r.target, r.measured) for r in unmet.planned_rows(plan, root)] == \
        [("check x", "misses y", "mended", "open: z not built")]
    assert unmet.planned_rows({}, root) == []
    bad = tmp_path / "planned.toml"
    bad.write_text('[[gaps]]\nwhat = "check x"\ncheck = "misses y"\n\n[end]\n')
    with pytest.raises(InputError, match=r"planned\.toml: a \[\[gaps\]\] without its reason"):
        unmet.planned(bad)


def test_every_planned_name_is_a_row_until_built():
    """The shipped plan: each of its cells is a row exactly when the library lacks it."""
    plan = unmet.planned()
    rs = {r.what for r in unmet.planned_rows(plan)}
    from splab130.cells.library import all_cells
    have = {c.name for c in all_cells()}
    for group in plan["cells"]:
        for short in group["names"]:
            assert (f"splab130__{short}" in rs) == (f"splab130__{short}" not in have), short
