"""The simulation check's readers refuse what they cannot read: ngspice's log of a bench (every
measure the deck asks for, each a number, and the deck's 'SPLAB done' after the last one) and
vvp's run of the sequence testbench (a logic level at every sample, and 'SPLAB seq done'). A
[truth] table that judges no vector, and an x or z from the Verilog model where the stimulus
defines Q, fail the check; a failed iverilog leaves no testbench of an earlier run to be run.

The readers are fed real output saved once (an inverter of kit devices through the truth bench,
a stand-in flop's model through iverilog and vvp) and damaged copies of it (tests/garble.py)."""
from __future__ import annotations

import re
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
import seq_netlists  # noqa: E402

from garble import KINDS, garbled_text, stand_in, truncated_text  # noqa: E402
from splab130.errors import ToolError  # noqa: E402
from splab130.verify import seq, sim  # noqa: E402
from verdicts import caught  # noqa: E402

N, P = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"
INV = f""".subckt tinv A VGND VNB VPB VPWR Y
X0 Y A VGND VNB {N} w=0.42 l=0.15
X1 Y A VPWR VPB {P} w=0.63 l=0.15
.ends
"""


def inverter(where: Path, rows=((0, 1), (1, 0))) -> tuple[Path, dict]:
    where.mkdir(parents=True, exist_ok=True)
    net = where / "tinv.spice"
    net.write_text(INV)
    data = {"name": "tinv", "ports": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], "inputs": ["A"], "outputs": ["Y"],
            "truth": {"columns": ["A", "Y"], "rows": [list(r) for r in rows]}}
    return net, data


@pytest.fixture(scope="module")
def truth_run(tmp_path_factory):
    """The inverter's truth bench at tt and the log ngspice wrote for it (one real run)."""
    where = tmp_path_factory.mktemp("truth")
    net, data = inverter(where)
    deck, expect = sim.truth_bench("tinv", sim.subckt_ports(net, "tinv"), data, net, "tt")
    meas = sim.run_ngspice(deck, where / "sim", "sim_tt", None)
    return {"deck": deck, "log": (where / "sim" / "sim_tt.log").read_text(), "meas": meas, "expect": expect}


def test_the_saved_run_is_whole(truth_run):
    """Five vectors (every transition of one input), each read, the log ending after them."""
    names = [k for k, _, _, _ in truth_run["expect"]]
    assert names == [f"v{k}_y" for k in range(5)]
    assert sorted(truth_run["meas"]) == sorted(names)
    lines = truth_run["log"].splitlines()
    assert lines.index(sim.DONE) > max(i for i, l in enumerate(lines) if l.startswith("v4_y"))
    assert sim.read_measures(truth_run["log"], truth_run["deck"]) == truth_run["meas"]


@pytest.mark.garbled("splab130.verify.sim.read_measures", "removed", "truncated", "garbled")
@pytest.mark.parametrize("kind", KINDS)
def test_read_measures_refuses_a_damaged_log(kind, truth_run):
    log = truth_run["log"]
    damaged, reason = {
        "removed": ("", r"ngspice did not finish \(no 'SPLAB done'"),
        "truncated": (truncated_text(log), r"ngspice did not finish \(no 'SPLAB done'"),
        "garbled": (garbled_text(log, r"^v2_y\s*="), r"1 of 5 measures without a number: v2_y missing"),
    }[kind]
    with pytest.raises(ToolError, match=reason):
        sim.read_measures(damaged, truth_run["deck"])


@pytest.mark.parametrize("line, reason", [
    ("v2_y                =  1.2.3e+00", r"v2_y garbled \('v2_y\s+=\s+1\.2\.3e\+00'\)"),
    # a measure line cut by another message (what ngspice's terminal did on a pipe)
    ("v2_y                =  1.79Error: measure  v3_y  find(AT) : out of interval", r"v2_y garbled"),
    ("v2_y                =  nan", r"v2_y garbled"),
    ("v2_y                =  1.790000e+00 trailing words", r"v2_y garbled"),
    (" meas tran v2_y find v(y) at=20n failed!", r"v2_y failed"),
], ids=["number", "cut", "nan", "trailing", "failed"])
def test_read_measures_names_a_measure_without_a_number(line, reason, truth_run):
    log = re.sub(r"^v2_y\s*=.*$", line, truth_run["log"], count=1, flags=re.M)
    assert log != truth_run["log"]
    with pytest.raises(ToolError, match=reason):
        sim.read_measures(log, truth_run["deck"])


def test_a_removed_log_is_refused(tmp_path):
    with pytest.raises(ToolError, match=r"ngspice wrote no sim_tt\.log"):
        sim.ngspice_log(tmp_path / "sim_tt.log")


