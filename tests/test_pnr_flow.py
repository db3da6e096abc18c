"""The synthesized block: the gcd of OpenROAD-flow-scripts on splab130 cells, through Yosys and
OpenROAD, signed off (Magic and KLayout DRC, LVS, antennas, OpenSTA at tt, ss and ff); with damaged
twins: a routed net cut, a cell's LEF pins moved, the flops' setup halved in the Liberty; and bad
input (RTL that does not parse, a missing top, a clock that does not exist)."""
from __future__ import annotations

import json
import re
import shutil
from pathlib import Path

import pytest

from pnr_helpers import (LOG_FAULTS, assert_timing_driven, def_wire_length, log_faults, move_input_pins,
                         remove_routing, scale_setup)
from splab130.cells.build import ensure_built
from splab130.cli import main as cli
from splab130.pnr import checks, flow, library, merge, netlist
from splab130.pnr.library import REPO
from hang import HANG_S

LIB = "ours"
CASES = Path(__file__).parent / "cases" / "flow"
COUNTER = ["--rtl", str(CASES / "counter.v"), "--top", "counter"]
# one worker runs the gcd block once (conftest's gcd) for every test that reads it
pytestmark = pytest.mark.xdist_group("flow_gcd")


def test_gcd_signs_off_on_our_cells(gcd):
    work, rc, row = gcd
    failed = [(r["check"], r["figure"], r["error"], r["details"][:3]) for r in row["results"] if not r["passed"]]
    assert rc == 0 and not failed, failed
    assert {r["check"] for r in row["results"]} == {"magic_drc", "klayout_drc", "lvs", "antenna", "constraints"}
    _, _, insts = netlist.read_verilog(work / "results" / "6_final.v")
    cells = {i.cell for i in insts}
    assert cells and all(c.startswith("splab130__") for c in cells), "no kit cell in the block"
    assert row["figures"]["flops"] > 0 and row["figures"]["cells"] > row["figures"]["flops"]
    assert set(row["sta"]) == set(flow.CORNERS)
    for c in flow.CORNERS:
        assert row["sta"][c]["power"] > 0 and row["sta"][c]["fmax_mhz"] > 0
    # the slower corner is slower, the fast one faster
    assert row["sta"]["ss"]["fmax_mhz"] < row["sta"]["tt"]["fmax_mhz"] < row["sta"]["ff"]["fmax_mhz"]
    assert all(s in row["steps"] for s in ["synth", *flow.PNR_STEPS, "lvs", *(f"sta_{c}" for c in flow.CORNERS)])


def test_routing_effort_is_the_routers(gcd):
    """The routing-effort figures (reports/routing.json) as the routed block shows them: the wire
    length the DEF's paths add up to, iterations that end clean, the step's own wall time."""
    work, _, row = gcd
    r = row["routing"]
    assert r["iterations"] == len(r["violations"]) >= 1 and r["violations"][-1] == 0, r
    assert r["wall_s"] == row["steps"]["detail_route"] and r["cpu_s"] is not None and r["vias"] > 0
    counted = def_wire_length((work / "results" / "6_final.def").read_text())
    assert abs(r["wire_um"] - counted) <= 0.01 * counted, (r["wire_um"], counted)


def test_routing_effort_reads_each_iteration_and_the_first_run(tmp_path):
    """A detailed-route log written here: four iterations (the last of another kind), then an
    antenna repair's second run, whose iterations are not the first run's; CPU of both runs, the
    totals of the last."""
    log = tmp_path / "detail_route.log"
    log.write_text("\n".join([
        "[INFO DRT-0267] cpu time = 00:00:21, elapsed time = 00:00:06, memory = 1 (MB), peak = 1 (MB)",
        "[INFO DRT-0194] Start detail routing.", "[INFO DRT-0195] Start 0th optimization iteration.",
        "[INFO DRT-0199]   Number of violations = 540.",
        "[INFO DRT-0267] cpu time = 00:00:30, elapsed time = 00:00:10, memory = 1 (MB), peak = 1 (MB)",
        "[INFO DRT-0195] Start 1st optimization iteration.", "[INFO DRT-0199]   Number of violations = 12.",
        "[INFO DRT-0195] Start 2nd optimization iteration.", "[INFO DRT-0199]   Number of violations = 3.",
        "[INFO DRT-0195] Start 3rd stubborn tiles iteration.",
        "[INFO DRT-0199]   Number of violations = 0.", "[INFO DRT-0198] Complete detail routing.",
        "Total wire length = 1000 um.", "Total number of vias = 50.",
        "[INFO DRT-0267] cpu time = 00:01:05, elapsed time = 00:00:20, memory = 1 (MB), peak = 1 (MB)",
        "[INFO DRT-0194] Start detail routing.", "[INFO DRT-0195] Start 0th optimization iteration.",
        "[INFO DRT-0199]   Number of violations = 3.", "[INFO DRT-0198] Complete detail routing.",
        "Total wire length = 1010 um.", "Total number of vias = 52.",
        "[INFO DRT-0267] cpu time = 01:00:02, elapsed time = 00:00:20, memory = 1 (MB), peak = 1 (MB)"]))
    r = flow.routing_effort(log, 30.0)
    assert (r["iterations"], r["violations"], r["reroutes"]) == (4, [540, 12, 3, 0], 1)
    assert (r["wire_um"], r["vias"], r["cpu_s"], r["wall_s"]) == (1010.0, 52, 65 + 3602, 30.0)


