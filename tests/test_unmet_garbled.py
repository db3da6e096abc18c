"""The unmet list refuses what it cannot read, and drops nothing for it.

Each of its readers is damaged the three ways (tests/garble.py) and must name the reason. What the
list holds figures to (targets.toml, planned.toml, disputes.toml, pnr/signoff.toml's corners) stops
it with one line naming the file; what is measured (the datasheet, the JSON reports, the committed
Liberty) becomes a `not measured` row naming the file and why, in place of the rows it would give.
"""
from __future__ import annotations

import json
import math
import re
import shutil
from pathlib import Path

import pytest

from splab130 import cli, unmet
from splab130.characterize import datasheet
from splab130.errors import InputError
from splab130.unmet.targets import TARGETS, targets as read_targets

from garble import damage, garbled_text, truncated_text

ROOT = Path(__file__).resolve().parents[1]
REPORTS = ROOT / "reports"
NOT_JSON = r"line \d+: not JSON \(cut short or garbled\)"


def repo_copy(tmp_path: Path) -> Path:
    """A repository whose reports/ is a copy (to damage) and whose views/ and src/ are the real ones."""
    root = tmp_path / "repo"
    (root / "reports").mkdir(parents=True)
    for p in REPORTS.iterdir():
        if p.is_file():
            shutil.copy(p, root / "reports" / p.name)
    (root / "views").symlink_to(ROOT / "views")
    (root / "src").symlink_to(ROOT / "src")
    return root


def measured(rs: list[unmet.Row]) -> list[tuple[str, str, str]]:
    return [(r.what, r.figure, r.measured) for r in rs]


@pytest.fixture(scope="module")
def baseline(tmp_path_factory) -> list[unmet.Row]:
    """The list the committed figures give, from a copy of the repository (the damage is judged against it)."""
    return unmet.rows(repo_copy(tmp_path_factory.mktemp("baseline")))


def test_the_copy_gives_the_committed_list(baseline):
    assert baseline == unmet.rows()


# ---------------------------------------------------------------- reports/datasheet.md

@pytest.mark.garbled("splab130.characterize.datasheet.parse", "removed", "truncated", "garbled")
@pytest.mark.parametrize("kind,why", [
    ("removed", r"^reports/datasheet\.md: empty$"),
    ("truncated", r"^reports/datasheet\.md: cut short: no 'Plots of delay against load' line"),
    ("garbled", r"^reports/datasheet\.md: line \d+: .* inside a table is no row \(garbled\)")])
def test_datasheet_damaged_is_refused(kind, why):
    text = (REPORTS / "datasheet.md").read_text()
    bad = {"removed": "", "truncated": truncated_text(text),
           "garbled": garbled_text(text, r"^\| splab130__inv_1 \|")}[kind]
    with pytest.raises(InputError, match=why):
        datasheet.parse(bad)


def test_datasheet_tables_broken_are_refused():
    """A row cut mid-row, a header without its |---| line, a |---| line without its header."""
    text = (REPORTS / "datasheet.md").read_text()
    lines = text.splitlines()
    k = next(i for i, l in enumerate(lines) if l.startswith("| splab130__mux2_1 |"))
    cut = "\n".join(lines[:k] + [lines[k].rsplit("|", 3)[0]] + lines[k + 1:])
    with pytest.raises(InputError, match=rf"line {k + 1}: \d+ columns under a header of \d+"):
        datasheet.parse(cut)
    h = next(i for i, l in enumerate(lines) if l.startswith("| cell"))
    with pytest.raises(InputError, match=rf"line {h + 1}: a table header without its \|---\| line"):
        datasheet.parse("\n".join(lines[:h + 1] + lines[h + 2:]))
    with pytest.raises(InputError, match=rf"line {h + 1}: a \|---\| line without its table header"):
        datasheet.parse("\n".join(lines[:h] + lines[h + 1:]))


def test_the_datasheet_writer_ends_with_what_parse_requires():
    """parse's closing line is the one markdown() writes last (an empty datasheet parses to nothing)."""
    assert datasheet.parse(datasheet.markdown([], [])) == {}


@pytest.mark.parametrize("kind,why", [("removed", "reports/datasheet.md: missing"),
                                      ("garbled", r"reports/datasheet\.md: line \d+: .* inside a table is no row")])
