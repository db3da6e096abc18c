"""Lab 10's antenna diode diode_2: its data, its plan, every check on both generator paths, the LEF
antenna figures, and damaged twins the checks must catch."""
from __future__ import annotations

import dataclasses
import re

import pytest
from cell_twins import render_per_path

from splab130.cells import antenna as family
from splab130.cells.backends import available, gdstk_backend
from splab130.cells.build import plan_of
from splab130.cells.library import load, port_mismatches, verilog_mismatches
from splab130.cells.plan import Box
from splab130.cells.report import kit_sizes
from splab130.characterize import antenna, lef
from splab130.rules import rules
from splab130.verify.runner import CHECKS, check_cell
from verdicts import caught

PATHS = sorted(available())


@pytest.fixture(scope="module")
def tap(tmp_path_factory):
    """The tap cell of each path, rendered here (the checks place the diode between taps)."""
    return render_per_path("tap", tmp_path_factory.mktemp("tap"))


def _check(plan, tmp_path, tap_gds, checks=None, render=gdstk_backend.render):
    data = load("diode_2")
    gds = tmp_path / f"{plan.name}.gds"
    render(plan, gds)
    return {r.check: r for r in check_cell(gds, plan.name, data.toml, tmp_path / "work", checks=checks,
                                           jobs=4, cdl=data.cdl, tap_gds=tap_gds)}


# ------------------------------------------------------------------------------ data
def test_data_ports_cdl_verilog():
    d = load("diode_2")
    assert d.lab == 10 and d.family == "antenna" and d.inputs == ["DIODE"] and d.outputs == []
    assert d.dc["float"] == ["DIODE"] and d.truth is None
    assert port_mismatches(d) == []
    assert verilog_mismatches(d) == []


def test_cdl_diode_is_the_data_diode_in_the_kit_units():
    d = load("diode_2")
    dev = d.devices["diode"]
    w, l = float(dev["w"]), float(dev["l"])
    m = re.search(r"^X\S+\s+VNB\s+DIODE\s+(\S+)\s+perim=(\S+)\s+area=(\S+)", d.cdl.read_text(), re.M)
    assert m and m.group(1) == rules().template["row"]["device_diode"]
    assert float(m.group(3)) == pytest.approx(w * l * 1e12)
    assert float(m.group(2)) == pytest.approx(2 * (w + l) * 1e6)


# ------------------------------------------------------------------------------ plan
def test_plan_two_sites_one_diode_under_its_marker():
    d = load("diode_2")
    p = family.plan(d)
    site = rules().template["row"]["site_width"]
    assert p.width == pytest.approx(2 * site) and p.height == d.height
    kw, kh = kit_sizes()[d.nearest_kit]
    assert p.width * p.height <= kw * kh + 1e-6
    assert p.mos == [] and len(p.diodes) == 1
    dio = p.diodes[0]
    assert (dio.kind, dio.cathode, dio.anode) == ("ndiode", "DIODE", "VNB")
    assert dio.box.w == pytest.approx(d.devices["diode"]["w"]) and dio.box.h == pytest.approx(d.devices["diode"]["l"])
    assert dio.box in p.shapes["diff"] and p.shapes["areaid.diode"] == [dio.box]
    # in the substrate, under nsdm: below the nwell, inside the nsdm stripe
    nw = min(b.y0 for b in p.shapes["nwell"])
    assert dio.box.y1 < nw
    assert any(b.x0 <= dio.box.x0 and b.x1 >= dio.box.x1 and b.y0 <= dio.box.y0 and b.y1 >= dio.box.y1
               for b in p.shapes["nsdm"])
    pin = next(q for q in p.pins if q.name == "DIODE")
    cuts = [c for c in p.shapes["licon1"] if dio.box.x0 < c.cx < dio.box.x1 and dio.box.y0 < c.cy < dio.box.y1]
    assert len(cuts) >= 2
    assert all(pin.box.x0 <= c.x0 and c.x1 <= pin.box.x1 and pin.box.y0 <= c.y0 and c.y1 <= pin.box.y1 for c in cuts)