def test_a_sweep_reports_the_highest_utilisation_that_routes():
    """Unequal settings in both orders: the greatest utilisation reached among those that route,
    never a congested or unplaced one's, and none when none routes."""
    runs = {"40": {"verdict": "routes", "reached": 61.0}, "50": {"verdict": "routes", "reached": 74.0},
            "55": {"verdict": "congested", "error": "GRT-0116"}, "60": {"verdict": "does not place", "error": "DPL-0036"}}
    assert flow.highest_routed(runs) == 74.0
    assert flow.highest_routed(dict(reversed(list(runs.items())))) == 74.0
    runs["50"]["reached"], runs["40"]["reached"] = 61.0, 74.0
    assert flow.highest_routed(runs) == 74.0
    assert flow.highest_routed({"40": {"verdict": "congested", "error": "GRT-0116"}}) is None


def test_routed_net_cut_fails_lvs(gcd, tmp_path):
    """Damaged twin: one signal net's routing removed from the DEF, merged again into a GDS."""
    work, _, _ = gcd
    res = work / "results"
    lib = flow.flow_lib(LIB, tmp_path / "lib").base
    text = (res / "6_final.def").read_text()
    # a routed signal net with a plain name (DEF escapes the others), not the clock
    nets = text[text.index("\nNETS "):]
    net = next(m.group(1) for m in re.finditer(r"^\s*- (\w+)\s.*?;", nets, re.M | re.S)
               if "ROUTED" in m.group(0) and not m.group(1).startswith("clk"))
    broken = tmp_path / "cut.def"
    broken.write_text(remove_routing(text, net))
    assert broken.read_text() != text
    gds = merge.merge(lib, broken, "gcd", tmp_path / "cut.gds")
    t = flow.block_settings()["timeout"]
    r = checks.lvs(gds, "gcd", res / "6_final_schematic.spice", tmp_path / "lvs", t)
    assert not r.passed and not r.error, r


def test_setup_halved_changes_slack(gcd, tmp_path):
    """Damaged twin: the tt Liberty with every flop's setup tables halved: OpenSTA on the same
    routed block reports less negative total slack."""
    work, _, _ = gcd
    design = flow.load_design("gcd")
    lib = flow.flow_lib(LIB, tmp_path / "lib")
    fl = flow.Flow(design, lib, work, 2, flow.Clock("twin"), HANG_S)
    base = fl.sta("tt")
    src = lib.corner_libs["tt"][0]
    text, n = scale_setup(src.read_text(), flow.flops_of(lib), 0.5)
    assert n > 0, "the Liberty states setup for its flops"
    damaged = tmp_path / src.name
    damaged.write_text(text)
    lib.corner_libs["tt"] = [damaged]
    after = fl.sta("tt")
    assert after["wns"] != base["wns"] or after["tns"] != base["tns"]
    assert after["tns"] >= base["tns"]


def test_hold_raised_at_ff_lowers_the_hold_slack(gcd, tmp_path):
    """Damaged twin: the ff Liberty with every flop's hold raised by 0.3 ns: OpenSTA on the same
    routed block at ff (the corner where hold paths are shortest) reports the worst hold slack lower
    by about that much."""
    work, _, _ = gcd
    lib = flow.flow_lib(LIB, tmp_path / "lib")
    fl = flow.Flow(flow.load_design("gcd"), lib, work, 2, flow.Clock("twin"), HANG_S)
    hc = "ff"
    base = fl.sta(hc)
    src = lib.corner_libs[hc][0]
    text, n = scale_setup(src.read_text(), flow.flops_of(lib), 1.0, kind="hold_rising", add=0.3)
    assert n > 0, "the ff Liberty states hold for its flops"
    (tmp_path / src.name).write_text(text)
    lib.corner_libs[hc] = [tmp_path / src.name]
    after = fl.sta(hc)
    assert after["hold"] < base["hold"] - 0.2, (base["hold"], after["hold"])


