"""The block's readers refuse what they cannot read: the stand-in block's OpenROAD log (the detailed
router's figures, its last stage line), its DEF, Magic's DRC count, KLayout's report database,
Magic's extraction, netgen's report and OpenROAD's check_antennas -verbose report; OpenROAD's
pin-access count; the Liberty checks' OpenSTA and Yosys logs.

Each reads what the real tool wrote in this test session: conftest's stand-in block (routed: the
block's own run, then Magic and KLayout on a copy of its GDS with a met1 sliver, and check_antennas
-verbose on its database), and small runs here (Yosys and OpenSTA on the committed Liberty,
OpenROAD's pin access on two kit cells); once whole and once damaged each way of tests/garble.py.
A stand-in tool first on PATH shows the flow's own call reading through the reader. The readers of
the synthesized block's outputs (OpenSTA, Yosys's stat, the step logs, report_area_line,
check_antennas's sign-off counts, SPEF, SDC, the routed netlist) are tested on the gcd flow's run
in test_pnr_flow_garbled.py."""
from __future__ import annotations

import functools
import json
import re
import shutil
from pathlib import Path

import pytest

from splab130.characterize import libparse, stacheck
from splab130.errors import ToolError
from splab130.pnr import antenna_cross, checks, flow_report, library, merge, pin_access, route

from garble import KINDS, damage, garbled_text, stand_in, truncated_text
from pnr_helpers import add_sliver
from views_fixtures import LIBS

TOP = "splab130_block"
# the tests that read conftest's stand-in block (routed) share its one run on one worker
STANDIN = pytest.mark.xdist_group("standin_block")


def text_of(text: str, kind: str | None = None, pattern: str = "") -> str:
    """A tool's output as it printed it, or damaged one way (removed: nothing printed)."""
    return {None: text, "removed": "", "truncated": truncated_text(text),
            "garbled": garbled_text(text, pattern) if kind == "garbled" else ""}[kind]


def copy_of(tmp_path: Path, src: Path, kind: str | None = None, pattern: str = "") -> Path:
    """A file a tool wrote, copied into tmp_path under its own name, damaged one way if a kind is given."""
    path = tmp_path / src.name
    shutil.copy(src, path)
    if kind:
        damage(path, kind, pattern)
    return path


def router_lines(text: str) -> dict:
    """The detailed router's figures as its log prints them, read here line by line: the first
    run's violation count after each iteration, the runs after it (antenna repair), the totals
    printed after the last 'Complete detail routing', the CPU time after each."""
    runs = text.split("[INFO DRT-0194] Start detail routing.")[1:]
    assert runs, "the log holds a detailed routing run"
    first = runs[0].split("[INFO DRT-0198] Complete detail routing.")[0]
    after = text.split("[INFO DRT-0198] Complete detail routing.")[1:]
    last = after[-1]
    cpu = [re.search(r"cpu time = (\d+):(\d+):(\d+)", a).groups() for a in after]
    return {"iterations": len(re.findall(r"Start \d+\w\w [\w ]+ iteration\.", first)),
            "violations": [int(n) for n in re.findall(r"Number of violations = (\d+)\.", first)],
            "reroutes": len(runs) - 1,
            "violations_left": int(re.findall(r"Number of violations = (\d+)\.", runs[-1])[-1]),
            "wire_um": float(re.search(r"Total wire length = ([\d.]+) um\.", last).group(1)),
            "vias": int(re.search(r"Total number of vias = (\d+)\.", last).group(1)),
            "cpu_s": sum(int(h) * 3600 + int(m) * 60 + int(s) for h, m, s in cpu)}


# ------------------------------------------------------------------------------ Yosys's stat (Liberty check)
ONE_GATE = "module t (a, b, y);\n  input a, b;\n  output y;\n  assign y = a & ~b;\nendmodule\n"


