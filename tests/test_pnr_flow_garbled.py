"""The synthesized block's readers refuse what they cannot read: OpenSTA's sign-off figures, Yosys's
stat, an OpenROAD step's completion line, report_area_line's figures, the detailed router's log,
check_antennas's sign-off counts, the SPEF OpenRCX writes, the SDC OpenSTA writes back and the
routed netlist OpenROAD writes.

Each reads what the tools wrote in conftest's gcd run (ORFS's gcd on our cells through the whole
flow), once whole and once damaged each way of tests/garble.py; a stand-in Yosys first on PATH
shows the flow's synthesis reading through the reader. The stand-in block's readers and the
Liberty checks' are in test_pnr_garbled.py."""
from __future__ import annotations

import re
import shutil
from pathlib import Path

import pytest

from splab130.errors import InputError, ToolError
from splab130.pnr import checks, flow, netlist, signoff

from garble import KINDS, damage, garbled_text, stand_in, truncated_text
from test_pnr_garbled import copy_of, router_lines, text_of

# one worker runs the gcd block once (conftest's gcd) for every test that reads it
pytestmark = pytest.mark.xdist_group("flow_gcd")


def out(gcd, *parts: str) -> Path:
    """A file the gcd run wrote, under its work folder."""
    work, _, _ = gcd
    return work.joinpath(*parts)


# ------------------------------------------------------------------------------ OpenSTA (sta.tcl)
def sta_value(text: str, key: str) -> float:
    """The value of sta.tcl's 'STA key value' line, as printed."""
    return float(re.search(rf"^STA {key} (\S+)$", text, re.M).group(1))


def test_sta_figures_read_whole(gcd):
    log = out(gcd, "logs", "sta_tt.log")
    text = log.read_text()
    s = flow.parse_sta(text, log, "tt")
    assert s["wns"] == pytest.approx(sta_value(text, "wns") * 1e9, rel=1e-9)
    assert s["hold"] == pytest.approx(sta_value(text, "hold") * 1e9, rel=1e-9)
    # report_net's wire capacitance, min-max: the max analysis's
    wire = re.search(r"^\s*Wire capacitance: (\S+)$", text, re.M).group(1).split("-")[-1]
    assert s["probe_cap"] == float(wire) > 0 and s["power"] == sta_value(text, "power") > 0
    assert s["max_slew_violations"] == sta_value(text, "max_slew_violations")


@pytest.mark.garbled("splab130.pnr.flow.parse_sta", "removed", "truncated", "garbled")
@pytest.mark.parametrize("kind,why", [("removed", r"sta at tt (exited|did not finish|printed nothing)"),
                                      ("truncated", r"sta at tt did not finish \(no 'STA done'"),
                                      ("garbled", r"sta at tt reported no hold")])
def test_sta_figures_damaged_are_refused(gcd, kind, why):
    log = out(gcd, "logs", "sta_tt.log")
    with pytest.raises(ToolError, match=why):
        flow.parse_sta(text_of(log.read_text(), kind, r"^STA hold "), log, "tt")


@pytest.mark.parametrize("key", ["wns", "hold"])
def test_a_design_with_no_path_is_no_met_constraint(gcd, key):
    """OpenSTA's infinity (1e30 s) is the worst slack of a check with no path at all: the figures
    of a design that has no timed path fail, naming the corner, never read as a huge met slack."""
    text, n = re.subn(rf"^STA {key} \S+$", f"STA {key} 1.0000000150474662e+30",
                      out(gcd, "logs", "sta_ss.log").read_text(), flags=re.M)
    assert n == 1
    with pytest.raises(ToolError, match=rf"sta at ss: {key} is 1\.0+150474662e\+30: the design has no "
                                        rf"(setup|hold) path, and no path is not a met constraint"):
        flow.parse_sta(text, Path("sta_ss.log"), "ss")
    inf = text.replace("1.0000000150474662e+30", "INF")
    with pytest.raises(ToolError, match=rf"sta at ss: {key} is INF"):
        flow.parse_sta(inf, Path("sta_ss.log"), "ss")