def test_moved_lef_pins_fail_signoff(tmp_path, monkeypatch):
    """Damaged twin: the flops' input pins moved one site in the LEF (the GDS is the drawn cell):
    the router connects where the LEF says, so the merged block fails DRC or LVS."""
    ensure_built()
    settings = flow.block_settings()["library"]
    views = tmp_path / "views"
    shutil.copytree(library.views_dir(settings), views)
    lef = next(f for f in (views / "lef").glob("*.lef") if "MACRO" in f.read_text())
    lib = flow.flow_lib(LIB, tmp_path / "lib")
    text, n = move_input_pins(lef.read_text(), flow.flops_of(lib), 0.46)
    assert n > 0
    lef.write_text(text)
    monkeypatch.setattr(library, "views_dir", lambda s: views)
    rc = flow.main(["--libs", LIB, "--work", str(tmp_path / "w"), "-j", "2", *COUNTER,
                    "--checks", "magic_drc,lvs"])
    row = json.loads((tmp_path / "w" / LIB / "flow.json").read_text())
    failed = {r["check"] for r in row["results"] if not r["passed"] and not r["error"]}
    assert rc == 1 and failed & {"magic_drc", "lvs"}, row["results"]


def test_kit_tap_and_fill_beside_ours_sign_off(tmp_path):
    """A synthesized block (flops, a clock) on our logic with the kit's tap and fill cells
    in its rows, so kit cells abut ours on both sides and across rails: both DRCs clean."""
    ensure_built()
    rc = flow.main(["--libs", LIB, "--work", str(tmp_path / "w"), "-j", "2", *COUNTER, "--kit-physical",
                    "--checks", "magic_drc,klayout_drc"])
    row = json.loads((tmp_path / "w" / LIB / "flow.json").read_text())
    failed = [(r["check"], r["figure"], r["error"], r["details"][:3]) for r in row["results"] if not r["passed"]]
    assert rc == 0 and not failed, failed
    kit = flow.block_settings()["kit_physical"]
    text = (tmp_path / "w" / LIB / "results" / "6_final.def").read_text()
    assert kit["tap"] in text and any(f in text for f in kit["fills"]), "the kit's tap and fill are in the rows"
    _, _, insts = netlist.read_verilog(tmp_path / "w" / LIB / "results" / "6_final.v")
    assert any(i.cell.startswith("splab130__") and "_df" in i.cell for i in insts), "our flops placed"


@pytest.mark.parametrize("args, says", [
    (["--rtl", str(CASES / "broken.v"), "--top", "counter"], "does not parse"),
    ([*COUNTER[:2], "--top", "no_such_top"], "no_such_top"),
    ([*COUNTER, "--clock", "no_such_clock"], "no clock port no_such_clock"),
])
def test_bad_input_is_one_line(tmp_path, capsys, args, says):
    ensure_built()
    rc = cli(["flow", "--libs", LIB, "--work", str(tmp_path), *args])
    err = capsys.readouterr().err
    assert rc == 2 and err.count("\n") == 1 and says in err and "Traceback" not in err, err


def test_gcd_logs_hold_no_resizer_fallback_or_crash(gcd):
    """Global placement timing driven and repair_timing with buffering, as ORFS runs them: the
    logs hold no fallback, no RSZ-0501 and no crash (test_pnr_flow_kit.py: the same on the kit)."""
    work, _, _ = gcd
    assert log_faults(work / "logs") == []
    assert_timing_driven(work / "logs")


@pytest.mark.parametrize("fault", LOG_FAULTS)
def test_log_faults_are_found(tmp_path, fault):
    """Twin: each fault's line in a log is named; a clean log names none."""
    (tmp_path / "cts.log").write_text("[INFO RSZ-0033] repair_timing\n")
    assert log_faults(tmp_path) == []
    (tmp_path / "cts.log").write_text(f"[INFO RSZ-0033] repair_timing\n{fault} somewhere\n")
    assert log_faults(tmp_path) == [f"cts.log: {fault} somewhere"]