@pytest.fixture(scope="module")
def yosys_log(tmp_path_factory) -> str:
    """Yosys's log of the Liberty check's kind of script on a one-gate design mapped onto the
    committed tt Liberty, ending in stat -liberty."""
    work = tmp_path_factory.mktemp("yosys_stat")
    (work / "t.v").write_text(ONE_GATE)
    lib = LIBS["tt"].resolve()
    problems, out = stacheck.yosys(f"read_liberty -lib {lib}\nread_verilog t.v\nsynth -top t\n"
                                   f"abc -liberty {lib}\nopt_clean\nstat -liberty {lib}\n", work)
    assert problems == [], problems
    return out


def test_liberty_check_yosys_log_reads_whole(yosys_log):
    assert stacheck.yosys_problems(yosys_log, liberty=True) == []
    # a larger design's area as Yosys prints it (gcd: "262 2.63E+03 cells")
    line = next(l for l in yosys_log.splitlines() if re.fullmatch(r"\s+1\s+[\d.]+ cells", l))
    assert stacheck.yosys_problems(yosys_log.replace(line, "      262 2.63E+03 cells"), liberty=True) == []


@pytest.mark.garbled("splab130.characterize.stacheck.yosys_problems", "removed", "truncated", "garbled")
@pytest.mark.parametrize("kind,why", [("removed", r"yosys stopped before the end"),
                                      ("truncated", r"yosys stopped before the end"),
                                      ("garbled", r"yosys's stat printed no cell count")])
def test_liberty_check_yosys_log_damaged_fails(yosys_log, kind, why):
    problems = stacheck.yosys_problems(text_of(yosys_log, kind, r"^\s+1\s+[\d.]+ cells$"), liberty=True)
    assert any(re.search(why, p) for p in problems), problems


def test_liberty_check_yosys_requires_its_stat(yosys_log, tmp_path, monkeypatch):
    """A stand-in Yosys whose log ends well but holds no stat (the script's stat lost): a problem,
    where the check used to see none."""
    log = tmp_path / "log.txt"
    log.write_text("".join(l for l in yosys_log.splitlines(keepends=True)
                           if not re.match(r"\s+\d+\s+([\d.]+\s+)?cells$|\s+Chip area", l)))
    stand_in(tmp_path, monkeypatch, "yosys", f"cat {log}\n")
    problems, _ = stacheck.yosys("stat -liberty x.lib\n", tmp_path / "run")
    assert "yosys's stat printed no cell count" in " ".join(problems), problems
    assert "yosys's stat printed no chip area" in " ".join(problems), problems


def test_liberty_check_yosys_exit_is_a_problem(tmp_path, monkeypatch):
    """Yosys exits 1 at an ERROR of its script: the check reports the exit and the ERROR line."""
    stand_in(tmp_path, monkeypatch, "yosys", "echo 'ERROR: Found 1 unproven $assert cells.'\nexit 1\n")
    problems, out = stacheck.yosys("stat\n", tmp_path / "run")
    assert problems[0] == "yosys exited with code 1" and "ERROR: Found 1 unproven $assert cells." in problems


# ------------------------------------------------------------------------------ OpenSTA's paths (Liberty check)
@pytest.fixture(scope="module")
def sta_paths(tmp_path_factory) -> tuple[str, list[tuple[str, str]]]:
    """OpenSTA's report of a path through every timed cell of the committed tt Liberty, and the
    (instance, output) pairs it was asked for."""
    problems, out = stacheck.sta_paths(LIBS["tt"], tmp_path_factory.mktemp("sta_paths"))
    assert problems == [], problems
    through = stacheck.instance_netlist(libparse.read_library(LIBS["tt"]))[1]
    assert len(through) >= 2
    return out, through


def test_liberty_check_sta_paths_read_whole(sta_paths):
    out, through = sta_paths
    assert stacheck.path_problems(out, through) == []
    assert out.count("slack (MET)") + out.count("slack (VIOLATED)") == len(through)


