"""The block's sign-off constraints (src/splab130/pnr/signoff.toml) against what the tools used: the
SDC the flow wrote, the SDC OpenSTA writes back from what it held at each corner, the SPEF each
corner's STA read, the limits it checked, the detailed router's threads. Expected values are read
from signoff.toml here with tomllib, not through the flow's own code. Each comparison has twins
just past the spec, made through the real tool on the routed gcd (a period 1 ps off, early and late
derates exchanged, a limit 1 % looser or tighter, ss timed with the nom SPEF), which must fail, and
one within the read-back's precision (one unit of write_sdc's 6th decimal), which passes."""
from __future__ import annotations

import re
import tomllib
from pathlib import Path

import pytest

from splab130.pnr import flow, signoff
from hang import HANG_S

ROOT = Path(__file__).resolve().parents[1]

SPEC = tomllib.loads((Path(signoff.__file__).parent / "signoff.toml").read_text())
GCD = SPEC["designs"]["gcd"]
pytestmark = pytest.mark.xdist_group("flow_gcd")


def spec_values() -> dict:
    """What every SDC of gcd must state, straight from the TOML."""
    c, io = SPEC["clock"], GCD["period"] * SPEC["clock"]["io_pct"]
    return {"period": {GCD["name"]: GCD["period"]},
            "uncertainty": {"setup": c["uncertainty_setup"], "hold": c["uncertainty_hold"]},
            "clock_transition": c["source_transition"], "input_delay": [io], "output_delay": [io],
            "derate": SPEC["derate"], "limits": SPEC["limits"]}


def test_spec_states_what_a_signoff_needs():
    """The spec's own sense: early below 1 below late, limits positive, the corner pairs as stated
    (slow cells with the max wires, fast with the min), one rules file per RC corner in the kit."""
    d = SPEC["derate"]
    assert d["cell_early"] < 1 < d["cell_late"] and d["net_early"] < 1 < d["net_late"]
    assert all(v > 0 for v in SPEC["limits"].values())
    assert {c["name"]: c["rc"] for c in SPEC["corners"]} == {"tt": "nom", "ss": "max", "ff": "min"}
    assert [(c.name, c.rc) for c in signoff.corners()] == [(c["name"], c["rc"]) for c in SPEC["corners"]]
    rules = {c["rc"]: signoff.rc_rules(c["rc"]) for c in SPEC["corners"]}
    assert len({p.read_bytes() for p in rules.values()}) == 3, "three different OpenRCX corners"
    assert flow.CORNERS == tuple(c["name"] for c in SPEC["corners"])


def test_sdc_text_states_the_spec():
    text = signoff.sdc_text(signoff.spec(), flow.load_design("gcd")["clock"], "gcd", "designs/gcd.toml")
    assert signoff.compare(spec_values(), signoff.parse_sdc(text)) == []


# --- twins on the comparison: one step past the spec on each side must fail, inside passes
PS = 0.001      # ns


def moved(key: str, by: float) -> dict:
    v = spec_values()
    if key == "period":
        v["period"] = {GCD["name"]: GCD["period"] + by}
    elif key in ("uncertainty",):
        v["uncertainty"] = {k: x + by for k, x in v["uncertainty"].items()}
    elif key == "clock_transition":
        v["clock_transition"] += by
    elif key in ("input_delay", "output_delay"):
        v[key] = [v[key][0] + by]
    elif key.startswith("derate."):
        v["derate"] = {**v["derate"], key[7:]: v["derate"][key[7:]] + by}
    else:
        lim = key[7:]
        v["limits"] = {**v["limits"], lim: v["limits"][lim] * (1 + by)}
    return v


KINDS = ["period", "uncertainty", "clock_transition", "input_delay", "output_delay",
         *(f"derate.{k}" for k in SPEC["derate"])]


@pytest.mark.parametrize("key", KINDS)
@pytest.mark.parametrize("side", [-1, 1])
def test_a_time_1ps_off_is_caught(key, side):
    assert signoff.compare(spec_values(), moved(key, side * PS)), f"{key} {side * PS:+} ns passed"


@pytest.mark.parametrize("limit", list(SPEC["limits"]))
@pytest.mark.parametrize("side", [-1, 1])
def test_a_limit_1pct_off_is_caught(limit, side):
    assert signoff.compare(spec_values(), moved(f"limits.{limit}", side * 0.01)), f"{limit} {side:+}% passed"


