"""The kit rule table and the relaxed yield table, with pass/fail shapes for every row."""
import re
import subprocess
import sys
from pathlib import Path

import pytest

from cases.yield_shapes import double_cut_case, row_case, split_hop_case, two_hops_case
from splab130.errors import InputError
from splab130.rules import rules
from splab130.rules.techfile import default_techfile, read_techfile
from splab130.rules.yield_table import yield_table
from splab130.verify.yield_check import check_yield
from hang import HANG_S

ENFORCED = [r.id for r in yield_table().rows if r.enforced is not None]
REPO = Path(__file__).resolve().parents[1]


def test_kit_values_come_from_the_tech_file():
    tech = read_techfile()
    R = rules()
    # each value equals the one on the tech-file line its selector names
    for key, rule in R.values.items():
        if rule.source.startswith("cifoutput"):
            continue
        if rule.source.startswith("exact_overlap "):
            # an enclosure the tech file states by no surround line: the contact's residue on that
            # plane is the cut itself, so none is asked
            cut = rule.source.split()[1]
            assert rule.value == 0.0, key
            assert any(r.kind == "exact_overlap" and cut in r.layers for r in tech.drc), key
            assert not [r for r in tech.drc if r.kind == "surround" and cut in r.layers[0].split(",")], key
            continue
        assert any(abs(r.value_um - rule.value) < 1e-9 for r in tech.rules_named(rule.source)), key


@pytest.mark.parametrize("row_id", ENFORCED)
def test_yield_row_pass_shape_passes(row_id):
    res = check_yield(row_case(row_id, True), f"{row_id}_pass")
    # a pass shape meets its own figure (xnwpts's shape still falls short of the tighter npnwlu_ptap)
    assert not res.error and not [d for d in res.details if d.startswith(row_id + " ")], res.details


@pytest.mark.parametrize("row_id", ENFORCED)
def test_yield_row_fail_shape_fails(row_id):
    res = check_yield(row_case(row_id, False), f"{row_id}_fail")
    assert not res.passed
    assert any(d.startswith(row_id + " ") for d in res.details), res.details


@pytest.mark.parametrize("dc", [d.id for d in yield_table().double_cuts])
def test_two_cuts_where_they_fit(dc):
    assert check_yield(double_cut_case(dc, 2), f"{dc}_2").passed
    one = check_yield(double_cut_case(dc, 1), f"{dc}_1")
    assert not one.passed and any(d.startswith(dc) for d in one.details), one.details


@pytest.mark.parametrize("dc", [d.id for d in yield_table().double_cuts])
def test_a_hop_split_over_two_overlaps_is_counted_as_one_hop(dc):
    """Damaged twin (yield hops): a hop's two cuts sit in separate overlap polygons of one pair of
    conductors. Losing one leaves a single-cut hop that a count per overlap polygon never saw."""
    assert check_yield(split_hop_case(dc, 2), f"{dc}_split_2").passed
    one = check_yield(split_hop_case(dc, 1), f"{dc}_split_1")
    assert not one.passed and any(d.startswith(dc) for d in one.details), one.details


def test_a_node_with_two_single_cut_hops_falls_short():
    """Damaged twin (yield hops): two licons on one diffusion node, but each joins it to a
    different li1 piece; each hop has one cut where the node has room for two (a licon's room is
    the diffusion node: the li1 over it can grow)."""
    dc = "licon_per_diff_node"
    res = check_yield(two_hops_case(dc), f"{dc}_two_hops")
    assert sum(d.startswith(dc) for d in res.details) == 2, res.details


def test_reported_rows_give_a_reason():
    rows = [r for r in yield_table().rows if r.enforced is None]
    assert {r.doc for r in rows} == {"VEFC", "LBCD"}
    assert all(len(r.reason) > 40 for r in rows)


def _altered_tech(tmp_path, rule, old, new):
    text = default_techfile().read_text()
    pat = re.compile(rf"(spacing allndiffcont allndiffcont ){old}")
    assert pat.search(text)
    p = tmp_path / "altered.tech"
    p.write_text(pat.sub(rf"\g<1>{new}", text))
    return p


def test_table_follows_the_tech_file(tmp_path):
    p = _altered_tech(tmp_path, "licon.2", 170, 200)
    # licon.2 has several lines; changing only one makes them disagree: the table refuses to guess
    with pytest.raises(InputError, match="licon.2"):
        rules(p)
    text = p.read_text().replace("allpdiffcont allndiffcont 170", "allpdiffcont allndiffcont 200") \
                        .replace("allpdiffcont allpdiffcont 170", "allpdiffcont allpdiffcont 200") \
                        .replace("spacing pc pc 170", "spacing pc pc 200")
    p.write_text(text)
    assert rules(p).licon_space == pytest.approx(0.20)
    assert rules().licon_space == pytest.approx(0.17)
    doc = REPO / "tests" / "fixtures" / "sky130-design-rule-criteria-and-assumptions.txt"
    assert yield_table(doc, p).enforced("defc_licon") == pytest.approx(0.205)