@pytest.mark.garbled("splab130.characterize.stacheck.path_problems", "removed", "truncated", "garbled")
@pytest.mark.parametrize("kind", KINDS)
def test_liberty_check_sta_paths_damaged_fail(sta_paths, kind):
    """Removed: no first section; truncated: no last line; garbled: the last path's heading."""
    out, through = sta_paths
    (i0, p0), (i1, p1) = through[0], through[-1]
    why = {"removed": rf"no section 'SPLAB path {i0}/{p0}'", "truncated": r"sta stopped before the end",
           "garbled": rf"no section 'SPLAB path {i1}/{p1}'"}[kind]
    problems = stacheck.path_problems(text_of(out, kind, rf"^SPLAB path {i1}/{p1}$"), through)
    assert any(re.search(why, p) for p in problems), problems


def test_liberty_check_path_without_its_slack_fails(sta_paths):
    out, through = sta_paths
    inst, pin = through[-1]
    head, rest = out.split(f"SPLAB path {inst}/{pin}\n")
    section, tail = rest.split("SPLAB ", 1)
    cut = re.sub(r"^\s*-?[\d.]+\s+slack \((MET|VIOLATED)\)\s*\n", "", section, flags=re.M)
    assert cut != section
    text = f"{head}SPLAB path {inst}/{pin}\n{cut}SPLAB {tail}"
    assert stacheck.path_problems(text, through) == [f"no slack of the path through {inst}/{pin}"]


# ------------------------------------------------------------------------------ the block's OpenROAD log
@STANDIN
def test_detailed_route_figures_read_whole(routed):
    work, _ = routed
    text = (work / "openroad.log").read_text()
    r = route.detail_route_figures(text, "log")
    assert r == router_lines(text)
    assert r["iterations"] == len(r["violations"]) and r["violations_left"] == 0 and r["wire_um"] > 0 and r["vias"] > 0


@STANDIN
@pytest.mark.garbled("splab130.pnr.route.detail_route_figures", "removed", "truncated", "garbled")
@pytest.mark.parametrize("kind", KINDS)
def test_detailed_route_figures_damaged_are_refused(routed, kind):
    """Truncated: the log's first half, which stops before the routing starts or completes;
    garbled: the first iteration's violation count (the iterations then outnumber the counts)."""
    work, _ = routed
    text = (work / "openroad.log").read_text()
    n = router_lines(text)["iterations"]
    started = "[INFO DRT-0194] Start detail routing." in truncated_text(text)
    why = {"removed": r"detailed routing did not start",
           "truncated": r"detailed routing did not complete: 1 runs started, 0 'Complete detail routing'"
                        if started else r"detailed routing did not start",
           "garbled": rf"detailed routing: {n - 1} violation counts for {n} iterations"}[kind]
    with pytest.raises(ToolError, match=why):
        route.detail_route_figures(text_of(text, kind, r"Number of violations = \d+\."), "log")


@STANDIN
def test_routing_without_its_completion_line_is_refused(routed):
    work, _ = routed
    text = (work / "openroad.log").read_text()
    cut = text[:text.index("[INFO DRT-0198] Complete detail routing.")]
    with pytest.raises(ToolError, match=r"detailed routing did not complete: 1 runs started, 0 'Complete detail routing'"):
        route.detail_route_figures(cut, "log")


@STANDIN
def test_block_route_log_reads_whole(routed):
    work, _ = routed
    text = (work / "openroad.log").read_text()
    assert route.routed_log(text, work / "openroad.log") == router_lines(text)


@STANDIN
@pytest.mark.garbled("splab130.pnr.route.routed_log", "removed", "truncated", "garbled")
@pytest.mark.parametrize("kind", KINDS)
def test_block_route_log_damaged_is_refused(routed, kind):
    work, _ = routed
    text = (work / "openroad.log").read_text()
    with pytest.raises(ToolError, match=r"openroad did not finish \(no '\[stage\] write ' in its output\)"):
        route.routed_log(text_of(text, kind, r"^\[stage\] write "), work / "openroad.log")


