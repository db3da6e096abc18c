"""The characterization's readers of ngspice refuse what they cannot read: the combinational bench's
log (each operating-point section's printed values, every measure the deck asks for, 'SPLAB done')
and the sequential bench's values file with its log. A measure of a crossing (trig/targ, when) that
ngspice reports failed is a figure of its own (the output did not switch in its window) and is left
out for the engine to take again; any other measure failed, garbled or missing is refused, named.
An operating point that aborts its run (ngspice exits 1) is taken again one copy a run.

The readers are fed real output saved once (inv_1's bench at one table point, dfxtp_1's clock-to-Q
and a hold copy whose Q never crosses) and damaged copies of it (tests/garble.py)."""
from __future__ import annotations

import os
import re
import stat

import pytest

from garble import KINDS, garbled_text, truncated_text
from splab130.characterize import engine, seqchar
from splab130.errors import ToolError
from views_fixtures import netlist, one


@pytest.fixture(scope="module")
def inv_run(tmp_path_factory):
    """inv_1's combinational bench at the cap point, tt: its deck, log and figures."""
    where = tmp_path_factory.mktemp("inv")
    b = one("splab130__inv_1")
    net = netlist(b, where / "net")
    i1, i2 = engine.kit_index(b.cell.nearest_kit, "tt")
    points = [p for p in engine.points_for(i1, i2) if p["cap"]]
    copies = engine.copies_for(b.cell, engine.subckt_ports(net, b.top), engine.CONFIG["corners"]["tt"]["voltage"])
    deck = engine.render(b.cell, net, b.top, "tt", points, copies)
    vals = engine.run_bench(deck, where / "run", "inv")
    return {"deck": deck, "log": (where / "run" / "inv.log").read_text(), "vals": vals, "m": f"{points[0]['name']}c0_"}


def test_the_saved_bench_is_whole(inv_run):
    m, vals = inv_run["m"], inv_run["vals"]
    want = {m + k for k in ("d1", "t1", "d2", "t2", "e1", "e2", "l0_y", "l1_y", "l2_y", "q1", "q2")}
    assert set(vals) == want | {"lo:i(vdd0)", "hi:i(vdd0)"}
    assert engine.read_bench(inv_run["log"], inv_run["deck"]) == vals


@pytest.mark.garbled("splab130.characterize.engine.read_bench", "removed", "truncated", "garbled")
@pytest.mark.parametrize("kind", KINDS)
def test_read_bench_refuses_a_damaged_log(kind, inv_run):
    log, m = inv_run["log"], inv_run["m"]
    damaged, reason = {
        "removed": ("", r"ngspice did not finish \(no 'SPLAB done'"),
        "truncated": (truncated_text(log), r"ngspice did not finish \(no 'SPLAB done'"),
        "garbled": (garbled_text(log, rf"^{m}e1\s*="), rf"1 of \d+ measures without a number: {m}e1 missing"),
    }[kind]
    with pytest.raises(ToolError, match=reason):
        engine.read_bench(damaged, inv_run["deck"])


def test_read_bench_refuses_a_garbled_operating_point(inv_run):
    log = garbled_text(inv_run["log"], r"^i\(vdd0\)\s*=")        # the first: section lo
    with pytest.raises(ToolError, match=r"operating point lo\): 1 of 1 measures without a number: i\(vdd0\) missing"):
        engine.read_bench(log, inv_run["deck"])
    cut = re.sub(r"^(i\(vdd0\)\s*=\s*\S{4}).*$", r"\1Warning: Eta0 = -0.03 is negative.", inv_run["log"], count=1, flags=re.M)
    with pytest.raises(ToolError, match=r"i\(vdd0\) garbled"):
        engine.read_bench(cut, inv_run["deck"])


def _failed(log: str, name: str) -> str:
    """log with name's line replaced by ngspice's report that the measure failed."""
    out = re.sub(rf"^{name}\s*=.*$", f" meas tran {name} trig v(in0) val=0.9 rise=1 targ v(o0_Y) val=0.9 fall=1 failed!",
                 log, count=1, flags=re.M)
    assert out != log
    return out