def test_plan_refuses_a_diode_that_does_not_fit():
    d = load("diode_2")
    d = dataclasses.replace(d, devices={"diode": {"w": 0.9, "l": 0.69}})
    with pytest.raises(ValueError, match="does not fit"):
        family.plan(d)


# ------------------------------------------------------------------------------ every check, both paths
@pytest.mark.parametrize("path", PATHS)
def test_every_check_passes(path, tmp_path, tap):
    assert set(PATHS) == {"gdstk", "pdkmaster"}
    res = _check(family.plan(load("diode_2")), tmp_path, tap[path], render=available()[path])
    assert set(res) == set(CHECKS)
    failed = [r.line() + " " + "; ".join(r.details[:3]) for r in res.values() if not r.passed]
    assert not failed, "\n".join(failed)


def test_paths_draw_the_same_diode(tmp_path):
    import klayout.db as kdb
    plan = family.plan(load("diode_2"))
    regions, layouts = {}, []
    for path, render in available().items():
        gds = tmp_path / f"{path}.gds"
        render(plan, gds)
        ly = kdb.Layout()
        ly.read(str(gds))
        layouts.append(ly)          # the regions refer into their layout: keep each alive
        top = ly.cell(plan.name)
        regions[path] = {name: kdb.Region(top.begin_shapes_rec(ly.layer(*rules().gds(name)))).merged()
                         for name in ("diff", "areaid.diode", "nsdm", "licon1", "li1")}
    for name in regions["gdstk"]:
        assert (regions["gdstk"][name] ^ regions["pdkmaster"][name]).is_empty(), name


# ------------------------------------------------------------------------------ damaged twins
@pytest.mark.uses_magic
@pytest.mark.uses_netgen
def test_twin_without_the_diode_fails_lvs(tmp_path, tap):
    """Diffusion and marker gone (the licons stay on nothing but li1): no device to match."""
    plan = family.plan(load("diode_2"))
    box = plan.diodes[0].box
    plan.shapes["diff"] = [b for b in plan.shapes["diff"] if b != box]
    plan.shapes["areaid.diode"] = []
    plan.shapes["licon1"] = [c for c in plan.shapes["licon1"]
                             if not (box.x0 < c.cx < box.x1 and box.y0 < c.cy < box.y1)]
    plan.diodes = []
    res = _check(plan, tmp_path, tap["gdstk"], checks=["lvs", "template"])
    caught(res["lvs"], "has no elements")


@pytest.mark.uses_magic
@pytest.mark.uses_netgen
def test_twin_without_the_marker_fails_lvs(tmp_path, tap):
    """areaid.diode left out: the n+ diffusion is plain diffusion, no diode is extracted."""
    plan = family.plan(load("diode_2"))
    plan.shapes["areaid.diode"] = []
    res = _check(plan, tmp_path, tap["gdstk"], checks=["lvs"])
    caught(res["lvs"], "has no elements")


@pytest.mark.uses_magic
@pytest.mark.uses_netgen
def test_twin_with_a_smaller_diode_fails_lvs(tmp_path, tap):
    """A diode 20 % narrower than the schematic's: netgen's area/perimeter tolerance is 2 %."""
    d = load("diode_2")
    d = dataclasses.replace(d, devices={"diode": {"w": 0.52, "l": 0.69}})
    res = _check(family.plan(d), tmp_path, tap["gdstk"], checks=["lvs"])
    caught(res["lvs"], "property errors")


