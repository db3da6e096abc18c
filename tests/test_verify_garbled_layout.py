"""The layout checks' readers refuse output that is missing, cut short or garbled, and say why.

Each reader gets real output: the tool runs once per module on a built cell (a met1 spacing cut in
the DRC contexts, so both DRC reports hold errors; the inverter's extraction and LVS; a failing
antenna case for Magic's antennacheck), and each test damages a copy (tests/garble.py). The KLayout
check is also run against stand-in `klayout` programs that exit 1 or leave no completion line, and
the template check with Magic off PATH.
"""
from __future__ import annotations

import shutil
import sys
from pathlib import Path

import pytest

from garble import damage, garbled_text, truncated_text
from test_house_negative_tests import path_without
from verify_fixtures import subjects  # noqa: F401  (fixture)
from verify_twins import spacing_cut

from splab130.errors import ToolError
from splab130.verify import klayout_drc
from splab130.verify.antenna import magic_antenna, read_antennacheck
from splab130.verify.context import build_contexts
from splab130.verify.extract import aliases, extract, read_netlist
from splab130.verify.klayout_drc import DONE, check_klayout_drc, read_lyrdb, run_klayout_drc
from splab130.verify.lvs import read_lvs, run_lvs
from splab130.verify.magic_drc import read_magic_drc, run_magic_drc
from splab130.verify.runner import check_cell
from splab130.verify.template_check import check_template


# ---------------------------------------------------------------- real output, once per module

@pytest.fixture(scope="module")
def drc(subjects, tmp_path_factory) -> dict:
    """Both DRC tools' output on the inverter with a met1 spacing cut, in the check's contexts."""
    work = tmp_path_factory.mktemp("garbled_drc")
    s = subjects["inv"]
    twin = spacing_cut(s["gds"], s["cell"], work / "cut.gds")
    ctx = build_contexts(twin, s["cell"], work / "context", subjects["tap"]["gds"])
    magic = run_magic_drc(ctx, work / "magic")
    errors = run_klayout_drc(ctx, work / "klayout")
    assert magic["errors"] and errors, "the spacing cut shows in neither tool: nothing to damage"
    return {"ctx": ctx, "magic_log": (work / "magic" / "magic_drc.log").read_text(), "magic": magic,
            "lyrdb": work / "klayout" / "klayout_drc.lyrdb", "klayout": errors}


@pytest.fixture(scope="module")
def extraction(subjects, tmp_path_factory) -> dict:
    """Magic's plain extraction of the inverter and of the tap (whose wells Magic merges into its
    rails), and netgen's LVS of the inverter."""
    work = tmp_path_factory.mktemp("garbled_extract")
    inv, tap = subjects["inv"], subjects["tap"]
    net = extract(inv["gds"], inv["cell"], inv["cdl"], work / "inv")
    tap_net = extract(tap["gds"], tap["cell"], tap["cdl"], work / "tap")
    run_lvs(net, inv["cell"], inv["cdl"], work / "inv")
    return {"netlist": net, "cell": inv["cell"], "tap_log": (tap_net.parent / "extract.log").read_text(),
            "report": work / "inv" / "lvs" / "lvs.txt", "json": work / "inv" / "lvs" / "lvs.json"}


@pytest.fixture(scope="module")
def antenna_log(tmp_path_factory) -> str:
    """Magic's antennacheck on an li1 wire one grid step over its limit (one violation)."""
    from cases.antenna_shapes import step_case
    work = tmp_path_factory.mktemp("garbled_antenna")
    gds, name = step_case("li1", False)
    found = magic_antenna(gds, name, work)
    assert not found.get("error") and found["violations"], found
    return (work / "antenna.log").read_text()


def _copy(src: Path, tmp_path: Path) -> Path:
    dst = tmp_path / src.name
    shutil.copyfile(src, dst)
    return dst


# ---------------------------------------------------------------- Magic DRC

def test_magic_drc_output_read_whole(drc):
    again = read_magic_drc(drc["magic_log"], drc["ctx"])
    assert again["count"] == drc["magic"]["count"] > 0
    assert {e[0] for e in again["errors"]} == {"met1.2"}


@pytest.mark.garbled("splab130.verify.magic_drc.read_magic_drc", "removed", "truncated")
@pytest.mark.parametrize("kind", ["removed", "truncated"])
def test_magic_drc_output_missing_or_cut_is_refused(drc, kind):
    out = "" if kind == "removed" else truncated_text(drc["magic_log"])
    with pytest.raises(ToolError, match=r"magic DRC did not finish \(no 'SPLAB done'"):
        read_magic_drc(out, drc["ctx"])