@pytest.mark.uses_ngspice
def test_a_measure_ngspice_cannot_take_fails_the_check_naming_it(tmp_path, monkeypatch):
    """The bench's last measure asked past the transient's end: ngspice reports it failed and the
    check fails naming it (it used to judge the vectors it had)."""
    net, data = inverter(tmp_path / "n")
    bench = sim.truth_bench

    def late(*a, **k):
        text, expect = bench(*a, **k)
        return re.sub(r"^(meas tran v4_y find v\(y\)) at=\S+$", r"\1 at=1u", text, flags=re.M | re.I), expect
    monkeypatch.setattr(sim, "truth_bench", late)
    assert "at=1u" in late(net.stem, sim.subckt_ports(net, "tinv"), data, net, "tt")[0]
    r = sim.check_sim(net, "tinv", data, "tt", tmp_path / "w")
    assert not r.passed and r.figure == "not run", r.line()
    assert re.search(r"1 of 5 measures without a number: v4_y failed", r.error), r.error


@pytest.mark.uses_ngspice
def test_ngspice_stopping_is_refused_quoting_its_log(tmp_path):
    """A deck ngspice cannot read: it exits 1, and the error quotes its log (with -o its terminal
    shows only its banner)."""
    with pytest.raises(ToolError, match=r"ngspice exited with code 1; sim_tt\.log ends: .*Could not find include file"):
        sim.run_ngspice("* a bench\n.include /nonexistent/cell.spice\n.end\n", tmp_path, "sim_tt", None)


# ---- a truth table that decides nothing

def test_a_table_of_x_judges_no_vector():
    expect = [(f"v{k}_y", k, "Y", "x") for k in range(3)]
    bad, ok, n, _ = sim.judge_truth({f"v{k}_y": 0.9 for k in range(3)}, expect, {}, 1.8)
    assert (ok, n) == (0, 0)
    assert any(re.match(r"no vector judged", b) for b in bad), bad


def test_an_x_vector_is_not_counted_as_passed():
    expect = [("v0_y", 0, "Y", "1"), ("v1_y", 1, "Y", "x")]
    bad, ok, n, _ = sim.judge_truth({"v0_y": 1.8, "v1_y": 0.9}, expect, {}, 1.8)
    assert (bad, ok, n) == ([], 1, 1)


@pytest.mark.uses_ngspice
def test_a_truth_table_of_x_fails_the_check(tmp_path):
    net, data = inverter(tmp_path / "n", rows=((0, "x"), (1, "x")))
    r = sim.check_sim(net, "tinv", data, "tt", tmp_path / "w")
    caught(r, r"^no vector judged")
    assert r.figure == "0/0 vectors"


# ---- the Verilog model's samples

@pytest.fixture(scope="module")
def model_run(tmp_path_factory):
    """The stand-in flop's model through iverilog and vvp (one real run): its testbench's stimulus,
    expected values and vvp's output."""
    where = tmp_path_factory.mktemp("model")
    m = seq_netlists.make("dfxtp", where / "n")
    s = m["data"]["sequential"]
    st = seq.stimulus(s)
    want = seq.expected(Path(m["data"]["verilog"]), m["cell"], s, st, where / "w")
    return {"st": st, "want": want, "out": (where / "w" / "vvp.log").read_text(), "m": m, "where": where}


def test_the_saved_model_run_is_whole(model_run):
    names = [n for n, _, _ in model_run["st"].samples]
    assert seq.read_samples(model_run["out"], names) == model_run["want"]
    assert model_run["out"].count("SPLAB c") == len(names)
    assert seq.SEQ_DONE in model_run["out"]


@pytest.mark.garbled("splab130.verify.seq.read_samples", "removed", "truncated", "garbled")
@pytest.mark.parametrize("kind", KINDS)
def test_read_samples_refuses_damaged_vvp_output(kind, model_run):
    out = model_run["out"]
    damaged, reason = {
        "removed": ("", r"vvp did not finish \(no 'SPLAB seq done'"),
        "truncated": (truncated_text(out), r"vvp did not finish \(no 'SPLAB seq done'"),
        "garbled": (garbled_text(out, r"^SPLAB c3_cap "), r"the Verilog model gave no value at c3_cap"),
    }[kind]
    with pytest.raises(ToolError, match=reason):
        seq.read_samples(damaged, [n for n, _, _ in model_run["st"].samples])


