"""Bad input and tool trouble give a failed result with one line of reason, never a traceback.

Each test asserts the reason that names its own fault: any failure is "not passed" with an error,
a missing or crashing tool included, so a test that checked only that would pass with no tool."""
import subprocess
import sys
from pathlib import Path

from verify_fixtures import ROOT, run, subjects  # noqa: F401  (fixture)
from hang import HANG_S

ALL = ["magic_drc", "klayout_drc", "lvs", "sim_tt", "sim_ss", "template", "kit_xor"]


def test_timeout_gives_failed_checks_with_reason(subjects, tmp_path):
    res = run(subjects["inv"], subjects["tap"], tmp_path, ["magic_drc", "klayout_drc", "lvs", "sim_tt"],
              timeout=0.01)
    # the tool each check starts first: DRC runs its own, LVS and simulation wait on Magic's extraction
    first = {"magic_drc": "magic", "klayout_drc": "klayout", "lvs": "magic", "sim_tt": "magic"}
    assert set(res) == set(first)
    for name, r in res.items():
        assert not r.passed, r.line()
        assert r.error == f"{first[name]} timed out after 0.01 s", r.error
        assert r.timed_out == f"{first[name]} after 0.01 s", r.timed_out


def test_wrong_cell_name_fails_every_check(subjects, tmp_path):
    from splab130.verify.runner import check_cell
    s = subjects["inv"]
    res = check_cell(s["gds"], "no_such_cell", s["data"], tmp_path, checks=ALL, cdl=s["cdl"],
                     tap_gds=subjects["tap"]["gds"])
    assert [r.check for r in res] == ALL
    for r in res:   # found before any tool starts: every check names the file and the missing cell
        assert not r.passed and r.error.endswith(f"{s['gds']}: no cell named no_such_cell"), r.line()


def test_junk_gds_fails_cleanly(subjects, tmp_path):
    from splab130.verify.runner import check_cell
    junk = tmp_path / "junk.gds"
    junk.write_bytes(b"not a gds file at all")
    s = subjects["inv"]
    res = check_cell(junk, s["cell"], s["data"], tmp_path / "w", checks=ALL, cdl=s["cdl"],
                     tap_gds=subjects["tap"]["gds"])
    assert [r.check for r in res] == ALL
    for r in res:   # the GDS cannot be read: said so, not that a tool could not start or crashed
        assert not r.passed and f"{junk}: unreadable GDS (" in r.error and "\n" not in r.error, r.line()


def test_missing_tap_fails_drc_with_reason(subjects, tmp_path):
    res = run(subjects["inv"], {"gds": tmp_path / "none.gds"}, tmp_path, ["magic_drc"])
    assert not res["magic_drc"].passed
    assert res["magic_drc"].error == f"no DRC context: {tmp_path / 'none.gds'}: no such GDS file"


def test_truth_table_must_cover_every_input(subjects, tmp_path):
    s = subjects["inv"]
    bad = tmp_path / "bad.toml"
    bad.write_text(Path(s["data"]).read_text().split("[truth]")[0]
                   + '[truth]\ncolumns = ["%s", "%s"]\nrows = [[0, 1]]\n' % (_first(s, "inputs"), _first(s, "outputs")))
    s2 = dict(s, data=bad)
    res = run(s2, subjects["tap"], tmp_path / "w", ["sim_tt"])
    assert not res["sim_tt"].passed and res["sim_tt"].error.startswith("[truth] has no row for {"), res["sim_tt"].error


def _first(s, key):
    import tomllib
    return tomllib.loads(Path(s["data"]).read_text())[key][0]


def test_cli_runs_writes_report_and_rejects_bad_input(subjects, tmp_path):
    s = subjects["inv"]
    cmd = [sys.executable, "-m", "splab130", "check", str(s["gds"]), "--cell", s["cell"], "--cdl", str(s["cdl"]),
           "--data", str(s["data"]), "--tap", str(subjects["tap"]["gds"]), "--workdir", str(tmp_path),
           "--checks", "lvs,template,kit_xor"]
    p = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True, timeout=HANG_S)
    assert p.returncode == 0, p.stdout + p.stderr
    assert len([l for l in p.stdout.splitlines() if l.startswith("PASS")]) == 3
    assert "| lvs | pass |" in (tmp_path / "report.md").read_text()
    for bad in (cmd[:4] + ["/nonexistent.gds"] + cmd[5:],
                [sys.executable, "-m", "splab130", "check", "/nonexistent.gds", "--cell", "x", "--cdl", "y"]):
        p = subprocess.run(bad, cwd=ROOT, capture_output=True, text=True, timeout=HANG_S)
        assert p.returncode == 2 and "Traceback" not in p.stderr
        assert p.stderr.strip().splitlines() == ["splab130 check: error: /nonexistent.gds: no such GDS file"], p.stderr