@pytest.mark.parametrize("key", ["period", "input_delay", "derate.cell_late", "limits.max_fanout"])
@pytest.mark.parametrize("side", [-1, 1])
def test_the_read_back_tolerance_is_one_printed_digit(key, side):
    """The comparison's own gate: within one unit of write_sdc's 6th decimal (scaled above 1) a value
    agrees, just past it it does not."""
    base = {"period": GCD["period"], "input_delay": GCD["period"] * SPEC["clock"]["io_pct"],
            "derate.cell_late": SPEC["derate"]["cell_late"], "limits.max_fanout": SPEC["limits"]["max_fanout"]}[key]
    tol = signoff.TOL * max(1.0, base)
    step = (lambda f: side * f * tol / base) if key.startswith("limits.") else (lambda f: side * f * tol)
    assert signoff.compare(spec_values(), moved(key, step(0.9))) == []
    assert signoff.compare(spec_values(), moved(key, step(1.1)))


def test_exchanged_derates_are_caught():
    for k in ("cell", "net"):
        v = spec_values()
        v["derate"] = {**v["derate"], f"{k}_early": v["derate"][f"{k}_late"], f"{k}_late": v["derate"][f"{k}_early"]}
        faults = signoff.compare(spec_values(), v)
        assert any("exchanged" in f for f in faults), faults


# --- what the tools used, on the routed gcd
def test_the_sdc_the_flow_wrote_is_the_spec(gcd):
    work, _, _ = gcd
    written = (work / "results" / "1_synth.sdc").read_text()
    assert signoff.compare(spec_values(), signoff.parse_sdc(written)) == []
    # and what OpenROAD carried to the end of the flow
    assert signoff.compare(spec_values(), signoff.parse_sdc((work / "results" / "6_final.sdc").read_text())) == []


@pytest.mark.parametrize("corner", [c["name"] for c in SPEC["corners"]])
def test_opensta_held_the_spec_and_read_its_rc_corner(gcd, corner):
    """OpenSTA's own write_sdc at each corner states the spec; the probe net's wire capacitance as
    OpenSTA saw it is the paired RC corner's SPEF value, at least 1 % away from the others'."""
    work, _, row = gcd
    s = row["sta"][corner]
    assert signoff.compare(spec_values(), signoff.parse_sdc(Path(s["read_back"]).read_text())) == []
    assert s["constraints"] == []
    rc = next(c["rc"] for c in SPEC["corners"] if c["name"] == corner)
    assert s["rc"] == rc
    caps = {r: signoff.spef_net_caps(work / "results" / f"6_final_{r}.spef")[s["probe_net"]] for r in ("min", "nom", "max")}
    assert caps["min"] < caps["nom"] < caps["max"], caps
    assert abs(s["probe_cap"] - caps[rc]) <= 0.005 * caps[rc], (s["probe_cap"], caps)
    assert all(abs(s["probe_cap"] - v) > 0.01 * v for r, v in caps.items() if r != rc), (s["probe_cap"], caps)


def test_constraints_pass_in_the_signoff(gcd):
    _, _, row = gcd
    r = next(r for r in row["results"] if r["check"] == "constraints")
    assert r["passed"] and r["figure"] == "as signoff.toml", r


# Twins through the tool: the routed SDC damaged, OpenSTA re-run at one corner on the same block
def edit_number(t: str, before: str, new) -> str:
    """The SDC text with the first number after `before` (a regex) replaced by new(value) (text)."""
    return re.sub(rf"({before})([\d.]+)", lambda m: m.group(1) + new(float(m.group(2))), t, count=1)


def _period(t: str) -> str:
    return edit_number(t, "-period ", lambda v: f"{v + PS:.6f}")


def _period_inside(t: str) -> str:
    return edit_number(t, "-period ", lambda v: f"{v + 0.4e-6:.7f}")


def _derates_exchanged(t: str) -> str:
    d = signoff.parse_sdc(t)["derate"]
    t = re.sub(r"^set_timing_derate.*-cell_delay.*$", "", t, flags=re.M)
    return t + (f"\nset_timing_derate -early {d['cell_late']} -cell_delay\n"
                f"set_timing_derate -late {d['cell_early']} -cell_delay\n")


def _limit_looser(t: str) -> str:
    return edit_number(t, "set_max_transition ", lambda v: f"{v * 1.01:.6f}")


TWINS = {"period 1 ps off": (_period, "period"), "derates exchanged": (_derates_exchanged, "exchanged"),
         "max transition 1 % looser": (_limit_looser, "max_transition")}