@pytest.mark.parametrize("line,why", [
    (r"^STA max_fanout_violations \S+\n", r"reported no max_fanout_violations"),
    (r"^STA tns \S+\n", r"reported no tns"),
    (r"^\s*Wire capacitance: \S+\n", r"reported no probe_cap"),
])
def test_each_sta_figure_is_required(gcd, line, why):
    text, n = re.subn(line, "", out(gcd, "logs", "sta_ff.log").read_text(), flags=re.M)
    assert n == 1
    with pytest.raises(ToolError, match=rf"sta at ff {why}"):
        flow.parse_sta(text, Path("sta_ff.log"), "ff")


def test_an_unreadable_sta_figure_is_refused(gcd):
    text, n = re.subn(r"^STA max_slew_violations \S+$", "STA max_slew_violations -1",
                      out(gcd, "logs", "sta_tt.log").read_text(), flags=re.M)
    assert n == 1
    with pytest.raises(ToolError, match=r"unreadable max_slew_violations '-1'"):
        flow.parse_sta(text, Path("sta_tt.log"), "tt")


# ------------------------------------------------------------------------------ Yosys's stat
STAT_TOTAL = r"^\s+(\d+)\s+(\S+) cells$"


def test_synth_stat_reads_whole(gcd, tmp_path):
    src = out(gcd, "reports", "synth_stat.txt")
    text = src.read_text()
    # the count of each cell type, summed; the netlist stat was printed for
    per_cell = sum(int(n) for n in re.findall(r"^\s+(\d+)\s+\S+\s+splab130__\w+$", text, re.M))
    area = float(re.search(r"^\s*Chip area for module '\\gcd': ([\d.]+)$", text, re.M).group(1))
    assert per_cell == len(netlist.read_verilog(out(gcd, "results", "1_synth.v"))[2]) > 0
    path = copy_of(tmp_path, src)
    assert flow.synth_stat(path) == {"cells": per_cell, "area": area}
    # the area as Yosys prints a larger one ("262 2.63E+03 cells")
    total = re.search(STAT_TOTAL, text, re.M)
    path.write_text(text.replace(total.group(0), f"      {total.group(1)} {float(total.group(2)):.2E} cells"))
    assert "E+0" in path.read_text() and flow.synth_stat(path)["cells"] == per_cell


def test_synth_stat_without_its_chip_area_is_refused(gcd, tmp_path):
    path = copy_of(tmp_path, out(gcd, "reports", "synth_stat.txt"))
    text = path.read_text()
    assert "   Chip area" in text
    path.write_text(text.split("   Chip area")[0])
    with pytest.raises(ToolError, match=r"no 'Chip area for module' line \(stat stopped before its end\)"):
        flow.synth_stat(path)


@pytest.mark.garbled("splab130.pnr.flow.synth_stat", "removed", "truncated", "garbled")
@pytest.mark.parametrize("kind", KINDS)
def test_synth_stat_damaged_is_refused(gcd, tmp_path, kind):
    """Truncated: the stat's first half, which loses the chip area (printed last) and, in a stat
    of few cell types, the cell count too; garbled: the cell count line."""
    src = out(gcd, "reports", "synth_stat.txt")
    counted = re.search(STAT_TOTAL, truncated_text(src.read_text()), re.M)
    why = {"removed": r"yosys stat wrote no synth_stat\.txt",
           "truncated": r"synth_stat\.txt: no 'Chip area for module' line \(stat stopped before its end\)"
                        if counted else r"synth_stat\.txt: no cell count line",
           "garbled": r"synth_stat\.txt: no cell count line"}[kind]
    with pytest.raises(ToolError, match=why):
        flow.synth_stat(copy_of(tmp_path, src, kind, STAT_TOTAL))