@pytest.mark.uses_magic
@pytest.mark.uses_netgen
@pytest.mark.uses_ngspice
def test_twin_with_the_pin_off_its_li1_fails_template_and_lvs(tmp_path, tap):
    """The DIODE label moved onto bare substrate between the diode and the nwell."""
    plan = family.plan(load("diode_2"))
    pin = next(q for q in plan.pins if q.name == "DIODE")
    # a spot left of the li1 pin, clear of any li1 (the pin's li1 spans most of the width)
    off = Box(0.0, pin.box.y0 + 1.0, 0.05, pin.box.y0 + 1.05)
    plan.pins = [dataclasses.replace(q, box=off) if q.name == "DIODE" else q for q in plan.pins]
    res = _check(plan, tmp_path, tap["gdstk"], checks=["template", "lvs", "sim_tt"])
    caught(res["template"], "pin label DIODE .* is not on a li1 shape")
    caught(res["lvs"], "failed pin matching")
    caught(res["sim_tt"], r"^DIODE pulled to -VDD .* want a clamp")


@pytest.mark.uses_magic
@pytest.mark.uses_netgen
def test_twin_with_the_diode_tied_to_vpwr_fails_the_dc_test(tmp_path, tap):
    """DIODE's li1 joined to the VPWR li1 rail: Magic merges the ports, and pulled to VGND the
    pin no longer follows (it is the rail)."""
    plan = family.plan(load("diode_2"))
    pin = next(q for q in plan.pins if q.name == "DIODE").box
    plan.add("li1", Box(pin.x0, pin.y1 - 0.01, pin.x0 + 0.17, plan.height))
    res = _check(plan, tmp_path, tap["gdstk"], checks=["sim_tt", "lvs"])
    # Magic's extresist crashes on this layout (signal 11, measured), so sim fails as "not run";
    # the merged-port judgement itself is tested on a written netlist below
    assert not res["sim_tt"].passed, res["sim_tt"].error
    caught(res["lvs"], "failed pin matching", "pin lists differ")


def test_dc_judges_a_port_merged_into_a_rail(tmp_path):
    """A netlist where Magic merged DIODE into VPWR (aliases.json as extract writes it): the
    float test sees DIODE on VPWR in all three pulls and fails the pull to VGND and below."""
    from splab130.verify import sim
    net = tmp_path / "splab130__diode_2_rc.spice"
    net.write_text(".subckt splab130__diode_2 DIODE VGND VNB VPB\n"
                   "X0 VNB DIODE sky130_fd_pr__diode_pw2nd_05v5 perim=2.68e+06 area=4.485e+11\n.ends\n")
    (tmp_path / "aliases.json").write_text('{"VPWR": "DIODE"}')
    data = {"dc": load("diode_2").dc}
    ports = sim.subckt_ports(net, "splab130__diode_2")
    _, fixed = sim.dc_bench("splab130__diode_2", ports, data, net, "tt")
    assert fixed == {"DIODE_up": 1.8, "DIODE_dn": 1.8, "DIODE_neg": 1.8}
    meas = {f"dc_{k}".lower(): v for k, v in fixed.items()} | {"ileak": 0.0}
    bad = sim.judge_dc(meas, data, 1.8)
    assert any("pulled to VGND" in b for b in bad) and not any("pulled to VPWR" in b for b in bad)


# ------------------------------------------------------------------------------ LEF antenna figures
def test_antenna_areas_are_recomputed_from_the_plan():
    inv = load("inv_1")
    a = antenna.pin_areas(inv)
    # the input drives one nfet and one pfet gate; the output is both drains
    want = sum(float(v["w"]) * float(v["l"]) for v in inv.devices.values())
    assert a["A"]["gate"] == pytest.approx(want)
    assert a["Y"]["gate"] == 0 and a["Y"]["diff"] > 0 and a["A"]["diff"] == 0
    dio = antenna.pin_areas(load("diode_2"))["DIODE"]
    w, l = (float(load("diode_2").devices["diode"][k]) for k in ("w", "l"))
    assert dio == {"gate": 0, "diff": pytest.approx(w * l)}


