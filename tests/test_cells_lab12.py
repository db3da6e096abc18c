"""Lab 12's sequential cells against what their data states: ports as the kit's cells, the
[sequential] table (and the loader's refusals), the Verilog models' behaviour, the drawn faults.

(The intact cells pass every check on both paths, the sequence check included, in
test_cells_library.py; their CDL and plans in test_cells_data.py; the faults' grades in
test_grade_labs.py.)
"""
from __future__ import annotations

import random
import re
import subprocess

import pytest

from splab130.cells import seq
from splab130.cells.library import _read, all_cells, load, port_mismatches
from splab130.errors import InputError
from splab130.grade import mutants
from splab130.kit import sc_hd
from hang import HANG_S

LAB12 = [c.short for c in all_cells(12)]


def test_lab12_has_the_family():
    assert set(LAB12) == {"dlxtp_1", "dfxtp_1", "dfrtp_1", "edfxtp_1"}
    assert all(load(s).sequential for s in LAB12)


@pytest.mark.parametrize("short", LAB12)
def test_ports_are_the_kit_cells(short):
    """Port order of the hand-written CDL = the data's = the kit CDL's cell of the same name."""
    d = load(short)
    kit = re.search(rf"^\.SUBCKT\s+{re.escape(d.nearest_kit)}\s+(.*)$", sc_hd("cdl", "cdl").read_text(), re.M | re.I)
    assert kit and kit.group(1).split() == d.ports
    assert not port_mismatches(d)


# ------------------------------------------------------------------ the loader's [sequential] table
def _variant(tmp_path, short: str, edit) -> object:
    text = load(short).toml.read_text()
    path = tmp_path / f"{short}.toml"
    path.write_text(edit(text))
    return _read(path)


def test_loader_reads_the_sequential_table(tmp_path):
    d = _variant(tmp_path, "dfrtp_1", lambda t: t)
    assert d.sequential == {"kind": "flop", "clock": "CLK", "data": "D", "output": "Q", "reset_b": "RESET_B"}
    assert d.truth is None and d.dc is None


@pytest.mark.parametrize("edit,match", [
    (lambda t: t + "\n[truth]\ncolumns = []\nrows = []\n", "exactly one of"),             # two kinds
    (lambda t: t.replace('kind = "flop"', 'kind = "register"'), "kind"),                  # unknown kind
    (lambda t: t.replace('clock = "CLK"', 'clock = "CK"'), "not one of the cell's inputs"),  # not a pin
    (lambda t: t.replace('clock = "CLK"\n', ''), "lacks clock"),                          # missing pin
    (lambda t: t.replace('output = "Q"', 'output = "Q"\nset_b = "D"'), "unknown keys"),   # unknown key
], ids=["two_kinds", "unknown_kind", "clock_not_an_input", "no_clock", "unknown_key"])
def test_loader_refuses_a_damaged_sequential_table(tmp_path, edit, match):
    with pytest.raises(InputError, match=match):
        _variant(tmp_path, "dfrtp_1", edit)


# ------------------------------------------------------------------ the Verilog models' behaviour
def reference_q(seq_: dict, steps: list[dict]) -> list:
    """Q after each step, by the [sequential] table's meaning (None: not yet known). Each step
    changes one input at most, so edges and data never move together."""
    q, prev, out = None, None, []
    ck, dpin, en, rb = seq_["clock"], seq_["data"], seq_.get("enable"), seq_.get("reset_b")
    for s in steps:
        if rb and s[rb] == 0:
            q = 0
        elif seq_["kind"] == "latch":
            if s[ck] == 1:
                q = s[dpin]
        elif prev is not None and prev[ck] == 0 and s[ck] == 1 and (not en or s[en] == 1):
            q = s[dpin]
        prev = s
        out.append(q)
    return out


def run_model(verilog, cell: str, inputs: list[str], steps: list[dict], tmp_path) -> list:
    """Q after each step, by iverilog on the cell's model."""
    lines = [f"module tb; reg {', '.join(inputs)}; wire Q;",
             f"  {cell} dut (.Q(Q), {', '.join(f'.{p}({p})' for p in inputs)});",
             "  initial begin"]
    for s in steps:
        lines.append("    " + " ".join(f"{p} = {s[p]};" for p in inputs) + ' #1 $display("%b", Q);')
    lines += ["    $finish;", "  end", "endmodule"]
    tb = tmp_path / "tb.v"
    tb.write_text("\n".join(lines) + "\n")
    subprocess.run(["iverilog", "-o", str(tmp_path / "tb.vvp"), str(tb), str(verilog)], check=True,
                   capture_output=True, text=True, timeout=HANG_S)
    run = subprocess.run(["vvp", "-n", str(tmp_path / "tb.vvp")], check=True, capture_output=True, text=True, timeout=HANG_S)
    return [None if b in "xz" else int(b) for b in re.findall(r"^([01xz])$", run.stdout, re.M)]


