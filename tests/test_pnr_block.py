"""The block flow (OpenROAD place and route, merged GDS, DRC and LVS) on the kit stand-in,
with damaged twins: a net's wire removed, a netlist with two inputs swapped, a met1 sliver."""
from __future__ import annotations

import json
import re
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from pnr_helpers import add_sliver, remove_routing
from splab130.pnr import block, checks, library, merge, netlist

TOP = "splab130_block"
# the tests that read conftest's stand-in block (routed) share its one run on one worker
STANDIN = pytest.mark.xdist_group("standin_block")


@STANDIN
def test_standin_block_passes(routed):
    work, rc = routed
    summary = json.loads((work / "block.json").read_text())
    assert rc == 0, summary["results"]
    assert {r["check"] for r in summary["results"]} == {"magic_drc", "klayout_drc", "lvs", "antenna"}
    assert all(r["passed"] for r in summary["results"])
    assert "openroad" in summary["stages"] and "merge" in summary["stages"]


@STANDIN
def test_block_routes_on_the_spec_threads(routed):
    """Detailed routing's result does not depend on the machine's cores: OpenROAD says it routed on
    pnr/signoff.toml's [route] threads (this block runs with -j 4; the flow's gcd reads the same)."""
    work, _ = routed
    spec = tomllib.loads((Path(block.__file__).parent / "signoff.toml").read_text())
    log = (work / "openroad.log").read_text()
    before = log[:log.index("[stage] detailed_route")]
    used = re.findall(r"ORD-0030\] Using (\d+) thread", before)
    assert used and int(used[-1]) == spec["route"]["threads"], used


@STANDIN
def test_block_has_taps_and_fill(routed):
    work, _ = routed
    data = tomllib.loads((Path(block.HERE) / "standin.toml").read_text())
    ly = kdb.Layout()
    ly.read(str(work / f"{TOP}.gds"))
    used = {ly.cell(i).name for i in ly.cell(TOP).called_cells()}
    assert data["tap"] in used
    assert used & set(data["fills"])
    assert {c["name"] for c in data["cells"]} <= used


@STANDIN
def test_lvs_catches_removed_wire(routed, tmp_path):
    work, _ = routed
    lib = library.standin(tmp_path)
    _, _, insts = netlist.read_verilog(work / f"{TOP}.v")
    net = insts[0].pins[next(iter(insts[0].pins.keys() - {"A"}))] if len(insts[0].pins) > 1 else None
    net = net or next(n for n in insts[0].pins.values())
    broken = tmp_path / "broken.def"
    broken.write_text(remove_routing((work / f"{TOP}.def").read_text(), net))
    assert broken.read_text() != (work / f"{TOP}.def").read_text()
    gds = merge.merge(lib, broken, TOP, tmp_path / "broken.gds")
    res = checks.lvs(gds, TOP, work / f"{TOP}_schematic.spice", tmp_path / "lvs", {"extract": 120, "netgen": 60})
    assert not res.passed and not res.error, res
    # the same flow on the intact DEF matches, so it is the missing wire that fails
    good = merge.merge(lib, work / f"{TOP}.def", TOP, tmp_path / "good.gds")
    assert checks.lvs(good, TOP, work / f"{TOP}_schematic.spice", tmp_path / "lvs_good",
                      {"extract": 120, "netgen": 60}).passed


