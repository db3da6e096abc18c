"""Liberty invariants (characterize/invariants.py) on every committed Liberty, and each invariant's
twins one step past its limit and one step inside it; `python -m splab130 views` refuses to write
a Liberty that breaks one. The twins edit one cell of the committed tt Liberty as text."""
from __future__ import annotations

import re

import pytest

from splab130.characterize import engine, invariants, views
from splab130.errors import InputError
from views_fixtures import LIBS, built

STEP = (engine.CONFIG["sequential"]["bracket"][1] - engine.CONFIG["sequential"]["bracket"][0]) \
    / 2 ** engine.CONFIG["sequential"]["steps"]


@pytest.mark.parametrize("corner", list(LIBS))
def test_committed_liberty_holds_every_invariant(corner):
    assert invariants.check_file(LIBS[corner], corner) == []


def one_cell(name: str) -> str:
    """The tt Liberty's header and one cell."""
    text = LIBS["tt"].read_text()
    head = text[:text.index("\n    cell (")]
    i = text.index(f'    cell ("{name}")')
    j = text.find("\n    cell (", i + 1)
    body = text[i:j if j > 0 else text.rindex("}")]
    return head + "\n" + body.rstrip() + "\n}\n"


FIRST_ROW = re.compile(r'values\(\s*\\?\s*"([^"]*)"')


def block(text: str, start: str) -> tuple[int, int]:
    """The span of the group whose header line starts at the first `start`."""
    i = text.index(start)
    depth, k = 0, text.index("{", i)
    while True:
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        k += 1
        if depth == 0:
            return i, k


def timing_group(text: str, marker: str, after: str = "") -> tuple[int, int]:
    """The span of the timing group that holds `marker` (the first one after `after`)."""
    k = text.rindex("timing () {", 0, text.index(marker, text.index(after)))
    _, end = block(text[k:], "timing () {")
    return k, k + end


def with_values(text: str, marker: str, key: str, values: list[float], after: str = "") -> str:
    """The `key` table of the timing group holding `marker` given these values (a 1-D list, or
    the first row)."""
    i, j = timing_group(text, marker, after)
    grp = text[i:j]
    a, b = block(grp, f"{key} (")
    tab = grp[a:b]
    m = FIRST_ROW.search(tab)
    new = tab[:m.start(1)] + ", ".join(f"{v:.7g}" for v in values) + tab[m.end(1):]
    return text[:i] + grp[:a] + new + grp[b:] + text[j:]


def values_of(text: str, marker: str, key: str, after: str = "") -> list[float]:
    """The `key` table of the timing group holding `marker` (a 1-D list, or the first row)."""
    i, j = timing_group(text, marker, after)
    a, b = block(text[i:j], f"{key} (")
    return [float(v) for v in FIRST_ROW.search(text[i:j][a:b]).group(1).split(",")]


def check(text: str) -> list[str]:
    return invariants.check_text(text, "tt")


def test_one_cell_text_is_clean():
    for name in ("splab130__inv_1", "splab130__mux2_1", "splab130__dfrtp_1", "splab130__dlxtp_1",
                 "splab130__edfxtp_1"):
        assert check(one_cell(name)) == [], name


@pytest.mark.parametrize("cap,bad", [(-1e-6, True), (0.0, True), (1e-6, False)])
def test_pin_capacitance_must_be_positive(cap, bad):
    text = one_cell("splab130__dfrtp_1")
    i, j = block(text, 'pin ("RESET_B")')
    pin = re.sub(r"(\n\s*rise_capacitance : )[^;]+;", rf"\g<1>{cap:g};", text[i:j])
    got = check(text[:i] + pin + text[j:])
    assert bool(got) == bad, got
    assert not bad or "splab130__dfrtp_1 pin RESET_B: rise_capacitance" in got[0]


@pytest.mark.parametrize("factor,bad", [(0.999, True), (1.0, False)])
def test_delay_table_must_not_fall_with_load(factor, bad):
    """A table dipping 0.1 % with load fails; a flat step passes."""
    text = one_cell("splab130__inv_1")
    start = 'timing_sense : "negative_unate"'
    row = values_of(text, start, "cell_rise")
    row[4] = row[3] * factor
    got = check(with_values(text, start, "cell_rise", row))
    assert bool(got) == bad, got
    assert not bad or "cell_rise falls with load at row 0" in got[0]


def without_group(text: str, marker: str) -> str:
    """The text less the timing group that holds `marker`."""
    i, j = timing_group(text, marker)
    return text[:i] + text[j:]


def test_timing_sense_must_follow_the_function():
    text = one_cell("splab130__inv_1")
    got = check(text.replace('timing_sense : "negative_unate"', 'timing_sense : "positive_unate"'))
    assert got and "the function (!A) is negative unate in A" in got[0], got
    # a binate pin (mux2's S) with only its positive group left fails; with both it passes
    mux = one_cell("splab130__mux2_1")
    assert check(mux) == []
    got = check(without_group(mux, 'related_pin : "S";\n                timing_sense : "negative_unate"'))
    assert any("is binate in S" in m for m in got), got


def test_clear_arc_sense_follows_the_clear_condition():
    text = one_cell("splab130__dfrtp_1")
    bad = text.replace('timing_sense : "positive_unate";\n                timing_type : "clear"',
                       'timing_sense : "negative_unate";\n                timing_type : "clear"')
    assert bad != text
    got = check(bad)
    assert got and "clear condition implies positive_unate" in got[0], got