def test_datasheet_unreadable_is_a_row(tmp_path, baseline, kind, why):
    """The datasheet's rows give way to one naming the file and why; the rest of the list stands."""
    root = repo_copy(tmp_path)
    damage(root / "reports" / "datasheet.md", kind, r"^\| splab130__inv_1 \|")
    rs = unmet.rows(root)
    (row,) = [r for r in rs if r.what == "datasheet"]
    assert re.fullmatch(f"not measured: {why}.*", row.measured), row
    from_datasheet = lambda r: r.figure.startswith("area /") or r.figure.endswith("through our flow")  # noqa: E731
    assert any(map(from_datasheet, baseline)) and not any(map(from_datasheet, rs))
    assert set(rs) - {row} == {r for r in baseline if not from_datasheet(r)}


def test_datasheet_figure_garbled_is_a_row(tmp_path):
    """One figure the datasheet holds for inv_1 replaced by junk: a row naming the column and the text."""
    root = repo_copy(tmp_path)
    path = root / "reports" / "datasheet.md"
    text = path.read_text()
    row = next(l for l in text.splitlines() if l.startswith("| splab130__inv_1 |") and " / *" in l and "x |" in l)
    cols = row.split("|")
    cols[3] = " 1e9e9 nan / *106* "
    path.write_text(text.replace(row, "|".join(cols)))
    rs = [r for r in unmet.rows(root) if r.what == "splab130__inv_1" and r.measured.startswith("not measured")]
    assert [r.measured for r in rs] == ["not measured: reports/datasheet.md: flow delay tt ps "
                                        "'1e9e9 nan / *106*' is not a figure"]


def test_datasheet_figures_are_read_as_printed_or_refused():
    """ours_kit takes the two figures the datasheet prints, '-' for one not measured; a word, NaN
    (which float() would take, and every comparison then passes) or a lone figure is refused."""
    assert datasheet.ours_kit("343 / *186*") == (343.0, 186.0)
    assert datasheet.ours_kit("12.5 / *-*") == (12.5, None) and datasheet.ours_kit("-") == (None, None)
    for text in ("nan / *106*", "107 / *inf*", "107", "fast / *106*", ""):
        with pytest.raises(ValueError, match="is not a figure"):
            datasheet.ours_kit(text)


def test_check_against_liberty_lists_a_figure_that_is_no_number():
    """inv_1's delay at tt given as NaN in a copy of the datasheet: listed, not passed (a NaN
    compared with the Liberty's figure is never 'off by more than its rounding')."""
    from views_fixtures import LIBS, built
    md = (REPORTS / "datasheet.md").read_text()
    heads = [h.strip() for h in next(l for l in md.splitlines() if l.startswith("| cell")).split("|")]
    row = next(l for l in md.splitlines() if l.startswith("| splab130__inv_1 |"))
    cols = row.split("|")
    k = heads.index("delay tt ps")
    cols[k] = " nan / " + cols[k].split(" / ")[1]
    cells = [b.cell for b in built() if b.cell.name == "splab130__inv_1"]
    assert datasheet.check_against_liberty(md, LIBS, cells) == []
    assert datasheet.check_against_liberty(md.replace(row, "|".join(cols)), LIBS, cells) == [
        "splab130__inv_1 delay tt ps: datasheet 'nan / *84*' is not a figure"]


# ---------------------------------------------------------------- the JSON reports

def _json_damaged(tmp_path: Path, name: str, kind: str, pattern: str) -> Path:
    root = repo_copy(tmp_path)
    damage(root / "reports" / name, kind, pattern)
    return root


JSON_WHY = {"removed": r"^reports/{}: missing$", "truncated": r"^reports/{}: " + NOT_JSON,
            "garbled": r"^reports/{}: " + NOT_JSON}


@pytest.mark.garbled("splab130.unmet.read_block", "removed", "truncated", "garbled")
@pytest.mark.parametrize("kind", ["removed", "truncated", "garbled"])
def test_block_json_damaged_is_refused(tmp_path, kind):
    root = _json_damaged(tmp_path, "block.json", kind, r'"ss": ')
    with pytest.raises(InputError, match=JSON_WHY[kind].format(r"block\.json")):
        unmet.read_block(root)


@pytest.mark.garbled("splab130.unmet.read_routing", "removed", "truncated", "garbled")
@pytest.mark.parametrize("kind", ["removed", "truncated", "garbled"])
def test_routing_json_damaged_is_refused(tmp_path, kind):
    root = _json_damaged(tmp_path, "routing.json", kind, r'"cpu_s"')
    with pytest.raises(InputError, match=JSON_WHY[kind].format(r"routing\.json")):
        unmet.read_routing(root)


