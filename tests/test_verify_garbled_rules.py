"""The rule checks' readers refuse what they cannot read, and their verdicts never pass on nothing.

- yield: the cell's GDS (removed, cut short, a record garbled) and a GDS with none of the yield
  table's layers fail; a cut whose hop cannot be told (on no diffusion or poly piece, on two pieces,
  under no met1) is a failure naming the cut, not a skip;
- own drawing (kit_xor): the kit's LEF and GDS make the list of kit cells, whole or refused, and a
  cell of a size no kit cell has passes only beside the number of kit cells read; an empty kit fails;
- the cell data's Verilog check reads yosys's eval results; the PNGs are whole images or refused;
- `make bench` judges the flop's CPU time against characterize.toml [sequential] cpu_minutes_max.
"""
from __future__ import annotations

import json
import shutil
import struct
from pathlib import Path

import gdstk
import klayout.db as kdb
import pytest

import garble
from cases.yield_shapes import double_cut_case
from splab130 import bench
from splab130.cells.library import eval_results, load, verilog_mismatches
from splab130.errors import InputError, ToolError
from splab130.rules import rules
from splab130.tools import run
from splab130.verify import kit_xor, yield_check
from splab130.verify.kit_xor import check_kit_xor, kit_macros, read_kit
from splab130.verify.yield_check import check_yield

ROOT = Path(__file__).resolve().parents[1]
LICON, MCON = "licon_per_diff_node", "mcon_per_li1_met1_hop"


# ------------------------------------------------------------------ damaging a GDS (a binary file)
def _records(data: bytes) -> list[tuple[int, int, int]]:
    """(offset, length, record type) of every GDS record."""
    out, at = [], 0
    while at + 4 <= len(data):
        n = int.from_bytes(data[at:at + 2], "big")
        out.append((at, n, data[at + 2]))
        if n < 4:
            break
        at += n
    return out