@pytest.fixture(scope="module")
def built_lef(tmp_path_factory):
    """A LEF of inv_1, mux2_1 and diode_2 written from fresh gdstk renders."""
    d = tmp_path_factory.mktemp("lef")
    cells = []
    for short in ("inv_1", "mux2_1", "diode_2"):
        data = load(short)
        gds = d / f"{data.name}.gds"
        gdstk_backend.render(plan_of(data), gds)
        cells.append((data, gds, data.name))
    return lef.library(cells), [c[0] for c in cells]


def test_lef_states_the_antenna_figures(built_lef):
    text, cells = built_lef
    for c in cells:
        assert antenna.check(text, c) == [], c.name
    diode = re.search(r"  PIN DIODE\n(.*?)  END DIODE", text, re.S).group(1)
    assert "DIRECTION INPUT ;" in diode and "ANTENNAGATEAREA 0.000000 ;" in diode
    assert "ANTENNADIFFAREA 0.448500 ;" in diode
    inv_a = re.search(r"MACRO splab130__inv_1\n.*?  PIN A\n(.*?)  END A", text, re.S).group(1)
    assert "ANTENNAGATEAREA 0.247500 ;" in inv_a and "ANTENNADIFFAREA" not in inv_a
    # every input of every macro has a gate area; every output a diffusion area
    for c in cells:
        got = antenna.read(text, c.name)
        assert all("gate" in got[p] for p in c.inputs) and all("diff" in got[p] for p in c.outputs)


def test_halved_gate_area_is_caught(built_lef):
    """Twin: inv_1's ANTENNAGATEAREA halved in a copy of the LEF."""
    text, cells = built_lef
    inv = next(c for c in cells if c.short == "inv_1")
    start = text.index("MACRO splab130__inv_1\n")
    m = re.compile(r"ANTENNAGATEAREA ([0-9.]+) ;").search(text, start)
    damaged = text[:m.start()] + f"ANTENNAGATEAREA {float(m.group(1)) / 2:.6f} ;" + text[m.end():]
    problems = antenna.check(damaged, inv)
    assert problems and all("ANTENNAGATEAREA" in p for p in problems), problems


def test_missing_diode_diff_area_is_caught(built_lef):
    """Twin: diode_2's ANTENNADIFFAREA line dropped."""
    text, cells = built_lef
    dio = next(c for c in cells if c.short == "diode_2")
    damaged = re.sub(r"    ANTENNADIFFAREA 0\.448500 ;\n", "", text)
    assert damaged != text
    assert any("no ANTENNADIFFAREA" in p for p in antenna.check(damaged, dio))


# ------------------------------------------------------------------------------ li1 partial side area
def test_lef_states_the_li1_partial_side_area(built_lef, tmp_path):
    text, cells = built_lef
    for c in cells:
        gds = tmp_path / f"{c.name}.gds"
        gdstk_backend.render(plan_of(c), gds)
        assert antenna.check_sides(text, c, gds) == [], c.name
        assert set(antenna.read_sides(text, c.name)) == set(c.inputs)
    inv = re.search(r"MACRO splab130__inv_1\n.*?  PIN A\n(.*?)  END A", text, re.S).group(1)
    side = float(re.search(r"ANTENNAPARTIALMETALSIDEAREA (\S+) LAYER li1 ;", inv).group(1))
    assert 0 < side < 1.0          # a pin pad's side wall: a few um of perimeter x 0.1 um


def _spurred(tmp_path, length: float):
    """inv_1 with an li1 spur `length` um long running left from its A pin (a damaged twin)."""
    import gdstk
    data = load("inv_1")
    gds = tmp_path / f"{data.name}.gds"
    gdstk_backend.render(plan_of(data), gds)
    lib = gdstk.read_gds(str(gds))
    top = next(c for c in lib.cells if c.name == data.name)
    li = rules().gds("li1")
    lab = next(l for l in top.labels if l.text == "A")
    x, y = lab.origin
    top.add(gdstk.rectangle((x - length, y - 0.085), (x, y + 0.085), layer=li[0], datatype=li[1]))
    lib.write_gds(str(gds))
    return data, gds