@pytest.mark.garbled("splab130.unmet.read_pin_access", "removed", "truncated", "garbled")
@pytest.mark.parametrize("kind", ["removed", "truncated", "garbled"])
def test_pin_access_json_damaged_is_refused(tmp_path, kind):
    root = _json_damaged(tmp_path, "pin_access.json", kind, r'"on_grid"')
    with pytest.raises(InputError, match=JSON_WHY[kind].format(r"pin_access\.json")):
        unmet.read_pin_access(root)


@pytest.mark.garbled("splab130.unmet.read_ci", "removed", "truncated", "garbled")
@pytest.mark.parametrize("kind", ["removed", "truncated", "garbled"])
def test_ci_json_damaged_is_refused(tmp_path, kind):
    root = _json_damaged(tmp_path, "ci.json", kind, r'"wall_s"')
    with pytest.raises(InputError, match=JSON_WHY[kind].format(r"ci\.json")):
        unmet.read_ci(root)


@pytest.mark.parametrize("name,what", [("block.json", ["block gcd"]), ("routing.json", ["block gcd", "block dsp_core"]),
                                       ("pin_access.json", ["pin access"]), ("ci.json", ["CI"])])
def test_json_report_unreadable_is_a_row(tmp_path, baseline, name, what):
    """A report cut short is a row naming it (one per design for routing.json) in place of its rows."""
    root = _json_damaged(tmp_path, name, "truncated", "")
    rs = unmet.rows(root)
    bad = [r for r in rs if r.measured.startswith(f"not measured: reports/{name}: ")]
    assert [r.what for r in bad] == what and all(re.search(NOT_JSON, r.measured) for r in bad), bad
    # the report's own rows give way to these; every other row stands
    assert set(rs) - set(bad) < set(baseline)


def test_the_pin_report_must_hold_every_cell_with_a_signal_pin():
    """pin_cells: what pnr/pin_access.library_cells measures (the views' cells with a signal pin)."""
    have = set(json.loads((REPORTS / "pin_access.json").read_text())["cells"])
    assert set(unmet.pin_cells()) == have
    assert "splab130__fill_1" not in have and "splab130__tap" not in have


def test_json_figures_garbled_are_rows():
    """A figure that is no number (text, null, NaN) in each report: a row naming the file and the
    figure; the report's other figures are still judged."""
    t = unmet.targets()
    block = json.loads((REPORTS / "block.json").read_text())
    block["ours"]["fmax_mhz"]["ss"] = "fast"
    block["kit"]["hold_ns"]["tt"] = math.nan
    rs = unmet.block_rows(block, t["block"])
    assert ("block gcd", "fmax ss / kit", 'not measured: reports/block.json: ours fmax_mhz ss = "fast" is not a number') \
        in measured(rs)
    assert ("block gcd sky130_fd_sc_hd", "hold slack tt/nom",
            "not measured: reports/block.json: kit hold_ns tt = NaN is not a number") in measured(rs)
    assert ("block gcd", "fmax tt / kit", "0.73x (181 / 247 MHz)") in measured(rs)

    ci = json.loads((REPORTS / "ci.json").read_text())
    del ci["failed"]
    ci["wall_s"] = None
    assert [r.measured for r in unmet.ci_rows(ci, t["ci"])] == [
        "not measured: reports/ci.json: wall_s = null is not a number",
        "not measured: reports/ci.json: failed missing"]

    pins = json.loads((REPORTS / "pin_access.json").read_text())
    pins["cells"]["splab130__inv_1"]["pins"]["A"]["kit"]["access"]["MX"]["on_grid"] = "many"
    del pins["cells"]["splab130__nand2_1"]
    rs = unmet.pin_rows(pins, t["pins"], unmet.pin_cells())
    assert measured(rs)[:2] == [
        ("splab130__nand2_1", "access points and met1 share beside the kit",
         "not measured: reports/pin_access.json: no entry for the cell"),
        ("splab130__inv_1", "access points and met1 share beside the kit",
         'not measured: reports/pin_access.json: pins A kit access MX on_grid = "many" is not a count')]
    assert any(r.what == "splab130__xor2_1" for r in rs)

    routing = json.loads((REPORTS / "routing.json").read_text())
    routing["gcd"]["kit"]["route"]["wire_um"] = "long"
    assert ("block gcd", "routed wire length / kit",
            'not measured: reports/routing.json: gcd kit route wire_um = "long" is not a number') \
        in measured(unmet.routing_rows(routing, t["block"]))