def test_a_crossing_that_did_not_happen_is_left_for_longer_windows(inv_run):
    """d1 times the output's crossing: reported failed, it is left out (characterize runs the
    point again in longer windows, and _need names it if it never crosses)."""
    m = inv_run["m"]
    vals = engine.read_bench(_failed(inv_run["log"], m + "d1"), inv_run["deck"])
    assert m + "d1" not in vals and vals[m + "t1"] == inv_run["vals"][m + "t1"]


@pytest.mark.parametrize("key", ["e1", "l1_y", "q2"])
def test_a_failed_measure_that_is_no_crossing_is_refused(key, inv_run):
    """An integral or a level has a number whenever the run is whole: failed, it is refused."""
    name = inv_run["m"] + key
    with pytest.raises(ToolError, match=rf"1 of \d+ measures without a number: {name} failed"):
        engine.read_bench(_failed(inv_run["log"], name), inv_run["deck"])


OP_ABORTS = """* an operating point that cannot converge: two sources disagree on one node
V1 a 0 1
V2 a 0 2
R1 a 0 1k
.control
set noaskquit
op
echo "SPLAB op lo"
print i(v1)
destroy all
{tran}echo "SPLAB done"
.endc
.end
"""


@pytest.mark.uses_ngspice
def test_an_operating_point_that_aborts_the_run_is_taken_again(tmp_path):
    """ngspice exits 1 when an op fails gmin stepping, source stepping and its pseudo-transient:
    the run is refused as OpNotConverged (characterize then takes every copy's operating point in
    a run of its own), not as a plain failed run."""
    with pytest.raises(engine.OpNotConverged, match=r"a DC operating point did not converge"):
        engine.run_bench(OP_ABORTS.format(tran=""), tmp_path, "op")
    log = (tmp_path / "op.log").read_text()
    assert "op simulation(s) aborted" in log and "source stepping failed" in log


@pytest.mark.uses_ngspice
def test_a_transient_that_aborts_the_run_is_refused(tmp_path):
    """The same run with a transient that aborts too: a failed run, refused as it is."""
    deck = OP_ABORTS.format(tran="tran 1n 10n\nmeas tran x find v(a) at=5n\n")
    with pytest.raises(ToolError, match=r"ngspice exited with code 1; op\.log ends: ") as e:
        engine.run_bench(deck, tmp_path, "op")
    assert not isinstance(e.value, engine.OpNotConverged)


# ---- the sequential bench

@pytest.fixture(scope="module")
def seq_run(tmp_path_factory):
    """dfxtp_1 at tt: a clock-to-Q copy (Q switches) and a hold copy whose D moves before the
    edge (Q never falls: its `when` measure fails), and one operating point; decks, values, logs."""
    where = tmp_path_factory.mktemp("seq")
    b = one("splab130__dfxtp_1")
    net = netlist(b, where / "net")
    S = seqchar.S
    bench = seqchar.Bench(b.cell, net, b.top, "tt", where / "sim")
    vals = bench.run([seqchar.clk_q(b.cell, 1, S["slews"][0], S["constraint_load"]),
                      seqchar.hold(b.cell, 0, S["slews"][1], S["slews"][0], -0.5)])
    op = bench.op({"CLK": 0, "D": 0}, {}, "00")
    run = where / "sim" / f"{b.cell.name}_tt_seq0_0"
    opr = where / "sim" / f"{b.cell.name}_tt_op_00"
    text = {k: p.with_suffix(s).read_text() for k, p, s in
            [("deck", run, ".sp"), ("vals", run, ".vals"), ("log", run, ".log"),
             ("op_deck", opr, ".sp"), ("op_vals", opr, ".vals"), ("op_log", opr, ".log")]}
    return {**text, "got": vals, "op": op, "b": b, "net": net}