def _copy_of(work: Path, into: Path, sdc_text: str | None = None) -> Path:
    """The routed block's folder for a twin: every result linked, the SDC replaced when given, its
    own logs and reports (so a twin's STA writes nothing into the shared run)."""
    (into / "results").mkdir(parents=True)
    for f in (work / "results").iterdir():
        (into / "results" / f.name).symlink_to(f)
    if sdc_text is not None:
        (into / "results" / "6_final.sdc").unlink()
        (into / "results" / "6_final.sdc").write_text(sdc_text)
    return into


@pytest.fixture
def routed(gcd, tmp_path):
    work, _, _ = gcd
    return work, (work / "results" / "6_final.sdc").read_text()


def _flow(work: Path, tmp_path: Path) -> flow.Flow:
    return flow.Flow(flow.load_design("gcd"), flow.flow_lib("ours", tmp_path / "lib"), work, 2, flow.Clock("twin"), HANG_S)


@pytest.mark.parametrize("twin", list(TWINS))
def test_damaged_sdc_is_caught_through_opensta(routed, tmp_path, twin):
    work, text = routed
    damage, says = TWINS[twin]
    fl = _flow(_copy_of(work, tmp_path / "twin", damage(text)), tmp_path)
    s = flow.timing(fl, "ss")
    assert any(says in f for f in s["constraints"]), s["constraints"]


def test_period_inside_the_printed_digits_passes_through_opensta(routed, tmp_path):
    work, text = routed
    assert _period_inside(text) != text
    fl = _flow(_copy_of(work, tmp_path / "twin", _period_inside(text)), tmp_path)
    assert flow.timing(fl, "ss")["constraints"] == []


def test_ss_timed_with_the_nom_spef_is_caught(routed, tmp_path):
    """Planted bug (tests/cases/patches/sta_reads_the_nom_spef.patch, applied to a copy of the
    package): the sign-off STA reads the nom SPEF; the SPEF check names it at ss."""
    import json
    from splab130 import patched
    work, _ = routed
    into = tmp_path / "checkout"
    into.mkdir()
    (into / "build").symlink_to(ROOT / "build")       # the built cells the flow's library reads
    code = ("import json, sys; from pathlib import Path; from splab130.pnr import flow; "
            "fl = flow.Flow(flow.load_design('gcd'), flow.flow_lib('ours', Path(sys.argv[2])), Path(sys.argv[1]), 2, "
            "flow.Clock('twin'), float(sys.argv[3])); print(json.dumps(flow.timing(fl, 'ss')['constraints']))")
    r = patched.run(ROOT / "tests" / "cases" / "patches" / "sta_reads_the_nom_spef.patch", into, code,
                    str(_copy_of(work, tmp_path / "twin")), str(tmp_path / "lib"), str(HANG_S), timeout=HANG_S)
    assert r.returncode == 0, r.stderr[-2000:]
    faults = json.loads(r.stdout.strip().splitlines()[-1])
    assert any("timed with the nom SPEF" in f and "spec max" in f for f in faults), faults


def test_limits_are_checked_by_opensta(routed, gcd, tmp_path):
    """The violation counts are OpenSTA's own: the spec's limits give the row's counts, and a max
    transition tightened to 10 ps gives slew violations on almost every net."""
    work, text = routed
    _, _, row = gcd
    fl = _flow(_copy_of(work, tmp_path / "twin", edit_number(text, "set_max_transition ", lambda v: "0.01")), tmp_path)
    s = fl.sta("tt")
    assert s["max_slew_violations"] > 100 > row["sta"]["tt"]["max_slew_violations"], s


def test_detailed_routing_threads_are_the_spec(gcd):
    """The router's thread count as OpenROAD logs it is the spec's, whatever -j the flow was given."""
    work, _, _ = gcd
    log = (work / "logs" / "detail_route.log").read_text()
    used = re.findall(r"ORD-0030\] Using (\d+) thread", log)
    assert used and int(used[-1]) == SPEC["route"]["threads"], used


def test_openroad_loads_the_corners_the_spec_repairs_at(gcd):
    """Hold is repaired where it is judged: global_route_hold loads every sign-off corner;
    placement, the clock tree, setup and design-rule repair load the spec's setup corners (as
    OpenROAD reports what it holds)."""
    work, _, _ = gcd
    every = " ".join(c["name"] for c in SPEC["corners"])
    setup = " ".join(SPEC["repair"]["setup_corners"])
    for step in flow.PNR_STEPS:
        log = (work / "logs" / f"{step}.log").read_text()
        want = every if step in flow.HOLD_STEPS else setup
        assert re.findall(r"^CORNERS (.*)$", log, re.M) == [want], step
    assert "[time] repair_timing" in (work / "logs" / "global_route_hold.log").read_text()