@pytest.mark.garbled("splab130.verify.magic_drc.read_magic_drc", "garbled")
@pytest.mark.parametrize("line,why", [
    (r"^SPLAB count", r"magic DRC printed no count"),
    (r"^SPLAB scale", r"magic DRC printed no scale"),
    (r"^SPLAB done", r"no 'SPLAB done'"),
    (r"^SPLAB boxes", r"magic DRC printed no boxes"),
    # one error box lost: the tally the script printed after its boxes no longer agrees
    (r"^SPLAB box ", r"listed \d+ error boxes where its tally says \d+")])
def test_magic_drc_output_garbled_is_refused(drc, line, why):
    with pytest.raises(ToolError, match=why):
        read_magic_drc(garbled_text(drc["magic_log"], line), drc["ctx"])


@pytest.mark.parametrize("junk,why", [("SPLAB count many", r"magic DRC count is not a number: 'SPLAB count many'"),
                                      ("SPLAB count ", r"magic DRC count is not a number")])
def test_magic_drc_count_that_is_no_number_is_refused(drc, junk, why):
    with pytest.raises(ToolError, match=why):
        read_magic_drc(garbled_text(drc["magic_log"], r"^SPLAB count", junk), drc["ctx"])


def test_magic_drc_box_line_unreadable_is_refused(drc):
    out = garbled_text(drc["magic_log"], r"^SPLAB box ", "SPLAB box 10 20 x 40 | Metal1 spacing (met1.2)")
    with pytest.raises(ToolError, match=r"box line unreadable: 'SPLAB box 10 20 x 40"):
        read_magic_drc(out, drc["ctx"])


# ---------------------------------------------------------------- KLayout's report database

def test_lyrdb_read_whole(drc, tmp_path):
    assert read_lyrdb(_copy(drc["lyrdb"], tmp_path), drc["ctx"]) == drc["klayout"]


@pytest.mark.garbled("splab130.verify.klayout_drc.read_lyrdb", "removed", "truncated", "garbled")
@pytest.mark.parametrize("kind,line,why", [
    ("removed", "", r"klayout wrote no klayout_drc\.lyrdb"),
    ("truncated", "", r"klayout report klayout_drc\.lyrdb unreadable"),
    ("garbled", r"^\s*<items>", r"klayout report klayout_drc\.lyrdb unreadable: mismatched tag"),
    ("garbled", r"^\s*<category>'", r"klayout_drc\.lyrdb: item 1 has no category"),
    ("garbled", r"^\s*<value>", r"klayout_drc\.lyrdb: item 1 \(m1\.2\) has no readable place")])
def test_lyrdb_damaged_is_refused(drc, tmp_path, kind, line, why):
    report = _copy(drc["lyrdb"], tmp_path)
    damage(report, kind, line)
    with pytest.raises(ToolError, match=why):
        read_lyrdb(report, drc["ctx"])


def test_lyrdb_without_items_is_refused(drc, tmp_path):
    """What a deck that stops before its first item leaves: categories, no <items> element."""
    report = _copy(drc["lyrdb"], tmp_path)
    text = report.read_text()
    report.write_text(text[:text.index("<items>")] + "</report-database>\n")
    with pytest.raises(ToolError, match=r"klayout_drc\.lyrdb has no <items> element"):
        read_lyrdb(report, drc["ctx"])


def test_lyrdb_item_of_an_undeclared_rule_is_refused(drc, tmp_path):
    report = _copy(drc["lyrdb"], tmp_path)
    report.write_text(report.read_text().replace("<category>'m1.2'</category>", "<category>'zz.9'</category>", 1))
    with pytest.raises(ToolError, match=r"item 1 has an undeclared category 'zz\.9'"):
        read_lyrdb(report, drc["ctx"])


# ---------------------------------------------------------------- KLayout stand-ins

STAND_IN = """#!{python}
import sys
from pathlib import Path
report = next(a.split("=", 1)[1] for a in sys.argv if a.startswith("report="))
Path(report).write_bytes(Path({source!r}).read_bytes())
print({said!r})
sys.exit({code})
"""


