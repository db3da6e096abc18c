"""The sequence check of flops and latches (verify/seq.py) on stand-in TG cells (tests/cases):
good cells pass at tt and ss; swapped master/slave phases and a reset that misses the slave fail;
the expected values come from the Verilog model (a model of another cell fails the good netlist)."""
from __future__ import annotations

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
import seq_netlists  # noqa: E402

from splab130.verify import seq  # noqa: E402
from splab130.verify.sim import check_sim  # noqa: E402


def run(tmp_path, cell, damage=None, corner="tt", data=None):
    m = seq_netlists.make(cell, tmp_path / "n", damage)
    return check_sim(m["netlist"], m["cell"], data or m["data"], corner, tmp_path / "w")


@pytest.mark.parametrize("cell,corner", [("dfrtp", "tt"), ("dfrtp", "ss"), ("edfxtp", "ss"), ("dlxtp", "tt")])
def test_good_sequential_cells_pass(cell, corner, tmp_path):
    res = run(tmp_path, cell, corner=corner)
    assert res.passed, (res.line(), res.details, res.error)
    ok, n = res.figure.split()[0].split("/")
    assert ok == n and int(n) >= 20


@pytest.mark.parametrize("damage,cell", [("swapped", "dfxtp"), ("reset_master_only", "dfrtp")])
def test_damaged_flops_fail(damage, cell, tmp_path):
    for corner in ("tt", "ss"):
        res = run(tmp_path / corner, cell, damage, corner)
        assert not res.passed and not res.error, res.line()
        assert res.details
    if damage == "reset_master_only":
        # caught where the reset pulse lies in the phase the slave holds
        assert any("RESET_B low in the first phase" in d for d in res.details), res.details


def test_twin_slow_master_clock_fails_at_ff_only(tmp_path):
    """Damaged twin with a fast-corner failure: the master's clock pair through a resistive line
    (seq_netlists.SLOW_MASTER, 30 kohm and 20 fF). At tt the master closes before the D change that
    follows the capturing edge arrives; at ff its gates turn off later on the same RC ramp (lower
    thresholds, higher VDD) while D arrives sooner, and the change races through to Q (measured:
    tt and ss pass from 20 to about 33 kohm; ff fails from about 27 kohm)."""
    tt = run(tmp_path / "tt", "dfxtp", "slow_master", "tt")
    assert tt.passed, (tt.line(), tt.details, tt.error)
    ff = run(tmp_path / "ff", "dfxtp", "slow_master", "ff")
    assert not ff.passed and not ff.error, ff.line()
    assert any("not captured" in d for d in ff.details), ff.details


def test_expected_values_come_from_the_model(tmp_path):
    """The good flop judged against a negative-edge model fails: nothing is hard-coded."""
    m = seq_netlists.make("dfxtp", tmp_path / "n")
    v = Path(m["data"]["verilog"])
    v.write_text(v.read_text().replace("posedge CLK", "negedge CLK"))
    res = check_sim(m["netlist"], m["cell"], m["data"], "tt", tmp_path / "w")
    assert not res.passed and not res.error and res.details, res.line()


def test_stimulus_covers_what_the_check_promises():
    s = dict(seq_netlists.SEQ["dfrtp"], enable="DE")
    st = seq.stimulus(s)
    d = [(t, v) for t, p, v, _ in st.events if p == "D"]
    clk = [t for t, v, _ in st.levels("CLK") if v == 1]          # capturing edges
    captured = [max((x for x in d if x[0] < e), key=lambda x: x[0])[1] for e in clk]
    pairs = set(zip(captured, captured[1:]))
    assert pairs == {(0, 0), (0, 1), (1, 0), (1, 1)}
    # D moves after every capturing edge, before the phase ends
    assert all(any(e < t < e + seq.SEQ["period"] / 2 + seq.SEQ["slow_clock"] + 1e-12 for t, _ in d) for e in clk)
    # reset pulses inside each phase: low while CLK = 0, low while CLK = 1, and across an edge
    lows = [(t0, t1) for (t0, v0, _), (t1, _, _) in zip(st.levels("RESET_B"), st.levels("RESET_B")[1:]) if v0 == 0]
    edges = [t for t, _, _ in st.levels("CLK")]
    level_at = lambda t: max([(e, v) for e, v, _ in st.levels("CLK") if e <= t] or [(0, 0)])[1]  # noqa: E731
    phases = {level_at(t0) for t0, t1 in lows if not any(t0 < e < t1 for e in edges)}
    assert phases == {0, 1} and any(any(t0 < e < t1 for e in edges) for t0, t1 in lows)
    assert any(v == 0 for _, p, v, _ in st.events if p == "DE")
    assert len(st.samples) == len({n for n, _, _ in st.samples})


def test_data_without_a_clock_is_refused(tmp_path):
    m = seq_netlists.make("dfxtp", tmp_path / "n")
    data = dict(m["data"], sequential={"kind": "flop", "data": "D", "output": "Q"})
    res = check_sim(m["netlist"], m["cell"], data, "tt", tmp_path / "w")
    assert not res.passed and "clock" in res.error