def test_a_routing_figure_not_measured_is_said_so():
    """A route in reports/routing.json without a figure (an older run's null): the routing table
    says 'not measured' and the target is named undecided, never skipped as if met."""
    route_figures = {"iterations": 1, "violations": [0], "reroutes": 0, "wall_s": 9.0, "vias": 10}
    data = {"gcd": {"ours": {"library": "splab130", "route": {**route_figures, "wire_um": 120.0, "cpu_s": None}},
                    "kit": {"library": "sky130_fd_sc_hd", "route": {**route_figures, "wire_um": 100.0, "cpu_s": 3}}}}
    assert flow_report.routing_unmeasured(data) == [("gcd", "splab130", "detailed routing CPU time", "not measured")]
    lines = "\n".join(flow_report.routing_lines(data))
    assert "| not measured | 120 |" in lines
    assert "- gcd: detailed routing CPU time on splab130 not measured: its target is undecided" in lines
    assert [v[1] for v in flow_report.routing_verdicts(data)] == ["routed wire length"]


# ------------------------------------------------------------------------------ the routed DEF (merge)
def components(def_path: Path) -> int:
    """The component count the DEF declares."""
    return int(re.search(r"^COMPONENTS (\d+) ;", def_path.read_text(), re.M).group(1))


@STANDIN
def test_routed_def_merges_whole(routed, tmp_path):
    import klayout.db as kdb
    work, _ = routed
    gds = merge.merge(library.standin(tmp_path), copy_of(tmp_path, work / f"{TOP}.def"), TOP, tmp_path / "b.gds")
    ly = kdb.Layout()
    ly.read(str(gds))
    placed = sum(i.size() for i in ly.cell(TOP).each_inst() if not i.cell.name.startswith("VIA_"))
    assert placed == components(work / f"{TOP}.def") > 0


@STANDIN
@pytest.mark.garbled("splab130.pnr.merge.merge", "removed", "truncated", "garbled")
@pytest.mark.parametrize("kind", KINDS)
def test_routed_def_damaged_is_refused(routed, tmp_path, kind):
    """Garbled: a component's line (KLayout reads the junk line, a '#', as a comment and drops the cell)."""
    work, _ = routed
    n = components(work / f"{TOP}.def")
    why = {"removed": rf"openroad write_def wrote no {TOP}\.def",
           "truncated": rf"did not finish {TOP}\.def \(no 'END DESIGN'",
           "garbled": rf"{TOP}\.def declares {n} components, KLayout placed {n - 1}"}[kind]
    path = copy_of(tmp_path, work / f"{TOP}.def", kind, r"^\s+- u0_inv_1 ")
    with pytest.raises(ToolError, match=why):
        merge.merge(library.standin(tmp_path), path, TOP, tmp_path / "b.gds")


@STANDIN
def test_routed_def_klayout_cannot_read_is_refused(routed, tmp_path):
    work, _ = routed
    path = copy_of(tmp_path, work / f"{TOP}.def")
    path.write_text(path.read_text().replace("END NETS", "NETS END"))
    with pytest.raises(ToolError, match=rf"KLayout cannot read {TOP}\.def: Expected token"):
        merge.merge(library.standin(tmp_path), path, TOP, tmp_path / "b.gds")


# ------------------------------------------------------------------------------ Magic DRC and KLayout on a sliver
@pytest.fixture(scope="module")
def sliver(routed, tmp_path_factory) -> Path:
    """Magic's full DRC and the kit's KLayout deck on a copy of the stand-in block's GDS with a met1
    square far under met1's minimum width and area (test_pnr_block's sliver): outputs that name
    rules. The folder holding magic_drc/magic_drc.log and klayout_drc/klayout_drc.lyrdb."""
    work, _ = routed
    out = tmp_path_factory.mktemp("sliver")
    add_sliver(work / f"{TOP}.gds", out / "sliver.gds")
    for fn in (checks.magic_drc, checks.klayout_drc):
        r = fn(out / "sliver.gds", TOP, out / fn.__name__, 300)
        assert not r.passed and not r.error and r.data["count"] > 0, r
    return out