def test_a_signoff_failure_is_one_row_wherever_it_is_recorded(tmp_path, baseline):
    """gcd's sign-off failure in routing.json and in block.json: one row (the list drops duplicates)."""
    root = repo_copy(tmp_path)
    for name, rec in (("routing.json", lambda d: d["gcd"]["ours"]), ("block.json", lambda d: d["ours"])):
        path = root / "reports" / name
        data = json.loads(path.read_text())
        rec(data)["signoff_failed"] = ["lvs 2 nets differ"]
        path.write_text(json.dumps(data))
    rs = unmet.rows(root)
    assert [r for r in rs if r not in baseline] == [
        unmet.Row("block gcd splab130", "sign-off", "every check passes", "lvs 2 nets differ (FAIL)")]


# ---------------------------------------------------------------- what figures are held to

def _copy(tmp_path: Path, src: Path) -> Path:
    dst = tmp_path / src.name
    shutil.copy(src, dst)
    return dst


TOML_WHY = {"removed": r"{}: missing$", "truncated": r"{}: cut short: no \[end\] table",
            "garbled": r"{}: not valid TOML \(.*\(at line \d+"}


@pytest.mark.garbled("splab130.unmet.targets.targets", "removed", "truncated", "garbled")
@pytest.mark.parametrize("kind", ["removed", "truncated", "garbled"])
def test_targets_damaged_are_refused(tmp_path, kind):
    path = _copy(tmp_path, TARGETS)
    damage(path, kind, r"^delay_ratio_max")
    with pytest.raises(InputError, match=TOML_WHY[kind].format(r"targets\.toml")):
        read_targets(path)


def test_target_values_garbled_are_refused(tmp_path):
    """A target of another kind names its line; a target gone names its key."""
    path = _copy(tmp_path, TARGETS)
    text = path.read_text()
    path.write_text(re.sub(r"^delay_ratio_max = .*$", 'delay_ratio_max = "fast"', text, flags=re.M))
    line = next(n for n, l in enumerate(text.splitlines(), 1) if l.startswith("delay_ratio_max"))
    with pytest.raises(InputError, match=rf"targets\.toml: line {line}: \[cells\] delay_ratio_max = 'fast' is not a number"):
        read_targets(path)
    path.write_text(re.sub(r"^cores = .*\n", "", text, flags=re.M))
    with pytest.raises(InputError, match=r"targets\.toml: \[ci\] cores missing"):
        read_targets(path)
    path.write_text(re.sub(r"^3 = .*$", "3 = 7", text, flags=re.M))
    with pytest.raises(InputError, match=r"targets\.toml: line \d+: \[labs\] 3 = 7 is not a text"):
        read_targets(path)