def damage_gds(path: Path, kind: str) -> None:
    """removed; truncated: its last half of bytes cut off; garbled: the record in the middle of the
    file given a record type GDS does not have (a record KLayout cannot read)."""
    if kind == "removed":
        path.unlink()
    elif kind == "truncated":
        data = path.read_bytes()
        path.write_bytes(data[:len(data) // 2])
    else:
        data = bytearray(path.read_bytes())
        at, _, _ = _records(bytes(data))[len(_records(bytes(data))) // 2]
        data[at + 2] = 0x7F
        path.write_bytes(bytes(data))


GDS_REASON = {"removed": r"no such GDS file", "truncated": r"(cannot read|unreadable) GDS \(Unexpected end-of-file",
              "garbled": r"(cannot read|unreadable) GDS \(.*record"}


@pytest.fixture(scope="module")
def built() -> dict:
    from splab130.cells.build import ensure_built
    import json
    ensure_built()
    return json.loads((ROOT / "build" / "manifest.json").read_text())["cells"]


def _cell_copy(built: dict, short: str, tmp_path: Path) -> tuple[Path, str]:
    entry = built[load(short).name]
    dst = tmp_path / f"{short}.gds"
    shutil.copyfile(ROOT / entry["gds"]["gdstk"], dst)
    return dst, entry["top"]["gdstk"]


# ------------------------------------------------------------------------------- yield: the GDS
@pytest.mark.garbled("splab130.verify.yield_check.read_layers", "removed", "truncated", "garbled")
@pytest.mark.parametrize("kind", garble.KINDS)
def test_yield_refuses_a_damaged_gds(kind, built, tmp_path):
    gds, cell = _cell_copy(built, "inv_1", tmp_path)
    assert check_yield(gds, cell).passed               # the intact copy is read and passes
    damage_gds(gds, kind)
    with pytest.raises(InputError, match=GDS_REASON[kind]):
        yield_check.read_layers(gds, cell)
    r = check_yield(gds, cell)
    assert not r.passed and r.figure == "not run" and re_search(GDS_REASON[kind], r.error), r.line()


def re_search(pattern: str, text: str) -> bool:
    import re
    return re.search(pattern, text) is not None


def _gds(path: Path, cell: str, shapes: list[tuple[str, tuple[float, float, float, float]]],
         base: Path | None = None) -> Path:
    """A GDS of `cell`: the shapes of `base`'s cell (if given) and these rectangles on kit layers."""
    lib = gdstk.read_gds(str(base)) if base else gdstk.Library(unit=1e-6, precision=1e-9)
    c = lib.cells[0] if base else lib.new_cell(cell)
    c.name = cell
    for layer, (x0, y0, x1, y1) in shapes:
        ly, dt = rules().gds(layer)
        c.add(gdstk.rectangle((x0, y0), (x1, y1), layer=ly, datatype=dt))
    lib.write_gds(str(path))
    return path


def test_yield_fails_a_gds_without_its_layers(tmp_path):
    """A cell drawn only on layers the yield table does not use (a boundary, met2) measures nothing:
    no pass."""
    gds = _gds(tmp_path / "bare.gds", "bare", [("prBoundary", (0, 0, 1.38, 2.72)), ("met2", (0.2, 0.2, 1.0, 1.0))])
    r = check_yield(gds, "bare")
    assert not r.passed and r.figure == "not run"
    assert re_search(r"no yield layers \(none of nwell, diff, .*met1\)", r.error), r.error


# ------------------------------------------------------------------- yield: cuts of no clear hop
def test_a_gate_contact_is_no_diffusion_hop_and_passes(tmp_path):
    """The base of the undecided cases: two licons on a diffusion node exactly as large as two need,
    and a licon on a poly pad under li1 (a gate contact: the diffusion rule does not judge it)."""
    base = double_cut_case(LICON, 2)
    gds = _gds(tmp_path / "gate.gds", "gate", [("poly", (5.0, 0.0, 5.6, 0.6)), ("licon1", (5.2, 0.2, 5.37, 0.37)),
                                               ("li1", (5.1, 0.1, 5.47, 0.47))], base)
    r = check_yield(gds, "gate")
    assert r.passed and not r.error, r.details


@pytest.mark.parametrize("case, shapes, reason", [
    ("floating", [("licon1", (5.2, 0.2, 5.37, 0.37)), ("li1", (5.1, 0.1, 5.47, 0.47))],
     r"^licon_per_diff_node: licon1 at \(5\.200,0\.200\)-\(5\.370,0\.370\) on no diff_node or poly piece: "
     r"its hop cannot be judged"),
    ("straddles", [("diff", (5.0, 0.0, 5.6, 0.6)), ("nsdm", (5.0, 0.0, 5.6, 0.6)), ("poly", (5.6, 0.0, 6.0, 0.6)),
                   ("licon1", (5.5, 0.2, 5.67, 0.37)), ("li1", (5.4, 0.1, 5.77, 0.47))],
     r"^licon_per_diff_node: licon1 at \(5\.500,0\.200\)-\(5\.670,0\.370\) on 2 pieces \(diff_node, poly\) at once"),
    ("no_li1", [("diff", (5.0, 0.0, 5.6, 0.6)), ("nsdm", (5.0, 0.0, 5.6, 0.6)), ("licon1", (5.2, 0.2, 5.37, 0.37))],
     r"^licon_per_diff_node: licon1 at \(5\.200,0\.200\)-\(5\.370,0\.370\) on no li1 piece"),
])
def test_a_licon_of_no_clear_hop_is_a_failure_naming_it(case, shapes, reason, tmp_path):
    """A licon on neither diffusion nor poly, one across a diffusion and a poly piece, one under no
    li1: which hop each joins cannot be told, so the check fails there (it used to skip them)."""
    gds = _gds(tmp_path / f"{case}.gds", case, shapes, double_cut_case(LICON, 2))
    r = check_yield(gds, case)
    assert not r.passed and not r.error
    assert any(re_search(reason, d) for d in r.details), r.details


def test_an_mcon_under_no_met1_is_a_failure_naming_it(tmp_path):
    gds = _gds(tmp_path / "m.gds", "m", [("li1", (5.0, 0.0, 5.6, 0.6)), ("mcon", (5.2, 0.2, 5.37, 0.37))],
               double_cut_case(MCON, 2))
    r = check_yield(gds, "m")
    assert not r.passed and not r.error
    assert any(re_search(r"^mcon_per_li1_met1_hop: mcon at \(5\.200,0\.200\)-\(5\.370,0\.370\) on no met1 piece", d)
               for d in r.details), r.details


# ------------------------------------------------------------------------- own drawing: the kit
KIT_GDS = kit_xor.tools.kit(kit_xor.KIT_GDS)
KIT_LEF = kit_xor.tools.kit(kit_xor.KIT_LEF)


@pytest.fixture
def kit_copy(tmp_path) -> tuple[Path, Path]:
    gds, lef = tmp_path / "kit.gds", tmp_path / "kit.lef"
    shutil.copyfile(KIT_GDS, gds)
    shutil.copyfile(KIT_LEF, lef)
    return gds, lef


def test_the_kit_is_read_whole(kit_copy):
    gds, lef = kit_copy
    macros = kit_macros(lef)
    assert len(macros) >= 400 and macros["sky130_fd_sc_hd__inv_1"] == (1380, 2720)
    assert read_kit(gds, lef).cells >= len(macros)


LEF_REASON = {"removed": r"no kit LEF: the kit's cell list cannot be read",
              "truncated": r"the kit LEF is cut short \(no END LIBRARY\)",
              "garbled": r"MACRO sky130_fd_sc_hd__a2bb2o_1 has no readable SIZE line"}


@pytest.mark.garbled("splab130.verify.kit_xor.kit_macros", "removed", "truncated", "garbled")
@pytest.mark.parametrize("kind", garble.KINDS)
def test_the_kit_lef_refused_when_damaged(kind, kit_copy):
    _, lef = kit_copy
    garble.damage(lef, kind, r"^\s*SIZE ")
    with pytest.raises(InputError, match=LEF_REASON[kind]):
        kit_macros(lef)


@pytest.mark.garbled("splab130.verify.kit_xor.kit_macros", "garbled")
def test_a_garbled_macro_line_of_the_kit_lef_is_refused(kit_copy):
    """A MACRO line unreadable: its cell would drop out of the list unseen; its END line is left."""
    _, lef = kit_copy
    garble.garble(lef, r"^MACRO sky130_fd_sc_hd__inv_1$")
    with pytest.raises(InputError, match=r"END sky130_fd_sc_hd__inv_1 closes no MACRO"):
        kit_macros(lef)


KIT_GDS_REASON = {"removed": r"no kit GDS: the kit's cells cannot be compared",
                  "truncated": r"unreadable kit GDS \(Unexpected end-of-file",
                  "garbled": r"unreadable kit GDS \(.*record"}


@pytest.mark.garbled("splab130.verify.kit_xor.read_kit", "removed", "truncated", "garbled")
@pytest.mark.parametrize("kind", garble.KINDS)
def test_the_kit_gds_refused_when_damaged(kind, kit_copy):
    gds, lef = kit_copy
    if kind == "removed":
        gds.unlink()
    elif kind == "truncated":
        gds.write_bytes(gds.read_bytes()[:gds.stat().st_size // 2])
    else:
        damage_gds(gds, "garbled")
    with pytest.raises(InputError, match=KIT_GDS_REASON[kind]):
        read_kit(gds, lef)


@pytest.mark.garbled("splab130.verify.kit_xor.read_kit", "garbled")
def test_a_kit_gds_short_of_a_cell_the_lef_lists_is_refused(kit_copy):
    """A cell name record garbled (KLayout reads it, under another name): the kit GDS no longer holds
    every cell of the kit LEF, so a size without a kit cell could be one the list lost."""
    gds, lef = kit_copy
    data = bytearray(gds.read_bytes())
    at, n, _ = next(r for r in _records(bytes(data)) if r[2] == 0x06
                    and bytes(data[r[0] + 4:r[0] + r[1]]).rstrip(b"\0") == b"sky130_fd_sc_hd__inv_1")
    data[at + 4:at + 4 + len(b"sky130_fd_sc_hd__inv_1")] = b"sky130_fd_sc_hd__inv_X"
    gds.write_bytes(bytes(data))
    with pytest.raises(InputError, match=r"the kit GDS lacks 1 of the \d+ cells the kit LEF lists \(sky130_fd_sc_hd__inv_1\)"):
        read_kit(gds, lef)


def test_an_empty_kit_fails_the_check(kit_copy, tmp_path, monkeypatch):
    """An empty kit GDS beside the kit's LEF: nothing can be compared, so the check fails (it used to
    pass every cell as 'no kit cell' of its size)."""
    empty = tmp_path / "empty.gds"
    kdb.Layout().write(str(empty))
    monkeypatch.setattr(kit_xor, "KIT_GDS", str(empty))
    cell = tmp_path / "c.gds"
    _gds(cell, "splab130__c", [("prBoundary", (0, 0, 1.38, 2.72)), ("li1", (0.2, 0.2, 0.5, 2.0))])
    r = check_kit_xor(cell, "splab130__c")
    assert not r.passed and re_search(r"the kit GDS holds no cell", r.error), r.line()


def test_a_size_no_kit_cell_has_passes_saying_how_many_kit_cells_were_read(tmp_path):
    """A cell 15.64 x 2.72 um (34 sites: no kit cell is that wide): overlap 0 by construction, stated
    with the number of kit cells read and none compared."""
    assert (15640, 2720) not in set(kit_macros(KIT_LEF).values())
    cell = tmp_path / "wide.gds"
    _gds(cell, "splab130__wide", [("prBoundary", (0, 0, 15.64, 2.72)), ("li1", (0.2, 0.2, 0.5, 2.0))])
    r = check_kit_xor(cell, "splab130__wide")
    n = len(kit_macros(KIT_LEF))
    assert r.passed and not r.error, r.line()
    assert r.data["compared"] == 0 and r.data["kit_cells"] >= n
    assert re_search(rf"^0 of {r.data['kit_cells']} kit cells read are 15\.64x2\.72: none to compare$", r.figure)


@pytest.mark.garbled("splab130.verify.kit_xor.read_layers", "removed", "truncated", "garbled")
@pytest.mark.parametrize("kind", garble.KINDS)
def test_kit_xor_refuses_a_damaged_cell_gds(kind, built, tmp_path):
    gds, cell = _cell_copy(built, "inv_1", tmp_path)
    assert check_kit_xor(gds, cell).passed
    damage_gds(gds, kind)
    with pytest.raises(InputError, match=GDS_REASON[kind]):
        kit_xor.read_layers(gds, cell)
    r = check_kit_xor(gds, cell)
    assert not r.passed and re_search(GDS_REASON[kind], r.error), r.line()


def test_kit_xor_refuses_a_cell_without_the_compared_layers(tmp_path):
    gds = _gds(tmp_path / "bare.gds", "bare", [("prBoundary", (0, 0, 1.38, 2.72)), ("met2", (0.2, 0.2, 1.0, 1.0))])
    r = check_kit_xor(gds, "bare")
    assert not r.passed and re_search(r"bare has none of the layers diff, tap, poly", r.error), r.line()


# ------------------------------------------------------------------- the Verilog models (yosys)
@pytest.fixture(scope="module")
def yosys_out() -> str:
    """yosys's real output for inv_1's two rows, as verilog_mismatches asks them."""
    c = load("inv_1")
    cmds = [f"read_verilog {c.verilog}", f"hierarchy -top {c.name}", "eval -set A 0 -show Y", "eval -set A 1 -show Y"]
    return run(["yosys", "-p", "; ".join(cmds)], None, 60)


def test_yosys_eval_results_read(yosys_out):
    assert eval_results(yosys_out, ["Y", "Y"], "inv_1.v") == ["1", "0"]


YOSYS_REASON = {"removed": r"yosys did not finish \(no 'End of script\.' in its output\) and printed nothing",
                "truncated": r"yosys did not finish \(no 'End of script\.' in its output\)",
                "garbled": r"yosys ran 2 EVAL passes with 1 readable results for the 2 evaluations of inv_1\.v"}


@pytest.mark.garbled("splab130.cells.library.eval_results", "removed", "truncated", "garbled")
@pytest.mark.parametrize("kind", garble.KINDS)
def test_yosys_eval_results_refused_when_damaged(kind, yosys_out):
    text = {"removed": "", "truncated": garble.truncated_text(yosys_out),
            "garbled": garble.garbled_text(yosys_out, r"^Eval result:")}[kind]
    with pytest.raises(ToolError, match=YOSYS_REASON[kind]):
        eval_results(text, ["Y", "Y"], "inv_1.v")


def test_verilog_check_goes_through_the_runner(tmp_path, monkeypatch):
    """A yosys that exits 1 after printing results, and one that prints them without finishing: both
    refused (the runner raises on the exit code; the reader on the missing last line)."""
    c = load("inv_1")
    garble.stand_in(tmp_path, monkeypatch, "yosys", "echo \"Eval result: \\\\Y = 1'1.\"\nexit 1\n")
    with pytest.raises(ToolError, match=r"yosys exited with code 1"):
        verilog_mismatches(c)
    garble.stand_in(tmp_path, monkeypatch, "yosys", "echo '3. Executing EVAL pass'\necho \"Eval result: \\\\Y = 1'1.\"\n")
    with pytest.raises(ToolError, match=r"yosys did not finish \(no 'End of script\.'"):
        verilog_mismatches(c)


def test_an_x_from_the_model_is_a_mismatch():
    """A model that gives x where the data says 0 or 1 disagrees with it (it used to stop the check
    with a count of results)."""
    out = ("3. Executing EVAL pass\nEval result: \\Y = 1'x.\n\n4. Executing EVAL pass\nEval result: \\Y = 1'0.\n"
           "End of script. Logfile hash: 0\n")
    assert eval_results(out, ["Y", "Y"], "inv_1.v") == ["x", "0"]


# --------------------------------------------------------------------------------- the pictures
@pytest.fixture(scope="module")
def drawn_png(built, tmp_path_factory) -> tuple[str, Path, Path]:
    """KLayout's real output and PNG for inv_1, drawn once; each test damages a copy."""
    from splab130.cells import png
    root = tmp_path_factory.mktemp("png")
    gds = ROOT / built[load("inv_1").name]["gds"]["gdstk"]
    out_png = root / "inv_1.png"
    return png.draw([(gds, out_png)]), gds, out_png


def _png_job(drawn_png, tmp_path: Path) -> tuple[str, list[tuple[Path, Path]]]:
    out, gds, src = drawn_png
    dst = tmp_path / "inv_1.png"
    shutil.copyfile(src, dst)
    return out, [(gds, dst)]


def test_the_drawn_png_is_read(drawn_png, tmp_path):
    from splab130.cells import png
    out, jobs = _png_job(drawn_png, tmp_path)
    png.drawn(out, jobs)
    assert png.png_size(jobs[0][1])[0] == png.PX


PNG_REASON = {"removed": r"klayout wrote no inv_1\.png",
              "truncated": r"inv_1\.png is cut short",
              "garbled": r"inv_1\.png is garbled \(chunk 'IDAT' at byte \d+ fails its CRC\)"}


@pytest.mark.uses_klayout
@pytest.mark.garbled("splab130.cells.png.drawn", "removed", "truncated", "garbled")
@pytest.mark.parametrize("kind", garble.KINDS)
def test_a_damaged_png_is_refused(kind, drawn_png, tmp_path):
    from splab130.cells import png
    out, jobs = _png_job(drawn_png, tmp_path)
    p = jobs[0][1]
    data = bytearray(p.read_bytes())
    if kind == "removed":
        p.unlink()
    elif kind == "truncated":
        p.write_bytes(bytes(data[:len(data) // 2]))
    else:
        at = data.index(b"IDAT") - 4                  # a byte inside the first image data chunk
        n = struct.unpack(">I", data[at:at + 4])[0]
        data[at + 8 + n // 2] ^= 0xFF
        p.write_bytes(bytes(data))
    with pytest.raises(ToolError, match=PNG_REASON[kind]):
        png.drawn(out, jobs)


@pytest.mark.uses_klayout
@pytest.mark.garbled("splab130.cells.png.drawn", "truncated")
def test_klayout_output_without_its_last_line_is_refused(drawn_png, tmp_path):
    """KLayout's output cut short: whatever PNGs lie there, the job list was not run to its end."""
    from splab130.cells import png
    out, jobs = _png_job(drawn_png, tmp_path)
    assert "SPLAB png drawn 1" in out
    with pytest.raises(ToolError, match=r"klayout did not finish \(no 'SPLAB png drawn 1' in its output\)"):
        png.drawn(out.replace("SPLAB png drawn 1", ""), jobs)


def test_png_draw_goes_through_the_runner(tmp_path, monkeypatch):
    """A klayout that exits 1 (its script raised) is an error naming the exit, not a missing file."""
    from splab130.cells import png
    garble.stand_in(tmp_path, monkeypatch, "klayout", "echo 'ERROR: no such layout'\nexit 1\n")
    with pytest.raises(ToolError, match=r"klayout exited with code 1; its last lines: \"ERROR: no such layout\""):
        png.draw([(tmp_path / "x.gds", tmp_path / "x.png")])


# ------------------------------------------------------------------------ the bench's CPU limit
def test_the_flop_cpu_limit_is_judged_at_and_just_over():
    limit = bench.cpu_limit()
    assert limit == 10
    assert bench.cpu_verdict("dfrtp_1", "tt", limit * 60, limit) == ""
    over = bench.cpu_verdict("dfrtp_1", "tt", limit * 60 + 0.1, limit)
    assert re_search(r"^FAIL characterizing dfrtp_1 at tt took 600\.1 CPU-seconds \(10\.00 min\), over "
                     r"characterize\.toml \[sequential\] cpu_minutes_max = 10 \(600 s\)$", over), over
    for nothing in (0.0, float("nan"), -1.0):
        assert re_search(r"no CPU time measured", bench.cpu_verdict("dfrtp_1", "tt", nothing, limit))


@pytest.mark.parametrize("cpu_s, code", [(600.0, 0), (600.5, 1)])
def test_make_bench_fails_on_a_flop_over_the_cpu_limit(cpu_s, code, tmp_path, monkeypatch, capsys):
    """`make bench` with the flop's measured CPU time planted at the limit and just over it (the other
    steps stand in by empty tables): exit 1 and a line naming the flop when over."""
    monkeypatch.setattr(bench, "measure_flop", lambda cell, corner: (cpu_s, 700.0))
    monkeypatch.setattr(bench, "time_build", lambda jobs: 1.0)
    for step in ("checks_table", "grade_table", "class_table", "block_table"):
        monkeypatch.setattr(bench, step, lambda *a: ([], []))
    monkeypatch.setattr(bench, "stages_table", lambda: [])
    out = tmp_path / "bench.md"
    assert bench.main(["-j", "1", "--out", str(out)]) == code
    err = capsys.readouterr().err
    line = "FAIL characterizing dfrtp_1 at tt took 600.5 CPU-seconds"
    assert (line in err) == bool(code), err
    assert ("| 10.01 | 11.7 | 10 | FAIL: over the limit |" if code else "| 10.00 | 11.7 | 10 | within |") \
        in out.read_text()


def _quiet_bench(monkeypatch, **tables):
    """bench.main with every step standing in by an empty table without failures, but `tables`."""
    monkeypatch.setattr(bench, "time_build", lambda jobs: 1.0)
    for step in ("checks_table", "flop_table", "grade_table", "class_table", "block_table"):
        monkeypatch.setattr(bench, step, tables.get(step, lambda *a: ([], [])))
    monkeypatch.setattr(bench, "stages_table", lambda: [])


@pytest.mark.parametrize("step", ["checks_table", "flop_table", "grade_table", "class_table", "block_table"])
def test_make_bench_fails_when_one_step_fails(step, tmp_path, monkeypatch, capsys):
    """One step's failure alone makes `make bench` exit 1, naming it; none, exit 0."""
    _quiet_bench(monkeypatch, **{step: lambda *a: (["| row |"], [f"FAIL planted in {step}"])})
    assert bench.main(["-j", "1", "--out", str(tmp_path / "b.md")]) == 1
    assert f"FAIL planted in {step}" in capsys.readouterr().err
    _quiet_bench(monkeypatch)
    assert bench.main(["-j", "1", "--out", str(tmp_path / "b.md")]) == 0


@pytest.mark.parametrize("points, fails", [(57, 0), (56, 1)])
def test_a_reference_short_of_full_marks_fails_the_bench(points, fails, monkeypatch):
    monkeypatch.setattr(bench, "bench_grade", lambda jobs: {
        1: {"cells": 7, "seconds": 1.0, "per_cell": 0.1, "points": 57, "max_points": 57},
        2: {"cells": 2, "seconds": 1.0, "per_cell": 0.5, "points": points, "max_points": 57}})
    _, got = bench.grade_table(1)
    assert len(got) == fails and all("lab 2's reference scored 56/57" in f for f in got)


@pytest.mark.parametrize("full, fails", [(29, 0), (28, 1)])
def test_a_class_folder_short_of_full_marks_fails_the_bench(full, fails, monkeypatch):
    r = {"cells_per_folder": 2, "single_seconds": 1.0, "single_cpu_per_cell": 1.0, "students": 30, "cells": 60,
         "class_seconds": 9.0, "class_cpu_per_cell": 1.0, "picture_cpu_per_cell": 0.1, "full_marks": full,
         "graded_folders": 29}
    monkeypatch.setattr(bench, "bench_class", lambda **kw: r)
    _, got = bench.class_table(1)
    assert len(got) == fails and all("1 of 29 graded class folders short of full marks" in f for f in got)


@pytest.mark.parametrize("passed, fails", [(True, 0), (False, 1)])
def test_a_failed_check_fails_the_bench(passed, fails, monkeypatch):
    monkeypatch.setattr(bench, "bench_checks", lambda *a, **kw: {
        "serial": {"magic_drc": {"wall": 1.0, "passed": True}, "lvs": {"wall": 0.5, "passed": passed}},
        "serial_total": 1.5, "parallel_wall": 1.0})
    lines, got = bench.checks_table("mux2_1", 1)
    assert got == ([] if passed else ["FAIL lvs on splab130__mux2_1"])
    assert ("| lvs | 0.50 | FAIL |" in lines) == (not passed)


@pytest.mark.parametrize("rc, fails", [(0, 0), (1, 1)])
def test_a_failed_block_signoff_fails_the_bench_and_a_step_not_run_is_no_zero(rc, fails, monkeypatch, tmp_path):
    from splab130.pnr import flow

    def fake_flow(argv):
        root = Path(argv[argv.index("--work") + 1])
        root.mkdir(parents=True, exist_ok=True)
        (root / "rows.json").write_text(json.dumps([
            {"library": "ours", "steps": {"synth": 2.0, "cts": 3.0}, "total": 5.0},
            {"library": "kit", "steps": {"synth": 1.5}, "total": 1.5}]))
        return rc
    monkeypatch.setattr(flow, "main", fake_flow)
    monkeypatch.setattr(bench, "BUILD", tmp_path)
    lines, got = bench.block_table(1, "gcd")
    assert len(got) == fails and all("FAIL the block flow on gcd (exit 1)" in f for f in got)
    assert "| cts | 3.0 | - |" in lines