@STANDIN
def test_magic_drc_count_reads_whole(sliver):
    text = (sliver / "magic_drc" / "magic_drc.log").read_text()
    n, rules = checks.drc_count(text, Path("magic_drc.log"))
    assert n == int(re.search(r"^DRC_COUNT (\d+)$", text, re.M).group(1)) > 0
    assert rules == [(int(k), why) for k, why in re.findall(r"^DRC_RULE (\d+) (.+)$", text, re.M)]
    assert {re.search(r"\((met1\.\d+)\)$", why).group(1) for _, why in rules} == {"met1.1", "met1.6"}, rules


@STANDIN
@pytest.mark.garbled("splab130.pnr.checks.drc_count", "removed", "truncated", "garbled")
@pytest.mark.parametrize("kind,why", [("removed", r"magic drc (did not finish|printed nothing)"),
                                      ("truncated", r"magic drc did not finish \(no 'DRC_DONE'"),
                                      ("garbled", r"magic printed no DRC count")])
def test_magic_drc_count_damaged_is_refused(sliver, kind, why):
    text = (sliver / "magic_drc" / "magic_drc.log").read_text()
    with pytest.raises(ToolError, match=why):
        checks.drc_count(text_of(text, kind, r"^DRC_COUNT "), Path("magic_drc.log"))


@STANDIN
def test_magic_drc_count_its_rules_contradict_is_refused(sliver):
    text = (sliver / "magic_drc" / "magic_drc.log").read_text()
    n = int(re.search(r"^DRC_COUNT (\d+)$", text, re.M).group(1))
    listed = text.count("\nDRC_RULE ")
    no_rules = "".join(l for l in text.splitlines(keepends=True) if not l.startswith("DRC_RULE"))
    with pytest.raises(ToolError, match=rf"counted {n} DRC errors but listed 0 rules"):
        checks.drc_count(no_rules, Path("magic_drc.log"))
    # a zero count over listed rules: the count line read from another run
    with pytest.raises(ToolError, match=rf"counted 0 DRC errors but listed {listed} rules"):
        checks.drc_count(text.replace(f"DRC_COUNT {n}\n", "DRC_COUNT 0\n"), Path("magic_drc.log"))


def test_magic_drc_output_without_its_end_is_no_pass(tmp_path, monkeypatch):
    """A stand-in Magic that prints a clean count and stops before the rule list's end: the check
    has no verdict, where it used to pass on the count alone."""
    stand_in(tmp_path, monkeypatch, "magic", "echo 'DRC_COUNT 0'\n")
    gds = tmp_path / "block.gds"
    gds.write_bytes(b"")
    r = checks.magic_drc(gds, TOP, tmp_path / "drc", 30)
    assert not r.passed and re.search(r"magic drc did not finish \(no 'DRC_DONE'", r.error), r


@STANDIN
def test_lyrdb_reads_whole(sliver, tmp_path):
    src = sliver / "klayout_drc" / "klayout_drc.lyrdb"
    counts = checks.lyrdb_counts(copy_of(tmp_path, src), TOP)
    assert set(counts) == {"m1.1", "m1.6"} and sum(counts.values()) == src.read_text().count("<item>"), counts


@STANDIN
@pytest.mark.garbled("splab130.pnr.checks.lyrdb_counts", "removed", "truncated", "garbled")
@pytest.mark.parametrize("kind,why", [("removed", r"klayout wrote no klayout_drc\.lyrdb"),
                                      ("truncated", r"klayout_drc\.lyrdb is not whole XML"),
                                      ("garbled", r"klayout_drc\.lyrdb is not whole XML")])
def test_lyrdb_damaged_is_refused(sliver, tmp_path, kind, why):
    with pytest.raises(ToolError, match=why):
        checks.lyrdb_counts(copy_of(tmp_path, sliver / "klayout_drc" / "klayout_drc.lyrdb", kind, r"^ <items>"), TOP)


