"""Arcs and Liberty functions derived from the cells' truth tables."""
from __future__ import annotations

import re
import types
from itertools import product

import pytest

from splab130.cells.library import all_cells
from splab130.characterize import logic
from splab130.errors import InputError


def evaluate(func: str, values: dict[str, int]) -> int:
    """A Liberty function string evaluated in Python (! & | and parentheses, constants 0/1)."""
    expr = re.sub(r"[A-Za-z_]\w*", lambda m: str(values[m.group(0)]), func)
    expr = expr.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    return int(bool(eval(expr)))   # the text only holds 0/1, not/and/or and parentheses


LOGIC = [c for c in all_cells() if c.truth and c.row == "std"]   # the hv row has no 1.8 V views


@pytest.mark.parametrize("cell", LOGIC, ids=lambda c: c.name)
def test_function_reproduces_truth_table(cell):
    table = logic.table_of(cell)
    for out in cell.outputs:
        f = logic.function(cell, out)
        for state, outs in table.items():
            assert evaluate(f, dict(zip(cell.inputs, state))) == outs[out], (f, state)


@pytest.mark.parametrize("cell", LOGIC, ids=lambda c: c.name)
def test_every_arc_toggles_its_output(cell):
    table = logic.table_of(cell)
    arcs = logic.arcs(cell)
    assert {a.pin for a in arcs} == set(cell.inputs)     # every input reaches an output
    for a in arcs:
        side = dict(a.side)
        lo = tuple(0 if p == a.pin else side[p] for p in cell.inputs)
        hi = tuple(1 if p == a.pin else side[p] for p in cell.inputs)
        assert table[hi][a.out] == (1 if a.sense == "positive_unate" else 0)
        assert table[lo][a.out] != table[hi][a.out]


def fake(inputs, out_fn, name="t"):
    rows = [list(v) + [out_fn(*v)] for v in product((0, 1), repeat=len(inputs))]
    return types.SimpleNamespace(name=name, inputs=inputs, outputs=["Y"],
                                 truth={"columns": inputs + ["Y"], "rows": rows})


def test_mux_select_has_both_senses_like_the_kit():
    mux = fake(["A0", "A1", "S"], lambda a0, a1, s: a1 if s else a0)
    senses = {(a.pin, a.sense) for a in logic.arcs(mux)}
    assert ("S", "positive_unate") in senses and ("S", "negative_unate") in senses
    assert logic.function(mux, "Y") in ("(A0&!S) | (A1&S)", "(A1&S) | (A0&!S)", "(A0&!S) | (A1&S) | (A0&A1)")


def test_damaged_function_is_caught():
    """Twin: a function that is wrong in one row fails the truth-table evaluation."""
    inv = fake(["A"], lambda a: 1 - a)
    assert evaluate(logic.function(inv, "Y"), {"A": 0}) == 1
    assert evaluate("(A)", {"A": 0}) != logic.table_of(inv)[(0,)]["Y"]


def test_incomplete_truth_table_is_input_error():
    bad = fake(["A", "B"], lambda a, b: a & b)
    bad.truth["rows"] = bad.truth["rows"][:3]
    with pytest.raises(InputError, match="3 of 4"):
        logic.arcs(bad)
