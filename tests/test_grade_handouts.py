"""Every lab's handout agrees with its criteria.toml (cells named, points per cell, lab total)."""
from __future__ import annotations

import re

import pytest

from splab130.grade.labdata import available_labs, load_lab


@pytest.mark.parametrize("n", available_labs())
def test_handout_matches_criteria(n):
    lab = load_lab(n)
    text = (lab.folder / "README.md").read_text()
    assert f"Lab total: {lab.max_points()} points" in text
    for cell in lab.cells:
        assert cell in text
    total_row = next(l for l in text.splitlines() if l.startswith("| **total** |"))
    per_cell = [int(x) for x in re.findall(r"\|\s*(\d+)\s*(?=\|)", total_row)]
    assert per_cell == [lab.max_points(c) for c in lab.cells]
    for crit in lab.criteria.values():
        row = next((l for l in text.splitlines() if l.startswith(f"| {crit.title} |")), None)
        if row is None:
            assert all(lab.points[c][crit.name] == 0 for c in lab.cells)
            continue
        cols = [x.strip() for x in row.strip("|").split("|")][2:]
        assert [int(x) if x.isdigit() else 0 for x in cols] == [lab.points[c][crit.name] for c in lab.cells]


def test_labs_1_to_3_exist_with_mutants():
    assert {1, 2, 3} <= set(available_labs())
    names = {m.name for n in (1, 2, 3) for m in load_lab(n).mutants}
    assert {"swap_a0_a1", "swap_a_b", "single_licon", "tg_node_open", "pin_off_li"} <= names