def test_synthesis_reads_yosys_stat(gcd, tmp_path, monkeypatch):
    """The flow's synthesis through a stand-in Yosys that writes a netlist and a stat without its
    chip area (stat cut short): the step fails naming the missing line, where it read no stat."""
    lib = flow.flow_lib("kit", tmp_path / "w")
    fl = flow.Flow(flow.load_design("gcd"), lib, tmp_path / "w", 1, flow.Clock("stand-in"), 60)
    verilog = tmp_path / "1_synth.v"
    verilog.write_text("module gcd (clk);\n  input clk;\n  sky130_fd_sc_hd__inv_1 u0 (.A(clk));\nendmodule\n")
    stat = out(gcd, "reports", "synth_stat.txt")
    stat_txt = tmp_path / "stat.txt"
    stat_txt.write_text("".join(l for l in stat.read_text().splitlines(keepends=True) if "Chip area" not in l))
    stand_in(tmp_path, monkeypatch, "yosys",
             f'cp {verilog} "$RESULTS_DIR/1_synth.v"\ncp {stat_txt} "$REPORTS_DIR/synth_stat.txt"\n')
    with pytest.raises(ToolError, match=r"yosys stat synth_stat\.txt: no 'Chip area for module' line"):
        fl.synth()
    # whole, but counting other cells than the netlist holds: not this run's netlist
    shutil.copy(stat, stat_txt)
    n = re.search(STAT_TOTAL, stat.read_text(), re.M).group(1)
    with pytest.raises(ToolError, match=rf"stat counts {n} cells, its netlist 1_synth\.v holds 1"):
        fl.synth()


# ------------------------------------------------------------------------------ OpenROAD steps
def test_step_log_reads_whole(gcd):
    text = out(gcd, "logs", "tapcell.log").read_text()
    assert flow.step_done(text, "tapcell") == text


@pytest.mark.garbled("splab130.pnr.flow.step_done", "removed", "truncated", "garbled")
@pytest.mark.parametrize("kind", KINDS)
def test_step_log_damaged_is_refused(gcd, kind):
    text = out(gcd, "logs", "tapcell.log").read_text()
    with pytest.raises(ToolError, match=r"openroad tapcell did not finish \(no 'STEP_DONE' in its output\)"):
        flow.step_done(text_of(text, kind, r"^STEP_DONE "), "tapcell")


def test_area_figures_read_whole(gcd):
    text = out(gcd, "logs", "detail_route.log").read_text()
    design, util = re.findall(r"^Design area ([\d.]+) um\^2 ([\d.]+)% utilization\.$", text, re.M)[-1]
    core = re.findall(r"^CORE_AREA ([\d.]+)$", text, re.M)[-1]
    a = flow.area_figures(text, "log")
    assert a == {"design_area": float(design), "utilization": float(util), "core_area": float(core)}
    # OpenROAD's utilisation is the design area's share of the core, rounded to a per cent
    assert abs(a["utilization"] - 100 * a["design_area"] / a["core_area"]) <= 0.5 + 1e-9, a


@pytest.mark.garbled("splab130.pnr.flow.area_figures", "removed", "truncated", "garbled")
@pytest.mark.parametrize("kind,why", [("removed", r"no CORE_AREA line in log"),
                                      ("truncated", r"no CORE_AREA line in log"),
                                      ("garbled", r"no 'Design area' line before the last CORE_AREA")])
def test_area_figures_damaged_are_refused(gcd, kind, why):
    text = out(gcd, "logs", "detail_route.log").read_text()
    with pytest.raises(ToolError, match=why):
        flow.area_figures(text_of(text, kind, r"^Design area "), "log")


# ------------------------------------------------------------------------------ the detailed router's figures
@pytest.mark.parametrize("line", ["Total wire length = ", "Total number of vias = ", "an iteration"])
def test_each_routing_figure_is_required(gcd, tmp_path, line):
    """flow.json's routing figures: a log without one (after the run's completion line) is refused,
    where the wire length, vias or CPU time used to be recorded as null and the target skipped."""
    text = out(gcd, "logs", "detail_route.log").read_text()
    log = tmp_path / "detail_route.log"
    if line.startswith("Total"):
        at = text.index(line, text.rindex("Complete detail routing"))
        log.write_text(text[:at] + text[text.index("\n", at) + 1:])
        what = "wire length" if "wire" in line else "vias"
        why = rf"printed no total {what} after its completion"
    else:
        # the second iteration's start line lost: its count then has no iteration of its own
        n = router_lines(text)["iterations"]
        assert n >= 2
        second = list(re.finditer(r"^\[INFO DRT-0195\] Start .*\n", text, re.M))[1]
        log.write_text(text[:second.start()] + text[second.end():])
        why = rf"{n} violation counts for {n - 1} iterations"
    with pytest.raises(ToolError, match=why):
        flow.routing_effort(log, 7.8)