def test_cell_inputs_pass_the_li1_ratio():
    from views_fixtures import built
    for b in built():
        assert antenna.li_ratio_problems(b.cell, b.gds, b.top) == [], b.cell.name


def test_long_li1_spur_on_an_input_is_caught(tmp_path):
    """Twin: inv_1's A pin with a 100 um li1 spur: its own li1 breaks the li1 ratio (75)."""
    data, gds = _spurred(tmp_path, 100.0)
    problems = antenna.li_ratio_problems(data, gds)
    assert len(problems) == 1 and "splab130__inv_1 A: li1 ratio" in problems[0], problems
    short, gds2 = _spurred(tmp_path / "short", 1.0) if (tmp_path / "short").mkdir() is None else (None, None)
    assert antenna.li_ratio_problems(short, gds2) == []


# ------------------------------------------------------------------------------ lab 10's exercise
@pytest.fixture(scope="module")
def lab10_rows(tmp_path_factory):
    from splab130.cells import lab10_report
    return lab10_report.measure(tmp_path_factory.mktemp("lab10"))


def test_exercise_ratios_before_half_and_after_the_fix(lab10_rows):
    """The starter breaks both layers (ours and Magic), the jump to met1 mends li1 only, the
    diode on met1 mends met1; each Magic verdict agrees with ours."""
    over = {r["variant"]: {l: r[l][0] > r[l][1] for l in ("li1", "met1")} for r in lab10_rows}
    assert over == {"starter": {"li1": True, "met1": True}, "jumped": {"li1": False, "met1": True},
                    "fixed": {"li1": False, "met1": False}}
    for r in lab10_rows:
        for layer in ("li1", "met1"):
            ratio, limit, diff, magic = r[layer]
            assert (magic is not None) == (ratio > limit), (r["variant"], layer)
            if magic is not None:
                assert magic == pytest.approx(ratio, rel=0.01)
    fixed = next(r for r in lab10_rows if r["variant"] == "fixed")
    assert fixed["met1"][2] == pytest.approx(0.4485) and fixed["li1"][2] == 0   # the diode is on met1 only


def test_handout_figures_are_the_measured_ones(lab10_rows):
    from splab130.cells import lab10_report
    handout = lab10_report.HANDOUT.read_text()
    assert lab10_report.handout_section(handout) == lab10_report.text(lab10_rows)
    # twin: a handout whose starter li1 ratio was edited no longer matches
    r0 = f"{lab10_rows[0]['li1'][0]:.1f} / "
    edited = handout.replace(r0, "70.0 / ", 1)
    assert edited != handout and lab10_report.handout_section(edited) != lab10_report.text(lab10_rows)


def test_altered_side_area_in_the_lef_is_caught(built_lef, tmp_path):
    """Twin: inv_1's ANTENNAPARTIALMETALSIDEAREA doubled in a copy of the LEF."""
    text, cells = built_lef
    inv = next(c for c in cells if c.short == "inv_1")
    gds = tmp_path / f"{inv.name}.gds"
    gdstk_backend.render(plan_of(inv), gds)
    start = text.index("MACRO splab130__inv_1\n")
    m = re.compile(r"ANTENNAPARTIALMETALSIDEAREA ([0-9.]+) LAYER li1 ;").search(text, start)
    damaged = text[:m.start()] + f"ANTENNAPARTIALMETALSIDEAREA {2 * float(m.group(1)):.6f} LAYER li1 ;" + text[m.end():]
    problems = antenna.check_sides(damaged, inv, gds)
    assert problems and all("splab130__inv_1 A: ANTENNAPARTIALMETALSIDEAREA" in p for p in problems), problems