@STANDIN
def test_lyrdb_without_items_or_of_another_cell_is_refused(sliver, tmp_path):
    """Well-formed XML that is no whole report of this block: no <items> section (which read as 0
    errors), another top cell, an item of a rule the report does not declare."""
    text = (sliver / "klayout_drc" / "klayout_drc.lyrdb").read_text()
    path = tmp_path / "r.lyrdb"
    path.write_text(text[:text.index(" <items>")] + "</report-database>\n")
    with pytest.raises(ToolError, match=r"has no items section: the run did not finish"):
        checks.lyrdb_counts(path, TOP)
    path.write_text(text)
    with pytest.raises(ToolError, match=rf"reports top cell '{TOP}', not counter"):
        checks.lyrdb_counts(path, "counter")
    assert "<category>'m1.6'</category>" in text
    path.write_text(text.replace("<category>'m1.6'</category>", "<category>'m9.9'</category>"))
    with pytest.raises(ToolError, match=r"items of no declared rule: m9\.9"):
        checks.lyrdb_counts(path, TOP)


# ------------------------------------------------------------------------------ Magic extraction, netgen LVS
def extraction(routed, tmp_path: Path, kind: str | None = None) -> tuple[str, Path]:
    """Magic's output of the block's extraction and a copy of the netlist it wrote (damaged one way
    if a kind is given), the output's EXTRACTED line naming the copy."""
    work, _ = routed
    src = work / "lvs" / "extract" / f"{TOP}.spice"
    out = (work / "lvs" / "extract" / "extract.log").read_text()
    assert f"EXTRACTED {src}" in out
    spice = copy_of(tmp_path, src, kind, rf"^\.subckt {TOP} ")
    return out.replace(str(src), str(spice)), spice


@STANDIN
def test_extraction_reads_whole(routed, tmp_path):
    out, spice = extraction(routed, tmp_path)
    assert checks.extracted(out, spice, TOP) == spice


@STANDIN
@pytest.mark.garbled("splab130.pnr.checks.extracted", "removed", "truncated", "garbled")
@pytest.mark.parametrize("kind,why", [("removed", rf"no netlist {TOP}\.spice"),
                                      ("truncated", r"stops inside \.subckt \S+ \(no \.ends: cut short\)"),
                                      ("garbled", rf"unreadable line|has no \.subckt {TOP}")])
def test_extraction_damaged_is_refused(routed, tmp_path, kind, why):
    out, spice = extraction(routed, tmp_path, kind)
    with pytest.raises(ToolError, match=why):
        checks.extracted(out, spice, TOP)


@STANDIN
def test_extraction_log_without_its_last_line_is_refused(routed, tmp_path):
    out, spice = extraction(routed, tmp_path)
    with pytest.raises(ToolError, match=r"magic extraction did not finish \(no 'EXTRACTED "):
        checks.extracted(truncated_text(out), spice, TOP)


def lvs_files(routed, tmp_path: Path, kind: str | None = None, which: str = "lvs.txt", pattern: str = "") -> Path:
    """Copies of netgen's report and JSON of the block, one damaged if a kind is given."""
    work, _ = routed
    report, js = copy_of(tmp_path, work / "lvs" / "lvs.txt"), copy_of(tmp_path, work / "lvs" / "lvs.json")
    if kind:
        damage(report if which == "lvs.txt" else js, kind, pattern)
    return report


@STANDIN
def test_netgen_report_reads_whole(routed, tmp_path):
    report = lvs_files(routed, tmp_path)
    r = checks.judge(TOP, report)
    nets = [int(n) for n in re.findall(r"^Number of nets: (\d+)\s+\|Number of nets: (\d+)", report.read_text(), re.M)[-1]]
    assert r.passed and r.details == [] and r.data["nets"] == nets, (r, nets)