def test_routing_effort_without_cpu_time_is_refused(gcd, tmp_path):
    src = out(gcd, "logs", "detail_route.log")
    text = src.read_text()
    done = text.rindex("Complete detail routing")
    at = text.index("[INFO DRT-0267] cpu time", done)
    log = tmp_path / "detail_route.log"
    log.write_text(text[:at] + text[text.index("\n", at) + 1:])
    with pytest.raises(ToolError, match=r"run 1 printed no cpu time after its completion"):
        flow.routing_effort(log, 7.8)
    want = router_lines(text)
    want.pop("violations_left")
    assert flow.routing_effort(copy_of(tmp_path, src), 7.8) == {**want, "wall_s": 7.8}


# ------------------------------------------------------------------------------ check_antennas
def signoff_counts(text: str) -> dict:
    """The net and pin counts check_antennas printed last before ANTENNA_CHECKED."""
    before = text[:text.rindex("ANTENNA_CHECKED")]
    net, pin = (int(re.findall(rf"Found (\d+) {k} violations\.", before)[-1]) for k in ("net", "pin"))
    return {"count": net + pin, "net": net, "pin": pin}


def test_antenna_counts_read_whole(gcd, tmp_path):
    src = out(gcd, "logs", "detail_route.log")
    r = checks.antenna(copy_of(tmp_path, src), "gcd")
    want = signoff_counts(src.read_text())
    assert not r.error and r.data == want and r.passed == (want["count"] == 0), r


@pytest.mark.garbled("splab130.pnr.checks.antenna", "removed", "truncated", "garbled")
@pytest.mark.parametrize("kind,why", [("removed", r"no OpenROAD log .*detail_route\.log"),
                                      ("truncated", r"check_antennas did not finish \(no 'ANTENNA_CHECKED'"),
                                      ("garbled", r"check_antennas printed no pin count before 'ANTENNA_CHECKED'")])
def test_antenna_counts_damaged_are_refused(gcd, tmp_path, kind, why):
    """The log's last pair of counts is garbled (pattern: the pin count just before the marker)."""
    path = copy_of(tmp_path, out(gcd, "logs", "detail_route.log"))
    if kind == "garbled":
        lines = path.read_text().splitlines(keepends=True)
        i = lines.index("ANTENNA_CHECKED\n") - 1
        assert re.search(r"Found \d+ pin violations", lines[i])
        path.write_text("".join(lines[:i]) + garbled_text(lines[i], "Found") + "".join(lines[i + 1:]))
    else:
        damage(path, kind, "")
    r = checks.antenna(path, "gcd")
    assert not r.passed and re.search(why, r.error), r


def test_antenna_log_cut_before_the_signoff_check_is_no_pass(gcd, tmp_path):
    """A log cut after the repair loop's check (its counts clean) and before the sign-off one:
    those earlier counts are not the sign-off's."""
    text = out(gcd, "logs", "detail_route.log").read_text()
    path = tmp_path / "detail_route.log"
    path.write_text(text[:text.index("ANTENNA_CHECKED")].rsplit("[INFO ANT-0002]", 1)[0])
    assert re.search(r"Found \d+ pin violations", path.read_text()), "the repair loop's check is left"
    r = checks.antenna(path, "gcd")
    assert not r.passed and "no 'ANTENNA_CHECKED'" in r.error, r


# ------------------------------------------------------------------------------ SPEF (OpenRCX)
def spef(gcd, corner: str = "tt") -> Path:
    """The SPEF of the RC corner the sign-off pairs with an STA corner."""
    return out(gcd, "results", f"6_final_{flow.RC_OF[corner]}.spef")