@STANDIN
def test_lvs_catches_swapped_inputs(routed, tmp_path):
    work, _ = routed
    text = (work / f"{TOP}.v").read_text()
    m = re.search(r"\.A0\((\w+)\), \.A1\((\w+)\)", text)
    assert m, "the stand-in netlist has a mux2"
    swapped = text.replace(m.group(0), f".A0({m.group(2)}), .A1({m.group(1)})")
    v = tmp_path / "swapped.v"
    v.write_text(swapped)
    rc = block.main(["--standin", "--work", str(tmp_path / "w"), "--netlist", str(v),
                     "--gds", str(work / f"{TOP}.gds"), "--checks", "lvs"])
    # rc 1 alone is also what a missing or crashing tool gives: the result must be netgen's verdict
    (lvs,) = json.loads((tmp_path / "w" / "block.json").read_text())["results"]
    assert rc == 1 and lvs["check"] == "lvs" and not lvs["passed"], lvs
    assert lvs["error"] == "" and lvs["figure"] == "mismatch", lvs["error"]
    assert lvs["details"][0] == "final result: Netlists do not match.", lvs["details"]
    assert any(d.startswith(f"{TOP}: ") and d.endswith(" badnets") for d in lvs["details"]), lvs["details"]


@STANDIN
@pytest.mark.parametrize("check", ["magic_drc", "klayout_drc"])
def test_drc_catches_sliver(routed, tmp_path, check):
    work, _ = routed
    bad = tmp_path / "sliver.gds"
    add_sliver(work / f"{TOP}.gds", bad)
    fn = getattr(checks, check)
    res = fn(bad, TOP, tmp_path / check, 300)
    assert not res.passed and not res.error and res.data["count"] > 0, res
    assert fn(work / f"{TOP}.gds", TOP, tmp_path / f"{check}_good", 300).passed


def test_missing_gds_is_one_line_error(tmp_path, capsys):
    """Found before any tool starts: the line names the missing file, the netlist or the GDS."""
    from splab130.cli import main
    rc = main(["block", "--standin", "--work", str(tmp_path), "--netlist", str(tmp_path / "no.v")])
    assert rc == 2 and capsys.readouterr().err == f"splab130 block: error: no such file: {tmp_path / 'no.v'}\n"
    v = tmp_path / "block.v"
    v.write_text("module splab130_block(); endmodule\n")
    rc = main(["block", "--standin", "--work", str(tmp_path), "--netlist", str(v), "--gds", str(tmp_path / "no.gds")])
    assert rc == 2 and capsys.readouterr().err == f"splab130 block: error: no such file: {tmp_path / 'no.gds'}\n"


def test_unreadable_gds_gives_failed_result(tmp_path):
    bad = tmp_path / "junk.gds"
    bad.write_text("not a gds")
    res = checks.magic_drc(bad, TOP, tmp_path / "magic_drc", 60)
    assert not res.passed and res.error == f"junk.gds: no cell {TOP} (unreadable GDS or wrong top cell)", res.error
    # klayout's one line names the tool and its exit code; its log says why (the stream is no GDS), a crash's would not
    res = checks.klayout_drc(bad, TOP, tmp_path / "klayout_drc", 60)
    log = tmp_path / "klayout_drc" / "klayout_drc.log"
    assert not res.passed and res.error.startswith("klayout exited with code 1; its last lines: "), res.error
    assert f"Stream has unknown format: {bad.resolve()}" in log.read_text()


def test_io_pins_are_drawn_metal(tmp_path):
    """The block's own IO pins go onto the drawing purpose (the KLayout deck's min-area rule saw a
    short route into a pin as a lone piece of met3 when the pin was on the pin purpose only); a
    cell's pin inside an instance is left as the cell drew it."""
    import klayout.db as kdb

    from splab130.rules import rules
    R = rules()
    ly = kdb.Layout()
    top, sub = ly.create_cell("top"), ly.create_cell("sub")
    pin, drawing = ly.layer(*R.gds("met3", "pin")), ly.layer(*R.gds("met3"))
    top.shapes(pin).insert(kdb.Box(0, 0, 800, 300))
    sub.shapes(pin).insert(kdb.Box(0, 0, 100, 100))
    top.insert(kdb.CellInstArray(sub.cell_index(), kdb.Trans(5000, 0)))
    assert top.shapes(drawing).is_empty()
    merge._draw_io_pins(ly, top)
    assert [str(s.bbox()) for s in top.shapes(drawing).each()] == ["(0,0;800,300)"]
    assert sub.shapes(drawing).is_empty()