@pytest.mark.parametrize("gap,bad", [(0.0, True), (-1e-3, True), (1e-6, False)])
def test_setup_plus_hold_must_open_a_window(gap, bad):
    """dfxtp_1's D: hold rise set to gap - setup rise at the first clock slew."""
    text = one_cell("splab130__dfxtp_1")
    setup = values_of(text, 'timing_type : "setup_rising"', "rise_constraint")
    hold = values_of(text, 'timing_type : "hold_rising"', "rise_constraint")
    hold[0] = gap - setup[0]
    got = check(with_values(text, 'timing_type : "hold_rising"', "rise_constraint", hold))
    assert bool(got) == bad, got
    assert not bad or "setup rise" in got[0] and "a window of no width" in got[0]


def test_hold_edges_exchanged_are_caught():
    """The defect this check was written for: hold's rise and fall tables swapped."""
    text = one_cell("splab130__dfxtp_1")
    start = 'timing_type : "hold_rising"'
    rise, fall = values_of(text, start, "rise_constraint"), values_of(text, start, "fall_constraint")
    swapped = with_values(with_values(text, start, "rise_constraint", fall), start, "fall_constraint", rise)
    assert any("a window of no width" in m for m in check(swapped)), (rise, fall)


@pytest.mark.parametrize("where,offset,bad", [("top", 0.0, True), ("top", -STEP, False),
                                              ("bottom", 0.0, True), ("bottom", STEP, False)])
def test_constraint_at_its_brackets_end_is_a_clamp(where, offset, bad):
    """On edfxtp_1's DE hold fall, its setup fall at the same entry raised to one step below the
    top (inside the bracket) so that the window it pairs with stays open."""
    lo, hi = engine.CONFIG["sequential"]["bracket"]
    value = (hi if where == "top" else lo + STEP) + offset
    text = one_cell("splab130__edfxtp_1")
    setup = dict(marker='timing_type : "setup_rising"', after='pin ("DE")')
    row = values_of(text, key="fall_constraint", **setup)
    row[2] = hi - STEP
    text = with_values(text, key="fall_constraint", values=row, **setup)
    at = dict(marker='timing_type : "hold_rising"', after='pin ("DE")')
    row = values_of(text, key="fall_constraint", **at)
    row[2] = value
    got = check(with_values(text, key="fall_constraint", values=row, **at))
    assert bool(got) == bad, got
    assert not bad or f"the {where} of the search's bracket" in got[0]


def test_min_pulse_width_at_its_brackets_bottom_is_a_clamp():
    """The pulse-width bracket's bottom is -ramp at each clock slew (no pulse at all)."""
    text = one_cell("splab130__dfxtp_1")
    start = 'timing_type : "min_pulse_width"'
    row = values_of(text, start, "rise_constraint")
    slew = 1.5
    lo, hi = invariants.bracket_ends("min_pulse_width", slew)
    row[2] = lo
    assert check(with_values(text, start, "rise_constraint", row))
    row[2] = lo + (hi - lo) / 100
    assert check(with_values(text, start, "rise_constraint", row)) == []


@pytest.mark.parametrize("leak,bad", [(-1e-6, True), (0.0, False)])
def test_leakage_must_not_be_negative(leak, bad):
    text = one_cell("splab130__inv_1")
    got = check(re.sub(r"(\n\s*when : \"!A\";\n\s*value : )[^;]+;", rf"\g<1>{leak:g};", text, count=1))
    assert bool(got) == bad, got
    got = check(re.sub(r"(\n\s*cell_leakage_power : )[^;]+;", rf"\g<1>{leak:g};", text, count=1))
    assert bool(got) == bad, got


@pytest.mark.parametrize("when,bad", [('"!A&B"', True), ('"A&!A"', True), ('"!A"', False)])
def test_when_must_be_a_state_of_the_inputs(when, bad):
    text = one_cell("splab130__inv_1")
    got = check(text.replace('when : "!A"', f"when : {when}", 1))
    assert bool(got) == bad, got


def test_when_naming_an_output_must_agree_with_its_function():
    text = one_cell("splab130__inv_1")
    assert check(text.replace('when : "!A"', 'when : "!A&Y"', 1)) == []
    got = check(text.replace('when : "!A"', 'when : "!A&!Y"', 1))
    assert got and "their functions disagree" in got[0], got


def test_views_refuses_a_liberty_that_breaks_an_invariant(tmp_path):
    """`views` writes nothing when a result would give a negative pin capacitance: one line names
    the corner, cell and pin."""
    from splab130.characterize import liberty, libparse
    cells = [b for b in built() if b.cell.short in ("inv_1", "dfrtp_1")]
    lib = libparse.read_library(LIBS["tt"])
    results = {(b.cell.name, "tt"): liberty.results_from(lib, b.cell, "tt")[0] for b in cells}
    assert views.write_views(cells, results, ["tt"], tmp_path / "good")
    # a fall capacitance negative enough that the pin's mean capacitance is negative too
    cap = results[("splab130__dfrtp_1", "tt")].input_cap["RESET_B"]
    cap["fall"] = -cap["rise"] - 0.005
    with pytest.raises(InputError) as e:
        views.write_views(cells, results, ["tt"], tmp_path / "bad")
    assert "tt splab130__dfrtp_1 pin RESET_B: capacitance" in str(e.value)
    assert not (tmp_path / "bad").exists()