def test_spef_reads_whole(gcd, tmp_path):
    """Every net of the SPEF; the probe net's capacitance as OpenSTA, reading this SPEF at tt,
    printed it (report_net, to 6 decimals)."""
    src = spef(gcd)
    caps = signoff.spef_net_caps(copy_of(tmp_path, src))
    assert len(caps) == len(re.findall(r"^\*D_NET ", src.read_text(), re.M)) > 0
    sta = out(gcd, "logs", "sta_tt.log").read_text()
    probe = re.search(r"^Net (\S+)$", sta, re.M).group(1)
    wire = float(re.search(r"^\s*Wire capacitance: (\S+)$", sta, re.M).group(1).split("-")[-1])
    assert caps[probe] == pytest.approx(wire, abs=1e-6), (probe, caps[probe], wire)


@pytest.mark.garbled("splab130.pnr.signoff.spef_net_caps", "removed", "truncated", "garbled")
@pytest.mark.parametrize("kind,why", [("removed", r"OpenRCX write_spef wrote no 6_final_nom\.spef"),
                                      ("truncated", r"stops inside net \S+ \(no \*END: cut short\)"),
                                      ("garbled", r"an \*END without its \*D_NET line")])
def test_spef_damaged_is_refused(gcd, tmp_path, kind, why):
    """Garbled: the first net's *D_NET line."""
    assert spef(gcd).name == "6_final_nom.spef"
    with pytest.raises(ToolError, match=why):
        signoff.spef_net_caps(copy_of(tmp_path, spef(gcd), kind, r"^\*D_NET "))


@pytest.mark.parametrize("line,why", [
    (None, r"no \*C_UNIT line: the unit of its capacitances is not stated"),
    ("*C_UNIT 1 XF", r"unreadable \*C_UNIT '1 XF'"),
    ("*C_UNIT PF", r"unreadable \*C_UNIT 'PF'"),
])
def test_spef_without_a_capacitance_unit_is_refused(gcd, tmp_path, line, why):
    """No unit, an unknown one or no multiplier: capacitances of unknown unit, never taken as pF."""
    path = copy_of(tmp_path, spef(gcd))
    text, n = re.subn(r"^\*C_UNIT .*\n", "" if line is None else line + "\n", path.read_text(), flags=re.M)
    assert n == 1
    path.write_text(text)
    with pytest.raises(ToolError, match=why):
        signoff.spef_net_caps(path)


def test_spef_cut_between_nets_is_found_against_the_other_corners(gcd, tmp_path):
    """A SPEF cut exactly after a net's *END reads whole; the RC corners' SPEFs of one database hold
    the same nets, so the cut one is named."""
    whole = copy_of(tmp_path, spef(gcd))
    text = whole.read_text()
    nets = [m.start() for m in re.finditer(r"^\*D_NET ", text, re.M)]
    cut = tmp_path / "6_final_max.spef"
    cut.write_text(text[:nets[-2]])
    assert len(signoff.spef_net_caps(cut)) == len(nets) - 2
    with pytest.raises(ToolError, match=r"the max SPEF 6_final_max\.spef lacks 2 nets the other corners' have"):
        signoff.probe_net({"nom": whole, "max": cut})


# ------------------------------------------------------------------------------ OpenSTA's SDC read back
def want() -> dict:
    return signoff.expected(signoff.spec(), flow.load_design("gcd")["clock"])


def test_sdc_read_back_reads_whole(gcd, tmp_path):
    assert signoff.read_back_faults(copy_of(tmp_path, out(gcd, "reports", "sta_tt.sdc")), want()) == []


@pytest.mark.garbled("splab130.pnr.signoff.read_back_faults", "removed", "truncated", "garbled")
@pytest.mark.parametrize("kind,why", [("removed", r"sta write_sdc wrote no sta_tt\.sdc"),
                                      ("truncated", r"sta write_sdc did not finish sta_tt\.sdc \(no '# Design Rules'"),
                                      ("garbled", r"limits max_fanout None \(spec ")])
def test_sdc_read_back_damaged_is_refused(gcd, tmp_path, kind, why):
    path = copy_of(tmp_path, out(gcd, "reports", "sta_tt.sdc"), kind, r"^set_max_fanout ")
    if kind == "garbled":
        faults = signoff.read_back_faults(path, want())
        assert any(re.search(why, f) for f in faults), faults
        return
    with pytest.raises(ToolError, match=why):
        signoff.read_back_faults(path, want())