@STANDIN
@pytest.mark.garbled("splab130.pnr.checks.judge", "removed", "truncated", "garbled")
@pytest.mark.parametrize("kind,which,pattern,why", [
    ("removed", "lvs.txt", "", r"netgen wrote no lvs\.txt"),
    ("removed", "lvs.json", "", r"netgen wrote no lvs\.json"),
    ("truncated", "lvs.txt", "", r"has no 'Final result:' line: the comparison did not finish"),
    ("truncated", "lvs.json", "", r"netgen JSON lvs\.json unreadable"),
    ("garbled", "lvs.json", r'"badnets"', r"netgen JSON lvs\.json unreadable"),
    ("garbled", "lvs.txt", r"^Final result:", r"has no 'Final result:' line: the comparison did not finish"),
])
def test_netgen_report_damaged_is_refused(routed, tmp_path, kind, which, pattern, why):
    with pytest.raises(ToolError, match=why):
        checks.judge(TOP, lvs_files(routed, tmp_path, kind, which, pattern))


@STANDIN
def test_netgen_report_with_another_verdict_is_a_mismatch(routed, tmp_path):
    report = lvs_files(routed, tmp_path)
    text = report.read_text()
    assert "Final result: Circuits match uniquely." in text
    report.write_text(text.replace("Final result: Circuits match uniquely.", "Final result: #?! x"))
    r = checks.judge(TOP, report)
    assert not r.passed and r.details == ["final result: #?! x"], r.details


@STANDIN
def test_netgen_report_of_another_cell_is_a_mismatch(routed, tmp_path):
    r = checks.judge("counter", lvs_files(routed, tmp_path))
    assert not r.passed and r.details == [f"the last comparison is of ['{TOP}', '{TOP}'], not of counter"]


# ------------------------------------------------------------------------------ check_antennas -verbose
@pytest.fixture(scope="module")
def antenna_report(routed, tmp_path_factory) -> str:
    """OpenROAD's check_antennas -verbose report of the stand-in block's routed database."""
    work, _ = routed
    out = tmp_path_factory.mktemp("antenna_verbose")
    antenna_cross.openroad_ratios(work / f"{TOP}.odb", out, 120)
    return (out / "antenna_verbose.rpt").read_text()


@STANDIN
def test_antenna_verbose_report_reads_whole(antenna_report):
    got = antenna_cross.parse_verbose(antenna_report)
    # every net of the report, each layer's worst partial side-area ratio one the report prints
    # beside the required side-area ratio
    assert set(got) == set(re.findall(r"^Net: (\S+)$", antenna_report, re.M))
    printed = {(float(r), float(q)) for r, q in re.findall(
        r"Partial area ratio:\s+([\d.]+)\n\s+Required ratio:\s+([\d.]+) \(Side area\)", antenna_report)}
    pairs = [pair for layers in got.values() for pair in layers.values()]
    assert pairs and all(p in printed for p in pairs), (pairs, printed)
    assert any({"met1", "met2"} <= set(layers) for layers in got.values()), got


@STANDIN
@pytest.mark.garbled("splab130.pnr.antenna_cross.parse_verbose", "removed", "truncated", "garbled")
@pytest.mark.parametrize("kind,why", [("removed", r"report cut short \(no 'END_OF_ANTENNA_REPORT'"),
                                      ("truncated", r"report cut short \(no 'END_OF_ANTENNA_REPORT'"),
                                      ("garbled", r"check_antennas report: unreadable line '#\?! ")])
def test_antenna_verbose_report_damaged_is_refused(antenna_report, kind, why):
    with pytest.raises(ToolError, match=why):
        antenna_cross.parse_verbose(text_of(antenna_report, kind, r"Required ratio:\s+\S+ \(Side area\)"))


@STANDIN
def test_antenna_verbose_required_ratio_without_its_ratio_is_refused(antenna_report):
    m = re.search(r"^ *Partial area ratio: .*\n( *Required ratio: .*\(Side area\)) *$", antenna_report, re.M)
    assert m, "the report has a side-area ratio"
    text = antenna_report[:m.start()] + antenna_report[m.start(1):]
    with pytest.raises(ToolError, match=rf"unreadable line '{re.escape(m.group(1).strip())}'"):
        antenna_cross.parse_verbose(text)