def test_the_list_stops_with_one_line_when_its_targets_cannot_be_read(tmp_path, monkeypatch, capsys):
    path = _copy(tmp_path, TARGETS)
    damage(path, "truncated", "")
    monkeypatch.setattr(unmet, "targets", lambda: read_targets(path))
    assert cli.main(["unmet", "--check"]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and re.fullmatch(r"splab130 unmet: error: .*targets\.toml: cut short: no \[end\] table.*",
                                          err[0]), err


@pytest.mark.garbled("splab130.unmet.planned", "removed", "truncated", "garbled")
@pytest.mark.parametrize("kind", ["removed", "truncated", "garbled"])
def test_planned_damaged_is_refused(tmp_path, kind):
    path = _copy(tmp_path, unmet.PLANNED)
    damage(path, kind, r"^names = \[\"dfxtp_2\"")
    with pytest.raises(InputError, match=TOML_WHY[kind].format(r"planned\.toml")):
        unmet.planned(path)


def test_planned_entries_garbled_are_refused(tmp_path):
    path = _copy(tmp_path, unmet.PLANNED)
    text = path.read_text()
    path.write_text(text.replace('names = ["ss_n40C_1v60"', 'names = "ss_n40C_1v60" #', 1))
    with pytest.raises(InputError, match=r"planned\.toml: line \d+: \[\[corners\]\] names = 'ss_n40C_1v60' is not a list"):
        unmet.planned(path)
    path.write_text(re.sub(r'^path = "src/splab130/platform"\n', "", text, flags=re.M))
    with pytest.raises(InputError, match=r"planned\.toml: a \[\[items\]\] without its path"):
        unmet.planned(path)


DISPUTE = """[[entry]]
cell = "splab130__x"
corner = "tt"
entry = "Y<-A cell_rise (0.1 ns, 0.005)"
reason = "the bench's window is too short"

[end]
"""


@pytest.mark.garbled("splab130.unmet.disputes", "removed", "truncated", "garbled")
@pytest.mark.parametrize("kind", ["removed", "truncated", "garbled"])
def test_disputes_damaged_are_refused(tmp_path, kind):
    path = tmp_path / "disputes.toml"
    path.write_text(DISPUTE)
    assert [e["cell"] for e in unmet.disputes(path)] == ["splab130__x"]
    damage(path, kind, r"^reason = ")
    with pytest.raises(InputError, match=TOML_WHY[kind].format(r"disputes\.toml")):
        unmet.disputes(path)


def test_dispute_entries_garbled_are_refused(tmp_path):
    path = tmp_path / "disputes.toml"
    path.write_text(DISPUTE.replace('reason = "the bench\'s window is too short"\n', ""))
    with pytest.raises(InputError, match=r"disputes\.toml: an \[\[entry\]\] without its reason"):
        unmet.disputes(path)
    path.write_text(DISPUTE.replace('corner = "tt"', "corner = 25"))
    with pytest.raises(InputError, match=r"disputes\.toml: line 3: \[\[entry\]\] corner = 25 is not a text"):
        unmet.disputes(path)


@pytest.mark.garbled("splab130.unmet.signoff_corners", "removed", "truncated", "garbled")
@pytest.mark.parametrize("kind,why", [("removed", r"signoff\.toml: missing$"),
                                      ("truncated", r"signoff\.toml: no \[\[corners\]\] \(cut short\?\)"),
                                      ("garbled", r"signoff\.toml: not TOML: .*\(at line \d+")])
def test_signoff_corners_damaged_are_refused(tmp_path, kind, why):
    from splab130.pnr.signoff import SPEC_FILE
    path = _copy(tmp_path, SPEC_FILE)
    assert unmet.signoff_corners(path) == [("tt", "nom"), ("ss", "max"), ("ff", "min")]
    damage(path, kind, r'^rc = "max"')
    with pytest.raises(InputError, match=why):
        unmet.signoff_corners(path)


# ---------------------------------------------------------------- the committed Liberty

@pytest.mark.garbled("splab130.unmet.liberty_cells", "removed", "truncated", "garbled")
@pytest.mark.parametrize("kind,why", [("removed", r"\.lib: missing$"),
                                      ("truncated", r"\.lib: cut short or garbled: \d+ group\(s\) left open"),
                                      ("garbled", r"\.lib: line \d+: a '\}' that closes no group \(garbled\)")])
def test_liberty_damaged_is_refused(tmp_path, kind, why):
    path = _copy(tmp_path, sorted((ROOT / "views" / "lib").glob("*.lib"))[0])
    assert "splab130__inv_1" in unmet.liberty_cells(path)
    damage(path, kind, r'^\s*cell \(\s*"?splab130__inv_1')
    with pytest.raises(InputError, match=why):
        unmet.liberty_cells(path)


def test_liberty_unreadable_is_a_row_and_builds_nothing(tmp_path):
    """A committed Liberty cut short: a row naming it, and its corner is not built."""
    from splab130.characterize.engine import CONFIG
    tt = CONFIG["corners"]["tt"]["lib_name"]
    lib = tmp_path / "views" / "lib" / f"{tt}.lib"
    lib.parent.mkdir(parents=True)
    lib.write_text('library (x) {\n  cell ("splab130__inv_1") {\n    area : 3.75;\n  }\n}\n')
    plan = {"corners": [{"goal": "g", "names": [tt.split("__", 1)[1]]}]}
    assert unmet.planned_rows(plan, tmp_path) == []
    damage(lib, "truncated", "")
    assert [(r.what, r.measured) for r in unmet.planned_rows(plan, tmp_path)] == [
        (f"views/lib/{tt}.lib", f"not measured: {lib}: cut short or garbled: 2 group(s) left open at its end"),
        (f"corner {tt.split('__', 1)[1]}", "not built")]