def test_the_saved_sequential_run_is_whole(seq_run):
    assert set(seq_run["got"]) == {"c0_f", "c0_d", "c0_t", "c0_ew", "c1_f"}
    assert re.search(r"^ meas tran c1_d when .* failed!$", seq_run["log"], re.M)
    assert seqchar.read_vals(seq_run["deck"], seq_run["vals"], seq_run["log"]) == seq_run["got"]
    assert set(seq_run["op"]) == {"i(vdd)", "v(q)"}


@pytest.mark.garbled("splab130.characterize.seqchar.read_vals", "removed", "truncated", "garbled")
@pytest.mark.parametrize("kind", KINDS)
def test_read_vals_refuses_a_damaged_values_file(kind, seq_run):
    vals = seq_run["vals"]
    damaged, reason = {
        "removed": ("", r"5 of 6 measures without a number: c0_f missing"),
        "truncated": (truncated_text(vals), r"measures without a number: .*c0_ew missing"),
        "garbled": (garbled_text(vals, r"^c0_t\s*="), r"1 of 6 measures without a number: c0_t missing"),
    }[kind]
    with pytest.raises(ToolError, match=reason):
        seqchar.read_vals(seq_run["deck"], damaged, seq_run["log"])


@pytest.mark.garbled("splab130.characterize.seqchar.read_vals", "removed", "truncated", "garbled")
@pytest.mark.parametrize("kind", KINDS)
def test_read_vals_refuses_a_damaged_log(kind, seq_run):
    """The log gives the run's end and which crossings failed: without it the run is not whole;
    with the failure report garbled, the missing crossing is refused."""
    log = seq_run["log"]
    damaged, reason = {
        "removed": ("", r"ngspice did not finish \(no 'SPLAB done'"),
        "truncated": (truncated_text(log), r"ngspice did not finish \(no 'SPLAB done'"),
        "garbled": (garbled_text(log, r"^ meas tran c1_d .*failed!$"), r"1 of 6 measures without a number: c1_d missing"),
    }[kind]
    with pytest.raises(ToolError, match=reason):
        seqchar.read_vals(seq_run["deck"], seq_run["vals"], damaged)


def test_read_vals_refuses_a_failed_level(seq_run):
    """c1_f reads Q at the end (find): it has a number whenever the run is whole."""
    vals = re.sub(r"^c1_f\s*=.*\n", "", seq_run["vals"], flags=re.M)
    log = seq_run["log"] + " meas tran c1_f find v(q) at=8.68n failed!\n"
    with pytest.raises(ToolError, match=r"1 of 6 measures without a number: c1_f failed"):
        seqchar.read_vals(seq_run["deck"], vals, log)


@pytest.mark.parametrize("name", [r"i\(vdd\)", r"v\(q\)"])
def test_read_vals_refuses_an_operating_point_without_its_values(name, seq_run):
    vals = garbled_text(seq_run["op_vals"], rf"^{name}\s*=")
    with pytest.raises(ToolError, match=rf"1 of 2 measures without a number: {name} missing"):
        seqchar.read_vals(seq_run["op_deck"], vals, seq_run["op_log"])


def test_a_sequential_run_that_fails_is_refused_quoting_its_log(seq_run, tmp_path, monkeypatch):
    """ngspice that exits 1 (an analysis aborted): the run is refused, its log quoted."""
    bin_ = tmp_path / "bin"
    bin_.mkdir()
    stub = bin_ / "ngspice"
    # ngspice -b -o LOG DECK
    stub.write_text("#!/bin/sh\nprintf 'doAnalyses: TRAN:  Timestep too small\\ntran simulation(s) aborted\\n"
                    "SPLAB done\\n' > \"$3\"\nexit 1\n")
    stub.chmod(stub.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{bin_}{os.pathsep}{os.environ['PATH']}")
    b = seq_run["b"]
    bench = seqchar.Bench(b.cell, seq_run["net"], b.top, "tt", tmp_path / "sim")
    with pytest.raises(ToolError, match=r"ngspice exited with code 1; .*_seq0_0\.log ends: .*tran simulation\(s\) aborted"):
        bench.run([seqchar.clk_q(b.cell, 1, seqchar.S["slews"][0], seqchar.S["constraint_load"])])