def steps_for(d, n: int = 200, seed: int = 12) -> list[dict]:
    """A random walk over the inputs, one input changing per step."""
    rnd = random.Random(seed)
    s = {p: 0 for p in d.inputs}
    for p in (d.sequential.get("reset_b"), d.sequential.get("enable")):
        if p:
            s[p] = 1
    out = []
    for _ in range(n):
        p = rnd.choice(d.inputs)
        if p == d.sequential.get("reset_b") and s[p] == 1 and rnd.random() < 0.7:
            p = d.sequential["data"]        # resets are rare, or Q is mostly 0
        s = dict(s, **{p: 1 - s[p]})
        out.append(s)
    return out


def _agree(want: list, got: list) -> bool:
    return len(want) == len(got) and all(w is None or w == g for w, g in zip(want, got))


@pytest.mark.parametrize("short", LAB12)
def test_verilog_model_behaves_as_the_data_states(short, tmp_path):
    d = load(short)
    steps = steps_for(d)
    want = reference_q(d.sequential, steps)
    assert sum(w is not None for w in want) > len(want) // 2 and {0, 1} <= set(want)
    assert _agree(want, run_model(d.verilog, d.name, d.inputs, steps, tmp_path))


def test_model_twin_on_the_wrong_edge_is_caught(tmp_path):
    """Damaged twin: dfxtp_1's model capturing on the falling edge disagrees with its data."""
    d = load("dfxtp_1")
    bad = tmp_path / "bad.v"
    bad.write_text(d.verilog.read_text().replace("posedge CLK", "negedge CLK"))
    steps = steps_for(d)
    assert not _agree(reference_q(d.sequential, steps), run_model(bad, d.name, d.inputs, steps, tmp_path))


# ------------------------------------------------------------------ lab 12's seed mutants: patches
def _patch_mutants():
    from splab130.grade.labdata import load_lab
    return [m for m in load_lab(12).mutants if m.mutator == "patched"]


@pytest.mark.parametrize("mutant", _patch_mutants(), ids=lambda m: m.name)
def test_a_mutant_patch_draws_the_cell_changed(mutant, tmp_path):
    """Each patch applies to a copy of the package, and the copy draws the cell at the reference's
    size with other shapes (what each loses is the grader's test: tests/test_grade_labs.py)."""
    import gdstk
    from splab130.cells.backends import gdstk_backend
    from splab130.cells.build import plan_of
    ref = tmp_path / "ref.gds"
    gdstk_backend.render(plan_of(load(mutant.cell)), ref)
    bad = mutants.make(mutant.mutator, ref, mutant.cell, tmp_path / "bad" / ref.name, **mutant.args)
    a, b = (next(c for c in gdstk.read_gds(str(p)).top_level() if c.name == mutant.cell) for p in (ref, bad))
    assert [list(x) for x in a.bounding_box()] == [list(x) for x in b.bounding_box()]
    assert ref.read_bytes() != bad.read_bytes()


def test_a_patch_that_does_not_apply_or_is_missing_is_refused(tmp_path):
    from splab130.cells.backends import gdstk_backend
    from splab130.cells.build import plan_of
    src = tmp_path / "inv.gds"
    gdstk_backend.render(plan_of(load("inv_1")), src)
    bad = tmp_path / "bad.patch"
    bad.write_text("--- a/cells/seq.py\n+++ b/cells/seq.py\n@@ -1,1 +1,1 @@\n-no such line\n+other\n")
    with pytest.raises(InputError, match="does not apply"):
        mutants.make("patched", src, "splab130__inv_1", tmp_path / "x" / "inv.gds", patch=str(bad))
    with pytest.raises(InputError, match="no such patch"):
        mutants.make("patched", src, "splab130__inv_1", tmp_path / "x" / "inv.gds", patch="labs/lab12/mutants/nokit.patch")


def test_cell_data_read_from_its_toml_names_the_model_beside_it(tmp_path):
    """`python -m splab130 check` hands the checks the TOML's path: the sequence check needs the
    Verilog model beside it. Twin: the same TOML alone in a folder names none."""
    from splab130.verify.celldata import as_dict
    d = load("dfxtp_1")
    assert as_dict(d.toml)["verilog"] == d.verilog and as_dict(d.toml)["cdl"] == d.cdl
    alone = tmp_path / d.toml.name
    alone.write_text(d.toml.read_text())
    assert "verilog" not in as_dict(alone) and "cdl" not in as_dict(alone)