def test_read_samples_refuses_a_value_that_is_no_logic_level(model_run):
    out = re.sub(r"^SPLAB c3_cap \S+$", "SPLAB c3_cap 1e9", model_run["out"], flags=re.M)
    with pytest.raises(ToolError, match=r"no logic level at c3_cap = '1e9'"):
        seq.read_samples(out, [n for n, _, _ in model_run["st"].samples])


def test_only_the_sample_before_the_first_capture_is_undefined(model_run):
    """The flop's model holds x until the first capturing edge: that sample alone is not judged."""
    st, want = model_run["st"], model_run["want"]
    undefined = [n for n, _, _ in st.samples if want[n] not in ("0", "1")]
    assert undefined == ["c0_cap"]
    assert next(t for n, t, _ in st.samples if n == "c0_cap") < st.defined
    assert all(t > st.defined for n, t, _ in st.samples if n != "c0_cap")


def _levels(st, want, vdd=1.8) -> dict[str, float]:
    """Q as the model gives it at every sample (x read as 0 V)."""
    return {n: vdd if want[n] == "1" else 0.0 for n, _, _ in st.samples}


@pytest.mark.parametrize("value", ["x", "z"])
def test_an_undefined_model_value_where_the_stimulus_defines_q_fails(value, model_run):
    st, want = model_run["st"], dict(model_run["want"])
    bad, ok, n = seq.judge(_levels(st, want), want, st, 1.8)
    assert bad == [] and ok == n == len(st.samples) - 1      # c0_cap (x) is not judged
    want["c3_hold"] = value
    bad, ok, n = seq.judge(_levels(st, want), want, st, 1.8)
    assert len(bad) == 1 and re.search(rf"the Verilog model gives {value} at [\d.]+ ns \(sample c3_hold\)", bad[0]), bad
    assert ok == n == len(st.samples) - 2


@pytest.mark.uses_ngspice
def test_a_model_that_loses_its_state_fails_the_sequence_check(tmp_path):
    """The stand-in flop judged against a model that captures a 0 as x: the samples where it
    holds a captured 0 fail, named, though the netlist is right."""
    m = seq_netlists.make("dfxtp", tmp_path / "n")
    v = Path(m["data"]["verilog"])
    text = v.read_text()
    v.write_text(text.replace("Q <= D;", "Q <= D ? 1'b1 : 1'bx;"))
    assert v.read_text() != text
    r = sim.check_sim(m["netlist"], m["cell"], m["data"], "tt", tmp_path / "w")
    caught(r, r"the Verilog model gives x at [\d.]+ ns \(sample c\d+_(cap|hold)\)")


# ---- iverilog's output and vvp's completion

def test_a_testbench_of_an_earlier_compile_is_not_run(model_run, tmp_path, monkeypatch):
    """iverilog that exits 0 but writes nothing (the model no longer compiles into a testbench):
    the seq_tb.vvp an earlier run left in the folder is removed first, so nothing of it is read."""
    st, m = model_run["st"], model_run["m"]
    w = tmp_path / "w"
    shutil.copytree(model_run["where"] / "w", w)
    assert (w / "seq_tb.vvp").is_file()
    stand_in(tmp_path, monkeypatch, "iverilog", "echo 'iverilog: compiled nothing'\nexit 0\n")
    with pytest.raises(ToolError, match=r"iverilog wrote no seq_tb\.vvp"):
        seq.expected(Path(m["data"]["verilog"]), m["cell"], m["data"]["sequential"], st, w)
    assert not (w / "seq_tb.vvp").exists()


def test_a_model_that_does_not_compile_is_refused(tmp_path):
    m = seq_netlists.make("dfxtp", tmp_path / "n")
    st = seq.stimulus(m["data"]["sequential"])
    v = Path(m["data"]["verilog"])
    seq.expected(v, m["cell"], m["data"]["sequential"], st, tmp_path / "w")
    v.write_text(v.read_text().replace("endmodule", ""))
    with pytest.raises(ToolError, match=r"iverilog exited with code"):
        seq.expected(v, m["cell"], m["data"]["sequential"], st, tmp_path / "w")
    assert not (tmp_path / "w" / "seq_tb.vvp").exists()


def test_a_vvp_run_cut_short_is_refused(model_run, tmp_path, monkeypatch):
    """vvp that prints the first samples and stops (exit 0): the testbench's last line is missing."""
    st, m = model_run["st"], model_run["m"]
    stand_in(tmp_path, monkeypatch, "vvp", "echo 'SPLAB c0_cap x'\necho 'SPLAB c0_hold 1'\nexit 0\n")
    with pytest.raises(ToolError, match=r"vvp did not finish \(no 'SPLAB seq done'"):
        seq.expected(Path(m["data"]["verilog"]), m["cell"], m["data"]["sequential"], st, tmp_path / "w")