def test_li1_enclosure_of_mcon_follows_the_tech_file(tmp_path):
    """li1's enclosure of mcon (the mcon hop's room on the li1) is read from the tech file: none while
    it states none (exact_overlap mcon/li); a surround line for mcon on li gives its value, and the
    li1 strip that held two mcons exactly no longer does."""
    text = default_techfile().read_text()
    assert "\n exact_overlap mcon/li\n" in text
    p = tmp_path / "altered.tech"
    p.write_text(text.replace("\n exact_overlap mcon/li\n", "\n exact_overlap mcon/li\n"
                              ' surround mcon/li *li 10 absence_illegal "Li overlap of mcon < %d (ct.4)"\n'))
    assert rules().li_over_mcon == 0.0
    assert rules(p).li_over_mcon == pytest.approx(0.01) and rules(p).source("li_over_mcon") == "ct.4"
    doc = REPO / "tests" / "fixtures" / "sky130-design-rule-criteria-and-assumptions.txt"
    dc = next(d for d in yield_table(doc, p).double_cuts if d.id == "mcon_per_li1_met1_hop")
    assert dc.room("li1") == pytest.approx((0.555, 0.19))
    assert dc.room("met1") == next(d for d in yield_table().double_cuts if d.id == dc.id).room("met1")
    # neither stated: the table refuses to guess
    q = tmp_path / "no_mcon_li.tech"
    q.write_text(text.replace("\n exact_overlap mcon/li\n", "\n"))
    with pytest.raises(InputError, match="mcon/li"):
        rules(q)


@pytest.mark.parametrize("what", ["tech", "doc"])
def test_bad_input_gives_one_line(tmp_path, what):
    bad = tmp_path / "missing.file"
    args = [sys.executable, "-m", "splab130", "rules", f"--{what}", str(bad), "--out", str(tmp_path / "o.md")]
    p = subprocess.run(args, capture_output=True, text=True, timeout=HANG_S)
    assert p.returncode == 2
    assert "Traceback" not in p.stderr and len(p.stderr.strip().splitlines()) == 1
    assert str(bad) in p.stderr
    garbage = tmp_path / "garbage.txt"
    garbage.write_text("not a tech file\n")
    args[5] = str(garbage)
    p = subprocess.run(args, capture_output=True, text=True, timeout=HANG_S)
    assert p.returncode == 2 and "Traceback" not in p.stderr and str(garbage) in p.stderr


def test_yield_check_bad_gds(tmp_path):
    f = tmp_path / "x.gds"
    f.write_bytes(b"nonsense")
    r = check_yield(f, "x")
    assert not r.passed and "unreadable GDS" in r.error


def test_antenna_report_lists_figures_with_source_kit_and_used(tmp_path):
    """`make rules` writes reports/antenna_rules.md: each document thickness beside the kit height it
    meets and the one used; an altered tech file (met1 height below the document's) flips the source."""
    from splab130.rules.antenna_table import antenna_table
    from splab130.rules.report import antenna_markdown
    text = antenna_markdown(antenna_table())
    li = next(l for l in text.splitlines() if l.startswith("| li1 |"))
    m1 = next(l for l in text.splitlines() if l.startswith("| met1 |"))
    assert "LiThick" in li and "| 0.1 | 0.1 | 0.1 | both |" in li
    assert "Met1Thick" in m1 and "| 0.35 | 0.36 | 0.36 | kit |" in m1
    assert "- met1: document Met1Thick 0.35 um, kit height 0.36 um; the check uses 0.36 um (kit)." in text
    tech = default_techfile().read_text()
    pat = re.compile(r"^(\s*height\s+allm1\s+\S+\s+)0\.36", re.M)
    assert pat.search(tech)
    p = tmp_path / "altered.tech"
    p.write_text(pat.sub(r"\g<1>0.30", tech))
    t = antenna_table(None, p)
    assert t.layer("met1").kit_thickness == 0.30 and t.layer("met1").thickness == 0.35
    assert t.layer("met1").used_from == "document"
    assert read_techfile(p).extract.rule_for("m1").ratio == 400


def test_a_figure_names_its_section_of_the_document():
    """The rule-criteria document is cited by title and section: a figure carries the caption of the
    table it sits in, without the page's permalink mark."""
    from splab130.rules.refdoc import read_figures
    figs = read_figures()
    assert figs["NPNWLU"].table == "3. Semiconductor Criteria - Latch-up/ESD Criteria"
    assert figs["DEFC"].table == "4. Physical Criteria"
    assert all(f.table and f.table[-1].isalnum() or f.table.endswith(")") for f in figs.values())