# ------------------------------------------------------------------------------ OpenROAD's pin access
KIT_CELLS = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1")


@functools.cache
def _kit_lef() -> dict[str, pin_access.Macro]:
    from splab130.kit import pdk_dir
    return pin_access.read_lef((pdk_dir() / pin_access.KIT_LEF).read_text())


def kit_macros() -> list[pin_access.Macro]:
    return [_kit_lef()[c] for c in KIT_CELLS]


def kit_lef(tmp_path: Path) -> Path:
    """The kit LEF under a name of its own (OpenROAD names a library after its file)."""
    from splab130.kit import pdk_dir
    lef = tmp_path / "kit_cells.lef"
    shutil.copy(pdk_dir() / pin_access.KIT_LEF, lef)
    return lef


@pytest.fixture(scope="module")
def access_points(tmp_path_factory) -> Path:
    """OpenROAD's access points of two kit cells placed as drawn (pin_access.count's JSON)."""
    work = tmp_path_factory.mktemp("pin_access")
    pin_access.count([kit_lef(work)], kit_macros(), "R0", work / "R0", 60)
    return work / "R0" / "access_points.json"


def test_access_points_read_whole(access_points, tmp_path):
    got = pin_access.read_access_points(copy_of(tmp_path, access_points), kit_macros(), "R0", Path("log"))
    points = json.loads(access_points.read_text())["access_points"]
    assert {m: set(p) for m, p in got.items()} == {m.name: set(m.pins) for m in kit_macros()}
    for m, pins in got.items():
        for p, n in pins.items():
            assert n["all"] == len(points[m][p]) > 0 and 0 <= n["on_grid"] <= n["all"], (m, p, n)
    assert any(n["on_grid"] for pins in got.values() for n in pins.values()), got


@pytest.mark.garbled("splab130.pnr.pin_access.read_access_points", "removed", "truncated", "garbled")
@pytest.mark.parametrize("kind,why", [("removed", r"openroad pin_access wrote no access_points\.json"),
                                      ("truncated", r"pin_access wrote an unreadable access_points\.json"),
                                      ("garbled", r"pin_access wrote an unreadable access_points\.json")])
def test_access_points_damaged_are_refused(access_points, tmp_path, kind, why):
    path = copy_of(tmp_path, access_points, kind, r'^\s+"Y": \[')
    with pytest.raises(ToolError, match=why):
        pin_access.read_access_points(path, kit_macros(), "R0", Path("log"))


@pytest.mark.parametrize("edit,why", [
    (lambda d: d["access_points"]["sky130_fd_sc_hd__nand2_1"].pop("B"),
     r"pin_access reported no pin B of sky130_fd_sc_hd__nand2_1, which its LEF has"),
    (lambda d: d.pop("complete"), r"pin_access did not finish access_points\.json \(no 'complete'"),
    (lambda d: d["access_points"].pop("sky130_fd_sc_hd__inv_1"), r"reported nothing for sky130_fd_sc_hd__inv_1"),
    (lambda d: d["access_points"]["sky130_fd_sc_hd__inv_1"]["A"].append([1.5, 2]),
     r"unreadable access points of sky130_fd_sc_hd__inv_1 pin A"),
])
def test_a_pin_the_count_lacks_is_an_error_not_zero(access_points, tmp_path, monkeypatch, edit, why):
    """OpenROAD's count through a stand-in openroad that writes the real count with one thing taken
    out: a pin the cell has that the count lacks names the cell and pin (counted as 0 it made the
    kit's limit 0, met by any pin), as does a count without its completion key."""
    data = json.loads(access_points.read_text())
    edit(data)
    src = tmp_path / "src.json"
    src.write_text(json.dumps(data, indent=1, sort_keys=True))
    stand_in(tmp_path, monkeypatch, "openroad", f'cp {src} "$PA_JSON"\n')
    with pytest.raises(ToolError, match=why):
        pin_access.count([kit_lef(tmp_path)], kit_macros(), "R0", tmp_path / "R0", 30)