def _stand_in(tmp_path: Path, monkeypatch, lyrdb: str, said: str, code: int) -> None:
    """A `klayout` first on PATH that writes `lyrdb` where the check asks for its report, prints
    `said` and exits with `code`."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    source = tmp_path / "stand_in.lyrdb"
    source.write_text(lyrdb)
    exe = bin_dir / "klayout"
    exe.write_text(STAND_IN.format(python=sys.executable, source=str(source), said=said, code=code))
    exe.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}:{Path(sys.executable).parent}:/usr/bin:/bin")


def _first_rule_only(text: str) -> str:
    """The lyrdb a deck leaves when it raises after its first rule: that rule's items, no end."""
    head, items = text.split("<items>", 1)
    first = items.split("</item>", 1)[0] + "</item>\n"
    return head + "<items>" + first


@pytest.mark.parametrize("case", ["empty", "cut", "first_rule"])
def test_klayout_that_exits_1_fails_whatever_report_it_left(drc, tmp_path, monkeypatch, case):
    text = drc["lyrdb"].read_text()
    lyrdb = {"empty": "", "cut": text[: len(text) // 2], "first_rule": _first_rule_only(text)}[case]
    _stand_in(tmp_path, monkeypatch, lyrdb, "ERROR: deck raised", 1)
    r = check_klayout_drc(drc["ctx"], "splab130__inv_1", tmp_path / "w")
    assert not r.passed and r.figure == "not run", r.line()
    assert r.error.startswith("klayout exited with code 1"), r.error
    assert "deck raised" in r.error, r.error


def test_klayout_without_its_completion_line_fails(drc, tmp_path, monkeypatch):
    """A whole report and exit 0, but the wrapper's last line never printed: not read."""
    _stand_in(tmp_path, monkeypatch, drc["lyrdb"].read_text(), "release 2024.2.11_01.09", 0)
    r = check_klayout_drc(drc["ctx"], "splab130__inv_1", tmp_path / "w")
    assert not r.passed and r.figure == "not run", r.line()
    assert r.error.startswith(f"klayout did not finish (no '{DONE}' in its output)"), r.error


def test_klayout_with_its_completion_line_is_read(drc, tmp_path, monkeypatch):
    """The same stand-in with the completion line: the report is read and its items counted
    (so the two tests above fail for the exit code and the missing line, not for the stand-in)."""
    _stand_in(tmp_path, monkeypatch, drc["lyrdb"].read_text(), DONE, 0)
    r = check_klayout_drc(drc["ctx"], "splab130__inv_1", tmp_path / "w")
    assert not r.error and not r.passed, r.line()
    assert r.data["count"] == len(drc["klayout"]) > 0


@pytest.mark.uses_klayout
@pytest.mark.parametrize("rules", [0, 1])
def test_kit_deck_that_raises_midway_fails_the_check(drc, tmp_path, monkeypatch, rules):
    """The real KLayout and wrapper on a deck that declares its report, runs `rules` rules and
    raises: KLayout exits 1 and leaves a report with no items or the first rule's, which the check
    does not take for a count."""
    deck = tmp_path / "raises.drc"
    deck.write_text('source($input, $top_cell)\nreport("raises", $report)\n'
                    + 'input(68, 20).space(0.14.um).output("m1.2", "m1.2 : spacing")\n' * rules
                    + 'raise "stopped after %d rules"\n' % rules)
    monkeypatch.setattr(klayout_drc, "DECK", str(deck))
    r = check_klayout_drc(drc["ctx"], "splab130__inv_1", tmp_path / "w")
    assert not r.passed and r.figure == "not run", r.line()
    assert r.error.startswith("klayout exited with code 1"), r.error
    assert f"stopped after {rules} rules" in (tmp_path / "w" / "klayout_drc.log").read_text()
    left = (tmp_path / "w" / "klayout_drc.lyrdb").read_text()
    assert "<items>" in left and ("<item>" in left) is bool(rules), left[-300:]


# ---------------------------------------------------------------- Magic's extracted netlist

def test_netlist_read_whole(extraction):
    ports, elements = read_netlist(extraction["netlist"], extraction["cell"])[extraction["cell"]]
    assert ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"] and len(elements) == 2


@pytest.mark.garbled("splab130.verify.extract.read_netlist", "removed", "truncated", "garbled")
@pytest.mark.parametrize("kind,line,why", [
    ("removed", "", r"no netlist splab130__inv_1\.spice"),
    ("truncated", "", r"stops inside \.subckt splab130__inv_1 \(no \.ends: cut short\)"),
    ("garbled", r"^X0 ", r"unreadable line: '#\?! "),
    ("garbled", r"^\.subckt", r"unreadable line: '#\?! "),
    ("garbled", r"^\.ends", r"unreadable line: '#\?! ")])
def test_netlist_damaged_is_refused(extraction, tmp_path, kind, line, why):
    net = _copy(extraction["netlist"], tmp_path)
    damage(net, kind, line)
    with pytest.raises(ToolError, match=why):
        read_netlist(net, extraction["cell"])


def test_empty_netlist_and_one_of_another_cell_are_refused(extraction, tmp_path):
    net = _copy(extraction["netlist"], tmp_path)
    with pytest.raises(ToolError, match=r"has no \.subckt splab130__other"):
        read_netlist(net, "splab130__other")
    net.write_text("")
    with pytest.raises(ToolError, match=r"netlist splab130__inv_1\.spice is empty"):
        read_netlist(net, extraction["cell"])


def test_tap_merges_read_whole(extraction):
    assert aliases(extraction["tap_log"]) == {"VPWR": "VPB", "VGND": "VNB"}


@pytest.mark.garbled("splab130.verify.extract.aliases", "removed", "truncated", "garbled")
@pytest.mark.parametrize("kind", ["removed", "truncated", "garbled"])
def test_extraction_log_damaged_is_refused(extraction, kind):
    log = extraction["tap_log"]
    out = {"removed": "", "truncated": truncated_text(log),
           "garbled": garbled_text(log, r"^exttospice finished")}[kind]
    with pytest.raises(ToolError, match=r"has no 'exttospice finished\.': ext2spice did not finish"):
        aliases(out)


def test_merged_port_line_of_another_form_is_refused(extraction):
    log = garbled_text(extraction["tap_log"], r"electrically shorted",
                       'Warning:  Ports "VPB" and VPWR are electrically shorted.')
    with pytest.raises(ToolError, match=r"unreadable merged-port line: 'Warning:  Ports \"VPB\" and VPWR"):
        aliases(log)


# ---------------------------------------------------------------- netgen

def test_lvs_output_read_whole(extraction):
    text, data = read_lvs(extraction["report"], extraction["json"])
    assert "Final result: Circuits match uniquely." in text and data[-1]["name"] == [extraction["cell"]] * 2


@pytest.mark.garbled("splab130.verify.lvs.read_lvs", "removed", "truncated", "garbled")
@pytest.mark.parametrize("which,kind,line,why", [
    ("report", "removed", "", r"netgen wrote no lvs\.txt"),
    ("json", "removed", "", r"netgen wrote no lvs\.json"),
    ("report", "truncated", "", r"lvs\.txt has no 'Final result:' line: the comparison did not finish"),
    ("json", "truncated", "", r"netgen JSON lvs\.json unreadable"),
    ("report", "garbled", r"^Final result", r"lvs\.txt has no 'Final result:' line"),
    ("json", "garbled", r'"badnets"', r"netgen JSON lvs\.json unreadable")])
def test_lvs_output_damaged_is_refused(extraction, tmp_path, which, kind, line, why):
    report, js = _copy(extraction["report"], tmp_path), _copy(extraction["json"], tmp_path)
    damage(report if which == "report" else js, kind, line)
    with pytest.raises(ToolError, match=why):
        read_lvs(report, js)


def test_lvs_json_that_is_no_list_of_circuits_is_refused(extraction, tmp_path):
    report, js = _copy(extraction["report"], tmp_path), _copy(extraction["json"], tmp_path)
    js.write_text("[]\n")
    with pytest.raises(ToolError, match=r"lvs\.json is not a list of circuit records"):
        read_lvs(report, js)


# ---------------------------------------------------------------- Magic's antennacheck

def test_antennacheck_read_whole(antenna_log):
    (v,) = read_antennacheck(antenna_log)
    assert v["layer"] == "li1" and v["magic_ratio"] > v["magic_limit"] and len(v["gate"]) == 4


@pytest.mark.garbled("splab130.verify.antenna.read_antennacheck", "removed", "truncated")
@pytest.mark.parametrize("kind", ["removed", "truncated"])
def test_antennacheck_missing_or_cut_is_refused(antenna_log, kind):
    out = "" if kind == "removed" else truncated_text(antenna_log)
    with pytest.raises(ToolError, match=r"magic antennacheck did not (start|finish) \(no '(Running antenna checks|antennacheck finished)\.'\)"):
        read_antennacheck(out)


@pytest.mark.garbled("splab130.verify.antenna.read_antennacheck", "garbled")
@pytest.mark.parametrize("line,why", [
    (r"^Antenna violation detected", r"printed a line this check cannot read: '#\?! "),
    (r"^Effective antenna ratio", r"violation at plane locali is not whole: '#\?! .*' where its ratio line belongs"),
    (r"^Gate rect", r"violation at plane locali is not whole: '#\?! .*' where its gate rect line belongs"),
    (r"^antennacheck finished", r"did not finish \(no 'antennacheck finished\.'\)"),
    (r"^SPLAB done", r"stopped after antennacheck \(no 'SPLAB done'\)")])
def test_antennacheck_garbled_is_refused(antenna_log, line, why):
    with pytest.raises(ToolError, match=why):
        read_antennacheck(garbled_text(antenna_log, line))


def test_antennacheck_on_a_plane_the_table_does_not_know_is_refused(antenna_log):
    out = garbled_text(antenna_log, r"^Antenna violation detected", "Antenna violation detected at plane metal9")
    with pytest.raises(ToolError, match=r"reports plane 'metal9', which no layer of the antenna table maps to"):
        read_antennacheck(out)


def test_unreadable_antennacheck_fails_the_antenna_check(tmp_path, monkeypatch):
    """Through the check: Magic's output that the reader refuses is an error of the check, not a
    pass (its own computation passes this case)."""
    from cases.antenna_shapes import step_case
    from splab130.verify import antenna
    gds, name = step_case("li1", True)
    monkeypatch.setattr(antenna.tools, "magic", lambda *a, **k: "Running antenna checks.\nsomething new\n"
                                                                 "antennacheck finished.\nSPLAB done\n")
    r = antenna.check_layer(gds, name, "li1", tmp_path)
    assert not r.passed and r.error, r.line()
    assert "cannot read: 'something new'" in r.error, r.error


# ---------------------------------------------------------------- the template check's devices

def test_template_fails_when_magic_is_off_path(subjects, tmp_path, monkeypatch):
    """With Magic missing, LVS fails for it and so does the template check, which cannot see the
    cell's devices without the extraction, rather than passing on its layers alone."""
    monkeypatch.setenv("PATH", path_without("magic", tmp_path / "bin"))
    s = subjects["inv"]
    res = {r.check: r for r in check_cell(s["gds"], s["cell"], s["data"], tmp_path / "w", checks=["lvs", "template"],
                                          cdl=s["cdl"], tap_gds=subjects["tap"]["gds"])}
    assert not res["lvs"].passed and "magic not found on PATH" in res["lvs"].error, res["lvs"].line()
    t = res["template"]
    assert not t.passed, t.line()
    assert t.error == "devices not checked: extraction failed: magic not found on PATH", t.line()
    assert "devices: devices not checked: extraction failed: magic not found on PATH" in t.details


def test_template_without_a_cdl_fails_naming_it(subjects, tmp_path):
    import tomllib
    s = subjects["inv"]
    data = tomllib.loads(Path(s["data"]).read_text())     # the TOML alone: no CDL found beside it
    assert "cdl" not in data
    (t,) = check_cell(s["gds"], s["cell"], data, tmp_path / "w", checks=["template"],
                      tap_gds=subjects["tap"]["gds"])
    assert not t.passed and t.error == "devices not checked: no CDL given to extract against", t.line()


def test_template_with_a_garbled_netlist_fails_naming_the_line(subjects, extraction, tmp_path):
    s = subjects["inv"]
    net = _copy(extraction["netlist"], tmp_path)
    damage(net, "garbled", r"^X1 ")
    t = check_template(s["gds"], s["cell"], s["data"], net)
    assert not t.passed and t.figure == "not run", t.line()
    assert "unreadable line: '#?! " in t.error, t.error


def test_template_reads_the_devices_of_a_whole_netlist(subjects, extraction, tmp_path):
    """The same check on the intact netlist passes, and a device swapped for another model fails
    by name (the devices part reads the netlist, it is not a formality)."""
    s = subjects["inv"]
    assert check_template(s["gds"], s["cell"], s["data"], extraction["netlist"]).passed
    net = _copy(extraction["netlist"], tmp_path)
    net.write_text(net.read_text().replace("sky130_fd_pr__nfet_01v8 ", "sky130_fd_pr__nfet_01v8_lvt ", 1))
    t = check_template(s["gds"], s["cell"], s["data"], net)
    assert not t.passed and not t.error, t.line()
    assert "devices: device sky130_fd_pr__nfet_01v8_lvt is not a template device" in t.details, t.details