def test_sdc_line_with_an_unreadable_value_is_refused(gcd, tmp_path):
    path = copy_of(tmp_path, out(gcd, "reports", "sta_tt.sdc"))
    text, n = re.subn(r"^set_max_fanout \S+", "set_max_fanout ten", path.read_text(), flags=re.M)
    assert n == 1
    path.write_text(text)
    with pytest.raises(InputError, match=r"SDC: unreadable line 'set_max_fanout ten"):
        signoff.read_back_faults(path, want())


# ------------------------------------------------------------------------------ the routed netlist (write_verilog)
def instance_pins(text: str, cell: str) -> tuple[str, dict[str, str]]:
    """The first instance of cell in a netlist as OpenROAD writes it: its name and its named
    connections (escaped names without their backslash and closing space)."""
    m = re.search(rf"^ {cell} (\S+) \((.*?)\);$", text, re.M | re.S)
    pins = {p: n.strip().lstrip("\\") for p, n in re.findall(r"\.(\w+)\(([^()]*)\)", m.group(2))}
    return m.group(1), pins


def test_routed_netlist_reads_whole(gcd):
    src = out(gcd, "results", "6_final.v")
    top, ports, insts = netlist.read_verilog(src)
    # the DEF of the same database: its signal pins (brackets escaped) and its component count
    def_text = out(gcd, "results", "6_final.def").read_text()
    pins = re.search(r"^PINS \d+ ;(.*?)^END PINS", def_text, re.M | re.S).group(1)
    signal = sorted(p.replace("\\", "") for p in re.findall(r"^\s+- (\S+) \+ NET", pins, re.M)
                    if p not in ("VPWR", "VGND"))
    assert top == "gcd" and sorted(ports) == signal and "clk" in ports
    assert len(insts) == int(re.search(r"^COMPONENTS (\d+) ;", def_text, re.M).group(1))
    name, want_pins = instance_pins(src.read_text(), "splab130__o21ai_1")
    o21ai = next(i for i in insts if i.name == name)
    assert o21ai.cell == "splab130__o21ai_1" and o21ai.pins == want_pins and set(want_pins) == {"A1", "A2", "B1", "Y"}


@pytest.mark.garbled("splab130.pnr.netlist.read_verilog", "removed", "truncated", "garbled")
@pytest.mark.parametrize("kind", KINDS)
def test_routed_netlist_damaged_is_refused(gcd, tmp_path, kind):
    """Garbled: an instance's second connection (the first '.A2(' line)."""
    src = out(gcd, "results", "6_final.v")
    text = src.read_text()
    at = re.search(r"^\s+\.A2\(", text, re.M).start()
    cell, name = re.findall(r"^ (\w+) (\S+) \(", text[:at], re.M)[-1]
    why = {"removed": r"cannot read netlist .*6_final\.v",
           "truncated": r"6_final\.v: no module found \(no 'module \.\.\. endmodule'",
           "garbled": rf"6_final\.v: unreadable statement '{cell} {re.escape(name)} \( \. "}[kind]
    with pytest.raises(InputError, match=why):
        netlist.read_verilog(copy_of(tmp_path, src, kind, r"^\s+\.A2\("))


def test_a_connection_the_reader_cannot_read_is_refused(gcd, tmp_path):
    """A positional connection, a junk token between connections: an error quoting the statement,
    where the instance used to be kept with the pin left out."""
    path = copy_of(tmp_path, out(gcd, "results", "6_final.v"))
    text = path.read_text()
    m = re.search(r"^ splab130__inv_1 (\w+) \(\.A\((\w+)\),\n\s+\.Y\((\w+)\)\);$", text, re.M)
    assert m, "the netlist has an inverter on plain-named nets"
    name, a, y = m.groups()
    path.write_text(text.replace(m.group(0), f" splab130__inv_1 {name} ({a}, {y});"))
    with pytest.raises(InputError, match=rf"unreadable statement 'splab130__inv_1 {name} \( {a} , {y} \)'"):
        netlist.read_verilog(path)
    path.write_text(text.replace(m.group(0), m.group(0).replace(f".Y({y}));", f".Y({y}) x);")))
    with pytest.raises(InputError, match=rf"unreadable statement 'splab130__inv_1 {name}"):
        netlist.read_verilog(path)
